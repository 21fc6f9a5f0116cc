// Runner of the real-number model: one enable at the parameter set's VIN and temperature.

`timescale 1ns / 1ps

module model_run;

  localparam realtime CLK_HALF_NS  = 500.0;
  localparam realtime EN_RISE_NS   = 5000.0;
  localparam realtime RDY_LIMIT_NS = 200000.0;
  localparam realtime SETTLE_NS    = 40000.0;
  localparam real     LOAD_MA      = 2.0;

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

  realtime en_rise_ns, rdy_ns;

  initial begin
    wait (dut.params_loaded);
    vin    = dut.vdd_v;
    temp_c = dut.temp_nom_c;

    // ENABLE
    #(EN_RISE_NS) en = 1'b1;
    en_rise_ns = $realtime;

    fork
      wait (rdy === 1'b1);
      #(RDY_LIMIT_NS);
    join_any
    disable fork;

    if (rdy !== 1'b1)
      $fatal(1, "model_run: rdy did not rise within %.0f us of EN", RDY_LIMIT_NS / 1000.0);
    rdy_ns = $realtime;

    // NO LOAD
    #(SETTLE_NS);
    $display("model_code = %0d", code);
    $display("model_vout_0ma_v = %.6f", vout);

    // FULL LOAD
    iload_ma = LOAD_MA;
    #(SETTLE_NS);
    $display("model_vout_2ma_v = %.6f", vout);
    $display("model_rdy_us = %.3f", (rdy_ns - en_rise_ns) / 1000.0);

    if (rdy !== 1'b1)
      $fatal(1, "model_run: rdy fell after the load step");
    $finish;
  end

endmodule
