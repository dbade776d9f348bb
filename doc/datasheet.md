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

For an incremental reading the integrators are reset. While rst is high, integrator 2 shorts
x2p to x2n and vgp to vgn, so Ci2 loses its differential charge and each side keeps its common
mode. rst rises on a rising clock edge and stays high for one whole period, and the first phase
1 after it falls starts the conversion. The top cell has no rst pin yet, so the modulator holds
its rst net low and rstb high with the kit's tie cells (sg13g2_tielo, sg13g2_tiehi).

| Coefficient | Value | Capacitors |
|---|---|---|
| k1 | 1/6 | Cs1 : Ci1 = 4 : 24 units of 0.5 pF per side |
| k2 | 1/4 | Cs2 : Ci2 = 2 : 8 units of 0.125 pF per side |
| summer u : x1 : x2 | 1 : 12 : 24 | units of 25 fF |

## Blocks

| Cell | Contents |
|---|---|
| bias | cascoded beta-multiplier reference with an rppd resistor and a start-up branch; OTA bias and cascode gates; vcm = vdd/2 from an rppd divider, and vcmi one input-pair |Vgs| below a replica of the OTA fold node; a power-down input pd, tied low in the modulator |
| clkgen | two-phase non-overlapping clock with delayed phases and complements, and the comparator clocks: phc opens the latch gates from ph1 falling to ph2 rising, phs strobes the StrongARM from ph1 falling to ph2d rising |
| ota1, ota2 | fully differential folded-cascode OTAs with PMOS input pairs |
| int1_sc, int2_sc | capacitor arrays, switches, DAC drivers (int1_sc), switched-capacitor common-mode feedback and the reset switches (int2_sc) |
| summer | passive capacitive summer with its reset switches |
| comparator | StrongARM latch with kickback-balance capacitors, buffered outputs and a NAND SR latch |

## Performance

The figures below are from `signoff run signoff/modulator.toml` in a clean-clone CI run of
2026-12-26 (commit beb7ebb, run folders under build/signoff/modulator/spec). The ota1 offset is
that run's ota1_offset bench (see Mismatch). The reference start-up is the bias_startup bench
of `signoff run signoff/bias.toml` in the same run: the extracted bias with the gate
capacitance of both OTAs on its lines, the time for its core current to come within 10 % of its
final value, the slower of a 10 us supply ramp (counted from the supply at 1.08 V) and a
release from the zero-current state with the supply up. Integrator 1 and bias are their
extracted layouts (capacitance only) wherever they take part, marked "ext". The other blocks
are schematics with estimated wire loads and computed junction areas. Model rows are the Python
model with block parameters from runs at the same corner inside the model bench.

| Figure | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 of full scale (%) | 0.036 / 0.044 / 0.036 | 0.024 at +0.5 | 0.036 at +0.5 | 1 | ext |
| supply-pin power at +0.1 (tt) and +0.5 of full scale (uW) | 221.9 | 141.5 | 324.9 | 300 at tt | ext |
| sampled x1 peak, -3 dBFS 4 kHz sine (% of full scale) | 25.6 | 25.7 | 24.9 | 35 | ext |
| wrong decisions, changes of d outside its window, register misses (sine) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 | ext |
| largest dip of d outside the comparator window (mV) | 33.5 | 28.3 | 31.4 | reported | ext |
| integrator 1 settling to 0.1 % from ph2d (ns) | 74.3 | 106.2 | 58.1 | 200 | ext |
| integrator 1 output excursion after ph2d (mV) | 414 | 437 | 390 | reported | ext |
| integrator 1 phase margin, differential / common mode (deg) | 74.1 / 91.3 | 74.4 / 90.9 | 72.6 / 90.8 | 60 | ext |
| integrator 2 phase margin, differential / common mode (deg) | 81.9 / 77.7 | 88.5 / 78.3 | 79.8 / 75.5 | 60 | schematic |
| in-band input-referred noise, estimate (uVrms) | 7.48 | 6.57 | 8.73 | 10 | schematic |
| of which kT/C / ota1 flicker / ota1 sampled white (uVrms) | 4.01 / 4.87 / 4.03 | 3.37 / 4.39 / 3.53 | 4.87 / 5.47 / 4.76 | | schematic |
| reference start-up, core current within 10 %, bias_startup (us) | 0.78 | 1.57 | 3.55 | 20 | ext |
| output common-mode error after start-up (mV) | 15.3 | 14.7 | 6.5 | 30 | ext |
| ota1 input offset, 30 mismatch samples, mean +-3 sigma (mV) | -1.01 to +1.05 | | | reported | schematic |
| SNDR at -3 dBFS, 289 Hz (dB) | 92.6 | 93.7 | 91.2 | 86 (95 stretch) | model |
| SNR / THD at -3 dBFS (dB) | 92.9 / -104.2 | 94.0 / -104.9 | 91.5 / -103.2 | reported | model |
| dynamic range (dB) | 93.3 | 94.4 | 92.0 | reported | model |
| model replay against transistors, x1 peak (%) | 2.97 | 2.83 | 1.46 | 10 | model and ext |

Every row of the specification is met at every corner it names, on the figures above. The
stretch SNDR of 95 dB is not: the model gives 91.2 to 93.7 dB, because ota1's flicker and
sampled white noise add about 6 uV to the 3.4 to 4.9 uV of kT/C, and 95 dB needs about 5.3 uV
in all. The model replay drifts from the transistors by up to 1.6 % of full scale over the 256
cycles, a steady step of about 0.006 % a cycle, which is the input-referred offset of the
extracted integrator 1 (see Offset below) that the model leaves out; the peaks still agree
within 3.0 %. The model rows take chop low, because integrator 1 has no chopper yet. The CPU
time of a whole-modulator run stays above its budget of 8 CPU-minutes alone (about 16 with the
landed recipe) and is on signoff/pending.

## Integrator 2 reset

Two switches of int2_sc carry the reset. An NMOS of 2 um x 0.25 um with a PMOS of 2 um x
0.13 um on rstb joins x2p to x2n, and an NMOS of 1 um x 0.13 um joins vgp to vgn. The NMOS
carries the output short at ss_cold, where vcm is 0.54 V and the PMOS is almost off, and gives
9.7 kOhm there (3.2 kOhm for the virtual-ground switch at vcmi). Off, with the outputs 0.28 V
apart, the pair leaks 0.12 nA at ff_hot, which lowers ota2's gain by about 0.3 %.
A short across each Ci2 is not used, because it would tie ota2's inputs (vcmi) to its outputs
(vcm) and take the pair out of saturation.

The int2_reset bench (`signoff sim signoff/modulator.toml int2_reset --corner tt`) drives
integrator 2 with its bias, the clock generator and the summer as load. x1 steps to +0.4 V,
three cycles of integration take x2 to +0.3 V, and rst is then high for one period. x1 stays
up through the reset, so Cs2 also dumps its charge into the shorted integrator in the reset's
own phase 2. The figures below come from that bench's runs on the schematic in `signoff run
signoff/modulator.toml` of the clean-clone CI of commit beb7ebb.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| x2 before the reset (mV) | 298.6 | 298.8 | 298.4 | |
| \|x2p - x2n\| at the end of the reset (mV) | 1e-10 | 5e-10 | 2e-11 | 1 |
| \|vgp - vgn\| at the end of the reset (mV) | 5e-9 | 6e-10 | 2e-10 | 1 |
| from rst rising to x2 within 1 mV (ns) | 16.2 | 77.1 | 9.9 | |
| last entry into 1 mV, after the Cs2 dump (ns from rst rising) | 514.6 | 535.6 | 511.3 | one period, 976.6 |
| shift of the x2 / virtual-ground common mode (mV) | 0.22 / 0.14 | 0.14 / 0.09 | 0.27 / 0.28 | 5 |
| x2 sampled in the first phase 1 after the release (uV) | 0.10 | 0.04 | -0.13 | |

The schematic is symmetric, so the shorted sides end equal and the charge of the switches at
release goes to the common mode only. A 30-sample mismatch run of the bench at tt
(`signoff sim signoff/modulator.toml int2_reset --corner tt --samples 30`) gives at most 0.32 mV
for |x2p - x2n| and 3 nV for |vgp - vgn| at the end of the reset, common-mode shifts of at most
0.33 mV, and the last entry into 1 mV 514.0 to 515.2 ns after rst rises. The first x2 sample
after the release is then -2.9 to +4.3 mV (mean +0.18 mV, sigma 1.95 mV), which is mostly
ota2's own offset on its output, as the model holds it. At the end of a 256-cycle reading such a
start leaves about 24 x2[0] / (N (N - 1) / 2), under 0.001 % of full scale.

With rst low the int2_loop margins are 81.9 / 77.7 deg at tt, 88.5 / 78.3 deg at ss_cold and
79.8 / 75.5 deg at ff_hot (differential / common mode), against 81.8 / 77.7, 88.5 / 78.3 and
79.7 / 75.5 deg without the reset switches. int1_step, whose load includes integrator 2, still
settles in 74.3, 106.2 and 58.1 ns at tt, ss_cold and ff_hot (`signoff sim` runs).

## Offset

Every whole-modulator DC conversion on the extracted int1 gives a sinc2 mean about 0.2 mV
(0.034 % of full scale) below its input. The source is one wire capacitance in the layout of
integrator 1: the extraction puts 5.40 fF between ph1 and inp, against 0.22 fF between ph1 and
inn. When ph1 falls, the top plates of Cs1 open while the bottom plates still hang on the input
pins through the input switches, so the falling edge pulls inp down just as the p half takes its
sample. The offset is not in the schematic and not in ota1, and chopping ota1 will not remove
it, because it is made where the input is sampled, ahead of the chopper.

We measure it with the int1_offset bench (`signoff sim signoff/modulator.toml int1_offset
--corner tt`): integrator 1 with its bias, the clock generator and the real int2 and summer,
zero differential input, and the bits -1 -1 +1 +1 repeated, so that x1 swings as far up as down.
It fits the step of the sampled x1 against the bits over 48 cycles after a warm-up of 52, and
reads the offset as the constant part of the step over k1 times full scale. At tt:

- extracted int1 and bias: -183.6 uV (-0.031 % of full scale), -188.1 and -179.1 uV in the two
  halves of the window, k1 = 0.1660;
- extracted int1 with the schematic bias: -182.7 uV;
- schematic int1 (`--schematic`) with the schematic bias: +0.03 uV, k1 = 0.1662.

Variants of the same deck at tt, with the schematic bias and the extracted netlist edited in a
scratch copy that is not kept in the repository, place the source:

- ph1-to-inp and ph1-to-inn set to their mean, 2.81 fF each: +22.2 uV;
- every wire capacitance of the bottom plates and input pins averaged with its mirror: +18.2 uV;
- the same for the switched-capacitor nets: -16.7 uV;
- the same for the virtual grounds (-172.7 uV), for ota1's own nets and outputs (-174.2 uV),
  for the DAC drives and bits (-178.2 uV) and for the common-mode feedback (-181.8 uV);
- ideal references in place of the 50 Ohm pins: -182.6 uV.

In the run with the virtual-ground wiring averaged, which still gives -172.7 uV, the virtual
grounds at the end of phase 2 differ by only 1.6 uV on average over the bits, so ota1 adds
almost nothing. The offset is far inside the 1 % row, and we give it here as a
property of the present layout. A redraw that keeps ph1 equally far from inp and inn, or a
matched dummy coupling on inn, should remove it. We have not run the bench at ss_cold or ff_hot.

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

Each OTA can carry an input-referred offset, and the model holds the three mode pins' effects
on the loop:
- Chop (high by default) flips the sign of ota1's offset and flicker in every cycle. The
  error is added to the drive of integrator 1 with that sign, and it also sits on x1 itself, so
  with chop high x1 carries a square at fs/2 of the offset's size that the loop does not
  integrate. ota2 is not chopped in the model.
- A cycle with rst high leaves both integrators without the charge of Ci, so each output holds
  only its OTA's own error, and the next decision is the first bit of a reading.
- An incremental reading runs the loop free for a few cycles, resets it for one cycle, decodes
  the next N = 256 bits with the two cascaded accumulators (measure.incremental_mean) and gives
  the error against the DC input.

Integrator 1 of the landed circuit has no chopper yet, so the model bench judges its rows with
chop low (sndr_db) and prints the chopped loop beside them (sndr_chop_high_db). With chop high
the flicker of ota1 moves to fs/2, so the SNDR rises by 1.4 to 1.7 dB. These are
`signoff sim` runs of the model bench, made one deck at a time, on the integrator 2 with its
reset switches. The reset switches load x2 a little, so ota2's time constant rose from 6.90 to
6.97 ns at tt (9.53 to 9.59 ns at ss_cold, 6.09 to 6.16 ns at ff_hot) and its slew rate fell by
about 1 %, while ota1's figures moved by at most 0.3 %.

| Model SNDR at -3 dBFS (dB) | tt | ss_cold | ff_hot |
|---|---|---|---|
| before the modes (no chop in the model) | 92.59 | 93.68 | 91.23 |
| chop high, the default | 94.08 | 95.41 | 92.59 |
| chop low | 92.58 | 93.67 | 91.24 |

Note that the chopper of ota1 is modelled here ahead of the circuit, which does not have it yet
(signoff/pending, `chopped_noise`). The stretch row of 95 dB is met only at ss_cold.

The same bench runs incremental readings at -0.9, -0.5, -0.1, +0.1, +0.5 and +0.9 of full scale
with every pair of ota1 offsets (-0.75 and +0.67 mV, chopped) and ota2 offsets (-4.44 and
+4.49 mV, not chopped), in both phases of the chopper. Each pair is the mean -+3 sigma of a
30-sample mismatch run at tt: for ota1 the ota1_offset run of the clean-clone CI of commit
ff0d93e, on the bias schematic without its pd input, and for ota2 the ota2_offset run of the
clean-clone CI of commit a452950. The current run's pairs are under Performance and Mismatch.
The worst error
(incremental_error_pct) is 0.061 % of full scale at tt, 0.074 % at ss_cold and 0.061 % at
ff_hot, against the 0.1 % of the incremental rows. At -0.5 and +0.5 it is at most 0.043 %.
About 0.034 % of it is the quantization bound of a 256-cycle reading, and ota2's offset adds up
to 0.035 %. The extracted integrator 1 has a further input offset of -0.18 mV (see Offset),
which no chopper removes and which the model leaves out. It would add -0.031 %, which takes the
worst reading at +0.9 of full scale to -0.104 % at ss_cold while -0.5 and +0.5 stay within
0.074 %. Chopping ota2 and routing ph1 evenly in integrator 1 both remove most of that.

The model bench (`make model CORNER=tt`) measures the parameters at the corner, prints them,
then runs 2^17 samples of a -3 dBFS tone in bin 37 (289 Hz, so that its second and third
harmonics fall in the 1 kHz band) with a 7-term Blackman-Harris window, and averages signal and
noise power over eight seeds. The DC bins and 6 bins either side of each line are left out of
the noise, so flicker below about 50 Hz is not counted.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota1 DC gain (dB) | 56.2 | 57.8 | 54.6 |
| ota1 swing at 50 mV of margin (% of full scale) | 61.5 | 61.0 | 58.0 |
| ota1 slew rate, differential (V/us) | 16.5 | 11.3 | 19.8 |
| int1 closed-loop time constant (ns) | 4.60 | 5.62 | 4.11 |
| ota2 DC gain (dB) | 51.6 | 53.3 | 50.4 |
| ota2 swing at 50 mV of margin (% of full scale) | 61.5 | 61.0 | 58.0 |
| ota2 slew rate, differential (V/us) | 20.4 | 12.5 | 25.4 |
| int2 closed-loop time constant (ns) | 6.90 | 9.53 | 6.08 |
| settling window, ph2d to the end of phase 2 (ns) | 469 | 468 | 470 |
| ota1 white noise (nV/rtHz) | 21.7 | 19.7 | 24.8 |
| ota1 flicker noise at 1 Hz (nV/rtHz) | 1841 | 1664 | 2043 |
| ota1 sampled white noise in band (uVrms) | 4.02 | 3.52 | 4.75 |
| comparator offset (mV) | 0.205 | 0.202 | 0.205 |
| comparator noise, summer reset kT/C (uVrms) | 93 | 78 | 113 |
| k1 / k2 from the netlist | 0.1667 / 0.2500 | 0.1667 / 0.2500 | 0.1667 / 0.2500 |
| summer weights x1 : x2 over u | 12.00 : 24.00 | 12.00 : 24.00 | 12.00 : 24.00 |
| closed-loop model x1 peak at -3 dBFS (% of full scale) | 30.5 | 30.6 | 30.5 |

modulator_sine replays the transistor run through the model's first integrator, open loop and
noiseless: the same sampled input and the same bits, from the transistor's x1 at the window
start. model_error_pct is the difference of the two sampled peaks in % of the transistor's. It
is not printed when the run's loop or bit-path rows fail, because the replay would then agree
with a broken loop.

The long records are make targets outside CI: `make records` writes doc/records.md (SNDR
against amplitude, a DC sweep to 0.95 of full scale with the integrator peaks, and an overload
of 1.2 of full scale with its recovery) and `make crossings` writes doc/crossings.md, which
includes the model SNDR at each crossing.

In the recorded `make records` run (block parameters of the circuit before the comparator's hold
capacitors, which move only the comparator offset the model takes), the peak SNDR is 93.1, 94.1
and 91.9 dB and the dynamic range 94.0, 95.2 and 92.6 dB at tt, ss_cold and ff_hot. DC inputs
up to 0.90 of full scale convert with neither integrator at its swing limit, and at 0.95 the
second integrator clips while the sinc2 mean stays within 0.06 % of full scale. After 1024 cycles
at 1.2 of full scale, both integrators were back within 1.1 times their clean peaks 28 cycles
after the input returned at ff_hot and 1133 cycles after at tt. At ss_cold they were not back
within the 4096 cycles of the record, although the sinc2 mean of the last 256 bits was exact.

## Mismatch

`make mismatch` runs fixed-seed mismatch samples at tt. In the recorded run, made before the
OTA output stacks were resized and the comparator got its kickback-balance capacitors, the
comparator's trip point, referred to its input, had a mean of 2.3 mV and a sigma of 6.9 mV over
29 samples (from -9.0 to +14.9 mV); the 30th sample tripped outside the +-16 mV ramp and gave
no figure. The integrator-1 step on the extracted int1 settled in 68.6 to 73.9 ns over the 27
samples that ran before the run was stopped for lack of time. Neither has been repeated since.

The ota1_offset and ota2_offset benches hold each OTA's schematic, on the extracted bias, with
the differential output fed back to the inputs with a gain of 100, and read the differential
input. Their stretch rows run 30 fixed-seed samples at tt. In `signoff run
signoff/modulator.toml` of the clean-clone CI run of commit beb7ebb, ota1 gave a mean of
+0.02 mV and a sigma of 0.34 mV, from -0.58 to +0.64 mV (-1.01 to +1.05 mV at mean -+3 sigma),
and ota2 a mean of +0.025 mV and a sigma of 1.49 mV, from -2.05 to +2.99 mV (-4.45 to +4.50 mV
at mean -+3 sigma). In a reading of N = 256 cycles an ota2 offset e2 leaves 2 e2 / (k1 (N - 1))
of full scale, where no loop shapes it. For 4.50 mV that is 0.035 %, over the 0.03 % that ota2
may take, so ota2 must be chopped with ota1. That chopper is not built yet.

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

![Bias layout](plots/bias_layout.png)
