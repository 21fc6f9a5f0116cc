trim: VOUT of soktrimldo over all 64 trim codes, and the calibration's balance point over the same codes
Vsup vsup 0 {vdd}
Rsup vsup vin 0.1
Vref vr 0 0.5
Rref vr vref 10k
Ven ven 0 {vdd}
Ren ven en 1k
Xdut vin 0 vout vref en inn inn cal calb calb vin lat_en 0
+ t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 bok vok pok dec decb ldo
Vcal cal 0 0
Vcalb calb 0 {vdd}
Vlen lat_en 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vtb5 tb5 0 {vdd}
Vtb4 tb4 0 {vdd}
Vtb3 tb3 0 {vdd}
Vtb2 tb2 0 {vdd}
Vtb1 tb1 0 {vdd}
Vtb0 tb0 0 {vdd}
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.option method=gear reltol=1e-4
.control
op
let vh = v(vsup)
set vhs = "$&vh"
echo "code v(vout) v(nd)" > trim.dat

* mode 0, RUN: VOUT per code; mode 1, calibration: the latch input nd per code
foreach mode 0 1
  if $mode = 1
    alter vcal dc = $vhs
    alter vcalb dc = 0
    alter vlen dc = $vhs
    echo "code v(nd)" > trim_cal.dat
  end
  foreach b5 0 1
   foreach b4 0 1
    foreach b3 0 1
     foreach b2 0 1
      foreach b1 0 1
       foreach b0 0 1
        let h5 = $b5 * $vhs
        let l5 = $vhs - h5
        let h4 = $b4 * $vhs
        let l4 = $vhs - h4
        let h3 = $b3 * $vhs
        let l3 = $vhs - h3
        let h2 = $b2 * $vhs
        let l2 = $vhs - h2
        let h1 = $b1 * $vhs
        let l1 = $vhs - h1
        let h0 = $b0 * $vhs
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
        let c = 32*$b5 + 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
        let dnd = v(xdut.nd) - v(vref)
        if $mode = 0
          echo "$&c $&v(vout) $&dnd" >> trim.dat
        else
          echo "$&c $&dnd" >> trim_cal.dat
        end
       end
      end
     end
    end
   end
  end
end
.endc
.end
