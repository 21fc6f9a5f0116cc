// Records of the real-number model: the search across the trim range, and VOUT at every code.

`timescale 1ns / 1ps

module records;

  localparam realtime CLK_HALF_NS   = 500.0;
  localparam realtime RDY_LIMIT_NS  = 200000.0;
  localparam realtime SETTLE_NS     = 20000.0;
  localparam realtime OFF_NS        = 3000.0;
  localparam real     MID_CODE      = 32.0;
  localparam real     FIRST_BALANCE = -1.0;
  localparam real     LAST_BALANCE  = 65.0;
  localparam real     BALANCE_STEP  = 0.25;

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

  always #(CLK_HALF_NS) clk = ~clk;

  task automatic enable_and_settle();
    en = 1'b1;
    fork
      wait (rdy === 1'b1);
      #(RDY_LIMIT_NS);
    join_any
    disable fork;
    if (rdy !== 1'b1)
      $fatal(1, "records: rdy did not rise within %0.0f us of EN", RDY_LIMIT_NS / 1000.0);
    #(SETTLE_NS);
  endtask

  task automatic power_down();
    en = 1'b0;
    #(OFF_NS);
  endtask

  string path;
  int    fd;
  real   balance_tt, vout_mid_tt, vout_balanced_v, lsb_mv;
  real   temperatures [3];
  real   vout_at [3];

  initial begin
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "records: no +out=PATH given");
    wait (dut.params_loaded);
    vin    = dut.vdd_v;
    temp_c = dut.temp_nom_c;
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "records: cannot write %s", path);

    balance_tt      = dut.cal_balance_code;
    vout_mid_tt     = dut.vout_mid_v;
    lsb_mv          = dut.lsb_mv;
    vout_balanced_v = vout_mid_tt + lsb_mv * (balance_tt - MID_CODE) / 1000.0;

    // SEARCH ACROSS THE TRIM RANGE
    // A new offset moves the balance code and VOUT at code 32 together, so VOUT at the balance
    // (the offset nulled) is held at its value for the parameter set.
    $fdisplay(fd, "## Search across the trim range\n");
    $fdisplay(fd, "The balance code is swept in steps of %0.2f code at %0.1f C, VIN %0.3f V,",
              BALANCE_STEP, temp_c, vin);
    $fdisplay(fd, "no load. The error is VOUT less %0.6f V, the VOUT at the balance code.\n",
              vout_balanced_v);
    $fdisplay(fd, "| balance code | found code | VOUT (V) | error (mV) |");
    $fdisplay(fd, "|---:|---:|---:|---:|");
    for (int step = 0; FIRST_BALANCE + step * BALANCE_STEP <= LAST_BALANCE; step++) begin
      real balance;

      balance              = FIRST_BALANCE + step * BALANCE_STEP;
      dut.cal_balance_code = balance;
      dut.vout_mid_v       = vout_balanced_v - lsb_mv * (balance - MID_CODE) / 1000.0;
      enable_and_settle();
      $fdisplay(fd, "| %0.2f | %0d | %0.6f | %+0.3f |", balance, code, vout,
                (vout - vout_balanced_v) * 1000.0);
      power_down();
    end

    // VOUT AT EVERY CODE
    // The code register is written in RUN, where the logic only holds it. The step follows
    // absolute temperature.
    dut.cal_balance_code = balance_tt;
    dut.vout_mid_v       = vout_mid_tt;
    temperatures         = '{0.0, dut.temp_nom_c, 85.0};
    enable_and_settle();

    $fdisplay(fd, "\n## VOUT at every trim code\n");
    $fdisplay(fd, "The code is written in RUN at VIN %0.3f V, no load.\n", vin);
    $fdisplay(fd, "| code | VOUT at %0.0f C (V) | VOUT at %0.0f C (V) | VOUT at %0.0f C (V) |",
              temperatures[0], temperatures[1], temperatures[2]);
    $fdisplay(fd, "|---:|---:|---:|---:|");
    for (int trim = 0; trim < 64; trim++) begin
      dut.u_sar.code = 6'(trim);
      foreach (temperatures[i]) begin
        temp_c = temperatures[i];
        #(SETTLE_NS);
        vout_at[i] = vout;
      end
      $fdisplay(fd, "| %0d | %0.6f | %0.6f | %0.6f |", trim, vout_at[0], vout_at[1], vout_at[2]);
    end

    $fclose(fd);
    $finish;
  end

endmodule
