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
  localparam int MAX_SAMPLES     = 400;
  localparam realtime BENCH_LIMIT_NS = 20e6;

  real        vin      = 0.0;
  real        iload_ma = 0.0;
  real        temp_c   = 27.0;
  real        vout;
  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic       byp = 1'b0;
  logic       rdy;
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
    .code     (code)
  );

  always #(CLK_HALF_NS) clk = ~clk;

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
  logic [4:0] rec_outputs [MAX_SAMPLES];  // {cal, ss, lat_en, lat_clk, rdy}
  logic [5:0] rec_code    [MAX_SAMPLES];
  logic [5:0] rec_trim    [MAX_SAMPLES];
  logic       rec_byp     [MAX_SAMPLES];

  always @(negedge clk)
    if (recording && samples < MAX_SAMPLES) begin
      rec_state[samples]   = dut.u_sar.state;
      rec_bok[samples]     = dut.bok;
      rec_vok[samples]     = dut.u_sar.vok_s;
      rec_outputs[samples] = {dut.cal, dut.ss, dut.lat_en, dut.lat_clk, rdy};
      rec_code[samples]    = code;
      rec_trim[samples]    = dut.trim;
      rec_byp[samples]     = byp;
      samples++;
    end

  // SEQUENCE CHECK
  // Clock counts after EN: two synchroniser clocks from bok, one clock in OFF, WAIT until 12
  // clocks in a row with the synchronised vok high, 18 clocks of SEARCH with one strobe in every
  // third, 24 clocks of RELEASE, then RUN.
  int wait_restarts;   // vok_s falls within WAIT
  int longest_broken;  // longest vok_s run in WAIT that a fall ended

  function automatic logic [4:0] outputs_in(logic [2:0] state);
    case (state)
      S_SEARCH:  return 5'b10100;
      S_RELEASE: return 5'b01000;
      S_RUN:     return 5'b00001;
      default:   return 5'b10000;
    endcase
  endfunction

  task automatic check_sequence();
    logic [2:0] order [5] = '{S_OFF, S_WAIT, S_SEARCH, S_RELEASE, S_RUN};
    int         first [5];
    int         length [5];
    int         runs, vok_high_run, off_after_bias;
    string      seen;

    runs = 0;
    seen = "";
    for (int i = 0; i < samples; i++) begin
      if (i == 0 || rec_state[i] !== rec_state[i - 1]) begin
        seen = {seen, (i == 0) ? "" : " ", state_name(rec_state[i])};
        if (runs < 5 && rec_state[i] === order[runs]) begin
          first[runs]  = i;
          length[runs] = 0;
        end
        runs++;
      end
      if (runs <= 5) length[runs - 1]++;
    end

    if (runs != 5 || seen != "OFF WAIT SEARCH RELEASE RUN") begin
      fail($sformatf("state sequence %s", seen));
      return;
    end

    off_after_bias = 0;
    for (int i = first[0]; i < first[1]; i++)
      if (rec_bok[i] === 1'b1) off_after_bias++;
    if (off_after_bias != RESET_SYNC_CLKS)
      fail($sformatf("WAIT entered %0d clocks after bok, expected %0d",
                     off_after_bias + 1, RESET_SYNC_CLKS + 1));

    wait_restarts  = 0;
    longest_broken = 0;
    vok_high_run   = 0;
    for (int i = first[1]; i < first[2]; i++) begin
      if (rec_vok[i] === 1'b1) begin
        vok_high_run++;
      end else begin
        if (vok_high_run > 0) wait_restarts++;
        if (vok_high_run > longest_broken) longest_broken = vok_high_run;
        vok_high_run = 0;
      end
    end
    if (vok_high_run != WAIT_CLKS || length[1] <= WAIT_CLKS)
      fail($sformatf("WAIT left after %0d clocks with vok, %0d in all, expected %0d with vok",
                     vok_high_run, length[1], WAIT_CLKS));

    if (length[2] != SEARCH_CLKS)
      fail($sformatf("SEARCH lasted %0d clocks, expected %0d", length[2], SEARCH_CLKS));
    if (length[3] != RELEASE_CLKS)
      fail($sformatf("RELEASE lasted %0d clocks, expected %0d", length[3], RELEASE_CLKS));

    for (int run = 0; run < 5; run++)
      for (int i = first[run]; i < first[run] + length[run]; i++) begin
        logic [4:0] expected;

        expected    = outputs_in(order[run]);
        expected[1] = (order[run] == S_SEARCH) && ((i - first[run]) % 3 == 2);
        if (rec_outputs[i] !== expected) begin
          fail($sformatf("%s clock %0d: {cal ss lat_en lat_clk rdy} %b, expected %b",
                         state_name(order[run]), i - first[run], rec_outputs[i], expected));
          break;
        end
      end

    for (int i = 0; i < samples; i++)
      if (rec_trim[i] !== (rec_byp[i] ? MID : rec_code[i])) begin
        fail($sformatf("trim %b with byp %b and code %b", rec_trim[i], rec_byp[i], rec_code[i]));
        break;
      end

    for (int i = first[3]; i < samples; i++)
      if (rec_code[i] !== rec_code[first[3]]) begin
        fail($sformatf("code moved from %0d to %0d after SEARCH", rec_code[first[3]], rec_code[i]));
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
    if (dut.u_sar.state !== S_OFF || rdy !== 1'b0)
      fail($sformatf("EN low: state %s, rdy %b", state_name(dut.u_sar.state), rdy));
    clocks(3);
  endtask

  task automatic start_enable(input real balance);
    dut.cal_balance_code = balance;
    @(negedge clk);
    samples   = 0;
    recording = 1'b1;
    #100 en = 1'b1;
  endtask

  task automatic finish_calibration(input int expected);
    wait_for_state(S_RUN);
    clocks(3);
    #1 recording = 1'b0;
    check_sequence();
    if (code !== 6'(expected))
      fail($sformatf("balance %0.3f: code %0d, expected %0d", dut.balance_t_code, code, expected));
  endtask

  task automatic calibrate(input real balance);
    power_down();
    start_enable(balance);
    #1 finish_calibration(expected_code(dut.balance_t_code));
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
    if ({dut.cal, dut.ss, dut.lat_en, dut.lat_clk, rdy} !== 5'b10000)
      fail($sformatf("{cal ss lat_en lat_clk rdy} %b right after EN fell",
                     {dut.cal, dut.ss, dut.lat_en, dut.lat_clk, rdy}));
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
  logic [18:0] unknown_before = '0;

  always @(posedge dut.u_sar.rst_n) released = 1'b1;

  always @(clk, rdy, code, dut.trim, dut.cal, dut.ss, dut.lat_en, dut.lat_clk)
    if (released) begin
      logic [18:0] outputs, unknown;

      outputs = {rdy, code, dut.trim, dut.cal, dut.ss, dut.lat_en, dut.lat_clk, 1'b0};
      for (int i = 1; i < 19; i++) unknown[i] = (outputs[i] !== 1'b0) && (outputs[i] !== 1'b1);
      unknown[0] = (vout != vout);
      if ((unknown & ~unknown_before) != 0)
        fail($sformatf("unknown output {rdy code trim cal ss lat_en lat_clk vout} %b", unknown));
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

  initial begin
    wait (dut.params_loaded);
    vin    = dut.vdd_v;
    temp_c = dut.temp_nom_c;
    clocks(5);

    // model at its parameter temperature, and the hysteresis of vok
    scenario = "model";
    if (dut.lsb_t_mv != dut.lsb_mv || dut.balance_t_code != dut.cal_balance_code)
      fail($sformatf("at %0.2f C: step %0.6f mV, balance %0.6f", temp_c, dut.lsb_t_mv,
                     dut.balance_t_code));
    check_vok((dut.vok_rise_v + dut.vok_fall_v) / 2.0, 1'b1);
    check_vok(dut.vok_fall_v - 0.01, 1'b0);
    check_vok((dut.vok_rise_v + dut.vok_fall_v) / 2.0, 1'b0);
    check_vok(dut.vok_rise_v + 0.01, 1'b1);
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

    // EN low in each state before RUN, and in RUN
    abort_in(S_WAIT, 4);
    abort_in(S_SEARCH, 8);
    abort_in(S_RELEASE, 10);
    abort_in(S_RUN, 5);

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
