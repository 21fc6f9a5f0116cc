// Real-number model of soktrimldo: the analog blocks as equations around the calibration logic.

`timescale 1ns / 1ps

module soktrimldo_model (
  input  real        vin,       // V
  input  real        iload_ma,  // mA
  input  real        temp_c,    // C
  input  logic       clk,
  input  logic       en,
  input  logic       byp,
  output real        vout,      // V
  output logic       rdy,
  output logic       bo,
  output logic [5:0] code
);

  localparam realtime STEP_NS     = 10.0;
  localparam real     KELVIN      = 273.15;
  localparam real     MID_CODE    = 32.0;
  localparam real     TAU_OFF_US  = 100.0;  // 1 Mohm divider into 100 pF
  localparam real     PASS_ON_OHM = 3.2;    // 200 x 5/0.13 um fully on at VIN 0.9 V, tt

  // PARAMETERS
  localparam int PARAMS = 14;
  string param_names [PARAMS] = '{
    "vdd_v", "temp_c", "vref_v", "vout_mid_v", "lsb_mv", "cal_balance_code",
    "loadreg_mv_per_ma", "linereg_mv_per_v", "ss_v_per_us", "tau_us",
    "vok_rise_v", "vok_fall_v", "bias_start_us", "por_trip_v"
  };

  real param_values [PARAMS];
  bit  param_seen   [PARAMS];

  real vdd_v;               // V, line regulation reference
  real temp_nom_c;          // C, temperature of lsb_mv and cal_balance_code
  real vref_v;              // V, carried with the set (e_cal is referred to VOUT)
  real vout_mid_v;          // V, VOUT at code 32
  real lsb_mv;              // mV at VOUT per code
  real cal_balance_code;    // code at which e_cal crosses zero
  real loadreg_mv_per_ma;
  real linereg_mv_per_v;
  real ss_v_per_us;
  real tau_us;
  real vok_rise_v;
  real vok_fall_v;
  real bias_start_us;
  real por_trip_v;          // V, VIN at which pok rises

  bit params_loaded = 1'b0;

  function automatic int param_index(string name);
    foreach (param_names[i])
      if (param_names[i] == name) return i;
    return -1;
  endfunction

  function automatic real param(string name);
    return param_values[param_index(name)];
  endfunction

  function automatic string strip_comment(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#") return line.substr(0, i - 1);
    return line;
  endfunction

  // A line holds one name and one number. Anything else, a second entry for a name or a name
  // left out stops the run, so that a half-read file is never simulated.
  task automatic load_params();
    string path, line, name, extra;
    real   value;
    int    fd, fields, index, line_number;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "soktrimldo_model: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "soktrimldo_model: cannot open %s", path);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      line   = strip_comment(line);
      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "soktrimldo_model: %s:%0d: not a 'name value' line", path, line_number);
      index = param_index(name);
      if (index < 0)
        $fatal(1, "soktrimldo_model: %s:%0d: unknown parameter %s", path, line_number, name);
      if (param_seen[index])
        $fatal(1, "soktrimldo_model: %s:%0d: %s given twice", path, line_number, name);
      param_values[index] = value;
      param_seen[index]   = 1'b1;
    end
    $fclose(fd);

    foreach (param_names[i])
      if (!param_seen[i])
        $fatal(1, "soktrimldo_model: %s: no value for %s", path, param_names[i]);

    vdd_v             = param("vdd_v");
    temp_nom_c        = param("temp_c");
    vref_v            = param("vref_v");
    vout_mid_v        = param("vout_mid_v");
    lsb_mv            = param("lsb_mv");
    cal_balance_code  = param("cal_balance_code");
    loadreg_mv_per_ma = param("loadreg_mv_per_ma");
    linereg_mv_per_v  = param("linereg_mv_per_v");
    ss_v_per_us       = param("ss_v_per_us");
    tau_us            = param("tau_us");
    vok_rise_v        = param("vok_rise_v");
    vok_fall_v        = param("vok_fall_v");
    bias_start_us     = param("bias_start_us");
    por_trip_v        = param("por_trip_v");

    if (lsb_mv <= 0.0 || ss_v_per_us <= 0.0 || tau_us <= 0.0 || bias_start_us < 0.0)
      $fatal(1, "soktrimldo_model: %s: a step, rate, time constant or delay below zero", path);
    if (vok_fall_v >= vok_rise_v)
      $fatal(1, "soktrimldo_model: %s: vok_fall_v must lie below vok_rise_v", path);
    if (por_trip_v <= 0.0 || por_trip_v >= vok_fall_v)
      $fatal(1, "soktrimldo_model: %s: por_trip_v must lie between 0 and vok_fall_v", path);
  endtask

  initial begin
    load_params();
    params_loaded = 1'b1;
  end

  // CALIBRATION LOGIC
  logic       pok, bok, vok, dec;
  logic [5:0] trim;
  logic       cal, pu, ss, lat_en, lat_clk;

  sar u_sar (
    .clk     (clk),
    .en      (en),
    .pok     (pok),
    .bok     (bok),
    .vok     (vok),
    .dec     (dec),
    .byp     (byp),
    .trim    (trim),
    .code    (code),
    .cal     (cal),
    .pu      (pu),
    .ss      (ss),
    .lat_en  (lat_en),
    .lat_clk (lat_clk),
    .rdy     (rdy),
    .bo      (bo)
  );

  // TRIM AND OFFSET
  // The trim step is 2*Iu/gm1 and follows absolute temperature; the amplifier offset does not,
  // so the balance code moves with temperature.
  real lsb_t_mv;        // trim step at temp_c, mV at VOUT
  real balance_t_code;  // cal_balance_code at temp_c
  real e_cal_mv;        // latch input during calibration, mV at VOUT
  real vout_loop_v;     // closed-loop VOUT
  real vout_max_v;      // VIN less the dropout of the pass fully on
  real vout_target_v;

  // The pass gate keeps its level while a re-arm searches (cal high, pu low), so VOUT stays on
  // the code that the loop last regulated to. The code is read 1 ns after a change, once code
  // and cal have both moved at their clock edge.
  logic [5:0] loop_trim = 6'd32;

  always @(trim, cal)
    #1 if (cal !== 1'b1) loop_trim = trim;

  assign lsb_t_mv       = lsb_mv * (temp_c + KELVIN) / (temp_nom_c + KELVIN);
  assign balance_t_code = MID_CODE + (cal_balance_code - MID_CODE) * lsb_mv / lsb_t_mv;
  assign e_cal_mv       = lsb_t_mv * (balance_t_code - trim);

  assign vout_loop_v    = vout_mid_v
                        + lsb_t_mv * (loop_trim - MID_CODE) / 1000.0
                        - loadreg_mv_per_ma * iload_ma / 1000.0
                        + linereg_mv_per_v * (vin - vdd_v) / 1000.0;
  assign vout_max_v     = vin - PASS_ON_OHM * iload_ma / 1000.0;
  assign vout_target_v  = (vout_loop_v < vout_max_v) ? vout_loop_v : vout_max_v;

  // CALIBRATION LATCH
  // The latch decides as its strobe rises and holds the decision until the next strobe; with
  // lat_en low it reads 0. dec = 1 keeps the trial bit.
  always @(posedge lat_clk or negedge lat_en)
    if (!lat_en) dec <= 1'b0;
    else         dec <= (e_cal_mv > 0.0);

  // POWER-ON RESET
  assign pok = (vin > por_trip_v);

  // BIAS
  // It starts again after EN rises or VIN comes back above the por trip.
  realtime bias_start_ns = 0.0;
  logic    bias_up       = 1'b0;

  always @(posedge en, posedge pok) bias_start_ns = $realtime;

  always #(STEP_NS)
    bias_up = (en === 1'b1) && (pok === 1'b1)
              && ($realtime - bias_start_ns >= bias_start_us * 1000.0);

  assign bok = en & bias_up;

  // VIN GOOD
  initial vok = 1'b0;

  always @(vin, vok_rise_v, vok_fall_v)
    if (vin > vok_rise_v)      vok = 1'b1;
    else if (vin < vok_fall_v) vok = 1'b0;

  // OUTPUT
  // The pass is off while EN is low or calsw pulls its gate up. An unknown level counts as off.
  logic pass_on;
  real  ss_step_v;

  assign pass_on   = en & ~pu;
  assign ss_step_v = ss_v_per_us * STEP_NS / 1000.0;

  initial vout = 0.0;

  always #(STEP_NS)
    if (pass_on !== 1'b1)
      vout = vout * $exp(-STEP_NS / (TAU_OFF_US * 1000.0));
    else if (ss === 1'b1 && vout < vout_target_v)
      vout = (vout + ss_step_v < vout_target_v) ? vout + ss_step_v : vout_target_v;
    else if (vout > vin)  // VIN falling below VOUT pulls it down through the pass at once
      vout = vout_target_v;
    else
      vout = vout_target_v + (vout - vout_target_v) * $exp(-STEP_NS / (tau_us * 1000.0));

endmodule
