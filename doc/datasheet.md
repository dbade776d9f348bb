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
| bias | cascoded beta-multiplier reference with an rppd resistor and a start-up branch; OTA bias and cascode gates; vcm = vdd/2 from an rppd divider, and vcmi one input-pair |Vgs| below a replica of the OTA fold node |
| clkgen | two-phase non-overlapping clock with delayed phases and complements, and the comparator clock phc |
| ota1, ota2 | fully differential folded-cascode OTAs with PMOS input pairs |
| int1_sc, int2_sc | capacitor arrays, switches, DAC drivers (int1_sc) and switched-capacitor common-mode feedback |
| summer | passive capacitive summer with its reset switches |
| comparator | StrongARM latch with kickback-balance capacitors, buffered outputs and a NAND SR latch |

## Performance

All figures are from the `signoff run` of a clean-clone CI run of 2026-12-23. Integrator 1 is
its extracted layout (capacitance only) wherever it takes part, marked "ext"; the other blocks
are schematics with estimated wire loads and computed junction areas.

| Figure | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 of full scale (%) | 0.012 / 0.031 / 0.024 | 0.012 at +0.5 | 0.036 at +0.5 | 1 | ext |
| supply-pin power (uW) | 201.7 | 127.5 | 289.6 | 300 at tt | ext |
| sampled x1 peak, -3 dBFS 4 kHz sine (% of full scale) | 25.6 | 25.9 | 23.6 | 35 | ext |
| wrong decisions, changes of d outside its window, register misses | 0, 0, 0 | 1, 0, 0 | 0, 0, 0 | 0 | ext |
| largest dip of d outside the comparator window (mV) | 33.5 | 28.4 | 31.3 | reported | ext |
| integrator 1 settling to 0.1 % from ph2d (ns) | 71.3 | 99.9 | 56.7 | 200 | ext |
| integrator 1 output excursion after ph2d (mV) | 414 | 383 | 396 | reported | ext |
| integrator 1 phase margin, differential / common mode (deg) | 73.2 / 87.8 | 73.9 / 88.1 | 71.7 / 86.5 | 60 | ext |
| integrator 2 phase margin, differential / common mode (deg) | 82.1 / 69.2 | 88.9 / 70.6 | 79.9 / 65.7 | 60 | schematic |
| in-band input-referred noise, estimate (uVrms) | 7.14 | 6.28 | 8.34 | 10 | schematic |
| of which kT/C / ota1 flicker / ota1 sampled white (uVrms) | 4.01 / 4.42 / 3.92 | 3.37 / 3.99 / 3.48 | 4.87 / 4.98 / 4.59 | | schematic |
| reference start-up, slower of ramp and release (us) | 0.41 | 0.45 | 4.81 | 20 | ext |
| output common-mode error after start-up (mV) | 7.2 | 7.7 | 4.4 | 30 | ext |
| ota1 input offset, 30 mismatch samples, mean +-3 sigma (mV) | -0.71 to +0.66 | | | reported | schematic |
| comparator static offset at the summer output (mV) | 0.24 | 0.24 | 0.24 | reported | schematic, comparator_offset, 0.5 mV ramp steps |

The clean-clone run gave one wrong decision at ss_cold (+1.57 mV at the comparator, bit low),
caused by the comparator's kickback into the summer. With the kickback-balance capacitors in the
comparator, the sine bench run alone gives no wrong decision, no change of d outside its window
and no register miss at tt, ss_cold and ff_hot, with x1 peaks of 27.3, 22.9 and 23.6 % of full
scale. The table keeps the clean-clone figures until the next such run.

## After the output-stack resizing

The output stacks of ota1 and ota2 were then resized to keep 50 mV over Vdsat at the settled
swing at every combination of process, supply (1.08 to 1.32 V) and temperature (-40 to 125 C).
`make headroom` now gives a least margin of 59.7 mV (ota1 PMOS source, ss, 1.08 V, 125 C).
The benches that judge the OTAs were rerun one at a time, with int1 extracted from the redrawn
layout where it takes part. The whole-modulator benches (modulator_dc, modulator_sine, startup)
were not rerun, so power, conversion and start-up above predate the change. The bias draws
15.6 uA more at tt, which puts about 19 uW on the 201.7 uW above.

| Figure | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| integrator 1 settling to 0.1 % from ph2d (ns) | 74.3 | 106.1 | 57.9 | 200 | ext |
| integrator 1 phase margin, differential / common mode (deg) | 74.0 / 91.1 | 74.3 / 90.7 | 72.6 / 90.8 | 60 | ext |
| integrator 2 phase margin, differential / common mode (deg) | 81.8 / 77.6 | 88.5 / 78.2 | 79.7 / 75.5 | 60 | schematic |
| in-band input-referred noise, estimate (uVrms) | 7.48 | 6.57 | 8.73 | 10 | schematic |
| ota1 input offset, 30 mismatch samples, mean +-3 sigma (mV) | -0.75 to +0.67 | -0.68 to +0.63 | -0.92 to +0.81 | reported | schematic |
| least Vds over Vdsat of the OTA output stacks, 45 combinations (mV) | 59.7 | | | 50 | schematic |

## Mismatch

`make mismatch` runs fixed-seed mismatch samples at tt. In the recorded run the comparator's
trip point, referred to its input, had a mean of 2.3 mV and a sigma of 6.9 mV over 29 samples
(from -9.0 to +14.9 mV); the 30th sample tripped outside the +-16 mV ramp and gave no figure.
The integrator-1 step on the extracted int1 settled in 68.6 to 73.9 ns over the 27 samples
that ran before the run was stopped for lack of time.


The noise figure is an estimate: ngspice has no periodic noise analysis, so the OTA part is
the .noise of ota1 in its phase-2 network at the virtual grounds, with the part below 1 kHz
taken directly and the rest folded by 1/OSR, and kT/C is 4kT/(Cs1 OSR) from the netlist's Cs1.

## Plots

The plots are drawn by scripts/plots.py from the run folders of `signoff run` (modulator_sine and
startup at tt), and the layout picture by layout/plot.py (`make layout-plot`).

![First-integrator output for a -3 dBFS sine](plots/sine_swing.png)

![Start-up](plots/startup.png)

![Integrator 1 layout](plots/int1_layout.png)
