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
The transistor modulator gives SW_TT % at tt, SW_SS % at ss_cold and SW_FF % at ff_hot (limit 35 %),
where an ideal run of the loop equations gives 28 %.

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

## Results

The figures below come from the `signoff run` of a clean-clone `.ci/run` on 2026-12-23
(RUN_LABEL). Integrator 1 is its extracted layout in every figure marked "ext". The other blocks
are schematics with estimated wire loads, and "model" rows are the Python model with block
parameters measured at the same corner. Every bench uses gear integration with reltol 1e-4,
0.1 fF and 1 TOhm from every node to ground, and STEP_CAPS.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 (tt) | 1 % | DC_TT % | | | ext |
| sinc2 mean error at +0.5 (every corner) | 1 % | DC5_TT % | DC_SS % | DC_FF % | ext |
| sampled x1 peak, -3 dBFS 4 kHz sine | 35 % | SW_TT % | SW_SS % | SW_FF % | ext |
| x2 step against k2 x1, worst cycle | 2 % | X2_TT % | X2_SS % | X2_FF % | ext |
| decisions against sign(u + 12 x1 + 24 x2) | 0 wrong | DEC_TT | DEC_SS | DEC_FF | ext |
| d changes outside the comparator window, register misses | 0 | BP_TT | BP_SS | BP_FF | ext |
| supply-pin power (tt, +0.1) | 300 uW | POWER_TT uW | | | ext |
| integrator 1 settling to 0.1 % | 200 ns | ST_TT ns | ST_SS ns | ST_FF ns | ext |
| integrator 1 phase margin, differential / common mode | 60 deg | PM1_TT | PM1_SS | PM1_FF | ext |
| integrator 2 phase margin, differential / common mode | 60 deg | PM2_TT | PM2_SS | PM2_FF | schematic |
| reference start-up | 20 us | SU_TT us | SU_SS us | SU_FF us | ext |
| output common mode after start-up | 30 mV | CM_TT mV | CM_SS mV | CM_FF mV | ext |
| in-band input-referred noise (estimate) | 10 uVrms | N_TT | N_SS | N_FF | schematic |
| ota1 offset, mean +-3 sigma of 30 samples | reported | OFF_TT mV | | | schematic |
| SNDR at -3 dBFS | 86 dB | SNDR_TT dB | SNDR_SS dB | SNDR_FF dB | model |
| SNDR at -3 dBFS, stretch | 95 dB | SNDR_TT dB | SNDR_SS dB | SNDR_FF dB | model (unmet) |
| model replay against transistors on the x1 peak | 10 % | ME_TT % | ME_SS | ME_FF % | model and ext |

OPEN_TEXT

WALL_TEXT

![Model output spectrum at -3 dBFS](doc/plots/model_spectrum.png)

## Running it

Set-up and the main job, a whole-modulator conversion of a DC input of +0.1 of full scale at
the typical corner, which prints the decoded sinc2 mean and the sampled x1 swing:

    python3 -m pip install -r requirements.txt && make convert

The tests and the sign-off, which is the command that CI runs:

    make check

`make check` runs the unit tests, draws and extracts integrator 1, then runs `signoff run` on
each configuration in signoff/ side by side, prints the sign-off wall time and signoff/pending.
The project needs the `signoff` command installed on the machine, with ngspice, KLayout, Magic,
netgen and the IHP SG13G2 PDK under `$PDK_ROOT`. `make convert` draws and extracts integrator 1
first as well, because the benches simulate its extraction. Only a
last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, with its reason.

`make tables` writes the gm/ID and gate-delay tables into build/sizing. `make bench
BENCH=int1_step CORNER=ss_cold` runs one bench at one corner, and `make model CORNER=ss_cold`
prints the model's block parameters and SNDR at a corner. Longer records, outside CI:
`make records` (model SNDR against amplitude, DC sweep and overload, doc/records.md),
`make crossings` (doc/crossings.md), `make headroom` (OTA headroom over process, supply and
temperature) and `make mismatch` (30-sample comparator offset and integrator-1 step at tt).
`make plots RUNS=build/signoff/modulator/spec` redraws the datasheet's transistor plots from a
sign-off run.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit for each leaf cell, and the wiring levels int1, int2 and modulator |
| layout | the gdstk script that draws integrator 1 from the kit's PCells, and its picture |
| benches | ngspice decks and the Python scripts that measure their figures |
| moiremodulator | the Python model of the loop, the measurements (sinc2 mean, sampled swing, settling, slew and time constant, swing at a saturation margin, noise fit, excursion, loop consistency, bit path, comparator trip point), the block decks of the model bench, the netlist tools and the ngspice helpers |
| sizing | the scripts that write the gm/ID and gate-delay tables |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review table, failure notes, model records, crossing runs and plots |
| tests | unit tests of the model, the measurements and the netlist tools, and the planted faults |
