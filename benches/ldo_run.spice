* ldo_run: the analog top with the calibration logic's outputs held at their RUN levels and the
* trim at mid-scale (100000), for the benches that judge the analog loop alone (architecture:
* "the others run the analog blocks with the logic's outputs held at their post-calibration
* levels"). Static logic levels are the rails. inn_sw and inn stay apart for the loop bench.
.include $ROOT/ip/core.spice
.include $ROOT/ip/ldo.spice
.subckt ldo_run VIN VSS VOUT VREF EN inn_sw inn
* cal=0 calb=1 pub=1 ssb=1 lat_en=0 lat_clk=0; t = 100000, tb = 011111
Xldo VIN VSS VOUT VREF EN inn_sw inn VSS VIN VIN VIN VSS VSS
+ VIN VSS VSS VSS VSS VSS VSS VIN VIN VIN VIN VIN bok vok pok dec decb ldo
.ends ldo_run
