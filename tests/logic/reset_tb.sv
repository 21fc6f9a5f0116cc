// Reset test of the calibration logic: from unknown or scrambled flops to the reset values.

`timescale 1ns / 1ps

module reset_tb;

  // No initial values: every input starts at X.
  logic clk, en, pok, bok, vok, dec, byp;

  logic [5:0] trim, code;
  logic       cal, pu, ss, lat_en, lat_clk, rdy, bo;

  sar dut (
    .clk(clk), .en(en), .pok(pok), .bok(bok), .vok(vok), .dec(dec), .byp(byp),
    .trim(trim), .code(code), .cal(cal), .pu(pu), .ss(ss), .lat_en(lat_en), .lat_clk(lat_clk),
    .rdy(rdy), .bo(bo)
  );

  // {trim, code, cal, pu, ss, lat_en, lat_clk, rdy} and its reset value. The reset value of bo
  // is EN, and an expected x skips a bit.
  wire  [17:0] outs      = {trim, code, cal, pu, ss, lat_en, lat_clk, rdy};
  localparam logic [17:0] RESET_OUTS = {6'b100000, 6'b100000, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};

  logic [18:0] unknown_mask = '0;
  logic [18:0] wrong_mask   = '0;
  logic [5:0]  held_code;
  int          run_resets   = 0;

  task automatic check(input string what, input logic bo_expected);
    logic [18:0] all, expected, unk, wrong;

    all      = {outs, bo};
    expected = {RESET_OUTS, bo_expected};
    for (int i = 0; i < 19; i++) begin
      unk[i]   = (expected[i] !== 1'bx) && (all[i] !== 1'b0) && (all[i] !== 1'b1);
      wrong[i] = (expected[i] !== 1'bx) && !unk[i] && (all[i] !== expected[i]);
    end
    unknown_mask = unknown_mask | unk;
    wrong_mask   = wrong_mask | wrong;
    if (unk != 0 || wrong != 0)
      $display("check '%s' at %0t ns: outputs %b, unknown bits %b, wrong bits %b",
               what, $time, all, unk, wrong);
  endtask

  task automatic clocks(input int n);
    repeat (n) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
  endtask

  // The pattern that flops can come back with after a deep VIN dip, as rtl/sar_cosim.sv loads
  // it. Icarus applies an asynchronous reset at its edge, so a clock edge while pok is held low
  // stands for the level that keeps real flops in reset.
  task automatic scramble();
    dut.ready = 1'b1;
    dut.rsync = 2'b11;
    dut.state = dut.S_RUN;
    dut.cal   = 1'b1;
    dut.armed = 1'b1;
  endtask

  initial begin
    #50  pok = 1'b0;                     // VIN below the por trip; every other input still X
    #50  check("pok low from X, no clock, EN unknown", 1'bx);
    en = 1'b1;
    #10  check("pok low, EN high", 1'b1);

    byp = 1'b0; bok = 1'b1; vok = 1'b0; dec = 1'b0; clk = 1'b0;
    #100 scramble();
    clocks(1);
    check("scrambled while pok is low, one clock", 1'b1);

    // VIN back above the por trip, below the brown-out trip: held in WAIT, BO high
    #100 pok = 1'b1;
    clocks(5);
    check("pok released, vok low", 1'b1);

    #100 en = 1'b0;
    #10  check("EN low", 1'b0);
    clocks(5);
    check("EN low, five clocks", 1'b0);

    // leave reset and run into the search: 2 reset flops, OFF, WAIT (12 + vok sync), SEARCH
    en = 1'b1; vok = 1'b1;
    clocks(2 + 1 + 2 + 12 + 7);
    if (lat_en !== 1'b1) $display("note: the search had not started when bok fell");
    #100 bok = 1'b0;
    #10  check("bok low mid-search", 1'b0);

    bok = 1'b1;
    clocks(2 + 1 + 2 + 12 + 18 + 3);
    if (ss !== 1'b1) $display("note: RELEASE had not started when EN fell");
    #100 en = 1'b0;
    #10  check("EN low in RELEASE", 1'b0);

    // bok falls in RUN: no reset, code and rdy kept until EN falls (design review R16)
    en = 1'b1; dec = 1'b1;
    clocks(2 + 1 + 2 + 12 + 18 + 24 + 3);
    if (rdy !== 1'b1) $display("note: RUN had not been reached when bok fell");
    held_code = code;
    #100 bok = 1'b0;
    clocks(5);
    bok = 1'b1;
    clocks(5);
    if (rdy !== 1'b1 || code !== held_code || cal !== 1'b0) begin
      run_resets++;
      $display("check 'bok low in RUN' at %0t ns: rdy %b code %b cal %b", $time, rdy, code, cal);
    end

    // a deep dip in RUN with the bias gone (R25): the scrambled flops mask bok, pok alone clears
    // them
    #100 pok = 1'b0; bok = 1'b0; vok = 1'b0;
    #100 scramble();
    clocks(1);
    check("dip in RUN, scrambled while pok is low, one clock", 1'b1);
    #100 pok = 1'b1;
    clocks(5);
    check("dip in RUN, pok released, bias still off", 1'b1);

    $display("unknown_outputs = %0d", $countones(unknown_mask));
    $display("bok_resets_in_run = %0d", run_resets);
    $display("wrong_reset_values = %0d", $countones(wrong_mask));
    $finish;
  end

endmodule
