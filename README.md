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
The transistor modulator gives 25.7% at tt and 23.3% at ff_hot (limit 35%), where an ideal run
of the loop equations gives 28%. The plot shows the input and the sampled x1 and x2 of a tt run
with a 20 ns step cap (26.5%).

![First-integrator output for a -3 dBFS sine](doc/plots/sine_swing.png)

## Results

The figures below come from the schematic (estimated wire loads, computed junction areas).
"CI" is the `signoff run` of a clean-clone `.ci/run` on 2026-12-23 with the committed
benches (gear integration, 5 ns step cap on the whole-modulator runs), which took 1258 s of
wall time on 8 cores. "sim" is a `signoff sim` run of the same bench with a 20 ns step cap.
No layout is drawn yet and the Python model is not built.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 (tt) | 1 % | 0.024 / 0.0048 (sim) / 0.012 % | | | CI, sim for +0.1 |
| sinc2 mean error at +0.5 (every corner) | 1 % | 0.012 % | not measured | 0.375 % | CI |
| sampled x1 peak, -3 dBFS 4 kHz sine | 35 % | 25.7 % | not measured | 23.3 % | CI |
| x2 step against k2 x1, worst cycle | 2 % | 0.017 % | not measured | 0.014 % | CI |
| decisions against sign(u + 12 x1 + 24 x2) | 0 wrong | 0 | not measured | 0 | CI |
| supply-pin power (tt) | 300 uW | 199.9 uW | | | CI (runs at -0.5 and +0.5) |
| integrator 1 settling to 0.1 % | 200 ns | 65.2 ns | 92.4 ns | 52.4 ns | CI |
| integrator 1 phase margin, differential | 60 deg | 69.6 | 69.7 | 68.6 | CI |
| integrator 1 phase margin, common mode | 60 deg | 90.9 | 90.0 | 90.8 | CI |
| integrator 2 phase margin, differential | 60 deg | 82.1 | 88.9 | 79.9 | CI |
| integrator 2 phase margin, common mode | 60 deg | 75.0 | 77.0 | 72.2 | CI |
| reference start-up | 20 us | 0.41 us | not measured | 4.8 us | CI |
| output common mode after start-up | 30 mV | 3.5 mV | not measured | 3.4 mV | CI |
| in-band input-referred noise (estimate) | 10 uVrms | 7.09 | 6.23 | 8.28 | CI |
| ota1 offset, mean +-3 sigma of 30 samples | reported | -0.71 to +0.60 mV | | | CI |
| SNDR at -3 dBFS (model) | 86 dB | not built | | | |
| model against transistors on the x1 peak | 10 % | not built | | | |

"Not measured" means that ngspice stopped with "timestep too small" partway through that run:
the tt run at +0.1, and every whole-modulator run at ss_cold. Those rows, the model rows, the
drawn integrator, the planted faults and the CPU budget are on signoff/pending, which CI
prints with its reasons. A 256-cycle whole-modulator run takes about 25 CPU-minutes with the
5 ns step cap (21 minutes with a 20 ns cap at tt), against a budget of 10.

## Running it

Set-up and the main job, a whole-modulator conversion of a DC input of +0.1 of full scale at
the typical corner, which prints the decoded sinc2 mean and the sampled x1 swing:

    python3 -m pip install -r requirements.txt && make convert

The tests and the sign-off, which is the command that CI runs:

    make check

`make check` runs the unit tests of the measurements, then `signoff run` on each configuration
in signoff/ with its wall time, then prints signoff/pending. The project needs the `signoff`
command installed on the machine, with ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a
last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, with its reason.

`make tables` writes the gm/ID and gate-delay tables into build/sizing. `make bench
BENCH=int1_step CORNER=ss_cold` runs one bench at one corner.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit for each leaf cell, and the wiring levels int1, int2 and modulator |
| benches | ngspice decks and the Python scripts that measure their figures |
| moiremodulator | the measurements (sinc2 mean, sampled swing, settling, excursion, loop consistency) and the ngspice helpers |
| sizing | the scripts that write the gm/ID and gate-delay tables |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review table, failure notes and plots |
| tests | unit tests of the measurements |
