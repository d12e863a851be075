// ----------------------------------------------------------------------
// bundl_fd_gate.sv    Slip register and dwell count of the FD
// ----------------------------------------------------------------------

module bundl_fd_gate (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic pump_en,
    input  logic q1,
    input  logic q2,
    input  logic q3,
    output logic fd_en
);

  localparam int SLIP_CYCLES = 4;

  // Each falling-edge sample decides the next reference cycle, because the
  // detector retimes fd_en on the rising edge. fd_en is low in lock, so the
  // first cycle of a slip cannot pump. The register is read before the
  // present sample enters it, which gives the second to fifth cycles.
  logic [SLIP_CYCLES-1:0] armed;
  logic [2:0]             dwell;
  logic                   pump_last;
  logic                   toward;
  logic                   beside;
  logic                   leaving;
  logic                   burst;
  logic                   dwelling;

  // Q1 the inverse of Q3: the phase lies in the quadrant next to the side
  // it left the window by
  assign beside = q1 != q3;

  // A burst starts only from a first sample outside that lies beside the
  // side Q3 names. A step of the reference's phase in lock can land on the
  // far side with Q3 still holding its lock sample.
  assign leaving  = !q2 && armed[0];
  assign burst    = !q2 && |armed && (leaving ? beside : toward);
  assign dwelling = !q2 && !armed[0] && beside && pump_last;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      armed     <= '0;
      dwell     <= '0;
      pump_last <= 1'b0;
      toward    <= 1'b0;
      fd_en     <= 1'b0;
    end else begin
      pump_last <= pump_en;
      armed     <= {armed[SLIP_CYCLES-2:0], q2 && pump_last};
      dwell     <= dwelling ? dwell + 3'd1 : '0;
      fd_en     <= burst || (dwelling && dwell == 3'd7);
      if (leaving)
        toward <= beside;
    end
  end

endmodule
