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

The figures below are from `signoff run signoff/modulator.toml` in a clean-clone CI run of
2026-12-23 (RUN_LABEL). Integrator 1 is its extracted layout (capacitance only) wherever it
takes part, marked "ext". The other blocks are schematics with estimated wire loads and
computed junction areas. Model rows are the Python model with block parameters from runs at
the same corner inside the model bench.

| Figure | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 of full scale (%) | DC_TT | DC_SS at +0.5 | DC_FF at +0.5 | 1 | ext |
| supply-pin power at +0.1 (tt) and +0.5 of full scale (uW) | POWER_TT | POWER_SS | POWER_FF | 300 at tt | ext |
| sampled x1 peak, -3 dBFS 4 kHz sine (% of full scale) | SW_TT | SW_SS | SW_FF | 35 | ext |
| wrong decisions, changes of d outside its window, register misses (sine) | BITS_TT | BITS_SS | BITS_FF | 0 | ext |
| largest dip of d outside the comparator window (mV) | DIP_TT | DIP_SS | DIP_FF | reported | ext |
| integrator 1 settling to 0.1 % from ph2d (ns) | ST_TT | ST_SS | ST_FF | 200 | ext |
| integrator 1 output excursion after ph2d (mV) | EX_TT | EX_SS | EX_FF | reported | ext |
| integrator 1 phase margin, differential / common mode (deg) | PM1_TT | PM1_SS | PM1_FF | 60 | ext |
| integrator 2 phase margin, differential / common mode (deg) | PM2_TT | PM2_SS | PM2_FF | 60 | schematic |
| in-band input-referred noise, estimate (uVrms) | N_TT | N_SS | N_FF | 10 | schematic |
| of which kT/C / ota1 flicker / ota1 sampled white (uVrms) | NP_TT | NP_SS | NP_FF | | schematic |
| reference start-up, slower of ramp and release (us) | SU_TT | SU_SS | SU_FF | 20 | ext |
| output common-mode error after start-up (mV) | CM_TT | CM_SS | CM_FF | 30 | ext |
| ota1 input offset, 30 mismatch samples, mean +-3 sigma (mV) | OFF_TT | | | reported | schematic |
| SNDR at -3 dBFS, 289 Hz (dB) | SNDR_TT | SNDR_SS | SNDR_FF | 86 (95 stretch) | model |
| SNR / THD at -3 dBFS (dB) | SNRTHD_TT | SNRTHD_SS | SNRTHD_FF | reported | model |
| dynamic range (dB) | DR_TT | DR_SS | DR_FF | reported | model |
| model replay against transistors, x1 peak (%) | ME_TT | ME_SS | ME_FF | 10 | model and ext |

OPEN_TEXT

## Model

The model (moiremodulator/model.py) steps the loop equations once per clock. Each integrator
has the leak and gain error of its OTA's DC gain, slewing and linear settling over the window
from ph2d to the end of phase 2, and a hard clip where the least margin of any OTA device over
Vdsat falls to 50 mV. Input-referred noise is seeded: kT/C of Cs1 (4kT/Cs1 a sample), ota1's
white noise folded into the sampled sequence, and ota1's flicker noise shaped as Kf/f. The
comparator has its measured offset and, as its noise, the summer's reset noise on its top
node. The capacitor counts and sizes are read from the netlist that the bench simulates, so a
changed array moves the model. ota2's noise is left out, because it enters after the first
integrator and is shaped by the loop.

The model bench (`make model CORNER=tt`) measures the parameters at the corner, prints them,
then runs 2^17 samples of a -3 dBFS tone in bin 37 (289 Hz, so that its second and third
harmonics fall in the 1 kHz band) with a 7-term Blackman-Harris window, and averages signal and
noise power over eight seeds. The DC bins and 6 bins either side of each line are left out of
the noise, so flicker below about 50 Hz is not counted.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
PARAMS_TABLE

modulator_sine replays the transistor run through the model's first integrator, open loop and
noiseless: the same sampled input and the same bits, from the transistor's x1 at the window
start. model_error_pct is the difference of the two sampled peaks in % of the transistor's. It
is not printed when the run's loop or bit-path rows fail, because the replay would then agree
with a broken loop.

The long records are make targets outside CI: `make records` writes doc/records.md (SNDR
against amplitude, a DC sweep to 0.95 of full scale with the integrator peaks, and an overload
of 1.2 of full scale with its recovery) and `make crossings` writes doc/crossings.md, which
includes the model SNDR at each crossing.

## Mismatch

`make mismatch` runs fixed-seed mismatch samples at tt. In the recorded run, made before the
OTA output stacks were resized and the comparator got its kickback-balance capacitors, the
comparator's trip point, referred to its input, had a mean of 2.3 mV and a sigma of 6.9 mV over
29 samples (from -9.0 to +14.9 mV); the 30th sample tripped outside the +-16 mV ramp and gave
no figure. The integrator-1 step on the extracted int1 settled in 68.6 to 73.9 ns over the 27
samples that ran before the run was stopped for lack of time. Neither has been repeated since.

The noise figure is an estimate, since ngspice has no periodic noise analysis. The OTA part is
the .noise of ota1 in its phase-2 network at the virtual grounds, with the part below 1 kHz
taken directly and the rest folded by 1/OSR, and kT/C is 4kT/(Cs1 OSR) from the netlist's Cs1.

## Plots

scripts/plots.py draws the transistor plots from the run folders of a `signoff run`
(`make plots RUNS=build/signoff/modulator/spec`), scripts/records.py draws the model plots, and
layout/plot.py draws the layout (`make layout-plot`).

![Model output spectrum at -3 dBFS](plots/model_spectrum.png)

![Model SNDR against amplitude](plots/model_sndr_amplitude.png)

![First integrator, transistors against the model replay](plots/model_replay.png)

![First-integrator output for a -3 dBFS sine](plots/sine_swing.png)

![Integrator 1 step](plots/int1_step.png)

![Start-up](plots/startup.png)

![Integrator 1 layout](plots/int1_layout.png)
