// Self-checking testbench of the calibration logic, run inside the real-number model of soktrimldo.

`timescale 1ns / 1ps

module logic_tb;

  localparam realtime CLK_HALF_NS = 500.0;
  localparam logic [5:0] MID = 6'b100000;

  localparam logic [2:0] S_OFF     = 3'd0;
  localparam logic [2:0] S_WAIT    = 3'd1;
  localparam logic [2:0] S_SEARCH  = 3'd2;
  localparam logic [2:0] S_RELEASE = 3'd3;
  localparam logic [2:0] S_RUN     = 3'd4;

  localparam int RESET_SYNC_CLKS = 2;   // bok to rst_n
  localparam int WAIT_CLKS       = 12;  // synchronised vok high
  localparam int SEARCH_CLKS     = 18;
  localparam int RELEASE_CLKS    = 24;
  localparam int CAL_LIMIT_CLKS  = 200;
  localparam int MAX_SAMPLES     = 600;
  localparam int MAX_SEGMENTS    = 12;
  localparam realtime BENCH_LIMIT_NS = 40e6;
  localparam real VOUT_REARM_MV  = 15.0;  // VOUT band from a dip in RUN until the re-arm ends

  real        vin      = 0.0;
  real        iload_ma = 0.0;
  real        temp_c   = 27.0;
  real        vout;
  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       byp = 1'b0;
  logic       rdy, bo;
  logic [5:0] code;

  soktrimldo_model dut (
    .vin      (vin),
    .iload_ma (iload_ma),
    .temp_c   (temp_c),
    .clk      (clk),
    .en       (en),
    .byp      (byp),
    .vout     (vout),
    .rdy      (rdy),
    .bo       (bo),
    .code     (code)
  );

  // CLOCK
  // A stopped clock rests low.
  bit clk_run = 1'b1;
  int clk_edges = 0;

  always #(CLK_HALF_NS) clk = clk_run ? ~clk : 1'b0;
  always @(posedge clk) clk_edges++;

  // FAILURES
  int    failures = 0;
  string scenario = "start";

  task automatic fail(input string what);
    failures++;
    $display("fail at %0.1f us, %s: %s", $realtime / 1000.0, scenario, what);
  endtask

  function automatic string state_name(logic [2:0] state);
    case (state)
      S_OFF:     return "OFF";
      S_WAIT:    return "WAIT";
      S_SEARCH:  return "SEARCH";
      S_RELEASE: return "RELEASE";
      S_RUN:     return "RUN";
      default:   return $sformatf("%b", state);
    endcase
  endfunction

  // EXPECTED CODE
  // The latch keeps a trial bit while e_cal > 0, that is while the trial code lies below the
  // balance code. The search therefore ends on the largest code strictly below the balance,
  // clamped to 0..63: a balance of exactly 32 gives 31.
  function automatic int expected_code(real balance);
    if (balance <= 0.0) return 0;
    if (balance > 63.0) return 63;
    return int'($ceil(balance)) - 1;
  endfunction

  // RECORDER
  // Samples are taken at the falling clock edge: they hold what the next rising edge acts on.
  bit         recording = 1'b0;
  int         samples   = 0;
  logic [2:0] rec_state   [MAX_SAMPLES];
  logic       rec_bok     [MAX_SAMPLES];
  logic       rec_vok     [MAX_SAMPLES];
  logic [6:0] rec_outputs [MAX_SAMPLES];  // {cal, pu, ss, lat_en, lat_clk, rdy, bo}
  logic [5:0] rec_code    [MAX_SAMPLES];
  logic [5:0] rec_trim    [MAX_SAMPLES];
  logic       rec_byp     [MAX_SAMPLES];
  real        rec_vout    [MAX_SAMPLES];

  always @(negedge clk)
    if (recording && samples < MAX_SAMPLES) begin
      rec_state[samples]   = dut.u_sar.state;
      rec_bok[samples]     = dut.bok;
      rec_vok[samples]     = dut.u_sar.vok_s;
      rec_outputs[samples] = {dut.cal, dut.pu, dut.ss, dut.lat_en, dut.lat_clk, rdy, bo};
      rec_code[samples]    = code;
      rec_trim[samples]    = dut.trim;
      rec_byp[samples]     = byp;
      rec_vout[samples]    = vout;
      samples++;
    end

  // SEQUENCE CHECK
  // The record is cut into runs of one state. Clock counts: two synchroniser clocks from bok,
  // one clock in OFF, WAIT until 12 clocks in a row with the synchronised vok high, 18 clocks of
  // SEARCH with one strobe in every third, 24 clocks of RELEASE, then RUN. A re-arm starts in
  // RUN with the flag set and keeps cal low outside SEARCH and pu low throughout. With flagged
  // set, BO must stay high until the final RUN.
  int wait_restarts;   // vok_s falls within the last WAIT
  int longest_broken;  // longest vok_s run in the last WAIT that a fall ended

  function automatic logic [6:0] outputs_in(logic [2:0] state, bit rearm, bit flagged, int clock,
                                            bit last);
    case (state)
      S_SEARCH:  return {1'b1, !rearm, 1'b0, 1'b1, clock % 3 == 2, 1'b0, flagged};
      S_RELEASE: return {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, flagged};
      S_RUN:     return last ? 7'b0000010 : 7'b0000001;
      default:   return {!rearm, !rearm, 1'b0, 1'b0, 1'b0, 1'b0, flagged};
    endcase
  endfunction

  task automatic check_sequence(input string expected, input bit rearm, input bit flagged);
    int         first [MAX_SEGMENTS];
    int         length [MAX_SEGMENTS];
    logic [2:0] state [MAX_SEGMENTS];
    int         segments, vok_high_run, off_after_bias;
    logic [5:0] held;
    string      seen;

    segments = 0;
    seen     = "";
    for (int i = 0; i < samples; i++) begin
      if (i == 0 || rec_state[i] !== rec_state[i - 1]) begin
        seen = {seen, (i == 0) ? "" : " ", state_name(rec_state[i])};
        if (segments < MAX_SEGMENTS) begin
          first[segments]  = i;
          length[segments] = 0;
          state[segments]  = rec_state[i];
        end
        segments++;
      end
      if (segments <= MAX_SEGMENTS) length[segments - 1]++;
    end

    if (seen != expected) begin
      fail($sformatf("state sequence %s, expected %s", seen, expected));
      return;
    end

    if (state[0] == S_OFF) begin
      off_after_bias = 0;
      for (int i = first[0]; i < first[1]; i++)
        if (rec_bok[i] === 1'b1) off_after_bias++;
      if (off_after_bias != RESET_SYNC_CLKS)
        fail($sformatf("WAIT entered %0d clocks after bok, expected %0d",
                       off_after_bias + 1, RESET_SYNC_CLKS + 1));
    end

    held = rearm ? rec_code[0] : MID;
    for (int k = 0; k < segments; k++) begin
      logic [2:0] next;
      bit         last;

      last = (k == segments - 1);
      next = last ? state[k] : state[k + 1];

      if (state[k] == S_WAIT && next == S_SEARCH) begin
        wait_restarts  = 0;
        longest_broken = 0;
        vok_high_run   = 0;
        for (int i = first[k]; i < first[k] + length[k]; i++) begin
          if (rec_vok[i] === 1'b1) begin
            vok_high_run++;
          end else begin
            if (vok_high_run > 0) wait_restarts++;
            if (vok_high_run > longest_broken) longest_broken = vok_high_run;
            vok_high_run = 0;
          end
        end
        // a re-arm after a stopped clock starts on the synchroniser's samples from before the dip
        if (vok_high_run != WAIT_CLKS || length[k] < WAIT_CLKS + (rearm ? 0 : 1))
          fail($sformatf("WAIT left after %0d clocks with vok, %0d in all, expected %0d with vok",
                         vok_high_run, length[k], WAIT_CLKS));
      end
      if (state[k] == S_SEARCH && next == S_RELEASE && length[k] != SEARCH_CLKS)
        fail($sformatf("SEARCH lasted %0d clocks, expected %0d", length[k], SEARCH_CLKS));
      if (state[k] == S_RELEASE && next == S_RUN && length[k] != RELEASE_CLKS)
        fail($sformatf("RELEASE lasted %0d clocks, expected %0d", length[k], RELEASE_CLKS));

      for (int i = first[k]; i < first[k] + length[k]; i++) begin
        logic [6:0] expected_outputs;

        expected_outputs = outputs_in(state[k], rearm, flagged, i - first[k], last);
        if (rec_outputs[i] !== expected_outputs) begin
          fail($sformatf("%s clock %0d: {cal pu ss lat_en lat_clk rdy bo} %b, expected %b",
                         state_name(state[k]), i - first[k], rec_outputs[i], expected_outputs));
          break;
        end
      end

      // the code in force: the trial code from mid-scale in SEARCH, and outside it mid-scale
      // before a first search ends and the held code once one has
      if (state[k] == S_RELEASE)              held = rec_code[first[k]];
      else if (state[k] == S_WAIT && !rearm) held = MID;
      if (state[k] == S_SEARCH && rec_code[first[k]] !== MID)
        fail($sformatf("SEARCH started on code %b", rec_code[first[k]]));
      if (state[k] != S_SEARCH)
        for (int i = first[k]; i < first[k] + length[k]; i++)
          if (rec_code[i] !== held) begin
            fail($sformatf("%s clock %0d: code %0d, held %0d", state_name(state[k]),
                           i - first[k], rec_code[i], held));
            break;
          end
    end

    for (int i = 0; i < samples; i++)
      if (rec_trim[i] !== (rec_byp[i] ? MID : rec_code[i])) begin
        fail($sformatf("trim %b with byp %b and code %b", rec_trim[i], rec_byp[i], rec_code[i]));
        break;
      end
  endtask

  // A dip that the loop rides through must not become an outage while the search runs again.
  task automatic check_vout_band(input real reference_v);
    for (int i = 0; i < samples; i++)
      if (rec_vout[i] < reference_v - VOUT_REARM_MV / 1000.0
          || rec_vout[i] > reference_v + VOUT_REARM_MV / 1000.0) begin
        fail($sformatf("VOUT %0.4f V in %s, %0.4f V before the dip", rec_vout[i],
                       state_name(rec_state[i]), reference_v));
        break;
      end
  endtask

  // STEPS
  task automatic clocks(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic wait_for_state(input logic [2:0] state);
    int n;

    n = 0;
    while (dut.u_sar.state !== state && n < CAL_LIMIT_CLKS) begin
      @(negedge clk);
      n++;
    end
    if (dut.u_sar.state !== state)
      fail($sformatf("%s not reached in %0d clocks", state_name(state), CAL_LIMIT_CLKS));
  endtask

  task automatic power_down();
    @(negedge clk);
    #100 en = 1'b0;
    #1;
    if (dut.u_sar.state !== S_OFF || rdy !== 1'b0 || bo !== 1'b0)
      fail($sformatf("EN low: state %s, rdy %b, bo %b", state_name(dut.u_sar.state), rdy, bo));
    clocks(3);
  endtask

  task automatic start_enable(input real balance);
    dut.cal_balance_code = balance;
    @(negedge clk);
    samples   = 0;
    recording = 1'b1;
    #100 en = 1'b1;
  endtask

  task automatic finish_calibration(input int expected,
                                    input string order = "OFF WAIT SEARCH RELEASE RUN",
                                    input bit flagged = 1'b0);
    wait_for_state(S_RUN);
    clocks(3);
    #1 recording = 1'b0;
    check_sequence(order, 1'b0, flagged);
    if (code !== 6'(expected))
      fail($sformatf("balance %0.3f: code %0d, expected %0d", dut.balance_t_code, code, expected));
  endtask

  task automatic calibrate(input real balance);
    power_down();
    start_enable(balance);
    #1 finish_calibration(expected_code(dut.balance_t_code));
  endtask

  // The record starts at the dip and ends once the re-arm is back in RUN.
  task automatic finish_rearm(input string order, input real vout_before_v);
    int n;

    n = 0;
    while (!(dut.u_sar.state === S_RUN && rdy === 1'b1) && n < CAL_LIMIT_CLKS) begin
      @(negedge clk);
      n++;
    end
    clocks(3);
    #1 recording = 1'b0;
    check_sequence(order, 1'b1, 1'b1);
    check_vout_band(vout_before_v);
    if (code !== 6'(expected_code(dut.balance_t_code)) || bo !== 1'b0 || rdy !== 1'b1)
      fail($sformatf("after the re-arm: balance %0.3f, code %0d, bo %b, rdy %b",
                     dut.balance_t_code, code, bo, rdy));
  endtask

  // VIN falls below the falling trip, but not below the por trip
  task automatic shallow_dip();
    vin = dut.vok_fall_v - 0.02;
    #1;
    if (dut.u_sar.armed === 1'b1 && (bo !== 1'b1 || rdy !== 1'b0))
      fail($sformatf("VIN below the trip in %s: bo %b, rdy %b", state_name(dut.u_sar.state), bo,
                     rdy));
  endtask

  // While VIN is low the latch decides on a starved amplifier: the balance moves far off, so a
  // bit decided then and kept shows in the code.
  real true_balance;

  task automatic starved_dip_begin();
    true_balance         = dut.cal_balance_code;
    dut.cal_balance_code = (true_balance > 32.0) ? 3.3 : 60.3;
    shallow_dip();
  endtask

  task automatic starved_dip_end();
    vin                  = dut.vdd_v;
    dut.cal_balance_code = true_balance;
  endtask

  // ABORT
  // EN falls part-way through a state; the next enable must run a whole calibration on the new
  // balance, so a code kept from the aborted one shows.
  task automatic abort_in(input logic [2:0] state, input int after_clks);
    scenario = $sformatf("EN low in %s", state_name(state));
    power_down();
    start_enable(20.4);
    wait_for_state(state);
    clocks(after_clks);
    recording = 1'b0;

    #300 en = 1'b0;
    #1;
    if (dut.u_sar.state !== S_OFF)
      fail($sformatf("state %s right after EN fell", state_name(dut.u_sar.state)));
    if ({dut.cal, dut.pu, dut.ss, dut.lat_en, dut.lat_clk, rdy, bo} !== 7'b1100000)
      fail($sformatf("{cal pu ss lat_en lat_clk rdy bo} %b right after EN fell",
                     {dut.cal, dut.pu, dut.ss, dut.lat_en, dut.lat_clk, rdy, bo}));
    clocks(5);
    if (dut.u_sar.state !== S_OFF || rdy !== 1'b0)
      fail($sformatf("state %s, rdy %b with EN low for 5 clocks", state_name(dut.u_sar.state),
                     rdy));

    start_enable(45.3);
    #1 finish_calibration(expected_code(dut.balance_t_code));
  endtask

  task automatic check_vok(input real level, input logic expected);
    vin = level;
    #100;
    if (dut.vok !== expected)
      fail($sformatf("vok %b at VIN %0.3f V, expected %b", dut.vok, level, expected));
  endtask

  // BROWN-OUT IN RUN
  // The dip starts the record. The re-arm is to find a new code, so the balance moves by a few
  // codes while VIN is low.
  real vout_before_v;

  task automatic dip_in_run(input real new_balance);
    vout_before_v = vout;
    @(negedge clk);
    #100 shallow_dip();
    dut.cal_balance_code = new_balance;
    samples   = 0;
    recording = 1'b1;
  endtask

  // TEMPERATURE
  task automatic hold_temperature(input int celsius, input int held_code,
                                  inout real low_balance, inout real high_balance);
    temp_c = celsius;
    @(negedge clk);
    if (dut.balance_t_code < low_balance)  low_balance  = dut.balance_t_code;
    if (dut.balance_t_code > high_balance) high_balance = dut.balance_t_code;
    if (code !== 6'(held_code) || dut.trim !== 6'(held_code) || dut.u_sar.state !== S_RUN
        || rdy !== 1'b1)
      fail($sformatf("%0d C: code %0d, trim %0d, state %s, rdy %b", celsius, code, dut.trim,
                     state_name(dut.u_sar.state), rdy));
  endtask

  // UNKNOWN OUTPUTS
  // Every output of the logic, and VOUT, must be known from the first release of the reset on.
  // One failure is counted each time an output turns unknown.
  bit          released = 1'b0;
  logic [20:0] unknown_before = '0;

  always @(posedge dut.u_sar.rst_n) released = 1'b1;

  always @(clk, rdy, bo, code, dut.trim, dut.cal, dut.pu, dut.ss, dut.lat_en, dut.lat_clk)
    if (released) begin
      logic [20:0] outputs, unknown;

      outputs = {rdy, bo, code, dut.trim, dut.cal, dut.pu, dut.ss, dut.lat_en, dut.lat_clk, 1'b0};
      for (int i = 1; i < 21; i++) unknown[i] = (outputs[i] !== 1'b0) && (outputs[i] !== 1'b1);
      unknown[0] = (vout != vout);
      if ((unknown & ~unknown_before) != 0)
        fail($sformatf("unknown output {rdy bo code trim cal pu ss lat_en lat_clk vout} %b",
                       unknown));
      unknown_before = unknown;
    end

  // WATCHDOG
  // A bounded wait in every step keeps the bench finite; this stop is the backstop.
  initial begin
    #(BENCH_LIMIT_NS);
    $fatal(1, "logic_tb: not finished after %0.0f us", BENCH_LIMIT_NS / 1000.0);
  end

  // SCENARIOS
  real balances [] = '{-3.0, -0.2, 0.0, 0.3, 1.0, 1.2, 15.5, 30.8, 31.0, 31.6, 32.0, 32.17,
                       32.5, 33.0, 33.4, 47.9, 62.6, 63.0, 63.3, 64.0, 70.0};
  real low_balance, high_balance;
  int  edges_before;

  initial begin
    wait (dut.params_loaded);
    vin    = dut.vdd_v;
    temp_c = dut.temp_nom_c;
    clocks(5);

    // model at its parameter temperature, the hysteresis of vok, the trip of pok
    scenario = "model";
    if (dut.lsb_t_mv != dut.lsb_mv || dut.balance_t_code != dut.cal_balance_code)
      fail($sformatf("at %0.2f C: step %0.6f mV, balance %0.6f", temp_c, dut.lsb_t_mv,
                     dut.balance_t_code));
    check_vok((dut.vok_rise_v + dut.vok_fall_v) / 2.0, 1'b1);
    check_vok(dut.vok_fall_v - 0.01, 1'b0);
    check_vok((dut.vok_rise_v + dut.vok_fall_v) / 2.0, 1'b0);
    check_vok(dut.vok_rise_v + 0.01, 1'b1);
    vin = dut.por_trip_v - 0.01;
    #1;
    if (dut.pok !== 1'b0) fail($sformatf("pok %b at VIN %0.3f V", dut.pok, vin));
    vin = dut.por_trip_v + 0.01;
    #1;
    if (dut.pok !== 1'b1) fail($sformatf("pok %b at VIN %0.3f V", dut.pok, vin));
    vin = dut.vdd_v;

    // search over the trim range, both ends and both signs of offset
    foreach (balances[k]) begin
      scenario = $sformatf("search, balance %0.2f", balances[k]);
      calibrate(balances[k]);
    end

    // search away from the parameter temperature
    scenario = "search at 0 C";
    temp_c = 0.0;
    calibrate(40.1);
    scenario = "search at 85 C";
    temp_c = 85.0;
    calibrate(40.1);
    temp_c = dut.temp_nom_c;

    // EN rises with VIN below the trip: OFF and WAIT pass with vok low
    scenario = "vok low through OFF";
    power_down();
    vin = dut.vok_fall_v - 0.05;
    start_enable(45.3);
    clocks(20);
    if (dut.u_sar.state !== S_WAIT || bo !== 1'b0)
      fail($sformatf("VIN low after EN: state %s, bo %b", state_name(dut.u_sar.state), bo));
    vin = dut.vdd_v;
    finish_calibration(45);

    // vok falls twice in WAIT: after a few counted clocks, then two clocks before the count
    // would end, the latest fall that still reaches the logic through its synchroniser
    scenario = "vok low in WAIT";
    power_down();
    start_enable(45.3);
    wait_for_state(S_WAIT);
    clocks(6);
    vin = dut.vok_fall_v - 0.05;
    clocks(3);
    vin = dut.vdd_v;
    for (int n = 0; n < WAIT_CLKS && dut.u_sar.cnt != WAIT_CLKS - 3; n++) @(negedge clk);
    vin = dut.vok_fall_v - 0.05;
    clocks(3);
    vin = dut.vdd_v;
    finish_calibration(45);
    if (wait_restarts != 2 || longest_broken != WAIT_CLKS - 1)
      fail($sformatf("WAIT restarted %0d times, at most %0d clocks counted; expected 2 and %0d",
                     wait_restarts, longest_broken, WAIT_CLKS - 1));

    // vok low in SEARCH and in RELEASE: back to WAIT, and no bit decided on the low VIN is kept
    scenario = "vok low in SEARCH";
    power_down();
    start_enable(45.3);
    wait_for_state(S_SEARCH);
    clocks(7);
    starved_dip_begin();
    clocks(5);
    if (dut.u_sar.state !== S_WAIT || code !== MID || dut.cal !== 1'b1 || dut.pu !== 1'b1)
      fail($sformatf("after the dip: state %s, code %b, cal %b, pu %b",
                     state_name(dut.u_sar.state), code, dut.cal, dut.pu));
    starved_dip_end();
    finish_calibration(45, "OFF WAIT SEARCH WAIT SEARCH RELEASE RUN");

    scenario = "vok low in RELEASE";
    power_down();
    start_enable(20.4);
    wait_for_state(S_RELEASE);
    clocks(10);
    starved_dip_begin();
    clocks(5);
    starved_dip_end();
    finish_calibration(20, "OFF WAIT SEARCH RELEASE WAIT SEARCH RELEASE RUN");

    // EN low in each state before RUN, and in RUN
    abort_in(S_WAIT, 4);
    abort_in(S_SEARCH, 8);
    abort_in(S_RELEASE, 10);
    abort_in(S_RUN, 5);

    // BROWN-OUT
    // RDY and BO move with the dip, the search runs again on a held code, and VOUT stays up. The
    // held code is 40 and the new balance gives 43.
    scenario = "vok low in RUN";
    calibrate(40.1);
    dip_in_run(43.6);
    clocks(5);
    vin = dut.vdd_v;
    finish_rearm("RUN WAIT SEARCH RELEASE RUN", vout_before_v);

    scenario = "vok low in a re-arm's WAIT";
    calibrate(40.1);
    dip_in_run(43.6);
    clocks(5);
    vin = dut.vdd_v;
    wait_for_state(S_WAIT);
    while (dut.u_sar.cnt < 5) @(negedge clk);
    shallow_dip();
    clocks(3);
    vin = dut.vdd_v;
    finish_rearm("RUN WAIT SEARCH RELEASE RUN", vout_before_v);
    if (wait_restarts != 1)
      fail($sformatf("WAIT restarted %0d times, expected 1", wait_restarts));

    scenario = "vok low in a re-arm's SEARCH";
    calibrate(40.1);
    dip_in_run(43.6);
    clocks(5);
    vin = dut.vdd_v;
    wait_for_state(S_SEARCH);
    clocks(7);
    starved_dip_begin();
    clocks(5);
    if (dut.u_sar.state !== S_WAIT || code !== 6'd40 || dut.cal !== 1'b0 || bo !== 1'b1)
      fail($sformatf("after the dip: state %s, code %0d, cal %b, bo %b",
                     state_name(dut.u_sar.state), code, dut.cal, bo));
    starved_dip_end();
    finish_rearm("RUN WAIT SEARCH WAIT SEARCH RELEASE RUN", vout_before_v);

    scenario = "vok low in a re-arm's RELEASE";
    calibrate(40.1);
    dip_in_run(43.6);
    clocks(5);
    vin = dut.vdd_v;
    wait_for_state(S_RELEASE);
    clocks(10);
    starved_dip_begin();
    clocks(5);
    starved_dip_end();
    finish_rearm("RUN WAIT SEARCH RELEASE WAIT SEARCH RELEASE RUN", vout_before_v);

    // EN low during a re-arm: everything is reset at once, and the next enable calibrates in full
    scenario = "EN low in a re-arm";
    calibrate(40.1);
    dip_in_run(43.6);
    clocks(5);
    vin = dut.vdd_v;
    wait_for_state(S_SEARCH);
    clocks(4);
    recording = 1'b0;
    #300 en = 1'b0;
    #1;
    if (dut.u_sar.state !== S_OFF || dut.u_sar.armed !== 1'b0 || rdy !== 1'b0 || bo !== 1'b0
        || {dut.cal, dut.pu} !== 2'b11)
      fail($sformatf("right after EN fell: state %s, armed %b, rdy %b, bo %b, cal %b, pu %b",
                     state_name(dut.u_sar.state), dut.u_sar.armed, rdy, bo, dut.cal, dut.pu));
    clocks(5);
    start_enable(20.4);
    #1 finish_calibration(20);

    // CLK stopped in RUN: RDY drops and BO rises with no clock edge, the flag holds after VIN
    // is back, and the re-arm runs once the clock restarts
    scenario = "brown-out with CLK stopped";
    calibrate(40.1);
    clk_run = 1'b0;
    #2000;
    edges_before  = clk_edges;
    vout_before_v = vout;
    shallow_dip();
    dut.cal_balance_code = 43.6;
    #5000 vin = dut.vdd_v;
    #20000;
    if (clk_edges != edges_before || rdy !== 1'b0 || bo !== 1'b1 || dut.u_sar.state !== S_RUN)
      fail($sformatf("CLK stopped, VIN back: %0d clock edges, rdy %b, bo %b, state %s",
                     clk_edges - edges_before, rdy, bo, state_name(dut.u_sar.state)));
    samples   = 0;
    recording = 1'b1;
    clk_run   = 1'b1;
    finish_rearm("RUN WAIT SEARCH RELEASE RUN", vout_before_v);

    // DEEP DIP
    // VIN below the por trip resets everything: BO stays high until the full calibration that
    // follows ends with RDY high, and the first search pulls the pass gate up as after EN
    scenario = "deep dip with CLK running";
    calibrate(40.1);
    dut.cal_balance_code = 22.4;
    vin = dut.por_trip_v - 0.3;
    #2000;
    if (dut.u_sar.state !== S_OFF || dut.u_sar.armed !== 1'b0 || rdy !== 1'b0 || bo !== 1'b1)
      fail($sformatf("VIN below the por trip: state %s, armed %b, rdy %b, bo %b",
                     state_name(dut.u_sar.state), dut.u_sar.armed, rdy, bo));
    @(negedge clk);
    samples   = 0;
    recording = 1'b1;
    #100 vin = dut.vdd_v;
    finish_calibration(22, "OFF WAIT SEARCH RELEASE RUN", 1'b1);

    scenario = "deep dip with CLK stopped";
    calibrate(40.1);
    clk_run = 1'b0;
    #2000;
    dut.cal_balance_code = 22.4;
    vin = 0.0;
    #2000 vin = dut.vdd_v;
    #20000;
    if (rdy !== 1'b0 || bo !== 1'b1 || dut.u_sar.state !== S_OFF)
      fail($sformatf("CLK stopped, VIN back: rdy %b, bo %b, state %s", rdy, bo,
                     state_name(dut.u_sar.state)));
    samples   = 0;
    recording = 1'b1;
    clk_run   = 1'b1;
    finish_calibration(22, "OFF WAIT SEARCH RELEASE RUN", 1'b1);

    // EN low clears BO at once, and EN rising with VIN good leaves it low
    scenario = "EN low after a deep dip";
    calibrate(40.1);
    vin = 0.0;
    #2000 vin = dut.vdd_v;
    clocks(10);
    if (bo !== 1'b1) fail($sformatf("bo %b after the dip", bo));
    #100 en = 1'b0;
    #1;
    if (bo !== 1'b0) fail($sformatf("bo %b right after EN fell", bo));
    clocks(3);
    start_enable(20.4);
    #1 finish_calibration(20);

    // the later of pok low and EN low wins, with CLK stopped
    scenario = "power-up with EN low";
    power_down();
    clk_run = 1'b0;
    vin = 0.0;
    #2000 vin = dut.vdd_v;
    #2000 en = 1'b1;
    #1;
    if (bo !== 1'b0) fail($sformatf("bo %b after EN rose on a good VIN", bo));
    clk_run = 1'b1;
    power_down();

    scenario = "EN high before VIN";
    clk_run = 1'b0;
    vin = 0.0;
    #2000 en = 1'b1;
    #2000 vin = dut.vdd_v;
    #1;
    if (bo !== 1'b1) fail($sformatf("bo %b after VIN rose with EN high", bo));
    clk_run = 1'b1;
    power_down();

    // bias dip in RUN: bok is ignored once RUN is reached
    scenario = "bok low in RUN";
    calibrate(40.1);
    force dut.bok = 1'b0;
    clocks(5);
    release dut.bok;
    clocks(5);
    if (dut.u_sar.state !== S_RUN || rdy !== 1'b1 || code !== 6'd40 || dut.cal !== 1'b0)
      fail($sformatf("after the dip: state %s, rdy %b, code %0d, cal %b",
                     state_name(dut.u_sar.state), rdy, code, dut.cal));

    // BYP in RUN
    scenario = "BYP in RUN";
    calibrate(40.1);
    @(negedge clk);
    #100 byp = 1'b1;
    #1;
    for (int i = 0; i < 10; i++) begin
      if (dut.trim !== MID || code !== 6'd40 || dut.u_sar.state !== S_RUN || rdy !== 1'b1)
        fail($sformatf("byp high: trim %b, code %0d, state %s, rdy %b",
                       dut.trim, code, state_name(dut.u_sar.state), rdy));
      @(negedge clk);
    end
    #100 byp = 1'b0;
    #1;
    if (dut.trim !== 6'd40 || code !== 6'd40)
      fail($sformatf("byp fallen: trim %0d, code %0d, expected 40", dut.trim, code));

    // BYP through a calibration: the DAC holds mid-scale at every strobe, so every bit is
    // decided alike (63 for a balance above 32, 0 below)
    scenario = "BYP through calibration";
    byp = 1'b1;
    power_down();
    start_enable(40.1);
    #1 finish_calibration(63);
    @(negedge clk);
    #100 byp = 1'b0;
    #1;
    if (dut.trim !== 6'd63)
      fail($sformatf("byp fallen: trim %0d, expected 63", dut.trim));

    // code frozen in RUN while the temperature sweeps 0 to 85 C and back; the model's balance
    // must cross a code boundary, or the sweep proves nothing
    scenario = "temperature sweep in RUN";
    calibrate(40.1);
    low_balance  = dut.balance_t_code;
    high_balance = dut.balance_t_code;
    for (int t = 26; t >= 0; t--) hold_temperature(t, 40, low_balance, high_balance);
    for (int t = 1; t <= 85; t++) hold_temperature(t, 40, low_balance, high_balance);
    for (int t = 84; t >= 0; t--) hold_temperature(t, 40, low_balance, high_balance);
    if (expected_code(low_balance) == 40 && expected_code(high_balance) == 40)
      fail($sformatf("balance stayed within %0.3f..%0.3f, inside code 40", low_balance,
                     high_balance));
    temp_c = dut.temp_nom_c;

    power_down();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
