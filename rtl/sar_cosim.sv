// sar_cosim: bench wrapper of sar for the ngspice d_cosim instance (Verilator).
//
// The wrapper that Verilator generates orders ports its own way, so this module has one input
// vector and one output vector. d_cosim hands its first listed input to the vector's MSB, so the
// d_cosim port lists in ip/sar_logic.spice are written in the same order as below.
//
//   din [14:0] = {scr, frc_code[5:0], frc_en, byp, dec, vok, bok, pok, en, clk}
//   dout[18:0] = {code_read[5:0], bo, pu, rdy, lat_clk, lat_en, ss, cal, trim[5:0]}
//
// frc_en, frc_code: bench only (the product top ties them low). While frc_en is high the trim
// output is frc_code, ahead of byp; the state machine runs as usual and code_read is still its
// own code register. The hold bench uses this to apply a code found at another temperature.
//
// scr: bench only (the product top ties it low). Its rising edge loads the pattern that flops
// can come back with after a deep VIN dip (rdy, rsync, state RUN, cal, armed), so a bench can
// show that pok clears it. Note that the simulator applies an asynchronous reset at its edge:
// a pattern loaded while pok is already low is cleared at the next rising clk edge, where real
// flops held in reset never leave it. CLK must run between the scr edge and pok's release.
//
// live: every output reads 0 from the start of an analysis until the first rising clk edge.
// ngspice builds a fresh model at every analysis (a second tran, or reset), but the d_cosim
// library keeps, from the analysis before, the last value it sent of each output, and sends
// only changes, while the netlist side starts every output at 0: an output that ended the
// last analysis at 1 and starts the next at 1 would stay 0 in the netlist. Holding every
// output at 0 for the first evaluation brings both sides back to 0. A fresh model's flops
// start at 0 (no reset edge is seen at time zero), so sar takes its reset state at the same
// first clk edge (its reset flops read 0 = in reset); outputs then follow sar exactly.

module sar_cosim (
  input  logic [14:0] din,
  output logic [18:0] dout
);

  logic       clk, en, pok, bok, vok, dec, byp, frc_en, scr;
  logic [5:0] frc_code;
  logic [5:0] trim, code;
  logic       cal, pu, ss, lat_en, lat_clk, rdy, bo;

  assign {scr, frc_code, frc_en, byp, dec, vok, bok, pok, en, clk} = din;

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

  // SCRAMBLED START
  always @(posedge scr) begin
    u_sar.ready <= 1'b1;
    u_sar.rsync <= 2'b11;
    u_sar.state <= u_sar.S_RUN;
    u_sar.cal   <= 1'b1;
    u_sar.armed <= 1'b1;
  end

  logic live;  // no reset: 0 in a fresh model, 1 from the first clk edge on

  always_ff @(posedge clk) live <= 1'b1;

  assign dout = live ? {code, bo, pu, rdy, lat_clk, lat_en, ss, cal, (frc_en ? frc_code : trim)}
                     : '0;

endmodule

// LINT WAIVER
// The scramble writes flops that sar drives from its own processes. Verilator reports that at
// their declarations in sar.sv, where an in-line waiver would reach the product file.
`ifdef VERILATOR
`verilator_config
lint_off -rule MULTIDRIVEN -file "*rtl/sar.sv" -match "*'sar_cosim.u_sar.*"
lint_off -rule MULTIDRIVEN -file "*rtl/sar_cosim.sv" -match "*'sar_cosim.cal'*"
`endif
