// ----------------------------------------------------------------------
// bundl_ctrl.sv    Sequencer, band search, lock and standby control
// ----------------------------------------------------------------------

module bundl_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       lock,
    output logic       lol,
    output logic       bias_en,
    output logic       vmid_en,
    output logic       ring_en,
    output logic       div_rst,
    output logic       pump_en,
    output logic       hold,
    output logic       pre,
    output logic [2:0] band,
    output logic       park,
    output logic [1:0] sel,
    output logic       sel_req,
    input  logic       div_i,
    input  logic       q1,
    input  logic       q2,
    input  logic       q3,
    output logic       fd_en
);

  // ----------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------
  localparam logic [8:0]  BIAS_CYCLES      = 9'd96;
  localparam logic [8:0]  PARK_CYCLES      = 9'd2;
  localparam logic [8:0]  PRECHARGE_CYCLES = 9'd64;
  localparam logic [8:0]  SETTLE_CYCLES    = 9'd4;
  localparam logic [8:0]  ACQUIRE_CYCLES   = 9'd256;
  localparam logic [6:0]  LOCK_CYCLES      = 7'd64;
  localparam logic [1:0]  RETRY_LIMIT      = 2'd3;

  localparam logic [11:0] COUNT_TARGET     = 12'd64;
  localparam logic [11:0] COUNT_LOW        = 12'd63;
  localparam logic [11:0] COUNT_HIGH       = 12'd65;
  localparam logic [2:0]  FIRST_TRIAL      = 3'd4;

  localparam logic [3:0]  ADDR_CTRL        = 4'd0;
  localparam logic [3:0]  ADDR_BAND        = 4'd1;
  localparam logic [3:0]  ADDR_OUTSEL      = 4'd2;
  localparam logic [3:0]  ADDR_STATUS      = 4'd3;
  localparam logic [3:0]  ADDR_COUNT       = 4'd4;

  typedef enum logic [3:0] {
    S_RESET     = 4'd0,
    S_BIAS      = 4'd1,
    S_RING      = 4'd2,
    S_PARK      = 4'd3,
    S_PRECHARGE = 4'd4,
    S_TRIAL     = 4'd5,
    S_ACQUIRE   = 4'd6,
    S_LOCKED    = 4'd7,
    S_FAILED    = 4'd8,
    S_ENTER     = 4'd9,
    S_STANDBY   = 4'd10,
    S_EXIT      = 4'd11
  } state_t;

  typedef enum logic [2:0] {
    P_BIT2      = 3'd0,
    P_BIT1      = 3'd1,
    P_BIT0      = 3'd2,
    P_FINAL     = 3'd3,
    P_NEIGHBOUR = 3'd4
  } phase_t;

  function automatic logic in_range(input logic [11:0] count);
    return count >= COUNT_LOW && count <= COUNT_HIGH;
  endfunction

  function automatic logic [11:0] distance(input logic [11:0] count);
    return count > COUNT_TARGET ? count - COUNT_TARGET : COUNT_TARGET - count;
  endfunction

  function automatic logic [6:0] gray_to_binary(input logic [6:0] gray);
    logic [6:0] binary;
    binary[6] = gray[6];
    for (int i = 5; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  // ----------------------------------------------------------------------
  // Reset and input synchronizers
  // ----------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] standby_sync;
  logic       q2_fall;
  logic       q2_last;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      standby_sync <= '0;
    else
      standby_sync <= {standby_sync[0], standby};
  end

  // FD output capture
  // q2 is launched on the rising reference edge, so it is taken half a cycle later.
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      q2_fall <= 1'b0;
    else
      q2_fall <= q2;
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      q2_last <= 1'b0;
    else
      q2_last <= q2_fall;
  end

  // FD gate
  // The search and the lock detector never use the FD's sign, which
  // aliases at harmonics of the reference. Only the gate reads q1 and q3.
  bundl_fd_gate fd_gate (
      .ref_clk (ref_clk),
      .rst_n   (reset_n),
      .pump_en (pump_en),
      .q1      (q1),
      .q2      (q2),
      .q3      (q3),
      .fd_en   (fd_en)
  );

  // ----------------------------------------------------------------------
  // Divided-clock count
  // ----------------------------------------------------------------------
  logic [6:0]  ring_gray;
  logic [6:0]  ring_meta;
  logic [6:0]  ring_sync;
  logic [6:0]  ring_seen;
  logic [6:0]  ring_now;
  logic [6:0]  ring_step;
  logic [12:0] window_sum;
  logic [11:0] window_total;

  bundl_gray_count gray_count (
      .div_i (div_i),
      .rst_n (reset_n),
      .gray  (ring_gray)
  );

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      ring_meta <= '0;
      ring_sync <= '0;
      ring_seen <= '0;
    end else begin
      ring_meta <= ring_gray;
      ring_sync <= ring_meta;
      ring_seen <= ring_now;
    end
  end

  assign ring_now  = gray_to_binary(ring_sync);
  assign ring_step = ring_now - ring_seen;

  // ----------------------------------------------------------------------
  // Reference-loss watch
  // ----------------------------------------------------------------------
  logic [2:0] ref_count;
  logic [2:0] ref_gray;
  logic       ref_lost;
  logic [2:0] lost_sync;
  logic       ref_back;

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      ref_count <= '0;
    else
      ref_count <= ref_count + 3'd1;
  end

  assign ref_gray = ref_count ^ (ref_count >> 1);

  // Watch reset
  // Taken on a reference edge, so rst_n with the reference stopped leaves
  // the loss flag set and the pumps off. Like controls_out, the flop has no
  // reset and is unknown only up to the first reference edge.
  logic watch_reset_n;

  always_ff @(posedge ref_clk)
    watch_reset_n <= reset_n;

  bundl_ref_watch ref_watch (
      .div_i    (div_i),
      .rst_n    (watch_reset_n),
      .ref_gray (ref_gray),
      .ack      (lost_sync[1]),
      .lost     (ref_lost)
  );

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      lost_sync <= '0;
    else
      lost_sync <= {lost_sync[1:0], ref_lost};
  end

  assign ref_back = lost_sync[1] && !lost_sync[2];

  // ----------------------------------------------------------------------
  // Registers
  // ----------------------------------------------------------------------
  logic       ctrl_standby;
  logic       ctrl_auto;
  logic       ctrl_override;
  logic [2:0] override_band;
  logic [1:0] outsel;
  logic [1:0] sel_stage;
  logic [7:0] rdata_next;
  logic [7:0] count_byte;

  logic       write_ctrl;
  logic       write_band;
  logic       write_outsel;
  logic       write_status;
  logic       recal_write;
  logic       lol_clear;

  state_t      state;
  logic [2:0]  band_q;
  logic        lock_q;
  logic        lol_q;
  logic        cal_fail;
  logic [11:0] count_last;

  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign write_band   = reg_we && reg_addr == ADDR_BAND;
  assign write_outsel = reg_we && reg_addr == ADDR_OUTSEL && reg_wdata <= 8'd2;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;

  // A change of the override bit, or of the code while it is set, asks for
  // a recalibration, which parks the output before the band moves.
  assign recal_write = (write_ctrl && (reg_wdata[1] || reg_wdata[3] != ctrl_override))
                    || (write_band && ctrl_override && reg_wdata[2:0] != override_band);
  assign lol_clear   = write_status && reg_wdata[1];

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      ctrl_standby  <= 1'b0;
      ctrl_auto     <= 1'b0;
      ctrl_override <= 1'b0;
      override_band <= '0;
      outsel        <= '0;
    end else begin
      if (write_ctrl) begin
        ctrl_standby  <= reg_wdata[0];
        ctrl_auto     <= reg_wdata[2];
        ctrl_override <= reg_wdata[3];
      end
      if (write_band)
        override_band <= reg_wdata[2:0];
      if (write_outsel)
        outsel <= reg_wdata[1:0];
    end
  end

  // Read-back
  assign count_byte = count_last > 12'd255 ? 8'd255 : count_last[7:0];

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   rdata_next = {4'b0, ctrl_override, ctrl_auto, 1'b0, ctrl_standby};
      ADDR_BAND:   rdata_next = {5'b0, band_q};
      ADDR_OUTSEL: rdata_next = {6'b0, outsel};
      ADDR_STATUS: rdata_next = {state, 1'b0, cal_fail, lol_q, lock_q};
      ADDR_COUNT:  rdata_next = count_byte;
      default:     rdata_next = '0;
    endcase
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n)
      reg_rdata <= '0;
    else
      reg_rdata <= rdata_next;
  end

  // Output select
  // sel is moved alone and the request toggles a cycle later, then sel is
  // held for two more cycles while the post-divider retimes the request.
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      sel       <= '0;
      sel_req   <= 1'b0;
      sel_stage <= '0;
    end else begin
      case (sel_stage)
        2'd0:
          if (outsel != sel) begin
            sel       <= outsel;
            sel_stage <= 2'd1;
          end
        2'd1: begin
          sel_req   <= !sel_req;
          sel_stage <= 2'd2;
        end
        default:
          sel_stage <= sel_stage + 2'd1;
      endcase
    end
  end

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------
  phase_t      phase,         phase_d;
  state_t      state_d;
  logic [8:0]  timer,         timer_d;
  logic [2:0]  code,          code_d;
  logic [11:0] code_count,    code_count_d;
  logic        code_measured, code_measured_d;
  logic [2:0]  tried_band,    tried_band_d;
  logic [11:0] tried_count,   tried_count_d;
  logic [2:0]  final_band,    final_band_d;
  logic [11:0] final_count,   final_count_d;
  logic [5:0]  window_cycle,  window_cycle_d;
  logic [11:0] window_count,  window_count_d;
  logic        window_valid,  window_valid_d;
  logic [6:0]  q2_run,        q2_run_d;
  logic        relock,        relock_d;
  logic        recal_pending, recal_pending_d;
  logic [1:0]  retries,       retries_d;
  logic [11:0] count_last_d;
  logic [2:0]  band_d;
  logic        lock_d, lol_d, cal_fail_d;
  logic        bias_q,   bias_d;
  logic        vmid_q,   vmid_d;
  logic        ring_q,   ring_d;
  logic        divrst_q, divrst_d;
  logic        pump_q,   pump_d;
  logic        hold_q,   hold_d;
  logic        pre_q,    pre_d;
  logic        park_q,   park_d;

  logic        standby_request;
  logic        window_run;
  logic        window_end;
  logic        lock_ok;
  logic        lock_lost;
  logic        lol_set;
  logic        start_recal;
  logic        start_standby;
  logic        retry;
  logic        request;
  logic [2:0]  neighbour;
  logic [2:0]  pick;
  logic [11:0] pick_count;
  logic        decide;
  logic        close;
  logic        calibrate;

  assign standby_request = standby_sync[1] || ctrl_standby;

  // Requests that keep lock from being raised, including writes of this cycle
  assign request = standby_request || recal_pending || recal_write || (write_ctrl && reg_wdata[0]);

  assign window_sum   = {1'b0, window_count} + {6'b0, ring_step};
  assign window_total = window_sum[12] ? 12'hfff : window_sum[11:0];
  assign window_run   = (state == S_TRIAL && timer >= SETTLE_CYCLES)
                     || state == S_ACQUIRE || state == S_LOCKED;
  assign window_end   = window_run && window_cycle == 6'd63;

  // The count of a window that ends in this cycle is used at once
  assign lock_ok   = q2_run == LOCK_CYCLES
                  && (window_end ? in_range(window_total) : window_valid && in_range(count_last));
  assign lock_lost = (!q2_fall && !q2_last) || (window_end && !in_range(window_total));

  always_comb begin
    state_d         = state;
    phase_d         = phase;
    timer_d         = timer == 9'h1ff ? timer : timer + 9'd1;
    code_d          = code;
    code_count_d    = code_count;
    code_measured_d = code_measured;
    tried_band_d    = tried_band;
    tried_count_d   = tried_count;
    final_band_d    = final_band;
    final_count_d   = final_count;
    relock_d        = relock;
    recal_pending_d = recal_pending || recal_write;
    retries_d       = retries;
    band_d          = band_q;
    lock_d          = lock_q;
    cal_fail_d      = cal_fail;
    bias_d          = bias_q;
    vmid_d          = vmid_q;
    ring_d          = ring_q;
    divrst_d        = divrst_q;
    pump_d          = pump_q;
    hold_d          = hold_q;
    pre_d           = pre_q;
    park_d          = park_q;
    lol_set         = 1'b0;
    start_recal     = 1'b0;
    start_standby   = 1'b0;
    retry           = 1'b0;
    neighbour       = '0;
    pick            = band_q;
    pick_count      = '0;
    decide          = 1'b0;
    close           = 1'b0;
    calibrate       = 1'b0;

    // Window count
    window_cycle_d = '0;
    window_count_d = '0;
    window_valid_d = window_valid;
    count_last_d   = count_last;
    if (window_run && !window_end) begin
      window_cycle_d = window_cycle + 6'd1;
      window_count_d = window_total;
    end
    if (window_end) begin
      count_last_d   = window_total;
      window_valid_d = 1'b1;
    end

    q2_run_d = !q2_fall ? '0 : q2_run == LOCK_CYCLES ? q2_run : q2_run + 7'd1;

    case (state)
      // The filter is precharged while the bias and vmid settle, because
      // vmid's settling time is set by the filter's own capacitance.
      S_RESET: begin
        bias_d  = 1'b1;
        vmid_d  = 1'b1;
        pre_d   = 1'b1;
        timer_d = '0;
        state_d = S_BIAS;
      end

      S_BIAS:
        if (timer == BIAS_CYCLES - 9'd1) begin
          ring_d  = 1'b1;
          timer_d = '0;
          state_d = S_RING;
        end

      // Divider released two cycles after the ring starts
      S_RING:
        if (timer == 9'd1) begin
          divrst_d  = 1'b0;
          calibrate = 1'b1;
        end

      S_PARK:
        if (timer == PARK_CYCLES - 9'd1) begin
          pump_d  = 1'b0;
          hold_d  = 1'b1;
          pre_d   = 1'b1;
          timer_d = '0;
          state_d = S_PRECHARGE;
          if (ctrl_override)
            band_d = override_band;
        end

      S_PRECHARGE:
        if (timer == PRECHARGE_CYCLES - 9'd1)
          calibrate = 1'b1;

      // Binary band search
      // A trial that counts high keeps its bit (more capacitance). The final
      // code is then compared with its neighbour on the side its count
      // points to, and an end band still out of range is left to the loop.
      S_TRIAL:
        if (ref_back) begin
          start_recal = 1'b1;
        end else if (window_end) begin
          pick       = band_q;
          pick_count = window_total;
          timer_d    = '0;

          if (window_total == '0) begin
            cal_fail_d = 1'b1;
            state_d    = S_FAILED;
          end else if (in_range(window_total)) begin
            close = 1'b1;
          end else begin
            case (phase)
              P_BIT2, P_BIT1, P_BIT0: begin
                tried_band_d  = band_q;
                tried_count_d = window_total;
                if (window_total > COUNT_HIGH) begin
                  code_d          = band_q;
                  code_count_d    = window_total;
                  code_measured_d = 1'b1;
                end
                case (phase)
                  P_BIT2:  begin band_d = code_d | 3'd2; phase_d = P_BIT1; end
                  P_BIT1:  begin band_d = code_d | 3'd1; phase_d = P_BIT0; end
                  default:
                    if (code_measured_d) begin
                      pick       = code_d;
                      pick_count = code_count_d;
                      decide     = 1'b1;
                    end else begin
                      band_d  = code_d;
                      phase_d = P_FINAL;
                    end
                endcase
              end

              P_FINAL:
                decide = 1'b1;

              default: begin
                close = 1'b1;
                if (distance(final_count) <= distance(window_total)) begin
                  pick       = final_band;
                  pick_count = final_count;
                end
              end
            endcase
          end

          if (decide) begin
            neighbour = pick_count > COUNT_HIGH ? pick + 3'd1 : pick - 3'd1;
            if ((pick_count > COUNT_HIGH && pick == 3'd7) || (pick_count < COUNT_LOW && pick == 3'd0)) begin
              close = 1'b1;
            end else if (neighbour == tried_band_d) begin
              close = 1'b1;
              if (distance(tried_count_d) < distance(pick_count))
                pick = tried_band_d;
            end else begin
              final_band_d  = pick;
              final_count_d = pick_count;
              band_d        = neighbour;
              phase_d       = P_NEIGHBOUR;
            end
          end

          if (close) begin
            band_d   = pick;
            pre_d    = 1'b0;
            hold_d   = 1'b0;
            pump_d   = 1'b1;
            relock_d = 1'b0;
            state_d  = S_ACQUIRE;
          end
        end

      // Closed loop, loss of lock frozen until lock or time-out
      // Lock is raised and park released on the same edge, and neither
      // while a request is pending, so lock never rises over a parked
      // clk_out. A time-out after a search or an override is retried up to
      // three times with automatic recalibration on. A time-out after
      // standby starts a search that is not counted.
      S_ACQUIRE:
        if (ref_back) begin
          start_recal = 1'b1;
        end else if (lock_ok) begin
          cal_fail_d = 1'b0;
          retries_d  = '0;
          state_d    = S_LOCKED;
          if (!request) begin
            lock_d = 1'b1;
            park_d = 1'b0;
          end
        end else if (timer == ACQUIRE_CYCLES - 9'd1) begin
          lol_set = 1'b1;
          if (ctrl_auto && (relock || retries != RETRY_LIMIT)) begin
            start_recal = 1'b1;
            retry       = !relock;
          end else begin
            cal_fail_d = 1'b1;
            pump_d     = 1'b0;
            hold_d     = 1'b1;
            pre_d      = 1'b1;
            state_d    = S_FAILED;
          end
        end

      // A request pending at lock is taken here with clk_out still parked
      S_LOCKED: begin
        if (ref_back || lock_lost) begin
          lol_set = 1'b1;
          lock_d  = 1'b0;
        end else if (!lock_q && lock_ok && !request) begin
          lock_d = 1'b1;
          park_d = 1'b0;
        end

        if (ref_back || (lock_lost && ctrl_auto))
          start_recal = 1'b1;
        else if (standby_request)
          start_standby = 1'b1;
        else if (recal_pending)
          start_recal = 1'b1;
      end

      S_FAILED:
        if (ref_back)
          start_recal = 1'b1;
        else if (standby_request)
          start_standby = 1'b1;
        else if (recal_pending)
          start_recal = 1'b1;

      // Standby entry, one step a reference edge
      S_ENTER:
        case (timer)
          9'd0:    pump_d = 1'b0;
          9'd1:    hold_d = 1'b1;
          9'd2:    ring_d = 1'b0;
          default: begin
            divrst_d = 1'b1;
            state_d  = S_STANDBY;
          end
        endcase

      S_STANDBY:
        if (!standby_request) begin
          ring_d  = 1'b1;
          timer_d = '0;
          state_d = S_EXIT;
        end

      // Standby exit, divider and pumps two cycles after the ring
      S_EXIT:
        if (timer == 9'd1) begin
          divrst_d = 1'b0;
          hold_d   = 1'b0;
          pre_d    = 1'b0;
          pump_d   = 1'b1;
          relock_d = 1'b1;
          timer_d  = '0;
          state_d  = S_ACQUIRE;
        end

      default: begin
        timer_d = '0;
        state_d = S_RESET;
      end
    endcase

    // Calibration, on the override code or by a search
    if (calibrate) begin
      timer_d = '0;
      if (ctrl_override) begin
        band_d   = override_band;
        pre_d    = 1'b0;
        hold_d   = 1'b0;
        pump_d   = 1'b1;
        relock_d = 1'b0;
        state_d  = S_ACQUIRE;
      end else begin
        band_d          = FIRST_TRIAL;
        code_d          = '0;
        code_measured_d = 1'b0;
        phase_d         = P_BIT2;
        state_d         = S_TRIAL;
      end
    end

    // Recalibration and standby starts
    if (start_recal) begin
      park_d          = 1'b1;
      lock_d          = 1'b0;
      cal_fail_d      = 1'b0;
      recal_pending_d = 1'b0;
      retries_d       = retry ? retries + 2'd1 : '0;
      timer_d         = '0;
      state_d         = S_PARK;
    end

    if (start_standby) begin
      park_d  = 1'b1;
      lock_d  = 1'b0;
      timer_d = '0;
      state_d = S_ENTER;
    end

    // Fresh lock qualification on each closed-loop start
    if (state_d == S_ACQUIRE && state != S_ACQUIRE) begin
      window_valid_d = 1'b0;
      q2_run_d       = '0;
    end

    lol_d = lol_set || (lol_q && !lol_clear);
  end

  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state         <= S_RESET;
      phase         <= P_BIT2;
      timer         <= '0;
      code          <= '0;
      code_count    <= '0;
      code_measured <= 1'b0;
      tried_band    <= '0;
      tried_count   <= '0;
      final_band    <= '0;
      final_count   <= '0;
      window_cycle  <= '0;
      window_count  <= '0;
      window_valid  <= 1'b0;
      count_last    <= '0;
      q2_run        <= '0;
      relock        <= 1'b0;
      recal_pending <= 1'b0;
      retries       <= '0;
      band_q        <= FIRST_TRIAL;
      lock_q        <= 1'b0;
      lol_q         <= 1'b0;
      cal_fail      <= 1'b0;
      bias_q        <= 1'b0;
      vmid_q        <= 1'b0;
      ring_q        <= 1'b0;
      divrst_q      <= 1'b1;
      pump_q        <= 1'b0;
      hold_q        <= 1'b1;
      pre_q         <= 1'b0;
      park_q        <= 1'b1;
    end else begin
      state         <= state_d;
      phase         <= phase_d;
      timer         <= timer_d;
      code          <= code_d;
      code_count    <= code_count_d;
      code_measured <= code_measured_d;
      tried_band    <= tried_band_d;
      tried_count   <= tried_count_d;
      final_band    <= final_band_d;
      final_count   <= final_count_d;
      window_cycle  <= window_cycle_d;
      window_count  <= window_count_d;
      window_valid  <= window_valid_d;
      count_last    <= count_last_d;
      q2_run        <= q2_run_d;
      relock        <= relock_d;
      recal_pending <= recal_pending_d;
      retries       <= retries_d;
      band_q        <= band_d;
      lock_q        <= lock_d;
      lol_q         <= lol_d;
      cal_fail      <= cal_fail_d;
      bias_q        <= bias_d;
      vmid_q        <= vmid_d;
      ring_q        <= ring_d;
      divrst_q      <= divrst_d;
      pump_q        <= pump_d;
      hold_q        <= hold_d;
      pre_q         <= pre_d;
      park_q        <= park_d;
    end
  end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------
  typedef struct packed {
    logic       bias;
    logic       vmid;
    logic       ring;
    logic       divrst;
    logic       pump;
    logic       hold;
    logic       pre;
    logic [2:0] band;
  } controls_t;

  controls_t controls_q;
  controls_t controls_out;
  logic      reset_seen;
  logic      keep;
  logic      park_out;
  logic      lock_out;

  assign controls_q = {bias_q, vmid_q, ring_q, divrst_q, pump_q, hold_q, pre_q, band_q};

  // Analog controls, retimed
  // rst_n clears the sequencer at once, so the controls keep their state at
  // the first reference edge after the reset and take the reset values at
  // the second. The ring, band, divider reset and pumps then hold for at
  // least a whole reference cycle, whatever the phase of rst_n, and the
  // post-divider completes the park that rst_n asserts at once. reset_seen
  // samples the first synchronizer stage, which clears with reset_n,
  // because reset_n drives asynchronous resets.
  assign keep = !reset_n && !reset_seen;

  // reset_seen has no reset and powers up unknown. An unknown keep takes the
  // load branch, so at power-up the controls take the reset values at the
  // first edge in simulation; in silicon they may keep their power-up state
  // one edge longer.
  always_ff @(posedge ref_clk) begin
    reset_seen <= !reset_sync[0];
    if (keep)
      controls_out <= controls_out;
    else
      controls_out <= controls_q;
  end

  // Lock is retimed with park, so the two pins move on the same edge
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      park_out <= 1'b1;
      lock_out <= 1'b0;
    end else begin
      park_out <= park_q;
      lock_out <= lock_q;
    end
  end

  // A stopped reference halts the sequencer, so the loss flag from the
  // div_i domain acts on the pins directly.
  assign bias_en = controls_out.bias;
  assign vmid_en = controls_out.vmid;
  assign ring_en = controls_out.ring;
  assign div_rst = controls_out.divrst;
  assign hold    = controls_out.hold;
  assign pre     = controls_out.pre;
  assign band    = controls_out.band;
  assign pump_en = controls_out.pump && !ref_lost;
  assign park    = park_out || ref_lost;
  assign lock    = lock_out && !ref_lost;
  assign lol     = lol_q;

endmodule
