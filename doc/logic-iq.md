# Supply current of the calibration logic

The whole-circuit benches run the logic (rtl/sar.sv) through d_cosim, which draws no current from
VIN, so no quiescent figure of the sign-off holds the logic's standard cells. We take the stock
flow's gate-level netlist (6_final.v) into SPICE with tools/gl_spice.py (ip/sar_gl.spice, 323
cells, 45 of them sg13g2_dfrbpq_1) and simulate it on the kit's standard-cell transistor netlists
with benches/logic_iq.py.

The bench drives en, pok, bok and vok high through 1 kΩ with dec and byp low, clocks the logic at
20 MHz into RUN (58 clocks) and ten cycles beyond, and then stops the clock. The stopped figure is
the VIN current over the last 0.5 µs of the stop. The 1 MHz figure adds the charge of one clock
cycle in RUN (the mean over the ten cycles less the stopped current, times 50 ns) at 1 MHz. The
kit's flip-flops stop ngspice at a clock edge unless trtol is 1 and the step is held at 1 ns, and
a corner then takes more than half an hour, so the bench runs as `make logic-iq`
(benches/logic_iq.toml), outside CI.

## Figures

From one run of `make logic-iq` on ip/sar_gl.spice as committed in 47a2731 (unchanged since), the
gate-level netlist on the kit's transistors:

| corner | RUN, CLK stopped | RUN, CLK at 1 MHz | note |
|---|---|---|---|
| tt (1.2 V, 27 °C) | 0.047 µA | 1.30 µA | |
| ss_cold (1.15 V, 0 °C) | not measured | not measured | ngspice stopped with "timestep too small" at a clock edge 1.75 µs into the run |
| ff_hot (1.3 V, 85 °C) | 2.43 µA | 3.99 µA | leakage of the 323 cells at 85 °C |

## What it does to the quiescent current

The locked quiescent row is judged at tt, where the whole circuit draws 6.10 µA without the
logic. With the logic's 0.047 µA (CLK stopped) the IP draws about 6.15 µA, within the 6.3 µA goal
and the 12 µA row. With CLK left running at 1 MHz in RUN it draws about 7.4 µA, within the row but
above the goal, so a system that needs the goal stops CLK once RDY is high (and restarts it when
BO rises). At ff_hot the logic's leakage alone is 2.4 µA, which takes the IP from 9.0 to about
11.4 µA with CLK stopped and 13.0 µA with it running; the row does not apply there, and the
figure is stated in the datasheet.
