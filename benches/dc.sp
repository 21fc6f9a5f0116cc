dc: load regulation of soktrimldo, and the pass device's headroom at 2 mA (review R3)
* Operating points at no load and at 2 mA; the row takes VIN = 1.15 V.
* Figures (benches/measure.py dc): loadreg_mv, pass_vsd_margin_mv (VSD - VSD,sat), ng_2ma_v.
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en inn inn ldo_run
Iload vout 0 0
.include $ROOT/benches/ldo_run.spice

* PROBE FINGER
* One 5/0.13 um finger of the pass, outside the IP, with its gate, source and drain copied from the
* pass by controlled sources. Its VSD,sat is that of the array, whose extracted fingers are
* renumbered and cannot be probed by name.
Eg pg 0 xdut.xldo.ng 0 1
Es ps 0 vin 0 1
Ed pd 0 vout 0 1
XMprobe pd pg ps ps sg13_lv_pmos w=5u l=0.13u
* A 1 Tohm shunt on every node, as in the whole-circuit decks: without it the operating point at
* ss_cold failed gmin and source stepping and settled 14 mV high at no load, away from the level
* that the transient benches reach. noopiter: each operating point goes straight to gmin stepping,
* where direct iteration failed first with the VIN-good divider on in RUN
.option method=gear reltol=1e-4 rshunt=1e12 noopiter
.control
op
echo "vout_0 $&v(vout)" > dc.txt
alter iload dc=2m
op
let vsd = v(vin) - v(vout)
echo "vout_2m $&v(vout)" >> dc.txt
echo "vsd_2m $&vsd" >> dc.txt
echo "vdsat_2m $&@n.xmprobe.nsg13_lv_pmos[vdss]" >> dc.txt
echo "ng_2m $&v(xdut.xldo.ng)" >> dc.txt
.endc
.end
