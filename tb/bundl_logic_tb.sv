// ----------------------------------------------------------------------
// bundl_logic_tb.sv    Self-checking bench of bundl_ctrl around the model
// ----------------------------------------------------------------------
`timescale 1ns/1fs

module bundl_logic_tb;

  // ----------------------------------------------------------------------
  // Constants
  // ----------------------------------------------------------------------
  localparam logic [3:0] CTRL   = 4'd0;
  localparam logic [3:0] BAND   = 4'd1;
  localparam logic [3:0] OUTSEL = 4'd2;
  localparam logic [3:0] STATUS = 4'd3;
  localparam logic [3:0] COUNT  = 4'd4;

  localparam logic [7:0] CTRL_STANDBY  = 8'h01;
  localparam logic [7:0] CTRL_RECAL    = 8'h02;
  localparam logic [7:0] CTRL_AUTO     = 8'h04;
  localparam logic [7:0] CTRL_OVERRIDE = 8'h08;

  localparam logic [3:0] S_ACQUIRE = 4'd6;
  localparam logic [3:0] S_LOCKED  = 4'd7;
  localparam logic [3:0] S_FAILED  = 4'd8;
  localparam logic [3:0] S_STANDBY = 4'd10;

  // Sequencer bounds: bias wait, divider release, four trials and the
  // acquisition timer, in reference cycles
  localparam int ACQUIRE_CYCLES = 256;
  localparam int COLD_CYCLES    = 96 + 2 + 4 * 68 + ACQUIRE_CYCLES + 40;
  localparam int RECAL_CYCLES   = 2 + 64 + 4 * 68 + ACQUIRE_CYCLES + 40;

  // A pull-in may run through three retries, so it is followed that long
  localparam int PULLIN_CYCLES  = 4 * RECAL_CYCLES;

  localparam real LIVE_LIMIT_HZ = 840e6;

  // ----------------------------------------------------------------------
  // Reference clock
  // ----------------------------------------------------------------------
  real  ref_half  = 10.0;
  real  ref_delay = 0.0;
  bit   ref_run   = 1'b1;
  logic ref_clk   = 1'b0;

  // A step of the reference's phase lengthens or shortens one low half
  initial
    forever begin
      if (!ref_clk && ref_delay != 0.0) begin
        #(ref_half + ref_delay);
        ref_delay = 0.0;
      end else
        #(ref_half);
      if (ref_run)
        ref_clk = !ref_clk;
    end

  // ----------------------------------------------------------------------
  // Logic and model
  // ----------------------------------------------------------------------
  logic       rst_n     = 1'b0;
  logic       standby   = 1'b0;
  logic       reg_we    = 1'b0;
  logic [3:0] reg_addr  = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic       lock, lol, bias_en, vmid_en, ring_en, div_rst, pump_en, hold, pre, park, sel_req;
  logic [2:0] band;
  logic [1:0] sel;
  logic       div_i, div_q, q1, q2, q3, fd_en;
  real        vctrl;
  bit         ring_dead = 1'b0;

  bundl_ctrl dut (
      .*
  );

  // A dead ring is a ring whose enable never reaches it
  bundl_model model (
      .*,
      .ring_en (ring_en && !ring_dead)
  );

  // ----------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------
  string case_name;
  int    checks = 0;
  int    failed = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    assert (ok)
    else begin
      failed++;
      $display("bench: miss %s at %.1f ns: %s", case_name, $realtime, what);
    end
  endfunction

  // A build without assertions would pass every check, so it fails the case.
  bit assertions_on = 1'b0;

  task automatic check_assertions_on();
    assert (1'b0)
    else assertions_on = 1'b1;
    if (!assertions_on) begin
      checks++;
      failed++;
      $display("bench: miss %s at %.1f ns: assertions are off in this build", case_name, $realtime);
    end
  endtask

  // ----------------------------------------------------------------------
  // Pin monitors
  // ----------------------------------------------------------------------
  // Every monitor runs through every case and is judged once at its end.
  typedef enum int {
    M_BAND_PARK,
    M_OPEN_PARK,
    M_PARK_RELEASE,
    M_SELECT,
    M_DIVIDER_RESET,
    M_LOCK_LOOP,
    M_LOCK_COUNT,
    M_LIVE_RING,
    M_LOCK_PARK,
    MONITORS
  } monitor_t;

  int    violations [MONITORS];
  string first_violation [MONITORS];

  function automatic string monitor_name(input monitor_t monitor);
    case (monitor)
      M_BAND_PARK:     return "band moved without two cycles of park";
      M_OPEN_PARK:     return "clk_out live with the loop open";
      M_PARK_RELEASE:  return "park released without lock";
      M_SELECT:        return "sel and sel_req out of protocol";
      M_DIVIDER_RESET: return "divider not at div_i = div_q = 1 in reset";
      M_LOCK_LOOP:     return "lock flagged with the loop open";
      M_LOCK_COUNT:    return "lock flagged off frequency";
      M_LIVE_RING:     return "live clk_out above 840 MHz";
      M_LOCK_PARK:     return "lock flagged with clk_out parked";
      default:         return "unknown monitor";
    endcase
  endfunction

  function automatic void flag(input monitor_t monitor, input string what);
    if (violations[monitor] == 0)
      first_violation[monitor] = $sformatf("%.1f ns: %s", $realtime, what);
    violations[monitor]++;
  endfunction

  typedef struct packed {
    logic       rst_n;
    logic       park;
    logic       ring_en;
    logic       div_rst;
    logic       pump_en;
    logic       hold;
    logic       pre;
    logic       lock;
    logic       lol;
    logic       sel_req;
    logic [2:0] band;
    logic [1:0] sel;
  } pins_t;

  pins_t  now_pins, last_pins, older_pins;
  longint sample      = 0;
  longint last_toggle = -100;
  longint sel_moved   = -100;

  // Sample index of the last change of each control pin
  longint park_rise, pump_rise, pump_fall, hold_rise, hold_fall;
  longint ring_rise, ring_fall, divrst_rise, divrst_fall, band_move;

  // Case-level records
  bit     lock_seen, pump_seen, q2_low_while_closed;
  int     band_moves;

  function automatic pins_t pins();
    pins_t p;
    p.rst_n   = rst_n;
    p.park    = park;
    p.ring_en = ring_en;
    p.div_rst = div_rst;
    p.pump_en = pump_en;
    p.hold    = hold;
    p.pre     = pre;
    p.lock    = lock;
    p.lol     = lol;
    p.sel_req = sel_req;
    p.band    = band;
    p.sel     = sel;
    return p;
  endfunction

  // Mid-cycle samples, clear of every reference edge
  always @(negedge ref_clk) begin
    bit in_reset;

    older_pins = last_pins;
    last_pins  = now_pins;
    now_pins   = pins();
    sample++;
    in_reset = !now_pins.rst_n || !last_pins.rst_n || !older_pins.rst_n;

    if (now_pins.lock)
      lock_seen = 1'b1;
    if (now_pins.pump_en)
      pump_seen = 1'b1;
    if (now_pins.pump_en && !now_pins.hold && !q2)
      q2_low_while_closed = 1'b1;

    if (now_pins.park && !last_pins.park) park_rise = sample;
    if (now_pins.pump_en && !last_pins.pump_en) pump_rise = sample;
    if (!now_pins.pump_en && last_pins.pump_en) pump_fall = sample;
    if (now_pins.hold && !last_pins.hold) hold_rise = sample;
    if (!now_pins.hold && last_pins.hold) hold_fall = sample;
    if (now_pins.ring_en && !last_pins.ring_en) ring_rise = sample;
    if (!now_pins.ring_en && last_pins.ring_en) ring_fall = sample;
    if (now_pins.div_rst && !last_pins.div_rst) divrst_rise = sample;
    if (!now_pins.div_rst && last_pins.div_rst) divrst_fall = sample;

    if (sample > 3 && !in_reset) begin
      // The band moves only after two cycles of park, or with the ring gated
      if (now_pins.band != last_pins.band) begin
        band_move = sample;
        band_moves++;
        if (now_pins.ring_en && !(now_pins.park && last_pins.park && older_pins.park))
          flag(M_BAND_PARK, $sformatf("band %0d to %0d", last_pins.band, now_pins.band));
      end

      if ((!now_pins.ring_en || now_pins.div_rst || now_pins.pre || now_pins.hold || !now_pins.pump_en)
          && !now_pins.park)
        flag(M_OPEN_PARK, "loop open and park low");

      if (last_pins.park && !now_pins.park && !now_pins.lock)
        flag(M_PARK_RELEASE, "park fell with lock low");

      // One request toggle a cycle after each select change, then sel held
      if (now_pins.sel_req != last_pins.sel_req) begin
        if (sel_moved != sample - 1)
          flag(M_SELECT, "sel_req toggled without a select change one cycle before");
        last_toggle = sample;
      end
      if (now_pins.sel != last_pins.sel) begin
        if (now_pins.sel_req != last_pins.sel_req || sample - last_toggle < 3 || sel_moved > last_toggle)
          flag(M_SELECT, $sformatf("sel moved to %0d while a request was in flight", now_pins.sel));
        sel_moved = sample;
      end
      if (sel_moved == sample - 1 && now_pins.sel_req == last_pins.sel_req)
        flag(M_SELECT, "no sel_req toggle a cycle after a select change");

      if (now_pins.div_rst && last_pins.div_rst && (div_i !== 1'b1 || div_q !== 1'b1))
        flag(M_DIVIDER_RESET, $sformatf("div_i = %b, div_q = %b", div_i, div_q));

      if (now_pins.lock && !(now_pins.pump_en && !now_pins.hold && !now_pins.pre && now_pins.ring_en
                             && !now_pins.div_rst))
        flag(M_LOCK_LOOP, "lock with pumps, hold, pre, ring or divider reset wrong");

      if (now_pins.lock && now_pins.park)
        flag(M_LOCK_PARK, "lock and park both high");
    end
  end

  longint ref_edges = 0;

  always @(posedge ref_clk)
    ref_edges++;

  int acquisitions = 0;

  always @(posedge pump_en)
    acquisitions++;

  // Divided edges over windows of 64 reference cycles in which lock is held
  int window_cycles   = 0;
  int window_edges    = 0;
  bit window_locked   = 1'b1;

  always @(posedge ref_clk) begin
    if (lock !== 1'b1)
      window_locked = 1'b0;
    window_cycles++;
    if (window_cycles == 64) begin
      if (window_locked && (window_edges < 62 || window_edges > 66))
        flag(M_LOCK_COUNT, $sformatf("%0d div_i edges in 64 reference cycles", window_edges));
      window_cycles = 0;
      window_edges  = 0;
      window_locked = 1'b1;
    end
  end

  // Ring frequency from each div_i period with park low throughout
  realtime last_div_edge = 0;
  bit      park_high_since = 1'b1;

  always @(posedge park)
    park_high_since = 1'b1;

  always @(posedge div_i) begin
    window_edges++;
    if (!park_high_since && !park && $realtime > last_div_edge
        && 16.0 / (($realtime - last_div_edge) * 1e-9) > LIVE_LIMIT_HZ)
      flag(M_LIVE_RING, $sformatf("ring at %.1f MHz", 16.0e3 / ($realtime - last_div_edge)));
    last_div_edge   = $realtime;
    park_high_since = park;
  end

  // FD cycles against the phase error
  // div_i's lead on each reference edge, within half a period. An FD cycle
  // pumps against the error when it pumps up with div_i ahead or down with
  // div_i behind.
  real ref_lead = 0.0;
  bit  fd_watch = 1'b0;
  int  fd_cycles, fd_up_cycles, fd_against, q2_low_cycles;

  always @(posedge ref_clk) begin
    ref_lead = $realtime - last_div_edge;
    if (ref_lead > ref_half)
      ref_lead -= 2.0 * ref_half;
  end

  always @(negedge ref_clk)
    if (fd_watch) begin
      if (!q2)
        q2_low_cycles++;
      if (model.fd_on) begin
        fd_cycles++;
        if (model.fd_dir)
          fd_up_cycles++;
        if (model.fd_dir ? ref_lead > 0.0 : ref_lead < 0.0) begin
          fd_against++;
          $display("FD cycle %s against a lead of %.3f ns at %.1f ns", model.fd_dir ? "up" : "down", ref_lead,
                   $realtime);
        end
      end
    end

  // ----------------------------------------------------------------------
  // Register port and waits
  // ----------------------------------------------------------------------
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
    reg_wdata = '0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_we   = 1'b0;
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  typedef struct {
    bit       lock;
    bit       lol;
    bit       cal_fail;
    bit [3:0] state;
  } status_t;

  task automatic read_status(output status_t status);
    logic [7:0] data;
    read_reg(STATUS, data);
    status.lock     = data[0];
    status.lol      = data[1];
    status.cal_fail = data[2];
    status.state    = data[7:4];
  endtask

  // Past the next monitor sample
  task automatic next_sample();
    @(negedge ref_clk);
    #1;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (lock !== 1'b1 && waited < limit) begin
      @(posedge ref_clk);
      waited++;
    end
  endtask

  // Polls STATUS until the state is `state` or `limit` cycles pass
  task automatic wait_state(input logic [3:0] state, input int limit, output int waited, output status_t status);
    longint start;
    start = ref_edges;
    read_status(status);
    while (status.state != state && ref_edges - start < longint'(limit)) begin
      cycles(6);
      read_status(status);
    end
    waited = int'(ref_edges - start);
  endtask

  task automatic set_reference(input real mhz);
    ref_half = 500.0 / mhz;
  endtask

  task automatic power_on();
    rst_n = 1'b0;
    cycles(4);
    #3.3;
    rst_n = 1'b1;
  endtask

  task automatic lock_from_cold(output bit locked);
    int waited;
    power_on();
    wait_lock(COLD_CYCLES, waited);
    locked = lock === 1'b1;
    check(locked, $sformatf("no lock %0d cycles after reset", COLD_CYCLES));
  endtask

  function automatic bit in_range(input logic [7:0] count);
    return count >= 8'd63 && count <= 8'd65;
  endfunction

  // Reference cycles from the first pump enable to lock, printed as the
  // case's pull-in. A case that never locks prints the cycles it waited.
  task automatic measure_pullin(output bit locked);
    longint  start;
    int      pullin;
    int      earlier;
    status_t status;

    earlier = acquisitions;
    start   = ref_edges;
    while (pump_en !== 1'b1 && ref_edges - start < longint'(COLD_CYCLES))
      @(posedge ref_clk);
    check(pump_en === 1'b1, "the pumps were never enabled");
    $display("pumps enabled %0d cycles after the start, band %0d", ref_edges - start, band);

    start = ref_edges;
    while (lock !== 1'b1 && ref_edges - start < longint'(PULLIN_CYCLES))
      @(posedge ref_clk);
    pullin = int'(ref_edges - start);
    locked = lock === 1'b1;
    $display("bench: pullin %s = %0d", case_name, pullin);
    if (locked) begin
      $display("lock %0d cycles after the pumps, band %0d, vctrl %.3f V", pullin, band, vctrl);
      check(acquisitions == earlier + 1,
            $sformatf("lock in acquisition %0d, after time-outs", acquisitions - earlier));
    end else begin
      read_status(status);
      check(1'b0, $sformatf("no lock %0d cycles after the pumps (state %0d cal_fail %b lol %b)", pullin,
                            status.state, status.cal_fail, status.lol));
    end
  endtask

  // Lock qualified without a time-out, then held
  task automatic hold_lock(input int count);
    status_t status;

    read_status(status);
    check(status.lock && !status.lol && !status.cal_fail && status.state == S_LOCKED,
          $sformatf("STATUS lock %b lol %b cal_fail %b state %0d", status.lock, status.lol, status.cal_fail,
                    status.state));
    cycles(count);
    check(lock === 1'b1 && lol === status.lol && park === 1'b0, $sformatf("lock not held for %0d cycles", count));
  endtask

  // Retimed analog controls
  typedef struct packed {
    logic       bias_en;
    logic       vmid_en;
    logic       ring_en;
    logic       div_rst;
    logic       pump_en;
    logic       hold;
    logic       pre;
    logic [2:0] band;
  } controls_t;

  localparam controls_t RESET_CONTROLS = '{bias_en: 1'b0, vmid_en: 1'b0, ring_en: 1'b0, div_rst: 1'b1,
                                           pump_en: 1'b0, hold: 1'b1, pre: 1'b0, band: 3'd4};

  function automatic controls_t controls();
    return '{bias_en: bias_en, vmid_en: vmid_en, ring_en: ring_en, div_rst: div_rst, pump_en: pump_en,
             hold: hold, pre: pre, band: band};
  endfunction

  // rst_n falls now: park at once, the controls kept for a whole reference
  // cycle and at their reset values after the second reference edge
  task automatic reset_and_watch();
    controls_t kept;
    realtime   fall;
    realtime   moved;
    longint    edges;
    bit        park_low;

    kept     = controls();
    fall     = $realtime;
    edges    = ref_edges;
    moved    = -1.0;
    park_low = 1'b0;
    rst_n    = 1'b0;
    #0.05;
    check(park === 1'b1 && lock === 1'b0 && lol === 1'b0, "park, lock or lol not set at once by reset");

    while ($realtime - fall < 2.0 * ref_half) begin
      if (moved < 0.0 && controls() !== kept)
        moved = $realtime - fall;
      if (park !== 1'b1)
        park_low = 1'b1;
      #0.05;
    end
    check(moved < 0.0, $sformatf("controls moved %.2f ns after rst_n fell, %0d reference edges later", moved,
                                 ref_edges - edges));
    check(!park_low, "park fell during the reset");

    while (ref_edges < edges + 2)
      @(posedge ref_clk);
    #0.5;
    check(controls() === RESET_CONTROLS, "controls not at their reset values after the second reference edge");
  endtask

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------
  // Cold start to lock, held for 600 cycles
  task automatic case_cold();
    bit         locked;
    status_t    status;
    logic [7:0] data;

    power_on();
    measure_pullin(locked);
    if (!locked)
      return;

    read_status(status);
    check(status.lock && !status.lol && !status.cal_fail && status.state == S_LOCKED,
          $sformatf("STATUS lock %b lol %b cal_fail %b state %0d", status.lock, status.lol, status.cal_fail,
                    status.state));
    read_reg(COUNT, data);
    check(in_range(data), $sformatf("COUNT %0d in lock", data));
    read_reg(BAND, data);
    check(data[2:0] == band, $sformatf("BAND reads %0d with band %0d", data, band));

    cycles(600);
    check(lock === 1'b1 && lol === 1'b0 && park === 1'b0, "lock not held for 600 cycles");
  endtask

  // Calibration that cannot succeed: cal_fail, pumps off, never lock
  task automatic case_cannot_calibrate(input real mhz, input bit wide_count);
    int         waited;
    status_t    status;
    logic [7:0] data;
    int         reads   = 0;
    int         wrapped = 0;

    set_reference(mhz);
    power_on();

    // COUNT never reads near 64 when the count must run past 127
    if (wide_count)
      repeat (COLD_CYCLES / 8) begin
        read_reg(COUNT, data);
        cycles(6);
        if (data != 0 && pump_seen == 1'b0) begin
          reads++;
          if (data < 8'd128)
            wrapped++;
        end
      end

    wait_state(S_FAILED, COLD_CYCLES, waited, status);
    check(status.state == S_FAILED && status.cal_fail && !status.lock,
          $sformatf("state %0d cal_fail %b lock %b at %.2f MHz", status.state, status.cal_fail, status.lock, mhz));
    cycles(20);
    check(!lock_seen, "lock was flagged");
    check(pump_en === 1'b0 && park === 1'b1, "pumps on or clk_out live after the failure");
    if (wide_count) begin
      check(reads > 0, "COUNT never read a count");
      check(wrapped == 0, $sformatf("%0d COUNT reads of the search below 128, of %0d", wrapped, reads));
    end
  endtask

  // End band just inside or outside reach, judged by the loop
  task automatic case_end_band(input logic [2:0] end_band, input bit reachable);
    int      waited;
    status_t status;

    power_on();
    wait_state(reachable ? S_LOCKED : S_FAILED, COLD_CYCLES, waited, status);
    check(band == end_band, $sformatf("search ended on band %0d", band));
    if (reachable) begin
      check(status.state == S_LOCKED && lock === 1'b1, $sformatf("no lock on band %0d (state %0d)", end_band,
                                                               status.state));
      check(!status.cal_fail && !status.lol, "cal_fail or lol set");
    end else begin
      check(status.state == S_FAILED && status.cal_fail, $sformatf("no cal_fail on band %0d (state %0d)",
                                                                   end_band, status.state));
      check(!lock_seen && pump_en === 1'b0, "lock seen or pumps left on");
    end
    check(pump_seen, "the loop was never closed on the end band");
  endtask

  // Search ending off frequency, pulled in by the FD with no loss of lock
  task automatic case_search_off();
    int         waited;
    logic [7:0] data;
    logic [7:0] trial_count [8];
    bit         measured [8];
    logic [2:0] trial_band;
    status_t    status;

    // Each trial's count, read as the band moves on or the loop closes
    power_on();
    trial_band = band;
    forever begin
      wait (band != trial_band || pump_en === 1'b1);
      read_reg(COUNT, data);
      trial_count[trial_band] = data;
      measured[trial_band]    = 1'b1;
      if (pump_en === 1'b1)
        break;
      trial_band = band;
    end

    data = trial_count[band];
    $display("search ended on band %0d with a count of %0d", band, data);
    check(measured[band] && (data <= 8'd61 || data >= 8'd67),
          $sformatf("search ended less than 4.5%% off (count %0d)", data));
    wait_lock(ACQUIRE_CYCLES, waited);
    check(lock === 1'b1, "no lock within the acquisition time");
    check(q2_low_while_closed, "the FD never acted during the pull-in");
    read_status(status);
    check(!status.lol && lol === 1'b0, "lol set during the pull-in");
    cycles(300);
    check(lock === 1'b1 && lol === 1'b0, "lock lost after the pull-in");
  endtask

  // Reference stopped while locked, then restored
  task automatic case_ref_stop(input bit level);
    bit      locked;
    int      waited;
    real     start;
    real     held;
    status_t status;
    int      edges_before;

    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(100);

    if (level)
      @(posedge ref_clk);
    else
      @(negedge ref_clk);
    ref_run = 1'b0;
    edges_before = window_edges;
    start = vctrl;

    // Eight div_i cycles, two to retime, and the flag
    #250;
    check(park === 1'b1 && pump_en === 1'b0 && lock === 1'b0,
          $sformatf("park %b pump_en %b lock %b 250 ns after the reference stopped", park, pump_en, lock));
    check(window_edges - edges_before >= 8, "div_i stopped with the reference");

    // vctrl held, not run away as with the pumps left on
    #750;
    held = vctrl;
    #1250;
    check(vctrl - held < 0.002 && held - vctrl < 0.002,
          $sformatf("vctrl moved %.2f mV in 1.25 us with the pumps off", (vctrl - held) * 1e3));
    check(vctrl - start < 0.04 && start - vctrl < 0.04,
          $sformatf("vctrl moved %.1f mV after the reference stopped", (vctrl - start) * 1e3));
    check(park === 1'b1 && pump_en === 1'b0 && lock === 1'b0, "loss not held while the reference is stopped");

    ref_run = 1'b1;
    wait_lock(RECAL_CYCLES, waited);
    check(lock === 1'b1, "no relock after the reference returned");
    read_status(status);
    check(status.lol, "lol not set by the loss");
    write_reg(STATUS, 8'h02);
    read_status(status);
    check(!status.lol && lol === 1'b0, "lol not cleared by writing 1");
  endtask

  // Dead ring fails at the first trial
  task automatic case_dead_ring();
    int      waited;
    status_t status;

    ring_dead = 1'b1;
    power_on();
    wait_state(S_FAILED, 96 + 2 + 68 + 40, waited, status);
    check(status.state == S_FAILED && status.cal_fail, $sformatf("no cal_fail at the first trial (state %0d)",
                                                                 status.state));
    cycles(400);
    check(!pump_seen && !lock_seen, "pumps enabled or lock flagged on a dead ring");
  endtask

  // Standby requested during the search waits for lock to be qualified,
  // and lock is never flagged
  task automatic case_standby_in_search();
    int         waited;
    logic [2:0] kept;
    status_t    status;

    power_on();
    cycles(96 + 2 + 80);
    standby = 1'b1;
    wait (pump_en === 1'b1);
    kept = band;
    wait_state(S_STANDBY, ACQUIRE_CYCLES + 40, waited, status);
    check(status.state == S_STANDBY, "standby not taken after the search");
    check(!lock_seen, "lock flagged while standby was pending");
    check(pump_fall - pump_rise >= 64 && !status.lol && !status.cal_fail,
          $sformatf("standby taken %0d cycles after the pumps, lol %b cal_fail %b", pump_fall - pump_rise,
                    status.lol, status.cal_fail));
    check(band == kept, "band changed on standby entry");
    cycles(200);
    standby = 1'b0;
    wait_lock(ACQUIRE_CYCLES + 10, waited);
    check(lock === 1'b1 && band == kept, "no relock on the kept band");
    cycles(4);
    check(park === 1'b0, "park held after lock");
  endtask

  // Band override written during the search: the search ends, lock is
  // qualified without being flagged, and the override band is taken
  task automatic case_override_in_search(input logic [2:0] code);
    int waited;

    power_on();
    wait (div_rst === 1'b0);
    cycles(40);
    write_reg(BAND, {5'b0, code});
    write_reg(CTRL, CTRL_OVERRIDE);
    check(pump_en === 1'b0 && pre === 1'b1, "override written after the search");
    wait_lock(COLD_CYCLES + RECAL_CYCLES, waited);
    check(lock === 1'b1, "no lock after the override");
    check(band == code, $sformatf("first lock on band %0d with the override at %0d", band, code));
    check(acquisitions == 2, $sformatf("%0d acquisitions, not the search's and the override's", acquisitions));
    cycles(4);
    check(park === 1'b0 && lol === 1'b0, "park held or lol set after lock");
  endtask

  // Standby entry, 1 ms hold and exit with relock
  task automatic case_standby_hold();
    bit         locked;
    int         waited;
    logic [2:0] kept;
    logic       kept_lol;
    longint     entry;
    status_t    status;

    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(200);
    kept     = band;
    kept_lol = lol;

    write_reg(CTRL, CTRL_STANDBY);
    wait (div_rst === 1'b1);
    next_sample();
    entry = park_rise;
    check(pump_fall == entry + 1 && hold_rise == entry + 2 && ring_fall == entry + 3 && divrst_rise == entry + 4,
          $sformatf("entry steps at %0d %0d %0d %0d cycles after park", pump_fall - entry, hold_rise - entry,
                    ring_fall - entry, divrst_rise - entry));
    check(lock === 1'b0, "lock not cleared on standby entry");

    #1_000_000;
    check(div_i === 1'b1 && div_q === 1'b1 && q2 === 1'b1, "divider or q2 not held high in standby");
    check(band == kept && lol == kept_lol, "band or lol changed in standby");

    write_reg(CTRL, 8'h00);
    wait (pump_en === 1'b1);
    next_sample();
    check(divrst_fall == ring_rise + 2 && hold_fall == ring_rise + 2 && pump_rise == ring_rise + 2,
          $sformatf("divider, hold and pumps released %0d %0d %0d cycles after the ring", divrst_fall - ring_rise,
                    hold_fall - ring_rise, pump_rise - ring_rise));
    wait_lock(ACQUIRE_CYCLES, waited);
    check(lock === 1'b1, "no relock within the acquisition time");
    $display("relock %0d cycles after the pumps", waited);
    read_status(status);
    check(band == kept && status.lol == kept_lol, "band or lol changed across standby");
  endtask

  // Relock that cannot succeed: the reference moves during standby
  task automatic case_failed_relock(input bit auto_recal, input real mhz);
    bit         locked;
    int         waited;
    logic [2:0] kept;
    status_t    status;
    longint     enabled;

    write_reg(CTRL, auto_recal ? CTRL_AUTO : 8'h00);
    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(100);
    kept = band;

    write_reg(CTRL, CTRL_STANDBY | (auto_recal ? CTRL_AUTO : 8'h00));
    wait_state(S_STANDBY, 40, waited, status);
    set_reference(mhz);
    cycles(200);
    lock_seen = 1'b0;
    write_reg(CTRL, auto_recal ? CTRL_AUTO : 8'h00);
    wait (pump_en === 1'b1);
    enabled = sample;

    // lol frozen until the acquisition timer runs out
    wait (lol === 1'b1 || lock === 1'b1);
    check(lock !== 1'b1, "relock flagged on the kept band");
    check(sample - enabled >= longint'(ACQUIRE_CYCLES - 2), $sformatf("lol set %0d cycles after the pumps", sample - enabled));

    if (auto_recal) begin
      wait_lock(RECAL_CYCLES, waited);
      check(lock === 1'b1, "no lock after the automatic search");
      check(band != kept, "automatic search kept the band");
      read_status(status);
      check(status.lol && !status.cal_fail, "lol clear or cal_fail set after the search");
    end else begin
      wait_state(S_FAILED, 20, waited, status);
      check(status.state == S_FAILED && status.cal_fail && status.lol, "time-out did not set cal_fail and lol");
      check(pump_en === 1'b0 && park === 1'b1, "pumps on or clk_out live after the time-out");
      write_reg(CTRL, CTRL_STANDBY);
      wait_state(S_STANDBY, 40, waited, status);
      check(status.state == S_STANDBY, "standby refused after the time-out");
      check(band == kept, "band changed after the time-out");
    end
  endtask

  // Recalibration while locked: park held before the band moves
  task automatic case_recal_park();
    bit         locked;
    int         waited;
    logic [2:0] kept;
    longint     parked;

    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(100);
    kept = band;
    band_moves = 0;

    write_reg(CTRL, CTRL_RECAL);
    wait (park === 1'b1);
    next_sample();
    parked = sample;
    wait (lock === 1'b0);
    wait (band_moves > 0 || lock === 1'b1);
    check(band_moves > 0, "the search moved no band");
    check(band_move >= parked + 2, $sformatf("band moved %0d cycles after park", band_move - parked));
    wait_lock(RECAL_CYCLES, waited);
    check(lock === 1'b1 && band == kept, $sformatf("relock on band %0d after band %0d", band, kept));
    check(lol === 1'b0, "lol set by the recalibration");
    cycles(4);
    check(park === 1'b0, "park held after lock");
  endtask

  // Band override while locked, then back to the searched band
  task automatic case_override_park(input logic [2:0] code);
    bit         locked;
    int         waited;
    logic [2:0] kept;
    logic [7:0] data;
    longint     parked;

    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(100);
    kept = band;

    write_reg(BAND, {5'b0, code});
    cycles(10);
    check(band == kept && lock === 1'b1, "BAND write acted without the override bit");
    write_reg(CTRL, CTRL_OVERRIDE);
    wait (park === 1'b1);
    next_sample();
    parked = sample;
    wait (band == code);
    next_sample();
    check(band_move >= parked + 2, $sformatf("band moved %0d cycles after park", band_move - parked));
    wait_lock(RECAL_CYCLES, waited);
    check(lock === 1'b1 && band == code, $sformatf("no lock on the override band %0d", code));
    check(lol === 1'b0, "lol set during the acquisition on the override band");
    read_reg(BAND, data);
    check(data == {5'b0, code}, $sformatf("BAND reads %0d under override %0d", data, code));

    write_reg(CTRL, 8'h00);
    wait (lock === 1'b0);
    wait_lock(RECAL_CYCLES, waited);
    check(lock === 1'b1 && band == kept, $sformatf("band %0d after the override, %0d before", band, kept));
  endtask

  // Output select writes, valid and invalid, back to back and in reset
  task automatic case_outsel();
    bit         locked;
    logic [7:0] data;
    int         toggles;
    logic       request;
    logic [7:0] choices [3] = '{8'd1, 8'd2, 8'd0};

    lock_from_cold(locked);
    if (!locked)
      return;

    foreach (choices[i]) begin
      logic [7:0] value;
      value = choices[i];
      request = sel_req;
      write_reg(OUTSEL, value);
      cycles(4);
      check(sel == value[1:0] && sel_req != request, $sformatf("sel %0d after writing %0d", sel, value));
    end

    request = sel_req;
    write_reg(OUTSEL, 8'd3);
    write_reg(OUTSEL, 8'd6);
    cycles(4);
    read_reg(OUTSEL, data);
    check(data == 8'd0 && sel == 2'd0 && sel_req == request, "an invalid OUTSEL write acted");

    // Back-to-back writes: each change gets its own toggle, sel ends on the last
    toggles = 0;
    request = sel_req;
    @(negedge ref_clk);
    reg_we = 1'b1;
    reg_addr = OUTSEL;
    reg_wdata = 8'd1;
    @(negedge ref_clk);
    reg_wdata = 8'd2;
    @(negedge ref_clk);
    reg_we = 1'b0;
    repeat (12) begin
      @(negedge ref_clk);
      if (sel_req != request)
        toggles++;
      request = sel_req;
    end
    check(sel == 2'd2 && toggles >= 1 && toggles <= 2, $sformatf("sel %0d after %0d toggles", sel, toggles));
    check(lock === 1'b1, "select writes disturbed the lock");

    // Reset returns the select to 800 MHz with park asserted
    rst_n = 1'b0;
    #1;
    check(sel == 2'd0 && park === 1'b1, "reset left sel or park");
    cycles(3);
    rst_n = 1'b1;
    read_reg(OUTSEL, data);
    check(data == 8'd0, "OUTSEL not reset");
  endtask

  // Reset at seeded random points
  task automatic case_reset_random();
    int   seed = 16_01_2026;
    int   waited;

    power_on();
    for (int k = 0; k < 10; k++) begin
      int run;
      run = 50 + $urandom(seed) % 700;
      seed = seed + 7;
      cycles(run);
      #($urandom(seed) % 19 + 0.37);
      reset_and_watch();
      cycles(1 + $urandom(seed) % 5);
      #($urandom(seed) % 17 + 0.71);
      rst_n = 1'b1;
    end
    wait_lock(COLD_CYCLES, waited);
    check(lock === 1'b1, "no lock after the last reset");
  endtask

  // Writes to invalid addresses and read-only fields
  task automatic case_invalid_writes();
    bit         locked;
    int         seed = 4242;
    logic [7:0] earlier [0:4];
    logic [7:0] data;
    logic [2:0] kept;
    logic       request;

    lock_from_cold(locked);
    if (!locked)
      return;
    write_reg(CTRL, CTRL_AUTO);
    for (int a = 0; a < 5; a++)
      read_reg(4'(a), earlier[a]);
    kept = band;
    request = sel_req;

    for (int k = 0; k < 40; k++)
      write_reg(4'(5 + k % 11), 8'($urandom(seed)));
    write_reg(COUNT, 8'hff);
    write_reg(STATUS, 8'hfd);
    write_reg(OUTSEL, 8'h03);

    for (int a = 0; a < 3; a++) begin
      read_reg(4'(a), data);
      check(data == earlier[a], $sformatf("register %0d reads %0h, was %0h", a, data, earlier[a]));
    end
    read_reg(STATUS, data);
    check(data == earlier[3], $sformatf("STATUS reads %0h, was %0h", data, earlier[3]));
    for (int a = 5; a < 16; a++) begin
      read_reg(4'(a), data);
      check(data == 8'd0, $sformatf("address %0d reads %0h", a, data));
    end
    check(band == kept && sel_req == request && lock === 1'b1, "an invalid write moved the band, sel or lock");
  endtask

  // Cold start with the reference off 50 MHz, automatic recalibration on
  task automatic case_pull(input real ppm);
    bit locked;

    set_reference(50.0 * (1.0 + ppm * 1e-6));
    power_on();
    cycles(4);
    write_reg(CTRL, CTRL_AUTO);
    measure_pullin(locked);
    if (locked)
      hold_lock(300);
  endtask

  // Reset at one point of the band search, then a cold start, automatic
  // recalibration on
  task automatic case_search_reset(input int point);
    bit locked;

    power_on();
    cycles(4);
    write_reg(CTRL, CTRL_AUTO);
    wait (div_rst === 1'b0);
    cycles(3 + 20 * point);
    #(0.37 + 1.9 * point);
    check(ring_en === 1'b1 && pump_en === 1'b0 && pre === 1'b1, $sformatf("reset point %0d outside the search",
                                                                          point));
    reset_and_watch();
    cycles(2);
    #3.3;
    rst_n = 1'b1;
    cycles(4);
    write_reg(CTRL, CTRL_AUTO);
    measure_pullin(locked);
    if (locked)
      hold_lock(300);
  endtask

  // Reset while locked, rst_n just before or just after a reference edge
  task automatic case_reset_edge(input bit ahead);
    bit locked;

    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(100);
    @(posedge ref_clk);
    #(ahead ? 2.0 * ref_half - 0.1 : 0.1);
    reset_and_watch();
    cycles(2);
    #3.3;
    rst_n = 1'b1;
    measure_pullin(locked);
    if (locked)
      hold_lock(100);
  endtask

  // Reset while the reference is stopped
  // The loss flag must survive rst_n, or the pumps run on a frozen PD.
  task automatic case_reset_ref_stopped();
    bit  locked;
    bit  moved;
    real held;

    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(100);
    @(negedge ref_clk);
    ref_run = 1'b0;
    #250;
    check(park === 1'b1 && pump_en === 1'b0 && lock === 1'b0, "loss not flagged 250 ns after the reference stopped");

    // The filter settles from the last pump pulse for a few hundred ns
    moved = 1'b0;
    rst_n = 1'b0;
    for (int step = 0; step < 400; step++) begin
      #5;
      if (step == 100)
        held = vctrl;
      if (pump_en !== 1'b0 || park !== 1'b1 || lock !== 1'b0)
        moved = 1'b1;
    end
    check(!moved, "pumps on, clk_out unparked or lock raised in reset with the reference stopped");
    check(vctrl - held < 0.002 && held - vctrl < 0.002,
          $sformatf("vctrl moved %.2f mV in reset with the reference stopped", (vctrl - held) * 1e3));

    ref_run = 1'b1;
    cycles(4);
    #3.3;
    rst_n = 1'b1;
    measure_pullin(locked);
    if (locked)
      hold_lock(100);
  endtask

  // Step of the reference's phase in lock
  // The loop must pull the phase back with no FD cycle against the error,
  // whichever side of the window Q3 holds from lock.
  task automatic case_ref_step(input real shift);
    bit  locked;
    int  waited;
    real lead;

    lock_from_cold(locked);
    if (!locked)
      return;
    cycles(200);
    lead = ref_lead;
    fd_watch = 1'b1;
    @(posedge ref_clk);
    #2.0;
    ref_delay = shift;
    cycles(2);
    $display("lead %.3f ns before the step and %.3f ns after, q1 %b q3 %b", lead, ref_lead, q1, q3);

    // Two cycles of q2 low clear lock, which is then qualified again
    for (int k = 0; k < 20 && lock === 1'b1; k++)
      @(posedge ref_clk);
    wait_lock(ACQUIRE_CYCLES, waited);
    check(lock === 1'b1, $sformatf("no relock %0d cycles after the step", waited));
    cycles(100);
    fd_watch = 1'b0;
    $display("FD cycles %0d (%0d up), q2 low in %0d cycles, relock %0d cycles after the lock fell", fd_cycles,
             fd_up_cycles, q2_low_cycles, waited);
    check(q2_low_cycles > 0, "the phase never left the PD's window");
    check(fd_against == 0, $sformatf("%0d FD cycles against the phase error", fd_against));
    check(lock === 1'b1, "lock not held after the relock");
  endtask

  // Acquisitions from now until the state is failed or locked, each
  // checked for cal_fail clear while it runs
  task automatic count_acquisitions(input int limit, output int count, output status_t status);
    longint start;

    count = 0;
    start = ref_edges;
    status.state = S_ACQUIRE;
    while (pump_en === 1'b1 && ref_edges - start < longint'(limit))
      @(posedge ref_clk);
    while (status.state != S_FAILED && status.state != S_LOCKED && ref_edges - start < longint'(limit)) begin
      while (pump_en !== 1'b1 && ref_edges - start < longint'(limit))
        @(posedge ref_clk);
      if (pump_en !== 1'b1)
        break;
      count++;
      read_status(status);
      check(!status.cal_fail && status.state == S_ACQUIRE,
            $sformatf("acquisition %0d: cal_fail %b state %0d", count, status.cal_fail, status.state));
      while (pump_en === 1'b1 && lock !== 1'b1 && ref_edges - start < longint'(limit))
        @(posedge ref_clk);
      cycles(8);
      read_status(status);
    end
  endtask

  // Searches that cannot lock: three retries with automatic recalibration,
  // then cal_fail
  task automatic case_retry_search();
    int      count;
    status_t status;

    set_reference(100.0);
    power_on();
    cycles(4);
    write_reg(CTRL, CTRL_AUTO);
    count_acquisitions(COLD_CYCLES + 4 * RECAL_CYCLES, count, status);
    check(count == 4, $sformatf("%0d acquisitions before the failure, not 4", count));
    check(status.state == S_FAILED && status.cal_fail && status.lol,
          $sformatf("state %0d cal_fail %b lol %b after the retries", status.state, status.cal_fail, status.lol));
    cycles(20);
    check(!lock_seen && pump_en === 1'b0 && park === 1'b1, "lock seen, pumps on or clk_out live after the failure");
  endtask

  // The retry count starts again once lock is qualified
  task automatic case_retry_count_reset();
    int      count;
    int      waited;
    status_t status;

    set_reference(100.0);
    power_on();
    cycles(4);
    write_reg(CTRL, CTRL_AUTO);

    // The second acquisition runs at 50 MHz on band 0, which cannot reach
    // 800 MHz, so lock comes from the second or third retry
    for (int k = 0; k < COLD_CYCLES + RECAL_CYCLES && acquisitions < 2; k++)
      @(posedge ref_clk);
    check(acquisitions == 2, $sformatf("%0d acquisitions at 100 MHz, not 2", acquisitions));
    set_reference(50.0);
    wait_lock(3 * RECAL_CYCLES, waited);
    check(lock === 1'b1 && acquisitions >= 3, $sformatf("lock %b after %0d acquisitions", lock, acquisitions));
    read_status(status);
    check(status.lol && !status.cal_fail, "lol clear or cal_fail set after the lock on a retry");
    cycles(100);

    // A recalibration that cannot lock gets three retries again. The
    // reference moves only once clk_out is parked.
    write_reg(CTRL, CTRL_AUTO | CTRL_RECAL);
    wait (park === 1'b1);
    set_reference(100.0);
    count_acquisitions(5 * RECAL_CYCLES, count, status);
    check(count == 4, $sformatf("%0d acquisitions in the recalibration, not 4", count));
    check(status.state == S_FAILED && status.cal_fail, $sformatf("state %0d cal_fail %b after the retries",
                                                                 status.state, status.cal_fail));
  endtask

  // Override band that cannot lock: retried with automatic recalibration,
  // failed at once without it, and left by clearing the override
  task automatic case_override_timeout(input logic [2:0] code, input bit auto_recal);
    bit         locked;
    int         count;
    int         waited;
    logic [2:0] kept;
    status_t    status;
    logic [7:0] base;

    base = auto_recal ? CTRL_AUTO : 8'h00;
    lock_from_cold(locked);
    if (!locked)
      return;
    write_reg(CTRL, base);
    cycles(100);
    kept = band;

    write_reg(BAND, {5'b0, code});
    write_reg(CTRL, base | CTRL_OVERRIDE);
    wait (lock === 1'b0);
    count_acquisitions((auto_recal ? 4 : 1) * RECAL_CYCLES + 100, count, status);
    check(count == (auto_recal ? 4 : 1), $sformatf("%0d acquisitions on the override band", count));
    check(status.state == S_FAILED && status.cal_fail && status.lol && band == code,
          $sformatf("state %0d cal_fail %b lol %b band %0d", status.state, status.cal_fail, status.lol, band));

    write_reg(CTRL, base);
    wait_lock(RECAL_CYCLES, waited);
    check(lock === 1'b1 && band == kept, $sformatf("lock %b on band %0d after the override, %0d before", lock,
                                                   band, kept));
  endtask

  // ----------------------------------------------------------------------
  // Case selection and limits
  // ----------------------------------------------------------------------
  function automatic real plusarg_mhz(input string name, input real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value))
      return value;
    return fallback;
  endfunction

  function automatic logic [2:0] override_code();
    int code;
    if ($value$plusargs("override=%d", code))
      return 3'(code);
    return 3'd3;
  endfunction

  function automatic int plusarg_count(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value))
      $fatal(1, "bench: case %s needs +%s", case_name, name);
    return value;
  endfunction

  function automatic bit starts_with(input string text, input string head);
    return text.len() > head.len() && text.substr(0, head.len() - 1) == head;
  endfunction

  // Simulated-time limit of every case, far past its own waits
  initial begin
    #3_000_000;
    $display("bench: miss %s at %.1f ns: case ran past its simulated-time limit", case_name, $realtime);
    $finish;
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("bench: no +case given");
      $finish;
    end
    $display("bench: start %s", case_name);
    check_assertions_on();

    case (case_name)
      "cold_tt", "cold_slow", "cold_fast", "cold_slow_cold", "cold_fast_hot":
        case_cold();
      "ref_slow":
        case_cannot_calibrate(plusarg_mhz("ref_mhz", 25.0), 1'b0);
      "ref_fast":
        case_cannot_calibrate(plusarg_mhz("ref_mhz", 100.0), 1'b0);
      "count_wrap":
        case_cannot_calibrate(50.0 / 3.0, 1'b1);
      "end7_inside":
        case_end_band(3'd7, 1'b1);
      "end7_outside":
        case_end_band(3'd7, 1'b0);
      "end0_inside":
        case_end_band(3'd0, 1'b1);
      "end0_outside":
        case_end_band(3'd0, 1'b0);
      "search_off":
        case_search_off();
      "ref_stop_high":
        case_ref_stop(1'b1);
      "ref_stop_low":
        case_ref_stop(1'b0);
      "dead_ring":
        case_dead_ring();
      "standby_in_search":
        case_standby_in_search();
      "standby_hold":
        case_standby_hold();
      "failed_relock_auto":
        case_failed_relock(1'b1, plusarg_mhz("ref_mhz", 44.0));
      "failed_relock_manual":
        case_failed_relock(1'b0, plusarg_mhz("ref_mhz", 44.0));
      "recal_park":
        case_recal_park();
      "override_park":
        case_override_park(override_code());
      "outsel":
        case_outsel();
      "reset_random":
        case_reset_random();
      "invalid_writes":
        case_invalid_writes();
      "override_in_search":
        case_override_in_search(override_code());
      "reset_before_edge":
        case_reset_edge(1'b1);
      "reset_after_edge":
        case_reset_edge(1'b0);
      "reset_ref_stopped":
        case_reset_ref_stopped();
      "ref_step_late":
        case_ref_step(7.0);
      "ref_step_early":
        case_ref_step(-7.0);
      "retry_search":
        case_retry_search();
      "retry_count_reset":
        case_retry_count_reset();
      "retry_override":
        case_override_timeout(override_code(), 1'b1);
      "override_timeout":
        case_override_timeout(override_code(), 1'b0);
      default:
        if (starts_with(case_name, "pull_"))
          case_pull(real'(plusarg_count("ref_ppm")));
        else if (starts_with(case_name, "search_reset_"))
          case_search_reset(plusarg_count("reset_point"));
        else begin
          $display("bench: unknown case %s", case_name);
          $finish;
        end
    endcase

    for (int m = 0; m < MONITORS; m++)
      check(violations[m] == 0, $sformatf("%s: %0d times, first at %s", monitor_name(monitor_t'(m)), violations[m],
                                          first_violation[m]));

    $display("bench: result %s checks = %0d failed = %0d", case_name, checks, failed);
    $display("bench: end %s", case_name);
    $finish;
  end

endmodule
