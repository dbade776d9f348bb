# moiremodulator

moiremodulator is a second-order, one-bit, switched-capacitor delta-sigma modulator for the
on-die voltage and temperature telemetry of a processor, on IHP SG13G2. It samples at
1.024 MHz with an oversampling ratio of 512 (1 kHz band) and uses the input-feedforward,
low-distortion structure, in which the signal transfer is 1 and the noise transfer is
(1 - z^-1)^2. Every block is a hand-written transistor circuit of sg13_lv MOS, cap_cmim and
rppd devices, sized from gm/ID and gate-delay tables that sizing/ writes with ngspice.

```
         +-------------------------------------------------------------+
         |                                                  C0 (1)      |
  u -----+--> Cs1 --> INT1 k1 = 1/6 --x1--+------> C1 (12) ------+      |
              ^                           |                      v      v
              |                           +--> Cs2 --> INT2 k2 = 1/4 --x2--> C2 (24) --> summer y
              |                                                                            |
             DAC <------------------ d <---- StrongARM comparator + SR latch <-------------+
          refp / refn
```

    x1[n+1] = x1[n] + k1 (u[n] - v[n])
    x2[n+1] = x2[n] + k2 x1[n]
    y[n]    = u[n] + 12 x1[n] + 24 x2[n],   v[n] = sign(y[n])

## Input feedforward

The input reaches the comparator directly through the summer's C0, so the integrators carry
only shaped quantization noise and no copy of the signal. The settled first-integrator output,
sampled once per clock before ph1 falls, stays near a quarter of full scale for a -3 dBFS sine.
The transistor modulator gives 25.6 % at tt, 25.7 % at ss_cold and 24.9 % at ff_hot (limit 35 %,
Results below), where an ideal run of the loop equations gives 28 %.

![First-integrator output for a -3 dBFS sine](doc/plots/sine_swing.png)

## Integrator 1

Integrator 1 (ota1, its capacitor arrays, switches, DAC drivers and common-mode feedback) is
drawn as one cell by layout/int1.py from the kit's PCells, 260 x 503 um. Cs1 and Ci1 of both
sides form one common-centroid array of 0.5 pF units inside a ring of dummies, and the input
pair, sinks and sources are interleaved with dummies. The cell passes the kit's DRC and LVS,
and every bench that uses integrator 1 simulates its capacitance-only extraction, with the MOS
fingers merged back into multi-finger devices (scripts/merge_fingers.py). The extraction adds
4.6 pF of wiring, about 0.45 pF on each virtual ground and 0.6 pF on each output.

![Integrator 1 layout](doc/plots/int1_layout.png)

The drawn configuration, signoff/integrator1.toml, judges the settling row on a bench that holds
drawn cells only, int1 and bias. Sources rebuild the eight phases from what clkgen_phases
measures at the same corner (benches/int1_phases.csv), and Cs2 and the summer's C1 load x1
through ideal switches with the cells' wire loads. In the run of Results below the step
settles in 74.4 ns at tt, 106.7 ns at ss_cold and 57.9 ns at ff_hot, against 74.3, 106.2 and
58.1 ns with the real clock generator and next stage.

## Bias

The bias cell is drawn by layout/bias.py, 204 x 377 um. xmcore sits between its eight wide
copies in one row with a dummy at each end, and xrcore lies beside that row. Their 20 um
fingers have a substrate tie both above and below, since one tie above left their lower ends
24 um from it. The PMOS mirrors (xmmirror1, xmmirror2, xmvbnsrc, xmvcnsrc) share one row of
10 um fingers that reads the same from both ends. The rppd resistors are straight PCell
segments joined in Metal1, and the decoupling MIMs stand in three rows above them. The cell
passes the kit's DRC and LVS, and the whole-modulator benches simulate its extraction, which
adds 1.8 pF of wiring.

The pd input powers the cell down. With pd high every bias line sits at the rail that turns
its devices off, the dividers are open, and the cell draws 13 nA at tt (1.2 uA of leakage at
ff_hot). When pd falls, the start-up branch brings the reference up from zero current. The top
cell has no pd pin, so the modulator ties it low. The block's own bench, bias_startup,
runs the extracted cell alone with the gate capacitance of both OTAs on its lines.

![Bias layout](doc/plots/bias_layout.png)

## Integrator 2 reset

For incremental readings, rst high shorts x2p to x2n and vgp to vgn, so Ci2 loses its
differential charge and both sides keep their common mode. In the int2_reset bench (schematic)
x2 falls from 0.3 V to within 1 mV in 77 ns at ss_cold, and the whole reset, with the charge
that Cs2 dumps in its phase 2, is over 536 ns after rst rises, inside the one period that rst is
held. The top cell has no rst pin yet, so kit tie cells hold the net low. ota2's offset spreads
to -4.45 to +4.50 mV (mean -+3 sigma of 30 samples at tt), too much for a 256-cycle reading, so
ota2 is to be chopped with ota1 (doc/datasheet.md, Integrator 2 reset and Mismatch).

## Results

The figures below come from the `signoff run` of a clean-clone `.ci/run` on 2026-12-26 (commit
beb7ebb, run folders under build/signoff/modulator/spec and build/signoff/bias/spec). The
ota1 and ota2 offsets are the ota1_offset and ota2_offset benches of `signoff run
signoff/modulator.toml`: each OTA's schematic with the extracted bias, 30 fixed-seed samples at
tt. The reference start-up is bias_us of the bias_startup bench (Bias above) in `signoff run
signoff/bias.toml`: the slower of a 10 us supply ramp, counted from the supply at 1.08 V, and a
release from the zero-current state (doc/datasheet.md, Performance). Integrator 1 and bias are
their extracted layouts in every figure marked "ext". The other blocks are schematics with
estimated wire loads, and "model" rows are the Python model with block parameters measured at
the same corner. Every bench uses gear integration with reltol 1e-4 and the default truncation
tolerance, 0.1 fF and 1 TOhm from every node to ground, and a step cap of 16 ns on the DC and
sine runs, 7 ns on the modulator's start-up and 20 ns in bias_startup.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 (tt) | 1 % | 0.036 / 0.044 / 0.036 % | | | ext |
| sinc2 mean error at +0.5 (every corner) | 1 % | 0.036 % | 0.024 % | 0.036 % | ext |
| sampled x1 peak, -3 dBFS 4 kHz sine | 35 % | 25.6 % | 25.7 % | 24.9 % | ext |
| x2 step against k2 x1, worst cycle | 2 % | 0.024 % | 0.025 % | 0.024 % | ext |
| decisions against sign(u + 12 x1 + 24 x2) | 0 wrong | 0 | 0 | 0 | ext |
| d changes outside the comparator window, register misses | 0 | 0, 0 | 0, 0 | 0, 0 | ext |
| supply-pin power (tt, +0.1) | 300 uW | 221.9 uW | | | ext |
| integrator 1 settling to 0.1 % | 200 ns | 74.3 ns | 106.2 ns | 58.1 ns | ext |
| integrator 1 phase margin, differential / common mode | 60 deg | 74.1 / 91.3 | 74.4 / 90.9 | 72.6 / 90.8 | ext |
| integrator 2 phase margin, differential / common mode | 60 deg | 81.9 / 77.7 | 88.5 / 78.3 | 79.8 / 75.5 | schematic |
| reference start-up, core current within 10 % (bias_startup) | 20 us | 0.78 us | 1.57 us | 3.55 us | ext |
| output common mode after start-up | 30 mV | 15.3 mV | 14.7 mV | 6.5 mV | ext |
| in-band input-referred noise (estimate) | 10 uVrms | 7.48 | 6.57 | 8.73 | schematic |
| ota1 offset, mean +-3 sigma of 30 samples | reported | -1.01 to +1.05 mV | | | schematic |
| SNDR at -3 dBFS | 86 dB | 92.6 dB | 93.7 dB | 91.2 dB | model |
| SNDR at -3 dBFS, stretch | 95 dB | 92.6 dB | 93.7 dB | 91.2 dB | model (unmet) |
| model replay against transistors on the x1 peak | 10 % | 2.97 % | 2.83 % | 1.46 % | model and ext |
| integrator 2 reset, residual x2 / virtual ground | 1 mV | below 1e-8 mV | below 1e-8 mV | below 1e-8 mV | schematic |
| integrator 2 reset, common-mode shift of x2 / virtual ground | 5 mV | 0.22 / 0.14 mV | 0.14 / 0.09 mV | 0.27 / 0.28 mV | schematic |
| ota2 offset, mean +-3 sigma of 30 samples | reported | -4.45 to +4.50 mV | | | schematic |

Every row of the specification is met at every corner it names, on the figures above. The
stretch SNDR of 95 dB is not: the model gives 91.2 to 93.7 dB, because ota1's flicker and
sampled white noise add about 6 uV to the 3.4 to 4.9 uV of kT/C, and 95 dB needs about 5.3 uV
in all. The model replay drifts from the transistors by up to 1.6 % of full scale over the 256
cycles, a steady step of about 0.006 % a cycle: the extracted integrator 1 has an input-referred
offset of about -0.18 mV from the ph1 wire coupling into inp (doc/datasheet.md, Offset), which
the model leaves out; the peaks still agree within 3.0 %.

That clean-clone `.ci/run` ended with SIGNOFF PASS on all three configurations and 241 tests
passed. `make check` took 2048 s of wall time and 262.1 CPU-minutes on 8 cores with nothing
else running, against the 100 CPU-minutes planned (signoff/pending, `ci_cpu`). Each
whole-modulator run took 26 to 28 minutes of wall time (from its run folder's file times) beside
seven others. Against the clean-clone runs of commits a432bf2 and a452950 (offsets and start-up),
before the bias cell's second substrate tie, the figures are the same to the digits shown but for the tt sine run (x1 peak
25.7 %, replay 2.69 %), the reset's common-mode shifts at tt and ss_cold (0.21 / 0.16 and
0.13 / 0.10 mV) and the two offsets (-1.00 to +1.05 and -4.44 to +4.49 mV). That run's `make
check` took 1689 s and 212.2 CPU-minutes; the clean-clone run of a452950, with the same circuits
and benches as a432bf2, took 2489 s and 320.9 CPU-minutes in a later session, so CPU per
point moves between machines.

A whole-modulator run costs 0.91 to 0.97 of the earlier 17 CPU-minutes alone (8 to 10 % fewer
Newton iterations at tt, ss_cold and ff_hot), against the 8 of the budget: doc/simulation_cost.md
records every lever measured, the looser truncation tolerance and the trapezoidal integration
that stalled, and why a failed solve ends a run. With the clock generator, comparator and
amplifiers replaced by ideal stand-ins, the switched-capacitor networks alone still take 333
points a cycle against the budget's 260, so the budget stays on signoff/pending. The DC sweep of
held-out inputs with the landed recipe (doc/dc_sweep.md) completed all 20 runs at ss_cold and
ff_hot, with errors of 0.010 to 0.078 % of full scale.

The model follows the chop pin. Integrator 1 has no chopper yet, so the model rows above take
chop low. With chop high, ota1's flicker moves out of band and the same CI run's model bench
prints 94.1, 95.4 and 92.6 dB at tt, ss_cold and ff_hot (sndr_chop_high_db), the model's
figures for the chopped design (doc/datasheet.md, Model).

![Model output spectrum at -3 dBFS](doc/plots/model_spectrum.png)

## Running it

Set-up and the main job, a whole-modulator conversion of a DC input of +0.1 of full scale at
the typical corner, which prints the decoded sinc2 mean and the sampled x1 swing:

    python3 -m pip install -r requirements.txt && make convert

The tests and the sign-off, which is the command that CI runs:

    make check

`make check` runs the unit tests, draws integrator 1 and bias and measures their latch-up
spacing (below), extracts them, then runs `signoff run` on each configuration in signoff/ side
by side, and prints the sign-off's wall time and CPU-minutes and signoff/pending. `.ci/run`
prints the CPU-minutes of the whole `make check` as its last line.
The project needs the `signoff` command installed on the machine, with ngspice, KLayout, Magic,
netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. `make convert` draws and extracts integrator 1
and bias first as well, because the benches simulate their extractions. Only a
last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, with its reason.

The layout rules' LU.b (Latch-up) allows no part of N+Activ outside NWell more than 20 um from
a substrate tie. The kit's DRC deck, which `signoff run` applies, flags only an N+Activ shape of
which no part comes within 20 um of a tie, so a long finger with a tie at one end passes it.
`make latchup` (scripts/latchup.py) measures every part of the drawn cells, sampled every 0.1
um, and fails on any beyond 20 um. In the clean-clone `.ci/run` of d829976 it gave, on the
drawn layouts (not extractions), a farthest N+Activ of 11.23 um from a tie in integrator 1 and
15.70 um in bias.

`make tables` writes the gm/ID and gate-delay tables into build/sizing. `make bench
BENCH=int1_step CORNER=ss_cold` runs one bench at one corner, and `make model CORNER=ss_cold`
prints the model's block parameters and SNDR at a corner. Longer records, outside CI:
`make records` (model SNDR against amplitude, DC sweep and overload, doc/records.md),
`make crossings` (doc/crossings.md), `make dcsweep` (whole-modulator DC conversions from -0.9 to
+0.9 of full scale at ss_cold and ff_hot, doc/dc_sweep.md), `make headroom` (OTA headroom over process, supply and
temperature) and `make mismatch` (30-sample comparator offset and integrator-1 step at tt).
`make plots RUNS=build/signoff/modulator/spec` redraws the datasheet's transistor plots from a
sign-off run. `make phases` reruns clkgen_phases at the drawn integrator's corners and rewrites
benches/int1_phases.csv, which any change to the clock generator needs.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit for each leaf cell, and the wiring levels int1, int2 and modulator |
| layout | the gdstk scripts that draw integrator 1 and bias from the kit's PCells, the drawing helpers they share (draw.py), and the pictures |
| benches | ngspice decks and the Python scripts that measure their figures |
| moiremodulator | the Python model of the loop, the measurements (sinc2 mean, sampled swing, settling, slew and time constant, swing at a saturation margin, noise fit, excursion, loop consistency, bit path, comparator trip point), the block decks of the model bench, the netlist tools and the ngspice helpers |
| sizing | the scripts that write the gm/ID and gate-delay tables |
| scripts | the drivers of the sign-off and of the longer records, the plots, the phase table, the cost scripts, finger merging and the latch-up spacing of the drawn cells |
| signoff | the sign-off configurations (modulator, integrator1, bias), the locked limits and the pending list |
| doc | datasheet, design review table, failure notes, model records, crossing runs, the DC sweep, the simulation-cost record and plots |
| tests | unit tests of the model, the measurements, the latch-up spacing and the netlist tools, and the planted faults |
