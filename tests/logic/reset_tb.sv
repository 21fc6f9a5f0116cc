// Reset test of the calibration logic: from unknown, every output must reach its reset value.

`timescale 1ns / 1ps

module reset_tb;

  // No initial values: every input starts at X.
  logic clk, en, bok, vok, dec, byp;

  logic [5:0] trim, code;
  logic       cal, ss, lat_en, lat_clk, rdy;

  sar dut (
    .clk(clk), .en(en), .bok(bok), .vok(vok), .dec(dec), .byp(byp),
    .trim(trim), .code(code), .cal(cal), .ss(ss), .lat_en(lat_en), .lat_clk(lat_clk), .rdy(rdy)
  );

  // {trim, code, cal, ss, lat_en, lat_clk, rdy} and its reset value
  wire  [16:0] outs      = {trim, code, cal, ss, lat_en, lat_clk, rdy};
  localparam logic [16:0] RESET_OUTS = {6'b100000, 6'b100000, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};

  logic [16:0] unknown_mask = '0;
  logic [16:0] wrong_mask   = '0;
  logic [5:0]  held_code;
  int          run_resets   = 0;

  task automatic check(input string what);
    logic [16:0] unk, wrong;
    for (int i = 0; i < 17; i++) begin
      unk[i]   = (outs[i] !== 1'b0) && (outs[i] !== 1'b1);
      wrong[i] = !unk[i] && (outs[i] !== RESET_OUTS[i]);
    end
    unknown_mask = unknown_mask | unk;
    wrong_mask   = wrong_mask | wrong;
    if (unk != 0 || wrong != 0)
      $display("check '%s' at %0t ns: outputs %b, unknown bits %b, wrong bits %b",
               what, $time, outs, unk, wrong);
  endtask

  task automatic clocks(input int n);
    repeat (n) begin
      #500 clk = 1'b1;
      #500 clk = 1'b0;
    end
  endtask

  initial begin
    #50  en = 1'b0;                      // reset asserted; clk, bok, vok, dec, byp still X
    #50  check("EN low from X, no clock");

    byp = 1'b0; bok = 1'b1; vok = 1'b0; dec = 1'b0; clk = 1'b0;
    clocks(5);
    check("EN low, five clocks");

    // leave reset and run into the search: 2 reset flops, OFF, WAIT (12 + vok sync), SEARCH
    en = 1'b1; vok = 1'b1;
    clocks(2 + 1 + 2 + 12 + 7);
    if (lat_en !== 1'b1) $display("note: the search had not started when bok fell");
    #100 bok = 1'b0;
    #10  check("bok low mid-search");

    bok = 1'b1;
    clocks(2 + 1 + 2 + 12 + 18 + 3);
    if (ss !== 1'b1) $display("note: RELEASE had not started when EN fell");
    #100 en = 1'b0;
    #10  check("EN low in RELEASE");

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

    $display("unknown_outputs = %0d", $countones(unknown_mask));
    $display("bok_resets_in_run = %0d", run_resets);
    $display("wrong_reset_values = %0d", $countones(wrong_mask));
    $finish;
  end

endmodule
