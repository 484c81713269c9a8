`timescale 1ps/1fs
// Self-checking bench of the control logic, closed around the MDLL model
module tb_logic;
  import jurtick_pkg::*;

  localparam real TREF       = 4000.0;
  localparam real PCLK_HALF  = 5150.0;
  localparam int  LOCK_LIMIT = 500;     // reference cycles, the 2 us of the lock row
  localparam int  FAIL_LIMIT = 2500;    // cycles allowed to reach CAL_FAIL through every retry
  localparam real VCTRL_LOW  = 0.15;
  localparam real VCTRL_HIGH = 0.55;

  // status fields
  localparam int S_LOCKED     = 0;
  localparam int S_LOL        = 1;
  localparam int S_LOR        = 2;
  localparam int S_CAL_FAIL   = 3;
  localparam int S_REF_ACTIVE = 4;
  localparam int S_ERR        = 5;

  logic        por_n   = 1'b0;
  logic        ref_clk = 1'b0;
  logic        pclk    = 1'b0;
  logic        presetn = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [3:0]  paddr   = '0;
  logic [15:0] pwdata  = '0;
  logic [15:0] prdata;
  logic        pslverr;
  real         ring_scale = 1.0;
  real         pump_ratio = 1.0;
  real         ripple_v   = 0.0;
  real         ripple_hz  = 25.0e6;
  logic        divck;
  real         phase_err_ps;
  real         vctrl;

  mdll_model dut (
    .por_n, .ref_clk, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pslverr,
    .ring_scale, .pump_ratio, .ripple_v, .ripple_hz, .divck, .phase_err_ps, .vctrl);

  // logic outputs seen inside the model
  wire [2:0] seq_state = dut.u_ctrl.u_seq.state;
  wire       pump_en   = dut.u_ctrl.pump_en;
  wire       inj       = dut.u_ctrl.inj;
  wire [5:0] band_code = dut.u_ctrl.band;
  wire [5:0] trim_code = dut.u_ctrl.trim;
  int        band;
  int        trim;
  assign band = int'(band_code);
  assign trim = int'(trim_code);
  wire [1:0] ratio     = dut.u_ctrl.ratio;

  // reference, stoppable at either level
  logic ref_run = 1'b1;
  always begin
    #(TREF/2.0);
    if (ref_run) ref_clk = !ref_clk;
  end

  // register clock, whose rate and phase a case can set, and which can stop
  real pclk_half  = PCLK_HALF;
  bit  pclk_run   = 1'b1;
  int  pclk_epoch = 0;

  // Each call starts a new generator after first_ps and retires the one
  // before, which ends at its next edge without toggling.
  task automatic run_pclk(input real half, input real first_ps);
    int epoch;
    pclk_half = half;
    pclk_epoch++;
    epoch = pclk_epoch;
    fork
      begin
        #(first_ps);
        while (epoch == pclk_epoch) begin
          if (pclk_run) pclk = !pclk;
          #(half);
        end
      end
    join_none
  endtask

  initial run_pclk(PCLK_HALF, PCLK_HALF);

  // state trace
  bit trace = 1'b0;
  always @(seq_state)
    if (trace) $display("    %.1f ns: state %0d band %0d trim %0d vctrl %.3f error %.1f ps", $realtime/1000.0,
                        seq_state, band, trim, vctrl, phase_err_ps);

  // states visited since the last mark
  logic [7:0] visited;
  always @(posedge ref_clk) visited[seq_state] <= 1'b1;

  task automatic mark();
    visited = '0;
  endtask

  // check bookkeeping
  int    failures = 0;
  int    case_checks;
  int    case_failed;
  string case_name;
  bit    verbose = 1'b0;

  string trace_case = "";

  task automatic begin_case(input string name);
    trace       = (trace_case == name || trace_case == "all");
    case_name   = name;
    case_checks = 0;
    case_failed = 0;
  endtask

  task automatic check(input bit ok, input string what);
    case_checks++;
    if (!ok) begin
      case_failed++;
      failures++;
      $display("  miss in %s: %s", case_name, what);
    end
  endtask

  task automatic end_case();
    $display("case %-28s %s  (%0d checks, %0d failed)", case_name,
             case_failed == 0 ? "pass" : "MISS", case_checks, case_failed);
  endtask

  // APB, zero wait states
  // The bench drives and samples on pclk falling, so nothing races the
  // register block's rising edge.
  task automatic apb_write(input logic [3:0] address, input logic [15:0] data, output logic error);
    @(negedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = address; pwdata = data;
    @(negedge pclk);
    penable = 1'b1;
    error = pslverr;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [15:0] data);
    @(negedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(negedge pclk);
    penable = 1'b1;
    data = prdata;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic apb_read_error(input logic [3:0] address, output logic [15:0] data, output logic error);
    @(negedge pclk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = address;
    @(negedge pclk);
    penable = 1'b1;
    data = prdata;
    error = pslverr;
    @(negedge pclk);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic write_ok(input logic [3:0] address, input logic [15:0] data);
    logic error;
    apb_write(address, data, error);
    check(!error, $sformatf("write of %h to register %0d answered PSLVERR", data, address));
  endtask

  function automatic logic [15:0] ctrl_word(input logic [1:0] ratio_code, input bit band_manual,
                                            input bit trim_manual, input bit restart);
    return {10'b0, trim_manual, band_manual, ratio_code, restart, 1'b1};
  endfunction

  // Power-on with the model's knobs. The ratio is written while the REF
  // domain is still in reset, as a boot sequence would.
  task automatic power_on(input real scale, input real ratio_up_dn, input logic [1:0] ratio_code);
    logic error;
    ref_run    = 1'b1;
    ring_scale = scale;
    pump_ratio = ratio_up_dn;
    ripple_v   = 0.0;
    por_n      = 1'b0;
    presetn    = 1'b0;
    dut.iref_hung_tries = 0;
    #(8.0*TREF);
    presetn    = 1'b1;
    if (ratio_code != RATIO_16) begin
      apb_write(2'd0, ctrl_word(ratio_code, 1'b0, 1'b0, 1'b0), error);
      check(!error, "ratio write answered PSLVERR");
    end
    #(2.0*TREF);
    por_n      = 1'b1;
    vctrl_max  = 0.0;
    vctrl_min  = 1.0;
    mark();
  endtask

  // Wait in reference cycles until LOCKED or CAL_FAIL
  task automatic wait_end(input int limit, output int cycles, output bit locked, output bit failed);
    locked = 1'b0;
    failed = 1'b0;
    for (cycles = 0; cycles < limit; cycles++) begin
      #(TREF);
      if (seq_state == ST_LOCKED) begin locked = 1'b1; break; end
      if (seq_state == ST_FAIL)   begin failed = 1'b1; break; end
    end
  endtask

  // Wait in reference cycles until a write has reached the sequencer
  task automatic wait_leave(input state_t from, input int limit);
    for (int i = 0; i < limit && seq_state == from; i++) #(TREF);
    check(seq_state != from, $sformatf("still in state %0d %0d cycles after the write", from, limit));
  endtask

  // VPRE, read from VCTRL while the search holds it, and the extremes of
  // VCTRL since power-on
  real vpre = 0.0;
  real vctrl_max = 0.0;
  real vctrl_min = 1.0;
  always @(posedge ref_clk) begin
    if (seq_state == ST_SEARCH) vpre <= vctrl;
    if (vctrl > vctrl_max) vctrl_max <= vctrl;
    if (vctrl < vctrl_min) vctrl_min <= vctrl;
  end

  // VCTRL moved to VCEN, once for every SETTLE that starts from VPRE
  int centre_rises = 0;
  always @(posedge dut.centre) centre_rises++;

  // checks of a finished lock
  task automatic check_locked(input int cycles, input bit locked, input int limit);
    logic [15:0] status;
    logic [15:0] band_read;
    real error_limit;
    // Supply ripple adds Tref S dV/V peak at the budget's S of 0.6
    error_limit = 10.0 + TREF * 0.6 * ripple_v / 0.7;
    check(locked, $sformatf("no lock within %0d reference cycles (state %0d)", limit, seq_state));
    if (!locked) return;
    check(cycles <= limit, $sformatf("lock took %0d cycles", cycles));
    // STATUS follows the sequencer within five pclk periods (a two-flop
    // synchroniser and a second sample that must agree)
    #(20.0*TREF > 12.0*pclk_half ? 20.0*TREF : 12.0*pclk_half);
    apb_read(2'd3, status);
    apb_read(2'd1, band_read);
    check(status[S_LOCKED] && !status[S_CAL_FAIL], $sformatf("STATUS %h after lock", status));
    check(status[10:8] == ST_LOCKED, $sformatf("STATUS state %0d after lock", status[10:8]));
    check(int'(band_read[5:0]) == band, $sformatf("BAND reads %0d, band in use %0d", band_read[5:0], band));
    check(phase_err_ps < error_limit && phase_err_ps > -error_limit,
          $sformatf("phase error %.1f ps in lock, limit %.1f ps", phase_err_ps, error_limit));
    check(vctrl >= VCTRL_LOW && vctrl <= VCTRL_HIGH, $sformatf("VCTRL %.3f V outside the control range", vctrl));
    if (verbose) $display("    band %0d trim %0d vctrl %.3f error %.2f ps, %0d cycles", band, trim, vctrl,
                          phase_err_ps, cycles);
  endtask

  task automatic start_and_lock(input real scale, input logic [1:0] ratio_code, output int cycles,
                                output bit locked);
    bit failed;
    power_on(scale, 1.0, ratio_code);
    centre_rises = 0;
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    check(centre_rises >= 1, "SETTLE did not start from VCEN");
    check(!failed, "CAL_FAIL on a start that can lock");
    check(ratio == ratio_code, $sformatf("ratio output %b, written %b", ratio, ratio_code));
    check(visited[ST_BIAS] && visited[ST_SEARCH] && visited[ST_TRIM], "start did not pass BIAS, SEARCH and TRIM");
    check_locked(cycles, locked, LOCK_LIMIT);
  endtask

  // cases

  task automatic case_start(input string name, input real scale, input logic [1:0] ratio_code);
    int cycles;
    bit locked;
    begin_case(name);
    start_and_lock(scale, ratio_code, cycles, locked);
    end_case();
  endtask

  task automatic case_bad_ratio();
    int cycles;
    bit locked;
    logic error;
    logic [15:0] value;
    begin_case("write_ratio_11");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    mark();
    apb_write(2'd0, ctrl_word(RATIO_RESERVED, 1'b0, 1'b0, 1'b0), error);
    check(error, "ratio 11 was not answered with PSLVERR");
    apb_read(2'd0, value);
    check(value[3:2] == RATIO_16, $sformatf("CTRL ratio reads %b after the refused write", value[3:2]));
    #(50.0*TREF);
    check(seq_state == ST_LOCKED && !visited[ST_BIAS], "refused write disturbed the loop");
    check(ratio == RATIO_16, "ratio output changed");
    apb_read(2'd3, value);
    check(value[S_ERR], "ERR not set by the refused write");
    write_ok(2'd3, 16'h0020);
    apb_read(2'd3, value);
    check(!value[S_ERR], "ERR not cleared by writing 1");
    end_case();
  endtask

  // Writes and reads outside the four registers: PSLVERR and ERR, nothing
  // changed, and the loop left alone
  task automatic case_unknown_address();
    int cycles;
    bit locked;
    logic error;
    logic [15:0] saved [4];
    logic [15:0] value;
    begin_case("write_unknown_address");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    mark();
    for (int address = 0; address < 3; address++) apb_read(4'(address), saved[address]);
    for (int address = 4; address < 16; address++) begin
      apb_write(4'(address), 16'hffff, error);
      check(error, $sformatf("write to unknown address %0d was not answered with PSLVERR", address));
      apb_read_error(4'(address), value, error);
      check(error && value == '0, $sformatf("read of unknown address %0d gave %h, PSLVERR %b",
                                            address, value, error));
    end
    for (int address = 0; address < 3; address++) begin
      apb_read(4'(address), value);
      check(value == saved[address], $sformatf("register %0d reads %h, %h before the writes",
                                                address, value, saved[address]));
    end
    #(50.0*TREF);
    check(seq_state == ST_LOCKED && !visited[ST_BIAS], "refused writes disturbed the loop");
    apb_read(4'd3, value);
    check(value[S_ERR] && value[S_LOCKED], $sformatf("STATUS %h after the refused writes", value));
    write_ok(4'd3, 16'h0020);
    apb_read(4'd3, value);
    check(!value[S_ERR], "ERR not cleared by writing 1");
    end_case();
  endtask

  // A reference current that fails to start: BIAS sees no DIVCK, turns
  // IREF_EN off and on again, and gives up after its second retry.
  task automatic case_iref_hung(input string name, input int tries, input bit can_start);
    int cycles;
    bit locked;
    bit failed;
    int iref_offs;
    begin_case(name);
    power_on(1.0, 1.0, RATIO_16);
    dut.iref_hung_tries = tries;
    iref_offs = 0;
    fork
      begin
        wait_end(FAIL_LIMIT, cycles, locked, failed);
      end
      forever begin
        @(negedge dut.iref_en);
        iref_offs++;
      end
    join_any
    disable fork;
    check(iref_offs == (can_start ? tries : 2),
          $sformatf("IREF_EN turned off %0d times for %0d tries", iref_offs, tries));
    if (can_start) begin
      check(!failed, "CAL_FAIL once the reference current started");
      check_locked(cycles, locked, LOCK_LIMIT);
    end else begin
      check(failed, $sformatf("no CAL_FAIL with the reference current off (state %0d)", seq_state));
      check(!visited[ST_SEARCH], "search ran without the reference current");
    end
    end_case();
  endtask

  // Target swept across band boundaries at N = 16: every point locks, and
  // the band moves by one code between neighbouring points.
  task automatic case_between_bands();
    int cycles;
    bit locked;
    bit failed;
    int last_band;
    int crossings;
    begin_case("target_between_bands");
    last_band = -1;
    crossings = 0;
    for (int i = 0; i <= 12; i++) begin
      power_on(1.0 + 0.0025*i, 1.0, RATIO_16);
      wait_end(LOCK_LIMIT, cycles, locked, failed);
      check(!failed, $sformatf("CAL_FAIL at ring scale %.4f", ring_scale));
      check_locked(cycles, locked, LOCK_LIMIT);
      if (verbose) $display("    scale %.4f band %0d vctrl %.3f", ring_scale, band, vctrl);
      if (last_band >= 0 && band != last_band) begin
        crossings++;
        check(band == last_band + 1, $sformatf("band moved from %0d to %0d between points", last_band, band));
      end
      last_band = band;
    end
    check(crossings >= 1, "the sweep crossed no band boundary");
    end_case();
  endtask

  // Target moved past an end of the bank by the ring speed, bisected between
  // a speed that locks and one that can't. At the boundary the last lock
  // must be on the end code near the end of its control range, and CAL_FAIL
  // must come with the band at that end code.
  task automatic end_run(input real scale, input logic [1:0] ratio_code, output bit locked,
                         output bit failed);
    int cycles;
    power_on(scale, 1.0, ratio_code);
    wait_end(FAIL_LIMIT, cycles, locked, failed);
    check(locked || failed, $sformatf("neither lock nor CAL_FAIL at scale %.4f", scale));
    if (locked) begin
      check(cycles <= LOCK_LIMIT, $sformatf("lock took %0d cycles at scale %.4f", cycles, scale));
      #(20.0*TREF);
    end
    if (verbose) $display("    scale %.4f band %0d vctrl %.3f vpre %.3f locked %0d failed %0d",
                          scale, band, vctrl, vpre, locked, failed);
  endtask

  task automatic case_end_band(input string name, input logic [1:0] ratio_code, input real near,
                               input real far, input int end_code);
    bit locked;
    bit failed;
    real lock_scale;
    real fail_scale;
    real mid;
    int lock_band;
    real lock_vctrl;
    real lock_vpre;
    begin_case(name);
    end_run(near, ratio_code, locked, failed);
    check(locked, $sformatf("no lock at scale %.4f", near));
    lock_band  = band;
    lock_vctrl = vctrl;
    lock_vpre  = vpre;
    end_run(far, ratio_code, locked, failed);
    check(failed && band == end_code, $sformatf("no CAL_FAIL at band %0d at scale %.4f", end_code, far));
    lock_scale = near;
    fail_scale = far;
    // Ten halvings put the boundary within 0.12% of ring speed. Near the top
    // of the range band 0's period flattens, so eight (0.47%) left the last
    // lock up to 45 mV short of the end at tt.
    for (int i = 0; i < 10; i++) begin
      mid = $sqrt(lock_scale*fail_scale);
      end_run(mid, ratio_code, locked, failed);
      if (locked) begin
        lock_scale = mid;
        lock_band  = band;
        lock_vctrl = vctrl;
        lock_vpre  = vpre;
      end else begin
        fail_scale = mid;
        check(band == end_code, $sformatf("CAL_FAIL with band %0d at scale %.4f", band, mid));
        check(end_code == 0 ? vctrl_max >= VCTRL_HIGH : vctrl_min <= VCTRL_LOW,
              $sformatf("CAL_FAIL at scale %.4f before VCTRL reached the end of its range (%.3f to %.3f V)",
                        mid, vctrl_min, vctrl_max));
      end
    end
    if (verbose) $display("    boundary between scale %.4f and %.4f", lock_scale, fail_scale);
    check(lock_band == end_code, $sformatf("last lock on band %0d, not the end code", lock_band));
    check(end_code == 0 ? lock_vctrl > lock_vpre : lock_vctrl < lock_vpre,
          $sformatf("last lock at VCTRL %.3f V, not past VPRE %.3f V", lock_vctrl, lock_vpre));
    check(end_code == 0 ? (lock_vctrl > VCTRL_HIGH - 0.04 && lock_vctrl <= VCTRL_HIGH)
                        : (lock_vctrl < VCTRL_LOW + 0.04 && lock_vctrl >= VCTRL_LOW),
          $sformatf("last lock at VCTRL %.3f V, not within 40 mV inside the end of the control range",
                    lock_vctrl));
    end_case();
  endtask

  task automatic case_pump(input string name, input real up_dn, input bit can_trim);
    int cycles;
    bit locked;
    bit failed;
    begin_case(name);
    power_on(1.0, up_dn, RATIO_16);
    wait_end(FAIL_LIMIT, cycles, locked, failed);
    if (can_trim) begin
      check(!failed, "CAL_FAIL with a pump inside the trim range");
      check_locked(cycles, locked, LOCK_LIMIT);
      check(up_dn > 1.0 ? trim > 32 : trim < 32,
            $sformatf("trim %0d for UP/DN %.2f (larger TRIM is more DN current)", trim, up_dn));
      check(phase_err_ps < 3.0 && phase_err_ps > -3.0, $sformatf("static phase error %.2f ps", phase_err_ps));
    end else begin
      check(failed, $sformatf("no CAL_FAIL with UP/DN %.2f (state %0d)", up_dn, seq_state));
      check(!visited[ST_LOCKED], "LOCKED on the way to CAL_FAIL");
      if (visited[ST_LOCK])
        check(trim == (up_dn > 1.0 ? 63 : 0), $sformatf("trim %0d at CAL_FAIL after the trim", trim));
    end
    if (verbose) $display("    trim %0d error %.2f ps", trim, phase_err_ps);
    end_case();
  endtask

  // REF stopped at either level in one state, then restarted
  // REF back: the start runs again from BIAS and locks
  task automatic relock_after_ref();
    int cycles;
    bit locked, failed;
    ref_run = 1'b1;
    mark();
    wait_end(LOCK_LIMIT + 100, cycles, locked, failed);
    check(visited[ST_BIAS], "restart did not run from BIAS");
    check(!failed, "CAL_FAIL after REF returned");
    check_locked(cycles, locked, LOCK_LIMIT + 100);
  endtask

  task automatic case_ref_stuck(input state_t when, input int into, input logic level);
    int cycles;
    bit locked;
    bit failed;
    logic [15:0] status;
    string level_name;
    string state_name;
    level_name = level ? "high" : "low";
    state_name = when.name();
    begin_case({"ref_stuck_", level_name, "_", state_name.substr(3, state_name.len() - 1).tolower()});
    power_on(1.0, 1.0, RATIO_16);
    for (cycles = 0; cycles < LOCK_LIMIT && seq_state != when; cycles++) #(TREF);
    check(seq_state == when, $sformatf("state %0d never reached", when));
    repeat (into) #(TREF);
    if (level) @(posedge ref_clk); else @(negedge ref_clk);
    ref_run = 1'b0;
    #(100.0*TREF);
    check(!pump_en && !inj, "PUMP_EN or INJ high with REF stopped");
    apb_read(2'd3, status);
    check(status[S_LOR], "LOR not flagged");
    check(!status[S_REF_ACTIVE], "REF_ACTIVE with REF stopped");
    check(!status[S_LOCKED], "LOCKED with REF stopped");
    relock_after_ref();
    apb_read(2'd3, status);
    check(status[S_LOR] && status[S_REF_ACTIVE], $sformatf("STATUS %h after REF returned", status));
    write_ok(2'd3, 16'h0004);
    apb_read(2'd3, status);
    check(!status[S_LOR], "LOR not cleared by writing 1");
    end_case();
  endtask

  // REF stopped while START holds the ring, in a search vote or in a
  // pull-in restart of SETTLE. The mux's self-timed release must let the
  // ring go, so DIVCK runs on and the detector on it flags the loss.
  task automatic case_ref_lost_in_hold(input string name, input state_t when, input real scale,
                                       input logic [1:0] ratio_code, input logic level);
    int cycles;
    bit locked;
    bit failed;
    bit found;
    logic start_was;
    real stop_ps;
    real first_divck_ps;
    int divck_edges;
    logic [15:0] status;
    begin_case(name);
    power_on(scale, 1.0, ratio_code);

    // a hold in the search's third bit, or at SETTLE's second pull-in restart
    found = 1'b0;
    for (cycles = 0; cycles < LOCK_LIMIT && !found; cycles++) begin
      start_was = dut.start;
      @(negedge ref_clk);
      #1;
      found = dut.start && !start_was && seq_state == when &&
              (when == ST_SEARCH ? dut.u_ctrl.u_seq.sar_bit == 3'd3
                                 : dut.u_ctrl.u_seq.pulling && dut.u_ctrl.u_seq.count >= 9'd4);
    end
    check(found, $sformatf("no hold found in state %0d", when));
    if (level) @(posedge ref_clk);
    ref_run = 1'b0;
    stop_ps = $realtime;
    check(dut.start, "START low when REF stopped");

    // the ring runs again after the hold's limit
    first_divck_ps = -1.0;
    fork
      begin
        @(divck);
        first_divck_ps = $realtime;
      end
      #(3.0*TREF);
    join_any
    disable fork;
    check(first_divck_ps > 0.0, "no DIVCK edge within three reference periods of the stop");
    #(90.0*TREF);
    divck_edges = 0;
    fork
      forever begin
        @(divck);
        divck_edges++;
      end
      #(10.0*TREF);
    join_any
    disable fork;
    check(divck_edges >= 10, $sformatf("%0d DIVCK edges in the last 10 reference periods", divck_edges));
    check(dut.u_ctrl.lor, "the DIVCK detector did not flag the loss");
    check(seq_state == ST_OFF, $sformatf("sequencer in state %0d, not held in reset", seq_state));
    check(!pump_en && !inj, "PUMP_EN or INJ high with REF stopped");
    apb_read(2'd3, status);
    check(status[S_LOR] && !status[S_REF_ACTIVE], $sformatf("STATUS %h with REF stopped", status));
    if (verbose) $display("    first DIVCK edge %.2f ns after the stop", (first_divck_ps - stop_ps)/1000.0);

    // and locks again once REF is back
    relock_after_ref();
    end_case();
  endtask

  // A frequency step the band can hold, then one it can't
  task automatic case_loss_of_lock();
    int cycles;
    bit locked;
    bit failed;
    int first_band;
    logic [15:0] status;
    begin_case("loss_of_lock_relock");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    first_band = band;
    write_ok(2'd3, 16'h0002);
    mark();
    // step on a REF edge, so the count of WIN lows doesn't hang on the earlier cases
    @(posedge ref_clk);
    ring_scale = 1.05;
    centre_rises = 0;
    #(40.0*TREF);
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    apb_read(2'd3, status);
    check(status[S_LOL], "first step raised no loss of lock");
    check(centre_rises == 0, "the relock moved VCTRL to VCEN");
    check(visited[ST_SETTLE] && !visited[ST_SEARCH], "first loss did not return to SETTLE alone");
    check(band == first_band, $sformatf("band moved from %0d to %0d on the first loss", first_band, band));
    check_locked(cycles, locked, LOCK_LIMIT);
    write_ok(2'd3, 16'h0002);
    mark();
    ring_scale = 1.25;
    #(40.0*TREF);
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    apb_read(2'd3, status);
    check(status[S_LOL], "second step raised no loss of lock");
    check(visited[ST_SEARCH], "second loss did not search again");
    check(band != first_band, "band unchanged after a 25% step");
    check_locked(cycles, locked, LOCK_LIMIT);
    end_case();
  endtask

  task automatic case_ratio_change();
    int cycles;
    bit locked;
    bit failed;
    begin_case("ratio_change_16_to_20");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    mark();
    write_ok(2'd0, ctrl_word(RATIO_20, 1'b0, 1'b0, 1'b0));
    wait_leave(ST_LOCKED, 20);
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    check(visited[ST_BIAS], "ratio change did not pass BIAS");
    check(ratio == RATIO_20, "ratio output not 10");
    check_locked(cycles, locked, LOCK_LIMIT);
    end_case();
  endtask

  task automatic case_restart();
    int cycles;
    bit locked;
    bit failed;
    logic [15:0] value;
    begin_case("restart");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    mark();
    write_ok(2'd0, ctrl_word(RATIO_16, 1'b0, 1'b0, 1'b1));
    apb_read(2'd0, value);
    check(!value[1], "RESTART reads back as 1");
    wait_leave(ST_LOCKED, 20);
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    check(visited[ST_BIAS] && visited[ST_SEARCH], "restart did not pass BIAS and SEARCH");
    check_locked(cycles, locked, LOCK_LIMIT);
    end_case();
  endtask

  task automatic case_band_override();
    int cycles;
    bit locked;
    bit failed;
    int auto_band;
    begin_case("band_override");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    auto_band = band;
    mark();
    write_ok(2'd1, 16'(auto_band + 1));
    check(seq_state == ST_LOCKED, "override value restarted the loop in automatic mode");
    write_ok(2'd0, ctrl_word(RATIO_16, 1'b1, 1'b0, 1'b0));
    wait_leave(ST_LOCKED, 20);
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    check(visited[ST_BIAS] && !visited[ST_SEARCH], "manual band did not pass BIAS alone");
    check(band == auto_band + 1, $sformatf("band %0d in use, %0d written", band, auto_band + 1));
    check_locked(cycles, locked, LOCK_LIMIT);
    mark();
    write_ok(2'd0, ctrl_word(RATIO_16, 1'b0, 1'b0, 1'b0));
    wait_leave(ST_LOCKED, 20);
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    check(visited[ST_SEARCH] && band == auto_band, "back in automatic mode, the search did not run again");
    check_locked(cycles, locked, LOCK_LIMIT);
    end_case();
  endtask

  task automatic case_trim_override();
    int cycles;
    bit locked;
    bit failed;
    begin_case("trim_override");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    mark();
    write_ok(2'd2, 16'd40);
    write_ok(2'd0, ctrl_word(RATIO_16, 1'b0, 1'b1, 1'b0));
    wait_leave(ST_LOCKED, 20);
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    check(visited[ST_BIAS] && !visited[ST_TRIM], "manual trim did not pass BIAS, or ran the trim");
    check(trim == 40, $sformatf("trim %0d in use, 40 written", trim));
    check_locked(cycles, locked, LOCK_LIMIT);
    end_case();
  endtask

  task automatic case_ripple();
    int cycles;
    bit locked;
    bit failed;
    int dropped;
    logic [15:0] status;
    begin_case("ripple_3mV_25MHz_10us");
    power_on(1.0, 1.0, RATIO_16);
    ripple_v  = 3.0e-3;
    ripple_hz = 25.0e6;
    wait_end(LOCK_LIMIT, cycles, locked, failed);
    check_locked(cycles, locked, LOCK_LIMIT);
    write_ok(2'd3, 16'h0002);
    dropped = 0;
    for (int i = 0; i < 2500; i++) begin
      #(TREF);
      if (seq_state != ST_LOCKED) dropped++;
    end
    apb_read(2'd3, status);
    check(dropped == 0, $sformatf("%0d cycles out of LOCKED", dropped));
    check(!status[S_LOL], "loss of lock under ripple");
    ripple_v = 0.0;
    end_case();
  endtask

  // Register clock at another rate. The new clock rises first_ps after a REF
  // rising edge, so 0 puts its rising edges on REF's where the ratio is whole.
  task automatic set_pclk(input real half, input real first_ps);
    if (pclk) @(negedge pclk);
    @(posedge ref_clk);
    run_pclk(half, first_ps);
  endtask

  // STATUS with REF stopped, read once the pclk watchdog's 32 periods and
  // the DIVCK detector have both had ample time
  task automatic check_ref_stopped();
    logic [15:0] status;
    ref_run = 1'b0;
    #(100.0*TREF + 128.0*pclk_half);
    check(!pump_en && !inj, "PUMP_EN or INJ high with REF stopped");
    apb_read(2'd3, status);
    check(status[S_LOR] && !status[S_REF_ACTIVE], $sformatf("STATUS %h with REF stopped", status));
  endtask

  task automatic check_ref_active(input string when);
    logic [15:0] status;
    apb_read(2'd3, status);
    check(status[S_LOCKED] && status[S_REF_ACTIVE], $sformatf("STATUS %h %s", status, when));
  endtask

  // Lock from reset with pclk at another rate, REF_ACTIVE while REF runs,
  // and loss of reference flagged once REF stops
  task automatic case_pclk(input string name, input real half, input real first_ps);
    int cycles;
    bit locked;
    begin_case(name);
    set_pclk(half, first_ps);
    start_and_lock(1.0, RATIO_16, cycles, locked);
    check_ref_active("in lock");
    check_ref_stopped();
    relock_after_ref();
    check_ref_active("after REF returned");
    set_pclk(PCLK_HALF, 0.0);
    end_case();
  endtask

  // pclk stopped low for 2 us in LOCKED: the loop stays locked, and the
  // register block reads REF as active once pclk runs again
  task automatic case_pclk_stopped_locked();
    int cycles;
    bit locked;
    int dropped;
    begin_case("pclk_stopped_2us_locked");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    @(negedge pclk);
    pclk_run = 1'b0;
    dropped = 0;
    for (int i = 0; i < 500; i++) begin
      #(TREF);
      if (seq_state != ST_LOCKED) dropped++;
    end
    pclk_run = 1'b1;
    check(dropped == 0, $sformatf("%0d cycles out of LOCKED with pclk stopped", dropped));
    #(20.0*TREF);
    check_ref_active("after pclk ran again");
    check_ref_stopped();
    relock_after_ref();
    check_ref_active("after REF returned");
    end_case();
  endtask

  // pclk stops once the register block has flagged REF as lost, and REF
  // comes back: the loop must lock again with pclk still stopped
  task automatic case_pclk_stopped_ref_lost();
    int cycles;
    bit locked;
    bit failed;
    begin_case("pclk_stopped_while_ref_lost");
    start_and_lock(1.0, RATIO_16, cycles, locked);
    check_ref_stopped();
    @(negedge pclk);
    pclk_run = 1'b0;
    ref_run = 1'b1;
    mark();
    wait_end(LOCK_LIMIT + 100, cycles, locked, failed);
    check(locked, $sformatf("no lock within %0d cycles of REF's return with pclk stopped (state %0d)",
                            LOCK_LIMIT + 100, seq_state));
    check(visited[ST_BIAS], "restart did not run from BIAS");
    pclk_run = 1'b1;
    #(20.0*TREF);
    check_ref_active("after pclk ran again");
    end_case();
  endtask

  initial begin
    if ($test$plusargs("verbose")) verbose = 1'b1;
    void'($value$plusargs("trace=%s", trace_case));

    case_start("start_ratio_12", 1.0, RATIO_12);
    case_start("start_ratio_16", 1.0, RATIO_16);
    case_start("start_ratio_20", 1.0, RATIO_20);
    case_start("start_slow_30pct_ratio_12", 0.7, RATIO_12);
    case_start("start_slow_30pct_ratio_16", 0.7, RATIO_16);
    case_start("start_slow_30pct_ratio_20", 0.7, RATIO_20);
    case_start("start_fast_30pct_ratio_12", 1.3, RATIO_12);
    case_start("start_fast_30pct_ratio_16", 1.3, RATIO_16);
    case_start("start_fast_30pct_ratio_20", 1.3, RATIO_20);

    case_bad_ratio();
    case_unknown_address();
    case_iref_hung("iref_hung_two_tries", 2, 1'b1);
    case_iref_hung("iref_hung_three_tries", 3, 1'b0);

    case_between_bands();
    case_end_band("beyond_fastest_band_ratio_20", RATIO_20, 1.0, 0.3, 0);
    case_end_band("beyond_slowest_band_ratio_12", RATIO_12, 1.0, 2.5, 63);

    case_pump("pump_up_dn_1p20_trimmed", 1.20, 1'b1);
    case_pump("pump_up_dn_0p80_trimmed", 0.80, 1'b1);
    case_pump("pump_up_dn_1p45_cal_fail", 1.45, 1'b0);
    case_pump("pump_up_dn_2p00_cal_fail", 2.00, 1'b0);
    case_pump("pump_up_dn_0p50_cal_fail", 0.50, 1'b0);

    // REF stops a few cycles into each state, well into the trim and LOCKED
    for (state_t s = ST_BIAS; s <= ST_LOCKED; s = state_t'(s + 3'd1)) begin
      int into;
      into = (s == ST_TRIM) ? 100 : (s == ST_LOCKED ? 50 : (s == ST_LOCK ? 20 : 5));
      case_ref_stuck(s, into, 1'b0);
      case_ref_stuck(s, into, 1'b1);
    end
    case_ref_lost_in_hold("ref_lost_low_in_search_vote", ST_SEARCH, 1.0, RATIO_16, 1'b0);
    case_ref_lost_in_hold("ref_lost_high_in_pull_in", ST_SETTLE, 1.7, RATIO_12, 1'b1);

    case_loss_of_lock();
    case_ratio_change();
    case_restart();
    case_band_override();
    case_trim_override();
    case_ripple();

    case_pclk("pclk_32ns_in_phase_with_ref", 16000.0, 0.0);
    case_pclk("pclk_32p05ns", 16025.0, 0.0);
    case_pclk("pclk_64ns", 32000.0, 1000.0);
    case_pclk_stopped_locked();
    case_pclk_stopped_ref_lost();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
