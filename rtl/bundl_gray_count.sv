// ----------------------------------------------------------------------
// bundl_gray_count.sv    Gray counter of divided ring edges
// ----------------------------------------------------------------------

module bundl_gray_count (
    input  logic       div_i,
    input  logic       rst_n,
    output logic [6:0] gray
);

  logic [6:0] binary;
  logic [6:0] binary_next;

  assign binary_next = binary + 7'd1;

  // Reset release meets no div_i edge, because the divider is held in reset
  // until the sequencer releases it.
  always_ff @(posedge div_i or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

endmodule
