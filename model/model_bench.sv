// ----------------------------------------------------------------------
// model_bench.sv    Phase-step and relock runs of the loop model
// ----------------------------------------------------------------------
`timescale 1ns/1fs

module model_bench;

    localparam real T_REF = 20.0;   // ns

    logic       ref_clk = 1'b0;
    logic       bias_en = 1'b1;
    logic       vmid_en = 1'b0;
    logic       ring_en = 1'b1;
    logic       div_rst = 1'b1;
    logic       pump_en = 1'b0;
    logic       hold    = 1'b1;
    logic       pre     = 1'b0;
    logic [2:0] band    = 3'd0;
    logic       rst_n   = 1'b0;
    wire        div_i, div_q, q1, q2, q3, fd_en;
    real        vctrl;

    bundl_model dut (
        .*
    );

    // The logic's FD gate
    bundl_fd_gate fd_gate (
        .*
    );

    // Reset held over the first falling reference edge, which clears the
    // gate's flops in a four-state simulator too
    initial #(1.75 * T_REF) rst_n = 1'b1;

    // ------------------------------------------------------------------
    // Reference, rising at every whole multiple of 20 ns from 20 ns on
    // ------------------------------------------------------------------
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
    // Edge log
    // ------------------------------------------------------------------
    bit printing = 1'b0;

    always @(posedge ref_clk)
        if (printing) $display("ref - %.6f", $realtime);

    always @(posedge div_i)
        if (printing) $display("div - %.6f", $realtime);

    task automatic mark(input string name);
        $display("mark %s %.6f", name, $realtime);
    endtask

    // ------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------
    string mode;
    int    band_code, cycles;
    real   volts, first_edge, release_delay, logic_delay, lock_us, standby_us, after_us;

    function automatic real real_arg(input string name, input real fallback);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        if (!dut.is_number(text)) $fatal(1, "model_bench: +%s=%s is not a number", name, text);
        value = text.atoreal();
        return value;
    endfunction

    // Logic outputs change a clock-to-output delay after the reference edge
    task automatic at_reference_edge;
        @(posedge ref_clk);
        #(logic_delay);
    endtask

    // Release of the divider, the hold switch and the pumps
    task automatic release_loop;
        div_rst = 1'b0;
        hold    = 1'b0;
        pump_en = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Phase step
    // ------------------------------------------------------------------
    // The ring is phased so that, in open loop, the first div_i edge
    // comes first_edge ns after the release. A latency that the model's
    // divider can't give (a retiming edge missed in the transistors, say)
    // is matched by moving div_first, and the run says so.
    task automatic phase_step;
        real release_time, frequency, cycles_needed, offset;
        int  latency;
        release_time = 2 * T_REF + release_delay;
        frequency = dut.ring_hz(band_code, volts) * 1e-9;
        cycles_needed = (first_edge - dut.div_delay_i * 1e9) * frequency;
        latency = int'($ceil(cycles_needed)) - 1;
        if (latency - 12 < 0)
            $fatal(1, "model_bench: a first edge %.3f ns after the release is shorter than the divider allows", first_edge);
        if (latency - 12 != int'(dut.div_first)) begin
            $display("note: div_first moved to %0d for the first edge asked for", latency - 12);
            dut.div_first = latency - 12;
        end
        offset = frequency * (release_time + first_edge - dut.div_delay_i * 1e9) - latency - 1;
        dut.preset(volts, $ceil(offset) - offset);

        #(release_time - $realtime);
        mark("release");
        release_loop();
        printing = 1'b1;
        #(cycles * T_REF + 1.0);
    endtask

    // ------------------------------------------------------------------
    // Lock, standby and exit
    // ------------------------------------------------------------------
    task automatic relock;
        dut.preset(volts, 0.0);
        at_reference_edge();
        at_reference_edge();
        release_loop();

        // Locked phase before standby
        #(lock_us * 1000.0 - 30 * T_REF);
        printing = 1'b1;
        #(25 * T_REF);
        printing = 1'b0;

        // Entry, one reference edge each
        at_reference_edge();
        mark("entry");
        pump_en = 1'b0;
        at_reference_edge();
        hold = 1'b1;
        at_reference_edge();
        ring_en = 1'b0;
        at_reference_edge();
        div_rst = 1'b1;
        #(standby_us * 1000.0);

        // Exit: the ring first, then two reference cycles later the rest
        at_reference_edge();
        mark("exit");
        ring_en = 1'b1;
        printing = 1'b1;
        at_reference_edge();
        at_reference_edge();
        mark("release");
        release_loop();
        #(after_us * 1000.0);
    endtask

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_bench: no +mode given");
        wait (dut.loaded);
        band_code     = int'(real_arg("band", 0));
        cycles        = int'(real_arg("cycles", 100));
        volts         = real_arg("vctrl", 0.9);
        first_edge    = real_arg("first_edge", 21.0);
        release_delay = real_arg("release_delay", 0.0);
        logic_delay   = real_arg("logic_delay", 0.1);
        lock_us       = real_arg("lock_us", 10.0);
        standby_us    = real_arg("standby_us", 1000.0);
        after_us      = real_arg("after_us", 3.5);
        if (band_code < 0 || band_code > 7) $fatal(1, "model_bench: +band must be 0 to 7");
        band = band_code[2:0];

        if (mode == "step")
            phase_step();
        else if (mode == "relock")
            relock();
        else
            $fatal(1, "model_bench: unknown mode %s", mode);
        mark("end");
        $finish;
    end

endmodule
