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
The transistor modulator gives 26.5% at tt (limit 35%), where an ideal run of the loop
equations gives 28%. The plot shows the input and the sampled x1 and x2 of that run.

![First-integrator output for a -3 dBFS sine](doc/plots/sine_swing.png)

## Results

RESULTS_TABLE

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
