* sar_logic: rtl/sar.sv as one d_cosim instance (build/sar_cosim.so), behind kit standard cells on VIN

.subckt sar_logic VIN VSS CLK EN BYP pok bok vok dec scr frc_en f5 f4 f3 f2 f1 f0
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 cal calb pub ss ssb lat_en lat_clk RDY BO
+ c5 c4 c3 c2 c1 c0

* ---------------------------------------------------------------- inputs
* Every logic output that reaches an analog gate comes from a kit cell on VIN, with the cell's
* own drive and edges; the bridges sit only between the d_cosim instance, those cells and the
* CLK pin.
* One buf_1 a pin: the smallest kit buffer; it restores the analog blocks' slow bok/vok/dec
* edges to a cell edge before the logic reads them.
* CLK is read at the pin. Its edge is already a clean 10 ns one, and a buffer there cut the
* time step to picoseconds at every clock edge: two thirds of a whole-circuit run's time.
XBen   en_i   EN     VIN VSS sg13g2_buf_1
XBbyp  byp_i  BYP    VIN VSS sg13g2_buf_1
XBpok  pok_i  pok    VIN VSS sg13g2_buf_1
XBbok  bok_i  bok    VIN VSS sg13g2_buf_1
XBvok  vok_i  vok    VIN VSS sg13g2_buf_1
XBdec  dec_i  dec    VIN VSS sg13g2_buf_1
XBscr  scr_i  scr    VIN VSS sg13g2_buf_1
XBfen  fen_i  frc_en VIN VSS sg13g2_buf_1
XBf5   f5_i   f5     VIN VSS sg13g2_buf_1
XBf4   f4_i   f4     VIN VSS sg13g2_buf_1
XBf3   f3_i   f3     VIN VSS sg13g2_buf_1
XBf2   f2_i   f2     VIN VSS sg13g2_buf_1
XBf1   f1_i   f1     VIN VSS sg13g2_buf_1
XBf0   f0_i   f0     VIN VSS sg13g2_buf_1
* wire into the logic block: about 2 fF a net (a few tens of um of route)
XCclk  CLK    VSS cparasitic c=2f
XCen   en_i   VSS cparasitic c=2f
XCbyp  byp_i  VSS cparasitic c=2f
XCpok  pok_i  VSS cparasitic c=2f
XCbok  bok_i  VSS cparasitic c=2f
XCvok  vok_i  VSS cparasitic c=2f
XCdec  dec_i  VSS cparasitic c=2f
XCscr  scr_i  VSS cparasitic c=2f
XCfen  fen_i  VSS cparasitic c=2f
XCf5   f5_i   VSS cparasitic c=2f
XCf4   f4_i   VSS cparasitic c=2f
XCf3   f3_i   VSS cparasitic c=2f
XCf2   f2_i   VSS cparasitic c=2f
XCf1   f1_i   VSS cparasitic c=2f
XCf0   f0_i   VSS cparasitic c=2f

* Thresholds 0.35/0.75 V: a cell output (or CLK) is read only once it has left the middle of
* 1.15..1.30 V; in between it is UNKNOWN, which the two-state model ignores (keeps the old
* value). 10 ps: the cells model the delay, the bridge adds next to none.
Aadc [scr_i f5_i f4_i f3_i f2_i f1_i f0_i fen_i byp_i dec_i vok_i bok_i pok_i en_i CLK]
+    [dscr df5 df4 df3 df2 df1 df0 dfen dbyp ddec dvok dbok dpok den dclk] sar_adc
.model sar_adc adc_bridge in_low=0.35 in_high=0.75 rise_delay=10p fall_delay=10p

* ---------------------------------------------------------------- logic
* d_cosim hands its first listed input to din's MSB and takes its first listed output from
* dout's MSB, so the lists follow rtl/sar_cosim.sv: din = {scr, f5..f0, frc_en, byp, dec, vok,
* bok, pok, en, clk}, dout = {c5..c0, bo, pu, rdy, lat_clk, lat_en, ss, cal, t5..t0}. scr, frc_en
* and f5..f0 are bench-only (scrambled start and hold benches; the product top ties them to VSS),
* and c5..c0 read the code without byp.
* delay 0.3 ns: clock-to-output of a kit flip-flop at tt (estimate).
* "$ROOT" is replaced by the project root only in a deck and the files it includes, and signoff
* copies a listed cell as it is, so decks include this file and configurations do not list it.
Acosim [dscr df5 df4 df3 df2 df1 df0 dfen dbyp ddec dvok dbok dpok den dclk]
+      [dc5 dc4 dc3 dc2 dc1 dc0 dbo dpu drdy dlclk dlen dss dcal dt5 dt4 dt3 dt2 dt1 dt0] sar_cosim
.model sar_cosim d_cosim simulation="$ROOT/build/sar_cosim.so" delay=0.3n

* 0 / 1.2 V with 50 ps edges: only kit-cell gates are driven, and the cell sets the edge
* that leaves the block. 1.2 V is within 0.1 V of VIN at every corner (1.15..1.30 V).
Adac [dc5 dc4 dc3 dc2 dc1 dc0 dbo dpu drdy dlclk dlen dss dcal dt5 dt4 dt3 dt2 dt1 dt0]
+    [ac5 ac4 ac3 ac2 ac1 ac0 abo apu ardy alclk alen ass acal at5 at4 at3 at2 at1 at0] sar_dac
.model sar_dac dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

* ---------------------------------------------------------------- outputs
* buf_1 for each true output, inv_1 beside it for each complement: both one cell off the
* same logic node, so t and tb cross within a gate delay of each other. Loads are MOS gates
* of the analog blocks (a few fF), well within a buf_1's drive.
XOt5   t5      at5   VIN VSS sg13g2_buf_1
XOt4   t4      at4   VIN VSS sg13g2_buf_1
XOt3   t3      at3   VIN VSS sg13g2_buf_1
XOt2   t2      at2   VIN VSS sg13g2_buf_1
XOt1   t1      at1   VIN VSS sg13g2_buf_1
XOt0   t0      at0   VIN VSS sg13g2_buf_1
XOtb5  tb5     at5   VIN VSS sg13g2_inv_1
XOtb4  tb4     at4   VIN VSS sg13g2_inv_1
XOtb3  tb3     at3   VIN VSS sg13g2_inv_1
XOtb2  tb2     at2   VIN VSS sg13g2_inv_1
XOtb1  tb1     at1   VIN VSS sg13g2_inv_1
XOtb0  tb0     at0   VIN VSS sg13g2_inv_1
XOcal  cal     acal  VIN VSS sg13g2_buf_1
XOcalb calb    acal  VIN VSS sg13g2_inv_1
XOpub  pub     apu   VIN VSS sg13g2_inv_1
XOss   ss      ass   VIN VSS sg13g2_buf_1
XOssb  ssb     ass   VIN VSS sg13g2_inv_1
XOlen  lat_en  alen  VIN VSS sg13g2_buf_1
XOlclk lat_clk alclk VIN VSS sg13g2_buf_1
XOrdy  RDY     ardy  VIN VSS sg13g2_buf_1
XObo   BO      abo   VIN VSS sg13g2_buf_1
XOc5   c5      ac5   VIN VSS sg13g2_buf_1
XOc4   c4      ac4   VIN VSS sg13g2_buf_1
XOc3   c3      ac3   VIN VSS sg13g2_buf_1
XOc2   c2      ac2   VIN VSS sg13g2_buf_1
XOc1   c1      ac1   VIN VSS sg13g2_buf_1
XOc0   c0      ac0   VIN VSS sg13g2_buf_1
* route from the logic to the analog core: about 5 fF a net (the loads' gates are theirs)
XWt5   t5      VSS cparasitic c=5f
XWt4   t4      VSS cparasitic c=5f
XWt3   t3      VSS cparasitic c=5f
XWt2   t2      VSS cparasitic c=5f
XWt1   t1      VSS cparasitic c=5f
XWt0   t0      VSS cparasitic c=5f
XWtb5  tb5     VSS cparasitic c=5f
XWtb4  tb4     VSS cparasitic c=5f
XWtb3  tb3     VSS cparasitic c=5f
XWtb2  tb2     VSS cparasitic c=5f
XWtb1  tb1     VSS cparasitic c=5f
XWtb0  tb0     VSS cparasitic c=5f
XWcal  cal     VSS cparasitic c=5f
XWcalb calb    VSS cparasitic c=5f
XWpub  pub     VSS cparasitic c=5f
XWss   ss      VSS cparasitic c=5f
XWssb  ssb     VSS cparasitic c=5f
XWlen  lat_en  VSS cparasitic c=5f
XWlclk lat_clk VSS cparasitic c=5f
XWrdy  RDY     VSS cparasitic c=5f
XWbo   BO      VSS cparasitic c=5f

.ends sar_logic
