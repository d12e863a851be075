// ----------------------------------------------------------------------
// bundl_fd_gate_cosim.sv    FD gate wrapped for ngspice d_cosim
// ----------------------------------------------------------------------
`timescale 1ps/1ps

// One input vector and one output, because the co-simulation maps its
// ports by position. Element k of d_in drives bit k of gate_in.
/* verilator lint_off ASCRANGE */
module bundl_fd_gate_cosim (
    input  logic [0:5] gate_in,
    output logic       fd_en
);
/* verilator lint_on ASCRANGE */

  bundl_fd_gate fd_gate (
      .ref_clk (gate_in[0]),
      .rst_n   (gate_in[1]),
      .pump_en (gate_in[2]),
      .q1      (gate_in[3]),
      .q2      (gate_in[4]),
      .q3      (gate_in[5]),
      .fd_en   (fd_en)
  );

endmodule
