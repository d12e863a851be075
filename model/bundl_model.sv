// ----------------------------------------------------------------------
// bundl_model.sv    Real-number model of the BUNDL analog core
// ----------------------------------------------------------------------

// Parameter file format
// +model_params=PATH names a text file of `name value` pairs, one a
// line, in SI units (V, A, ohm, F, s, Hz), with `#` comments. Every
// name below must be given exactly once, and nothing else.
//
//   vdd, vmid             supply, and the level that pre pulls C1 to
//   r1 c1 c2 r2 c3        filter: R1 from cp to C1's top plate, C2 on
//                         cp, R2 from cp to vctrl, C3 on vctrl
//   r_pre                 precharge switch and vmid source resistance
//   leak                  current onto the held filter while hold is
//                         high (positive raises vctrl)
//   pump_v_K              pump output voltages, K = 0..2, increasing
//   pd_up_K pd_dn_K       PD pump currents at pump_v_K (magnitudes)
//   fd_up_K fd_dn_K       FD pump currents at pump_v_K (magnitudes)
//   ring_points_B         points of band B's curve, B = 0..7, 3 to 16
//   ring_v_B_K ring_f_B_K band B's vctrl (increasing) and frequency
//   div_first             ring cycles from the edge that retimes the
//                         reset release to the one that drops div_q
//   div_delay_i           ring edge to div_i edge
//   div_delay_q           ring edge to div_q edge
//   fd_delay              reference edge to q2 and q3

`timescale 1ns/1fs

module bundl_model (
    input  logic       ref_clk,
    input  logic       bias_en,
    input  logic       vmid_en,
    input  logic       ring_en,
    input  logic       div_rst,
    input  logic       pump_en,
    input  logic       hold,
    input  logic       pre,
    input  logic [2:0] band,
    input  logic       fd_en,
    output logic       div_i,
    output logic       div_q,
    output logic       q1,
    output logic       q2,
    output logic       q3,
    output real        vctrl
);

    // ------------------------------------------------------------------
    // Integration steps (s)
    // ------------------------------------------------------------------
    localparam real STEP_RUN   = 0.25e-9;   // wake-up while the ring runs
    localparam real SUB_ACTIVE = 0.25e-9;   // RK4 step with a pump or ring active
    localparam real SUB_QUIET  = 2e-9;      // RK4 step with only leakage
    localparam real TIME_SLACK = 2e-15;

    localparam int BANDS      = 8;
    localparam int RING_MAX   = 16;
    localparam int PUMP_COUNT = 3;

    // ------------------------------------------------------------------
    // Parameters from the file
    // ------------------------------------------------------------------
    real vdd, vmid;
    real r1, c1, c2, r2, c3, r_pre;
    real leak;
    real div_first, div_delay_i, div_delay_q, fd_delay;
    real pump_v [0:PUMP_COUNT-1];
    real pd_up  [0:PUMP_COUNT-1];
    real pd_dn  [0:PUMP_COUNT-1];
    real fd_up  [0:PUMP_COUNT-1];
    real fd_dn  [0:PUMP_COUNT-1];
    int  ring_points [0:BANDS-1];
    real ring_v [0:BANDS-1][0:RING_MAX-1];
    real ring_f [0:BANDS-1][0:RING_MAX-1];
    real ring_m [0:BANDS-1][0:RING_MAX-1];
    bit  loaded = 1'b0;

    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------
    real v_p   = 0.0;    // R1, C2 and R2 junction (cp while the hold switch is closed)
    real v_c1  = 0.0;    // top plate of C1 (fd while the hold switch is closed)
    real v_out = 0.0;    // C3, the filter output
    real phase = 0.0;    // ring phase in cycles, rising edges at whole numbers
    real t_last = 0.0;

    bit  up_on, dn_on, fd_on, fd_dir, pre_on, ring_on, hold_on;
    bit  fd_en_r = 1'b0;            // the detector's retimed fd_en

    // Divider: four output edges a sequence, four ring cycles apart
    bit  counting  = 1'b0;
    real target    = 0.0;
    int  next_edge = 0;
    bit  pend_i = 1'b0, pend_q = 1'b0;
    bit  pend_i_value, pend_q_value;
    real pend_i_time, pend_q_time;

    // Power-up state: divider as in reset, FD as in lock
    initial begin
        div_i = 1'b1;
        div_q = 1'b1;
        q1    = 1'b0;
        q2    = 1'b1;
        q3    = 1'b0;
        vctrl = 0.0;
    end

    // ==================================================================
    // Parameter file
    // ==================================================================
    function automatic bit is_number(input string word);
        int  k;
        int  digits;
        bit  dot, exponent;
        k = 0;
        digits = 0;
        dot = 1'b0;
        exponent = 1'b0;
        if (word.len() == 0) return 1'b0;
        if (word[0] == "-" || word[0] == "+") k = 1;
        for (; k < word.len(); k++) begin
            if (word[k] >= "0" && word[k] <= "9")
                digits++;
            else if (word[k] == "." && !dot && !exponent)
                dot = 1'b1;
            else if ((word[k] == "e" || word[k] == "E") && !exponent && digits > 0) begin
                exponent = 1'b1;
                digits = 0;
                if (k + 1 < word.len() && (word[k + 1] == "-" || word[k + 1] == "+")) k++;
            end else
                return 1'b0;
        end
        return digits > 0;
    endfunction

    function automatic bit is_count(input string word);
        if (word.len() == 0) return 1'b0;
        for (int k = 0; k < word.len(); k++)
            if (word[k] < "0" || word[k] > "9") return 1'b0;
        return 1'b1;
    endfunction

    function automatic int count_of(input string word);
        return word.atoi();
    endfunction

    // Fields of a line up to its comment (#, space, tab, line feed and
    // carriage return by code, as Icarus reads "\r" as a plain r)
    task automatic split_line(input string line, output string first, output string second, output int count);
        int start;
        count = 0;
        start = -1;
        first = "";
        second = "";
        for (int k = 0; k <= line.len(); k++) begin
            if (k == line.len() || line[k] == 8'd35 || line[k] == 8'd32 || line[k] == 8'd9
                    || line[k] == 8'd10 || line[k] == 8'd13) begin
                if (start >= 0) begin
                    if (count == 0) first = line.substr(start, k - 1);
                    if (count == 1) second = line.substr(start, k - 1);
                    count++;
                    start = -1;
                end
                if (k < line.len() && line[k] == 8'd35) break;
            end else if (start < 0)
                start = k;
        end
    endtask

    // Stem and index of a name that ends in _N
    task automatic split_index(input string name, output string stem, output int index, output bit ok);
        int cut;
        cut = -1;
        for (int k = 0; k < name.len(); k++)
            if (name[k] == "_") cut = k;
        ok = cut > 0 && cut < name.len() - 1;
        stem = "";
        index = -1;
        if (!ok) return;
        ok = is_count(name.substr(cut + 1, name.len() - 1));
        if (!ok) return;
        stem = name.substr(0, cut - 1);
        index = count_of(name.substr(cut + 1, name.len() - 1));
    endtask

    task automatic read_params;
        string path, line, name, stem, number;
        string word, number_word;
        int    handle, count, line_number, seen, wanted, band_index, point;
        int    seen_scalar [0:12];
        int    seen_pump [0:4][0:PUMP_COUNT-1];
        int    seen_points [0:BANDS-1];
        int    seen_v [0:BANDS-1][0:RING_MAX-1];
        int    seen_f [0:BANDS-1][0:RING_MAX-1];
        real   value;
        bit    ok;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "bundl_model: no +model_params=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "bundl_model: cannot open the parameter file %s", path);

        for (int k = 0; k < 13; k++) seen_scalar[k] = 0;
        for (int b = 0; b < BANDS; b++) begin
            seen_points[b] = 0;
            ring_points[b] = 0;
            for (int k = 0; k < RING_MAX; k++) begin
                seen_v[b][k] = 0;
                seen_f[b][k] = 0;
            end
        end
        for (int n = 0; n < 5; n++)
            for (int k = 0; k < PUMP_COUNT; k++) seen_pump[n][k] = 0;

        line_number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            line_number++;
            split_line(line, word, number_word, count);
            if (count == 0) continue;
            if (count != 2)
                $fatal(1, "bundl_model: %s line %0d: expected 'name value'", path, line_number);
            name = word;
            number = number_word;
            if (!is_number(number))
                $fatal(1, "bundl_model: %s line %0d: '%s' is not a number", path, line_number, number);
            value = number.atoreal();

            if (name == "vdd")           begin vdd         = value; seen_scalar[0]++;  end
            else if (name == "vmid")          begin vmid        = value; seen_scalar[1]++;  end
            else if (name == "r1")            begin r1          = value; seen_scalar[2]++;  end
            else if (name == "c1")            begin c1          = value; seen_scalar[3]++;  end
            else if (name == "c2")            begin c2          = value; seen_scalar[4]++;  end
            else if (name == "r2")            begin r2          = value; seen_scalar[5]++;  end
            else if (name == "c3")            begin c3          = value; seen_scalar[6]++;  end
            else if (name == "r_pre")         begin r_pre       = value; seen_scalar[7]++;  end
            else if (name == "leak")          begin leak        = value; seen_scalar[8]++;  end
            else if (name == "div_first")     begin div_first   = value; seen_scalar[9]++;  end
            else if (name == "div_delay_i")   begin div_delay_i = value; seen_scalar[10]++; end
            else if (name == "div_delay_q")   begin div_delay_q = value; seen_scalar[11]++; end
            else if (name == "fd_delay")      begin fd_delay    = value; seen_scalar[12]++; end
            else begin
                split_index(name, stem, point, ok);
                if (ok && (stem == "pump_v" || stem == "pd_up" || stem == "pd_dn"
                           || stem == "fd_up" || stem == "fd_dn")) begin
                    ok = point < PUMP_COUNT;
                    if (ok && stem == "pump_v")     begin pump_v[point] = value; seen_pump[0][point]++; end
                    else if (ok && stem == "pd_up") begin pd_up[point]  = value; seen_pump[1][point]++; end
                    else if (ok && stem == "pd_dn") begin pd_dn[point]  = value; seen_pump[2][point]++; end
                    else if (ok && stem == "fd_up") begin fd_up[point]  = value; seen_pump[3][point]++; end
                    else if (ok)                    begin fd_dn[point]  = value; seen_pump[4][point]++; end
                end else if (ok && stem == "ring_points") begin
                    band_index = point;
                    ok = band_index < BANDS && value == $floor(value) && value >= 3 && value <= RING_MAX;
                    if (ok) begin
                        ring_points[band_index] = int'(value);
                        seen_points[band_index]++;
                    end
                end else if (ok) begin
                    name = stem;
                    split_index(name, stem, band_index, ok);
                    ok = ok && band_index < BANDS && point < RING_MAX;
                    if (ok && stem == "ring_v") begin
                        ring_v[band_index][point] = value;
                        seen_v[band_index][point]++;
                    end else if (ok && stem == "ring_f") begin
                        ring_f[band_index][point] = value;
                        seen_f[band_index][point]++;
                    end else
                        ok = 1'b0;
                    name = word;
                end
                if (!ok)
                    $fatal(1, "bundl_model: %s line %0d: unknown or out-of-range name '%s'",
                           path, line_number, name);
            end
        end
        $fclose(handle);

        // Every name exactly once
        for (int k = 0; k < 13; k++)
            if (seen_scalar[k] != 1)
                $fatal(1, "bundl_model: %s: scalar parameter %0d is given %0d times", path, k, seen_scalar[k]);
        for (int n = 0; n < 5; n++)
            for (int k = 0; k < PUMP_COUNT; k++)
                if (seen_pump[n][k] != 1)
                    $fatal(1, "bundl_model: %s: pump point %0d of table %0d is given %0d times",
                           path, k, n, seen_pump[n][k]);
        for (int b = 0; b < BANDS; b++) begin
            if (seen_points[b] != 1)
                $fatal(1, "bundl_model: %s: ring_points_%0d is given %0d times", path, b, seen_points[b]);
            for (int k = 0; k < RING_MAX; k++) begin
                wanted = k < ring_points[b] ? 1 : 0;
                if (seen_v[b][k] != wanted || seen_f[b][k] != wanted)
                    $fatal(1, "bundl_model: %s: ring point %0d of band %0d is given %0d and %0d times",
                           path, k, b, seen_v[b][k], seen_f[b][k]);
                if (k > 0 && k < ring_points[b] && ring_v[b][k] <= ring_v[b][k - 1])
                    $fatal(1, "bundl_model: %s: the voltages of band %0d do not increase", path, b);
            end
        end
        if (r1 <= 0 || c1 <= 0 || c2 <= 0 || r2 <= 0 || c3 <= 0 || r_pre <= 0 || vdd <= 0)
            $fatal(1, "bundl_model: %s: a filter value or vdd is not positive", path);
        if (div_first < 0 || div_first != $floor(div_first) || div_delay_i < 0 || div_delay_q < 0 || fd_delay < 0)
            $fatal(1, "bundl_model: %s: a divider or detector timing value is negative or not whole", path);
    endtask

    // ==================================================================
    // Ring frequency against vctrl
    // ==================================================================
    // Monotone cubic (Fritsch-Carlson) through each band's points, and
    // straight beyond its end points.
    task automatic prepare_ring;
        real h0, h1, d0, d1, w1, w2;
        int  n;
        for (int b = 0; b < BANDS; b++) begin
            n = ring_points[b];
            for (int k = 0; k < n; k++) begin
                if (k == 0)
                    ring_m[b][k] = (ring_f[b][1] - ring_f[b][0]) / (ring_v[b][1] - ring_v[b][0]);
                else if (k == n - 1)
                    ring_m[b][k] = (ring_f[b][k] - ring_f[b][k - 1]) / (ring_v[b][k] - ring_v[b][k - 1]);
                else begin
                    h0 = ring_v[b][k] - ring_v[b][k - 1];
                    h1 = ring_v[b][k + 1] - ring_v[b][k];
                    d0 = (ring_f[b][k] - ring_f[b][k - 1]) / h0;
                    d1 = (ring_f[b][k + 1] - ring_f[b][k]) / h1;
                    if (d0 * d1 > 0) begin
                        w1 = 2 * h1 + h0;
                        w2 = h1 + 2 * h0;
                        ring_m[b][k] = (w1 + w2) / (w1 / d0 + w2 / d1);
                    end else
                        ring_m[b][k] = 0.0;
                end
            end
        end
    endtask

    function automatic real ring_hz(input int b, input real v);
        int  n, k;
        real h, t, f;
        n = ring_points[b];
        if (v <= ring_v[b][0])
            f = ring_f[b][0] + ring_m[b][0] * (v - ring_v[b][0]);
        else if (v >= ring_v[b][n - 1])
            f = ring_f[b][n - 1] + ring_m[b][n - 1] * (v - ring_v[b][n - 1]);
        else begin
            k = 0;
            while (v > ring_v[b][k + 1]) k++;
            h = ring_v[b][k + 1] - ring_v[b][k];
            t = (v - ring_v[b][k]) / h;
            f = (2 * t * t * t - 3 * t * t + 1) * ring_f[b][k]
              + (t * t * t - 2 * t * t + t) * h * ring_m[b][k]
              + (-2 * t * t * t + 3 * t * t) * ring_f[b][k + 1]
              + (t * t * t - t * t) * h * ring_m[b][k + 1];
        end
        return f > 0 ? f : 0.0;
    endfunction

    // ==================================================================
    // Pump currents against their output voltage
    // ==================================================================
    // Linear between the measured points. Beyond them the current is held
    // and tapered to zero at the rail it pumps towards, for the pump's
    // compliance.
    function automatic real table3(input real x0, x1, x2, y0, y1, y2, input real v);
        if (v <= x1) return y0 + (y1 - y0) * (v - x0) / (x1 - x0);
        return y1 + (y2 - y1) * (v - x1) / (x2 - x1);
    endfunction

    function automatic real source_current(input real y0, y1, y2, input real v);
        real top;
        top = pump_v[PUMP_COUNT - 1];
        if (v <= pump_v[0]) return y0;
        if (v <= top) return table3(pump_v[0], pump_v[1], pump_v[2], y0, y1, y2, v);
        if (v >= vdd) return 0.0;
        return y2 * (vdd - v) / (vdd - top);
    endfunction

    function automatic real sink_current(input real y0, y1, y2, input real v);
        real bottom;
        bottom = pump_v[0];
        if (v >= pump_v[PUMP_COUNT - 1]) return y2;
        if (v >= bottom) return table3(pump_v[0], pump_v[1], pump_v[2], y0, y1, y2, v);
        if (v <= 0.0) return 0.0;
        return y0 * v / bottom;
    endfunction

    // ==================================================================
    // Filter state equations
    // ==================================================================
    //   C2 dVp/dt  = Icp - (Vp - Vc1)/R1 - (Vp - Vout)/R2
    //   C1 dVc1/dt = Ifd + (Vp - Vc1)/R1 + (Vmid - Vc1)/Rpre + Ileak
    //   C3 dVout/dt = (Vp - Vout)/R2
    //   dphase/dt  = f(band, Vout) while the ring runs
    task automatic slopes(input real vp, input real vc, input real vo,
                          output real dvp, output real dvc, output real dvo, output real dphase);
        real i_cp, i_fd, i_r1, i_r2, i_pre, i_leak;
        i_cp = 0.0;
        if (up_on) i_cp += source_current(pd_up[0], pd_up[1], pd_up[2], vp);
        if (dn_on) i_cp -= sink_current(pd_dn[0], pd_dn[1], pd_dn[2], vp);
        i_fd = 0.0;
        if (fd_on && fd_dir)  i_fd = source_current(fd_up[0], fd_up[1], fd_up[2], vc);
        if (fd_on && !fd_dir) i_fd = -sink_current(fd_dn[0], fd_dn[1], fd_dn[2], vc);
        i_r1 = (vp - vc) / r1;
        i_r2 = (vp - vo) / r2;
        i_pre = pre_on ? (vmid - vc) / r_pre : 0.0;
        i_leak = hold_on ? leak : 0.0;
        dvp = (i_cp - i_r1 - i_r2) / c2;
        dvc = (i_fd + i_r1 + i_pre + i_leak) / c1;
        dvo = i_r2 / c3;
        dphase = ring_on ? ring_hz(band, vo) : 0.0;
    endtask

    task automatic rk4(input real h);
        real sp1, sc1, so1, sf1, sp2, sc2, so2, sf2, sp3, sc3, so3, sf3, sp4, sc4, so4, sf4;
        slopes(v_p, v_c1, v_out, sp1, sc1, so1, sf1);
        slopes(v_p + h / 2 * sp1, v_c1 + h / 2 * sc1, v_out + h / 2 * so1, sp2, sc2, so2, sf2);
        slopes(v_p + h / 2 * sp2, v_c1 + h / 2 * sc2, v_out + h / 2 * so2, sp3, sc3, so3, sf3);
        slopes(v_p + h * sp3, v_c1 + h * sc3, v_out + h * so3, sp4, sc4, so4, sf4);
        v_p   += h / 6 * (sp1 + 2 * sp2 + 2 * sp3 + sp4);
        v_c1  += h / 6 * (sc1 + 2 * sc2 + 2 * sc3 + sc4);
        v_out += h / 6 * (so1 + 2 * so2 + 2 * so3 + so4);
        phase += h / 6 * (sf1 + 2 * sf2 + 2 * sf3 + sf4);
    endtask

    // The time is copied before scaling because Verilator 5.046 folds
    // $realtime * 1e-9 to zero.
    function automatic real now_s();
        real nanoseconds;
        nanoseconds = $realtime;
        return nanoseconds * 1e-9;
    endfunction

    // Bring the filter and the ring phase up to the present time, with
    // the switch states held since the last event.
    task automatic advance;
        real span, limit, h;
        int  n;
        if (!loaded) return;
        span = now_s() - t_last;
        if (span > 0) begin
            limit = (ring_on || up_on || dn_on || fd_on || pre_on) ? SUB_ACTIVE : SUB_QUIET;
            n = int'($ceil(span / limit));
            h = span / n;
            repeat (n) rk4(h);
            t_last = now_s();
            vctrl = v_out;
        end
    endtask

    // ==================================================================
    // Switch states
    // ==================================================================
    // UP = ref AND div_q and DN = div_i AND div_q. The FD pump runs while
    // Q2 is low and the retimed fd_en is high, up while Q3 is high. Both
    // pumps reach the filter only with the hold switch closed.
    task automatic update_switches;
        bit pumps;
        pumps   = pump_en && !hold && bias_en;
        up_on   = pumps && ref_clk && div_q;
        dn_on   = pumps && div_i && div_q;
        fd_on   = pumps && !q2 && fd_en_r;
        fd_dir  = q3;
        pre_on  = pre && vmid_en;
        hold_on = hold;
        ring_on = ring_en && bias_en;
    endtask

    always @(ref_clk or pump_en or hold or bias_en or pre or vmid_en or ring_en or band) begin
        advance();
        update_switches();
    end

    // ==================================================================
    // Frequency detector
    // ==================================================================

    // FD flip-flops, all on the rising reference edge. Q1 and Q2 sample
    // div_i and div_q, and Q2 is low while the phase is outside the PD's
    // window. While Q2 is high Q3 takes the inverse of Q1, so through a
    // slip it holds the side the phase left by, high (up) for the early
    // side, where the ring is slow. The fourth flip-flop retimes fd_en,
    // which the logic's FD gate sets on the falling edge.
    always @(posedge ref_clk) begin : frequency_detector
        bit sample_i, sample_q, sample_en;
        sample_i  = div_i;
        sample_q  = div_q;
        sample_en = fd_en;
        #(fd_delay * 1e9);
        advance();
        if (q2) q3 = !q1;
        fd_en_r = sample_en;
        q1      = sample_i;
        q2      = sample_q;
        update_switches();
    end

    // ==================================================================
    // Divider
    // ==================================================================
    // div_rst sets div_i = div_q = 1 at once. Its release is retimed on
    // the next ring edge, and div_first cycles later div_q falls. Then
    // div_i falls, div_q rises and div_i rises, four ring cycles apart.
    always @(posedge div_rst) begin
        advance();
        counting = 1'b0;
        pend_i = 1'b0;
        pend_q = 1'b0;
        div_i = 1'b1;
        div_q = 1'b1;
        update_switches();
    end

    always @(negedge div_rst) begin
        advance();
        if (loaded) begin
            counting = 1'b1;
            target = $floor(phase) + 1.0 + div_first;
            next_edge = 0;
        end
    end

    // Output edge of the divider, placed by interpolation of the phase
    task automatic launch_edge(input real crossing);
        real at;
        case (next_edge)
            0, 2: begin
                at = crossing + div_delay_q;
                pend_q = 1'b1;
                pend_q_value = next_edge == 2;
                pend_q_time = at;
            end
            default: begin
                at = crossing + div_delay_i;
                pend_i = 1'b1;
                pend_i_value = next_edge == 3;
                pend_i_time = at;
            end
        endcase
        next_edge = (next_edge + 1) % 4;
        target += 4.0;
    endtask

    initial begin : stepping
        real wait_s, frequency, crossing, now;
        read_params();
        prepare_ring();
        v_p = 0.0;
        v_c1 = 0.0;
        v_out = 0.0;
        t_last = now_s();
        loaded = 1'b1;
        update_switches();

        // A stopped ring has no edges to place, so the loop sleeps until
        // it starts, and the detectors' own events carry the filter on.
        forever begin
            now = now_s();
            if (!ring_on && !pend_i && !pend_q)
                wait (ring_on || pend_i || pend_q);
            else begin
                wait_s = ring_on ? STEP_RUN : 1.0;
                frequency = ring_on ? ring_hz(band, v_out) : 0.0;
                if (counting && frequency > 0 && (target - phase) / frequency < wait_s)
                    wait_s = (target - phase) / frequency;
                if (pend_i && pend_i_time - now < wait_s) wait_s = pend_i_time - now;
                if (pend_q && pend_q_time - now < wait_s) wait_s = pend_q_time - now;
                if (wait_s < 1e-15) wait_s = 1e-15;
                #(wait_s * 1e9);
            end

            advance();
            now = now_s();
            frequency = ring_on ? ring_hz(band, v_out) : 0.0;
            if (counting && frequency > 0 && phase >= target - 1e-9) begin
                crossing = now - (phase - target) / frequency;
                launch_edge(crossing);
            end
            if (pend_q && now >= pend_q_time - TIME_SLACK) begin
                div_q = pend_q_value;
                pend_q = 1'b0;
            end
            if (pend_i && now >= pend_i_time - TIME_SLACK) begin
                div_i = pend_i_value;
                pend_i = 1'b0;
            end
            update_switches();
        end
    end

    // ==================================================================
    // Bench access
    // ==================================================================
    // Preset of every filter node and of the ring phase, as a transistor
    // run starts from .ic
    task automatic preset(input real volts, input real ring_phase);
        advance();
        v_p = volts;
        v_c1 = volts;
        v_out = volts;
        vctrl = volts;
        phase = ring_phase;
    endtask

endmodule
