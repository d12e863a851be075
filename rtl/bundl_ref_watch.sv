// ----------------------------------------------------------------------
// bundl_ref_watch.sv    Reference-loss counter on the divided clock
// ----------------------------------------------------------------------

module bundl_ref_watch (
    input  logic       div_i,
    input  logic       rst_n,
    input  logic [2:0] ref_gray,
    input  logic       ack,
    output logic       lost
);

  localparam logic [3:0] LOSS_CYCLES = 4'd8;

  logic [2:0] ref_meta;
  logic [2:0] ref_sync;
  logic [2:0] ref_seen;
  logic [1:0] ack_sync;
  logic [3:0] quiet;

  // Reference edges, retimed
  // The reference side is a Gray count of its edges, so any change of the
  // retimed word is an edge. A single toggle would alias to a constant when
  // the reference runs at an even multiple of div_i.
  always_ff @(posedge div_i or negedge rst_n) begin
    if (!rst_n) begin
      ref_meta <= '0;
      ref_sync <= '0;
      ref_seen <= '0;
    end else begin
      ref_meta <= ref_gray;
      ref_sync <= ref_meta;
      ref_seen <= ref_sync;
    end
  end

  // Cycles without an edge
  always_ff @(posedge div_i or negedge rst_n) begin
    if (!rst_n)
      quiet <= '0;
    else if (ref_sync != ref_seen)
      quiet <= '0;
    else if (quiet != LOSS_CYCLES)
      quiet <= quiet + 4'd1;
  end

  // Loss flag, held until the reference domain has seen it
  always_ff @(posedge div_i or negedge rst_n) begin
    if (!rst_n) begin
      ack_sync <= '0;
      lost     <= 1'b0;
    end else begin
      ack_sync <= {ack_sync[0], ack};
      if (quiet == LOSS_CYCLES)
        lost <= 1'b1;
      else if (ack_sync[1])
        lost <= 1'b0;
    end
  end

endmodule
