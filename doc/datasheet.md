# moiremodulator datasheet

moiremodulator is a second-order, one-bit, fully differential switched-capacitor delta-sigma
modulator with input feedforward. It converts a differential input around half the supply into
a bit stream at 1.024 MHz for a decimation filter with an oversampling ratio of 512.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| inp, inn | input | differential input, common mode vdd/2, full scale +-0.6 V differential |
| refp, refn | input | reference, vdd/2 + 0.3 V and vdd/2 - 0.3 V, decoupled with 10 nF at the pins |
| clk | input | 1.024 MHz clock; high is phase 1 |
| d, db | output | the bit and its complement; d high subtracts the reference |

The bit changes within 30 ns after the falling clock edge and is stable until the next falling
edge, so the first register of the decimator takes it on the rising edge.

## Operation

During phase 1 the bottom plates of Cs1 track the input while their top plates sit at vcmi, and
the summer's bottom plates track the input and both integrator outputs. After ph1 falls the
comparator decides on the summer's top node, which holds y = u + 12 x1 + 24 x2 until ph2d. In
phase 2 the top plates of Cs1 join the virtual grounds of ota1, and on ph2d the bottom plates
move to refp or refn by the bit. Integrator 2 takes x1 on Cs2 in phase 1 and adds k2 x1 in
phase 2.

| Coefficient | Value | Capacitors |
|---|---|---|
| k1 | 1/6 | Cs1 : Ci1 = 4 : 24 units of 0.5 pF per side |
| k2 | 1/4 | Cs2 : Ci2 = 2 : 8 units of 0.125 pF per side |
| summer u : x1 : x2 | 1 : 12 : 24 | units of 25 fF |

## Blocks

| Cell | Contents |
|---|---|
| bias | cascoded beta-multiplier reference with an rppd resistor and a start-up branch; OTA bias and cascode gates; vcm = vdd/2 and vcmi = vdd/4 from an rppd divider |
| clkgen | two-phase non-overlapping clock with delayed phases and complements, and the comparator clock phc |
| ota1, ota2 | fully differential folded-cascode OTAs with PMOS input pairs |
| int1_sc, int2_sc | capacitor arrays, switches, DAC drivers (int1_sc) and switched-capacitor common-mode feedback |
| summer | passive capacitive summer with its reset switches |
| comparator | StrongARM latch with buffered outputs and a NAND SR latch |

## Performance

All figures are from the schematic (estimated wire loads, computed junction areas), from the
clean-clone CI run of 2026-12-23 unless marked "sim" (a `signoff sim` run with a 20 ns step cap).
Blank cells were not measured: the whole-modulator runs stop in ngspice at ss_cold.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 of full scale (%) | 0.024 / 0.0048 (sim) / 0.012 | | 0.375 at +0.5 | 1 |
| supply-pin power (uW) | 199.9 | | 288.8 | 300 at tt |
| sampled x1 peak, -3 dBFS 4 kHz sine (% of full scale) | 25.7 | | 23.3 | 35 |
| integrator 1 settling to 0.1 % from ph2d (ns) | 65.2 | 92.4 | 52.4 | 200 |
| integrator 1 output excursion after ph2d (mV, sim) | 491 | 457 | 469 | reported |
| integrator 1 phase margin, differential / common mode (deg) | 69.6 / 90.9 | 69.7 / 90.0 | 68.6 / 90.8 | 60 |
| integrator 2 phase margin, differential / common mode (deg) | 82.1 / 75.0 | 88.9 / 77.0 | 79.9 / 72.2 | 60 |
| in-band input-referred noise, estimate (uVrms) | 7.09 | 6.23 | 8.28 | 10 |
| of which kT/C / ota1 flicker / ota1 sampled white (uVrms) | 4.01 / 4.44 / 3.81 | 3.37 / 4.00 / 3.39 | 4.87 / 5.00 / 4.45 | |
| reference start-up, slower of ramp and release (us) | 0.41 | 0.44 (sim) | 4.81 | 20 |
| output common-mode error after start-up (mV) | 3.5 | 2.3 (sim) | 3.4 | 30 |
| ota1 input offset, 30 mismatch samples, mean +-3 sigma (mV) | -0.71 to +0.60 | | | reported |
| clock generator power (uW, clkgen_phases) | 3.0 | 1.95 | 6.7 | |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the OTA part is
the .noise of ota1 in its phase-2 network at the virtual grounds, with the part below 1 kHz
taken directly and the rest folded by 1/OSR, and kT/C is 4kT/(Cs1 OSR) from the netlist's Cs1.

## Plots

The plots are drawn by scripts/plots.py from the run folders of `signoff sim` (modulator_sine and
startup at tt).

![First-integrator output for a -3 dBFS sine](plots/sine_swing.png)

![Start-up](plots/startup.png)
