// ----------------------------------------------------------------------
// bundl_reset_tb.sv    Unknown-output test of bundl_ctrl from reset
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module bundl_reset_tb;

  localparam real REF_HALF   = 10.0;
  localparam real DIV_HALF   = 10.0;
  localparam int  RUN_CYCLES = 6000;

  logic       ref_clk = 1'b0;
  logic       ref_on  = 1'b1;
  logic       rst_n;
  logic       standby;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic       div_i = 1'b1;
  logic       div_on;
  logic       q1;
  logic       q2;
  logic       q3;

  logic [7:0] reg_rdata;
  logic       lock, lol, bias_en, vmid_en, ring_en, div_rst, pump_en, hold, pre, park, sel_req, fd_en;
  logic [2:0] band;
  logic [1:0] sel;

  int unsigned unknowns = 0;
  int unsigned checks   = 0;
  int unsigned seed     = 32'd20261;
  bit          checking = 1'b0;

  bundl_ctrl dut (
      .*
  );

  // ----------------------------------------------------------------------
  // Clocks
  // ----------------------------------------------------------------------
  always #(REF_HALF) if (ref_on) ref_clk = !ref_clk;

  // div_i stands in for the divider: held at 1 while the divider is reset or
  // the ring is gated, and running at the reference rate otherwise.
  initial begin
    #3.1;
    forever begin
      #(DIV_HALF);
      if (div_on && ring_en === 1'b1 && div_rst === 1'b0)
        div_i = !div_i;
      else
        div_i = 1'b1;
    end
  end

  // ----------------------------------------------------------------------
  // Checker
  // ----------------------------------------------------------------------
  function automatic int unsigned unknown_bits();
    logic [35:0] outputs;
    int unsigned n;
    outputs = {reg_rdata, lock, lol, bias_en, vmid_en, ring_en, div_rst, pump_en,
               hold, pre, band, park, sel, sel_req, fd_en};
    n = 0;
    for (int i = 0; i < 36; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        n++;
    return n;
  endfunction

  initial begin
    @(posedge ref_clk);
    #0.5;
    checking = 1'b1;
  end

  always #2.5 begin
    if (checking) begin
      int unsigned n;
      n = unknown_bits();
      checks++;
      if (n != 0 && unknowns < 20)
        $display("unknown output bits at %.1f ns: %0d", $realtime, n);
      unknowns += n;
    end
  end

  // ----------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------
  task automatic idle_inputs();
    reg_we    = 1'b0;
    reg_addr  = 4'd0;
    reg_wdata = 8'd0;
  endtask

  task automatic random_access();
    reg_we    = ($urandom(seed) % 4) == 0;
    reg_addr  = $urandom(seed) % 16;
    reg_wdata = $urandom(seed);
    seed      = seed + 1;
  endtask

  initial begin
    rst_n   = 1'b0;
    standby = 1'b0;
    div_on  = 1'b1;
    q1      = 1'b0;
    q2      = 1'b1;
    q3      = 1'b0;
    idle_inputs();
    repeat (8) @(posedge ref_clk);

    // Release, then a closed-loop run with q2 high
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (900) @(negedge ref_clk);

    // Random traffic on every input
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      @(negedge ref_clk);
      random_access();
      q1 = $urandom(seed) % 2;
      q2 = ($urandom(seed) % 8) != 0;
      q3 = $urandom(seed) % 2;
      if ($urandom(seed) % 500 == 0)
        standby = !standby;
      if ($urandom(seed) % 1500 == 0)
        div_on = !div_on;

      // Reset at a random point of the cycle
      if ($urandom(seed) % 1200 == 0) begin
        #($urandom(seed) % 9 + 0.3);
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #3.7;
        rst_n = 1'b1;
      end

      // Reference stopped high, then low
      if (cycle == RUN_CYCLES / 3 || cycle == 2 * RUN_CYCLES / 3) begin
        @(posedge ref_clk);
        if (cycle != RUN_CYCLES / 3)
          @(negedge ref_clk);
        ref_on = 1'b0;
        #600;
        ref_on = 1'b1;
      end
    end

    // Reset asserted with the reference stopped
    idle_inputs();
    ref_on = 1'b0;
    #40;
    rst_n = 1'b0;
    #100;
    ref_on = 1'b1;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (200) @(posedge ref_clk);

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test finished");
    $finish;
  end

endmodule
