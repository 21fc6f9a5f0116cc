* latch: calibration comparator of soktrimldo, a StrongARM with an NMOS input pair
.subckt latch VIN VSS inp inn clk en q qb

* CONTROL
* The switches open one gate after c1b falls and the tail waits for d3, so the core decides on
* the charge held on gp/gn and its kickback stays off nd. As clk falls the core resets at once,
* and the switches close only after d3 has risen again.

* c1b = NAND(clk, en) and c1
XPa1 c1b clk VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XPa2 c1b en  VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNa1 c1b clk na1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNa2 na1 en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPi1 c1 c1b VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNi1 c1 c1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* enb
XPi2 enb en VIN VIN sg13_lv_pmos w=0.3u l=0.13u
XNi2 enb en VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* d3: c1 delayed and inverted by three inverters starved by length (L = 1 um)
XPd1 d1 c1 VIN VIN sg13_lv_pmos w=0.3u l=1u
XNd1 d1 c1 VSS VSS sg13_lv_nmos w=0.3u l=1u
XPd2 d2 d1 VIN VIN sg13_lv_pmos w=0.3u l=1u
XNd2 d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=1u
XPd3 d3 d2 VIN VIN sg13_lv_pmos w=0.3u l=1u
XNd3 d3 d2 VSS VSS sg13_lv_nmos w=0.3u l=1u
* ev = NOR(c1b, d3), high to evaluate
XPe1 ne1 c1b VIN VIN sg13_lv_pmos w=1u l=0.13u
XPe2 ev  d3  ne1 VIN sg13_lv_pmos w=1u l=0.13u
XNe1 ev  c1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNe2 ev  d3  VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* trkb = NAND(c1b, d3, en), low to track
XPt1 trkb c1b VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XPt2 trkb d3  VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XPt3 trkb en  VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNt1 trkb c1b nt1 VSS sg13_lv_nmos w=0.5u l=0.13u
XNt2 nt1  d3  nt2 VSS sg13_lv_nmos w=0.5u l=0.13u
XNt3 nt2  en  VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* ISOLATION SWITCHES
* PMOS of minimum size, because the inputs sit 0.07 to 0.35 V below VIN. At 0.3/0.5 um the
* charge they inject as they open lifted gp/gn by ~75 mV, split unevenly between the two
* sources, and gave 2.3 mV of offset at a 0.07 V drop (latch bench, ff_hot). In RUN the open
* switch leaks ~0.25 nA from VIN into ng at ff_hot, nearly independent of ng.
XSp gp trkb inp VIN sg13_lv_pmos w=0.15u l=0.13u
XSn gn trkb inn VIN sg13_lv_pmos w=0.15u l=0.13u
* gp/gn to VIN while en is low. While en is high these sit at Vsg = 0 with at most 0.35 V
* across, and their leakage reaches nd through the closed switch: an NMOS pull-down in their
* place leaked ~2 nA at ff_hot, which the latch bench's 4 Mohm source turned into 6 mV of offset.
XPhp gp en VIN VIN sg13_lv_pmos w=0.15u l=2u
XPhn gn en VIN VIN sg13_lv_pmos w=0.15u l=2u

* STRONGARM CORE
* One tail device. A second in series, off with en, cut the leakage of the reset path by 3 nA
* at ff_hot but left a node that only femtoamps define at ss_cold, where the trim bench's
* operating point then failed at 4 of 64 codes.
XMt  tail ev   VSS  VSS sg13_lv_nmos w=2u l=0.13u
* input pair: 4 um^2 each, ~2.8 mV sigma across the pair (kit NMOS 3.9 mV*um in Vth)
XMip dp   gp   tail VSS sg13_lv_nmos w=4u l=1u
XMin dn   gn   tail VSS sg13_lv_nmos w=4u l=1u
* cross-coupled pairs: their mismatch, divided by the input pair's gain, stays under the pair's
XMxp xp   xn   dp   VSS sg13_lv_nmos w=1u l=0.5u
XMxn xn   xp   dn   VSS sg13_lv_nmos w=1u l=0.5u
XMpp xp   xn   VIN  VIN sg13_lv_pmos w=1u l=0.5u
XMpn xn   xp   VIN  VIN sg13_lv_pmos w=1u l=0.5u
* reset to VIN
XMr1 dp   ev   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u
XMr2 dn   ev   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u
XMr3 xp   ev   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u
XMr4 xn   ev   VIN  VIN sg13_lv_pmos w=0.5u l=0.13u

* HOLD LATCH
* Both outputs rest high in reset, which the NOR latch reads as hold. inp above inn pulls xp
* low and sets q.
XPo1 s  xp VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNo1 s  xp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPo2 r  xn VIN VIN sg13_lv_pmos w=0.5u l=0.13u
XNo2 r  xn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* qb = NOR(s, q)
XPb1 nb1 s  VIN VIN sg13_lv_pmos w=1u l=0.13u
XPb2 qb  q  nb1 VIN sg13_lv_pmos w=1u l=0.13u
XNb1 qb  s  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNb2 qb  q  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* q = NOR(r, qb, enb), low while en is low
XPq1 nq1 r   VIN VIN sg13_lv_pmos w=1.5u l=0.13u
XPq2 nq2 qb  nq1 VIN sg13_lv_pmos w=1.5u l=0.13u
XPq3 q   enb nq2 VIN sg13_lv_pmos w=1.5u l=0.13u
XNq1 q   r   VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNq2 q   qb  VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNq3 q   enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
XCw1  gp   VSS cparasitic c=1f
XCw2  gn   VSS cparasitic c=1f
XCw3  tail VSS cparasitic c=2f
XCw4  dp   VSS cparasitic c=1f
XCw5  dn   VSS cparasitic c=1f
XCw6  xp   VSS cparasitic c=2f
XCw7  xn   VSS cparasitic c=2f
XCw8  ev   VSS cparasitic c=3f
XCw9  trkb VSS cparasitic c=3f
XCw10 c1   VSS cparasitic c=2f
XCw11 d3   VSS cparasitic c=2f
XCw12 s    VSS cparasitic c=1f
XCw13 r    VSS cparasitic c=1f
XCw14 q    VSS cparasitic c=2f
XCw15 qb   VSS cparasitic c=2f

.ends latch
