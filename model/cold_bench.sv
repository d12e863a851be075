// ----------------------------------------------------------------------
// cold_bench.sv    Cold start of the logic and the loop model
// ----------------------------------------------------------------------
`timescale 1ns/1fs

module cold_bench;

    localparam real T_REF = 20.0;   // ns

    logic       ref_clk   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       standby   = 1'b0;
    logic       reg_we    = 1'b0;
    logic [3:0] reg_addr  = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    wire  [7:0] reg_rdata;
    wire        lock, lol, bias_en, vmid_en, ring_en, div_rst, pump_en, hold, pre, park, sel_req;
    wire  [2:0] band;
    wire  [1:0] sel;
    wire        div_i, div_q, q1, q2, q3, fd_en;
    real        vctrl;

    bundl_ctrl ctrl (
        .*
    );

    bundl_model dut (
        .*
    );

    // Reference, rising at every whole multiple of 20 ns from 20 ns on
    initial begin
        #(T_REF);
        forever begin
            ref_clk = 1'b1;
            #(T_REF / 2);
            ref_clk = 1'b0;
            #(T_REF / 2);
        end
    end

    // ------------------------------------------------------------------
    // Edge and state log
    // ------------------------------------------------------------------
    bit printing = 1'b0;

    always @(posedge ref_clk)
        if (printing) $display("ref - %.6f", $realtime);

    always @(posedge div_i)
        if (printing) $display("div - %.6f", $realtime);

    always @(band or pump_en or pre or hold or lock or lol)
        $display("state - %.6f band=%0d pump_en=%b pre=%b hold=%b lock=%b lol=%b vctrl=%.4f",
                 $realtime, band, pump_en, pre, hold, lock, lol, vctrl);

    task automatic mark(input string name);
        $display("mark %s %.6f", name, $realtime);
    endtask

    // ------------------------------------------------------------------
    // Reset release and lock
    // ------------------------------------------------------------------
    // rst_n rises 2 ns after a reference edge, as a synchronous release.
    real   limit_us, after_us;
    string text;

    initial begin
        limit_us = 60.0;
        after_us = 2.0;
        if ($value$plusargs("limit_us=%s", text)) limit_us = text.atoreal();
        if ($value$plusargs("after_us=%s", text)) after_us = text.atoreal();
        wait (dut.loaded);
        repeat (3) @(posedge ref_clk);
        #2.0;
        rst_n = 1'b1;
        mark("reset");
        printing = 1'b1;
        fork
            begin
                wait (lock);
                mark("lock");
                #(after_us * 1000.0);
            end
            begin
                #(limit_us * 1000.0);
                mark("timeout");
            end
        join_any
        mark("end");
        $finish;
    end

endmodule
