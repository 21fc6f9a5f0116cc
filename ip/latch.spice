* latch: calibration comparator of soktrimldo, nd (inp) against VREF (inn), one decision a strobe

.subckt latch VIN VSS inp inn clk en q qb

* CONTROL
* The order of switch and tail edges comes from logic, not from a race: the tail conducts only
* while c1 and its delayed copy c2 are both high, and the switches close only while both are low.
* c1b = NAND(clk, en): clk is gated at the first gate, so a running clock costs the cell
* nothing while en is low.
XPa1 c1b clk VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XPa2 c1b en  VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNa1 c1b clk na1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNa2 na1 en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* c1 = clk AND en
XPi1 c1 c1b VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNi1 c1 c1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* enb
XPi2 enb en VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XNi2 enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* c2 = c1 delayed: four starved-by-length inverters (L = 1 um), about 1 ns in all at
* ff_hot, so the switches are open before the tail conducts and the core is reset
* before the switches close again.
XPd1 d1 c1 VIN VIN sg13_lv_pmos w=0.3u l=1u
XNd1 d1 c1 VSS VSS sg13_lv_nmos w=0.3u l=1u
XPd2 d2 d1 VIN VIN sg13_lv_pmos w=0.3u l=1u
XNd2 d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=1u
XPd3 d3 d2 VIN VIN sg13_lv_pmos w=0.3u l=1u
XNd3 d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=1u
XPd4 c2 d3 VIN VIN sg13_lv_pmos w=0.3u l=1u
XNd4 c2 d3 VSS VSS sg13_lv_nmos w=0.3u l=1u
* rst = NAND(c1, c2): low = evaluate. Drives the tail gate and four reset gates (~6 fF):
* 1 um devices give sub-ns edges.
XPr1 rst c1 VIN VIN sg13_lv_pmos w=1u l=0.13u
XPr2 rst c2 VIN VIN sg13_lv_pmos w=1u l=0.13u
XNr1 rst c1 nr1 VSS sg13_lv_nmos w=1u l=0.13u
XNr2 nr1 c2 VSS VSS sg13_lv_nmos w=1u l=0.13u
* trk = NOR(c1, c2, enb): high = switches closed. The parallel NMOS open the switches one
* gate after clk; the series PMOS only need to close them within a few ns.
XPt1 nt1 c1  VIN VIN sg13_lv_pmos w=1u l=0.13u
XPt2 nt2 c2  nt1 VIN sg13_lv_pmos w=1u l=0.13u
XPt3 trk enb nt2 VIN sg13_lv_pmos w=1u l=0.13u
XNt1 trk c1  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNt2 trk c2  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNt3 trk enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ISOLATION SWITCHES
* Minimum NMOS (inputs at 0.5 V: Vgs >= 0.65 V, a few kohm into ~10 fF). Small, so the
* charge they inject into nd as they open is ~0.1 fC; the core decides on the charge held on
* gp/gn, so its kickback does not reach nd or VREF.
XSp gp trk inp VSS sg13_lv_nmos w=0.3u l=0.13u
XSn gn trk inn VSS sg13_lv_nmos w=0.3u l=0.13u
* While en is low, gp/gn go to VIN: no floating gate, the pair is off, and each open switch
* then sees Vgs < 0 and leaks far less into nd than with gp at VSS (Vgs = 0).
* Minimum width, L = 2 um: off (Vsg = 0) while en is high, where its leakage (~15 pA at
* ff_hot) reaches nd through the closed switch.
XPhp gp en VIN VIN sg13_lv_pmos w=0.15u l=2u
XPhn gn en VIN VIN sg13_lv_pmos w=0.15u l=2u

* STRONGARM CORE
* tail: 2 um / 0.13 um, some 100 uA when on; off (gate at VIN) while en is low.
XMt  tail rst VIN  VIN sg13_lv_pmos w=2u l=0.13u
* input pair, separate instances: 2 um x 1 um = 2 um^2 each -> 2.2 mV sigma for the pair.
XMip dp   gp  tail VIN sg13_lv_pmos w=2u l=1u
XMin dn   gn  tail VIN sg13_lv_pmos w=2u l=1u
* cross-coupled PMOS (sources on the pair's drains) and NMOS: 1 um x 0.5 um each, large
* enough that their mismatch, divided by the pair's gain, stays under the pair's own.
XMxp xp   xn  dp   VIN sg13_lv_pmos w=1u l=0.5u
XMxn xn   xp  dn   VIN sg13_lv_pmos w=1u l=0.5u
XMnp xp   xn  VSS  VSS sg13_lv_nmos w=1u l=0.5u
XMnn xn   xp  VSS  VSS sg13_lv_nmos w=1u l=0.5u
* reset: pair drains and outputs to VSS while rst is high (no memory between strobes)
XMr1 dp   rst VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XMr2 dn   rst VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XMr3 xp   rst VSS  VSS sg13_lv_nmos w=0.5u l=0.13u
XMr4 xn   rst VSS  VSS sg13_lv_nmos w=0.5u l=0.13u

* HOLD LATCH
* The core returns both outputs low in reset, which this NAND latch reads as hold, so q keeps
* the decision until the next strobe. inp above inn makes the inp-side PMOS the weaker one, the
* inn-side output xn wins, and q = 1.
* equal inverters on both outputs keep the core's loads matched
XPo1 sb xn VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNo1 sb xn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPo2 rb xp VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNo2 rb xp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* q = NAND(sb, qb)
XPq1 q  sb VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XPq2 q  qb VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNq1 q  sb nq1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNq2 nq1 qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* qb = NAND(rb, q, en): en low forces qb = 1 and so q = 0
XPb1 qb rb VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XPb2 qb q  VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XPb3 qb en VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNb1 qb rb nb1 VSS sg13_lv_nmos w=0.75u l=0.13u
XNb2 nb1 q nb2 VSS sg13_lv_nmos w=0.75u l=0.13u
XNb3 nb2 en VSS VSS sg13_lv_nmos w=0.75u l=0.13u

.ends latch
