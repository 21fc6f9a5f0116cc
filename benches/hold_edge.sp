hold_edge: the held code near the ends of the trim range, found at one temperature and applied at the other
.param os=0
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en cal calb lat_en t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 ldo_offset
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vlen lat_en 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vtb5 tb5 0 0
Vtb4 tb4 0 {vdd}
Vtb3 tb3 0 {vdd}
Vtb2 tb2 0 {vdd}
Vtb1 tb1 0 {vdd}
Vtb0 tb0 0 {vdd}

* The analog top with an offset source on the amplifier's non-inverting input: it stands for an
* input offset of the size that sends the code close to one end of the range.
.subckt ldo_offset VIN VSS VOUT VREF EN cal calb lat_en t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0
Vos inp VREF {os}
Xbias  VIN VSS EN vbp vbn bok bias
Xvg    VIN VSS VREF EN vbn vok vgood
Xpor   VIN VSS pok por
Xcore  VIN VSS VOUT inp inn fb ng n1 n1d nd vbp vbn VIN cal calb t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 core
Xsw    VIN VSS fb VREF inn cal calb calb ng EN calsw
Xlat   VIN VSS nd VREF VSS lat_en dec decb latch
Xpass  VIN ng VOUT VSS vbn pass
Xcout  VOUT VSS cout
.ends ldo_offset

.include $ROOT/ip/core.spice
* noopiter: every operating point goes straight to gmin stepping. With the VIN-good divider on in
* RUN, ngspice's direct iteration failed at every one of them first, which doubled the bench's time
.option method=gear reltol=1e-4 noopiter
.control
op
let vh = v(vsup)
set vhs = "$&vh"
echo "offset_mv t_find t_hold code vout_find vout_hold" > hold_edge.dat

* CASES: offset near each end of the range, code found at one temperature and held at the other
foreach osv 0.007 -0.007
  alterparam os=$osv
  foreach tf 0 85
    if $tf = 0
      set th = 85
    else
      set th = 0
    end
    reset
    option temp=$tf

*   SEARCH: bits MSB first in calibration, keep a bit while nd is above VREF
    alter vcal dc = $vhs
    alter vcalb dc = 0
    alter vlen dc = $vhs
    set code = 0
    foreach w 32 16 8 4 2 1
      let trial = $code + $w
      set trialv = "$&trial"
      let b5 = floor(trial/32)
      let b4 = floor(trial/16) - 2*floor(trial/32)
      let b3 = floor(trial/8) - 2*floor(trial/16)
      let b2 = floor(trial/4) - 2*floor(trial/8)
      let b1 = floor(trial/2) - 2*floor(trial/4)
      let b0 = trial - 2*floor(trial/2)
      let h5 = b5*$vhs
      let h4 = b4*$vhs
      let h3 = b3*$vhs
      let h2 = b2*$vhs
      let h1 = b1*$vhs
      let h0 = b0*$vhs
      let l5 = $vhs - h5
      let l4 = $vhs - h4
      let l3 = $vhs - h3
      let l2 = $vhs - h2
      let l1 = $vhs - h1
      let l0 = $vhs - h0
      alter vt5 dc = $&h5
      alter vtb5 dc = $&l5
      alter vt4 dc = $&h4
      alter vtb4 dc = $&l4
      alter vt3 dc = $&h3
      alter vtb3 dc = $&l3
      alter vt2 dc = $&h2
      alter vtb2 dc = $&l2
      alter vt1 dc = $&h1
      alter vtb1 dc = $&l1
      alter vt0 dc = $&h0
      alter vtb0 dc = $&l0
      op
      if v(xdut.nd) gt v(vref)
        set code = $trialv
      end
    end

*   RUN at both temperatures with the found code
    let b5 = floor($code/32)
    let b4 = floor($code/16) - 2*floor($code/32)
    let b3 = floor($code/8) - 2*floor($code/16)
    let b2 = floor($code/4) - 2*floor($code/8)
    let b1 = floor($code/2) - 2*floor($code/4)
    let b0 = $code - 2*floor($code/2)
    let h5 = b5*$vhs
    let h4 = b4*$vhs
    let h3 = b3*$vhs
    let h2 = b2*$vhs
    let h1 = b1*$vhs
    let h0 = b0*$vhs
    let l5 = $vhs - h5
    let l4 = $vhs - h4
    let l3 = $vhs - h3
    let l2 = $vhs - h2
    let l1 = $vhs - h1
    let l0 = $vhs - h0
    alter vt5 dc = $&h5
    alter vtb5 dc = $&l5
    alter vt4 dc = $&h4
    alter vtb4 dc = $&l4
    alter vt3 dc = $&h3
    alter vtb3 dc = $&l3
    alter vt2 dc = $&h2
    alter vtb2 dc = $&l2
    alter vt1 dc = $&h1
    alter vtb1 dc = $&l1
    alter vt0 dc = $&h0
    alter vtb0 dc = $&l0
    alter vcal dc = 0
    alter vcalb dc = $vhs
    alter vlen dc = 0
    op
    set vf = "$&v(vout)"
    option temp=$th
    op
    let osmv = $osv*1000
    echo "$&osmv $tf $th $code $vf $&v(vout)" >> hold_edge.dat
  end
end
.endc
.end
