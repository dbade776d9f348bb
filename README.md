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
The transistor modulator gives 25.6 % at tt, 25.9 % at ss_cold and 23.6 % at ff_hot (limit 35 %),
where an ideal run of the loop equations gives 28 %.

![First-integrator output for a -3 dBFS sine](doc/plots/sine_swing.png)

## Integrator 1

Integrator 1 (ota1, its capacitor arrays, switches, DAC drivers and common-mode feedback) is
drawn as one cell by layout/int1.py from the kit's PCells, 260 x 503 um. Cs1 and Ci1 of both
sides form one common-centroid array of 0.5 pF units inside a ring of dummies, and the input
pair, sinks and sources are interleaved with dummies. The cell passes the kit's DRC and LVS,
and every bench that uses integrator 1 simulates its capacitance-only extraction, with the MOS
fingers merged back into multi-finger devices (scripts/merge_fingers.py). The extraction adds
4.3 pF of wiring, about 0.45 pF on each virtual ground and 0.56 pF on each output.

![Integrator 1 layout](doc/plots/int1_layout.png)

## Results

The figures below come from the `signoff run` of a clean-clone `.ci/run` on 2026-12-23 with
the committed benches. Integrator 1 is its extracted layout in every figure marked "ext"; the
other blocks are schematics with estimated wire loads. Every bench uses gear
integration with reltol 1e-4, 0.1 fF and 1 TOhm from every node to ground, and a 10 ns step cap (7 ns for start-up).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| sinc2 mean error at -0.5 / +0.1 / +0.5 (tt) | 1 % | 0.012 / 0.031 / 0.024 % | | | ext |
| sinc2 mean error at +0.5 (every corner) | 1 % | 0.024 % | 0.012 % | 0.036 % | ext |
| sampled x1 peak, -3 dBFS 4 kHz sine | 35 % | 25.6 % | 25.9 % | 23.6 % | ext |
| x2 step against k2 x1, worst cycle | 2 % | 0.016 % | 0.020 % | 0.014 % | ext |
| decisions against sign(u + 12 x1 + 24 x2) | 0 wrong | 0 | 1 (unmet) | 0 | ext |
| d changes outside the comparator window, register misses | 0 | 0, 0 | 0, 0 | 0, 0 | ext |
| supply-pin power (tt, +0.1) | 300 uW | 201.7 uW | | | ext |
| integrator 1 settling to 0.1 % | 200 ns | 71.3 ns | 99.9 ns | 56.7 ns | ext |
| integrator 1 phase margin, differential | 60 deg | 73.2 | 73.9 | 71.7 | ext |
| integrator 1 phase margin, common mode | 60 deg | 87.8 | 88.1 | 86.5 | ext |
| integrator 2 phase margin, differential | 60 deg | 82.1 | 88.9 | 79.9 | schematic |
| integrator 2 phase margin, common mode | 60 deg | 69.2 | 70.6 | 65.7 | schematic |
| reference start-up | 20 us | 0.41 us | 0.45 us | 4.81 us | ext |
| output common mode after start-up | 30 mV | 7.2 mV | 7.7 mV | 4.4 mV | ext |
| in-band input-referred noise (estimate) | 10 uVrms | 7.14 | 6.28 | 8.34 | schematic |
| ota1 offset, mean +-3 sigma of 30 samples | reported | -0.71 to +0.66 mV | | | schematic |
| SNDR at -3 dBFS (model) | 86 dB | not built | | | |
| model against transistors on the x1 peak | 10 % | not built | | | |

The wrong decision at ss_cold came from the comparator's kickback into the summer. With the
kickback-balance capacitors now in the comparator, the sine bench run alone gives no wrong
decision at any of the three corners.

The open rows are on signoff/pending, which CI prints with its reasons: the Python model and
its rows, the output-stack headroom of the OTAs at low supply and hot, the crossing runs still
to be repeated with the drawn int1, and the CPU time of a whole-modulator run. Inside that CI run a 256-cycle whole-modulator run took about 18
CPU-minutes beside seven other runs, against a budget of 10, and `make convert` on a fresh clone took 17.1 CPU-minutes with one other
simulation on the machine.
The sign-off took 1309 s of wall time on 8 cores (the whole `.ci/run` 22 minutes), with at most
two other simulations on the machine.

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
BENCH=int1_step CORNER=ss_cold` runs one bench at one corner. Longer records, outside CI:
`make crossings` (doc/crossings.md), `make headroom` (OTA headroom over process, supply and
temperature) and `make mismatch` (30-sample comparator offset and integrator-1 step at tt).

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit for each leaf cell, and the wiring levels int1, int2 and modulator |
| layout | the gdstk script that draws integrator 1 from the kit's PCells, and its picture |
| benches | ngspice decks and the Python scripts that measure their figures |
| moiremodulator | the measurements (sinc2 mean, sampled swing, settling, excursion, loop consistency, bit path, comparator trip point), the netlist tools and the ngspice helpers |
| sizing | the scripts that write the gm/ID and gate-delay tables |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review table, failure notes and plots |
| tests | unit tests of the measurements and netlist tools, and the planted faults |
