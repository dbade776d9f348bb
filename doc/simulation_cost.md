# Simulation cost

A whole-modulator run of 256 cycles sets the cost of CI. Device evaluation of the PSP
transistors takes about 85 % of its CPU time, so the time is set by the number of Newton
iterations, and those follow the time points tried, accepted and rejected. With the earlier
recipe (gear, reltol 1e-4, default truncation and charge tolerances, 8 ns step cap) a cycle at
tt took 549 accepted points. The points bunch at the clock edges: about 100 from clk falling to
ph1d falling, 75 from ph2 to ph2d, 70 at ph2d, 70 after clk rises and 60 as ph1 rises. About
120 points a cycle sat at the step cap between the edge groups.

The circuit landed now (section "Fourth round" below) with the default truncation tolerance and a
16 ns step cap takes 481 points a cycle at tt, 8 to 10 % fewer Newton iterations and 0.91 to
0.97 of the CPU of the earlier one. A looser truncation tolerance (trtol 14) took 387 points a cycle and 0.78 to 0.83
of the CPU, but stalled a run of CI and one of the DC sweep, so it was not kept. The budget of
about 260 points a cycle stays on signoff/pending.

Each figure below comes from `python3 scripts/clock_cost.py`, a modulator_dc deck cut to 4
warm-up and 24 counted cycles (40.3 us with the supply ramp) at +0.1 of full scale, with the
extracted integrator 1 and the other blocks as schematics. These short runs shared the 8-core
machine with two to seven other simulations, so their CPU seconds per simulated microsecond
are higher than a run alone gives. The point and iteration counts do not depend on the load.

## Solver recipes

| Recipe | Corner | Points a cycle | Iterations | CPU s per us | Outcome |
|---|---|---|---|---|---|
| landed recipe | tt | 549 | 79,180 | 6.5 | completes |
| landed recipe | ss_cold | 557 | 82,341 | 7.2 | completes |
| chgtol 1e-13 | tt | 316 | 49,931 | 4.6 | completes |
| chgtol 1e-12 | tt | 180 | 28,258 | 2.4 | completes |
| chgtol 1e-12 | ss_cold | | 18,446 | 2.8 | stalls 25.2 us in |
| chgtol 1e-12, pin capacitors to their sources | tt, ss_cold, ff_hot | 200 to 203 | 35,512 to 36,519 | 3.1 to 3.2 | completes |
| the same with a 16 ns cap | tt, ss_cold, ff_hot | 146 to 147 | | 3.0 | stalls at tt (35.9 us) and ff_hot (17.4 us) |

The charge tolerance sets the cost of an edge. Each transition of a small node costs some 30
points with the default chgtol of 1e-14 C, and one or two with 1e-12 C, where the truncation
error of a node below 1 pC is no longer checked to better than 1e-16 C a step. That made the
edge groups nearly free and left the step cap as the main cost.

Every loosened recipe failed the full runs, though. With chgtol 1e-12 the whole runs at +0.5
of full scale stopped with "timestep too small" at ss_cold (88.7 us in) and ff_hot (41.3 us in).
We then ran the sweep of `make dcsweep` with each variant below and stopped it once the first
runs had stalled.

| Variant of chgtol 1e-12 | Runs finished | Stalled |
|---|---|---|
| abstol 1e-9 | 4 | 4 (ss_cold, 17 to 44 us in) |
| cshunt 1e-15 | 9 | 9 (eight at ss_cold, one at ff_hot, 17 to 131 us in) |
| chgtol 1e-13 instead | 2 | 2 (ss_cold, 125 and 166 us in) |

On two stalled runs we also tried KLU, pivrel 0.1, itl4 of 4, 6 and 100, maxord 1 and the
register left out. The stalls came at the same time whatever the iteration limit, which points
to a state that the coarse steps had already accepted rather than to a Newton iteration that
wanders off. In the accepted points just before two stalls, a whole latch chain (StrongARM,
SR latch, d and the register's master latch) had switched within a single step, and a slow
inverter node (phcb) stood 0.4 V above the supply.

## Circuit

| Change | Points a cycle at tt | Outcome |
|---|---|---|
| ph1 rising 2.5 ns sooner after ph2 falls (guard resistor 47 to 16 kOhm) | 549 to 544 | dropped |

Edges that fall into one group do not share their points, since each transition still needs its
own steps. Grouping more edges therefore buys little.

## Kept

- The 10 nF reference pin capacitors return to the source nodes, which are AC grounds. In the
  short runs with chgtol 1e-12 this cured two stalls on the reference pins. The electrical load
  of the pins is unchanged.
- 8 warm-up cycles before the 256-cycle window, in place of 16 (3 % of a run).
- 32 cycles of start-up in place of 64. The common modes settle within about 6 us of the first
  clock edge.
- The summer C1 fault is caught by the loop SQNR of the netlist's capacitor ratios, a bench of
  a few seconds, in place of the 3-minute model bench at each corner.
- The landed solver recipe, because none of the faster ones held at the inputs of the sweep.

## The earlier recipe in the sweep

The earlier recipe did not hold at every input either. In its `make dcsweep` five
of the first six runs at ss_cold completed, with errors of 0.012 to 0.044 % of full scale, and
the run at -0.3 of full scale stopped with "timestep too small" 157.0 us in, half a nanosecond
into a falling clock edge. We stopped the sweep there for time, so 14 runs were not made. On that
one run, a 6 ns step cap and cshunt 1e-15 each went past the stall (to 157.2 us), and the
earlier recipe stopped again at the same point. One run is too few to choose between them.

## Fourth round: edges, truncation tolerance and step cap

The figures of this round come from the same short deck. Points a cycle are those of
`scripts/clock_cost.py` over its 22 whole cycles; iterations and rejected points are ngspice's
totals for the whole 40.3 us deck, supply ramp included, so they compare between variants and
not with a 256-cycle run. Short runs made by hand with other decks (more cycles, other inputs)
are named as such.

### Comparator reset moved onto ph2d

The StrongARM used to run on phc, which fell as ph2 rose, and reset about 2 ns later through a
slow inverter of L = 2 um. The reset was a burst of its own, some 60 points a cycle between ph2
and ph2d, and the slow inverter's gate node alone held the step small for several ns. The
comparator now has two clocks: phc still opens the latch gates from ph1 falling to ph2 rising,
and phs, a NOR of clk, ph1 and ph2d in the clock generator, strobes the StrongARM until ph2d
rises. The reset then lands on the ph2d edge, behind latch gates that shut 14 ns earlier, and a
pair of fast inverters replaces the slow delay.

| Circuit | Corner | Points a cycle | Iterations | Rejected points |
|---|---|---|---|---|
| earlier | tt | 549.4 | 80,228 | 5,428 |
| earlier | ss_cold | 555.5 | 83,031 | 5,655 |
| earlier | ff_hot | 536.6 | 78,043 | 5,049 |
| phs | tt | 526.8 | 76,335 | 4,943 |
| phs | ss_cold | 539.7 | 80,263 | 5,344 |
| phs | ff_hot | 513.2 | 74,360 | 4,664 |

The decision now comes about 0.5 ns sooner after clk falls, and comparator_decision at ss_cold
still gives no wrong decision for 1 mV (d valid 3.3 ns after phc rises, inside phc's 5.5 ns).

### What a stall is

With itl4 raised from 10 to 30 the phs run at tt gave exactly the same points, iterations and
rejections, so in a normal run no time point needs more than ten Newton iterations and every
rejected point is rejected by the truncation check. A stall is different: the step is cut by
eight at every try down to 1e-20 s, and the same stall came at the same time with itl4 at 10
and at 50. We read why in ngspice's public source (dctran.c and the OSDI load, osdiload.c;
not compared line by line with the installed ngspice-45): after a failed Newton solve the
transient loop cuts the step and asks the devices to predict from their own history. Built-in
models do; a model loaded through OSDI, as the kit's PSP is, is evaluated at the last Newton
iterate, which after a failure is the failed one. So one failed Newton solve at an edge tends to
end the run, at any step size. A recipe holds only where no edge is ever entered with a step so
long that the solve from the last accepted point fails.

In the stalled runs looked at, that edge was one timed by an RC ramp. The ph2d delay is an
rppd resistor into 250 fF sensed by a skewed inverter: along the 14 ns ramp the step grows to
about 2 ns, and late2, on 2 fF of wire, crossed most of its swing in one step. The next step
has to solve late2b, ph2d, ph2db, the DAC drivers and the reference pins at once.

### Truncation tolerance

trtol scales only the truncation check; reltol, and with it the Newton tolerance, stays 1e-4.
phs circuit, tt unless named:

| trtol | late2 load | Points (accepted) | Iterations | Outcome |
|---|---|---|---|---|
| 7 | 2 fF wire | 16,905 | 76,335 | completes |
| 14 | 2 fF wire | 14,179 | 65,952 | completes |
| 28 | 2 fF wire | | | stalls 35.94 us in, on the ph2d edge |
| 40 | 2 fF wire | | | stalls 25.20 us in, on the ph2d edge |
| 70 | 2 fF wire | 8,890 | 41,340 | completes; ss_cold stalls 23.25 us in on the ph2d edge, ff_hot completes |
| 70 | 10 fF | | | ss_cold stalls 12.51 us in, on the ph2d edge |
| 7 | 20 fF | 17,084 | 77,307 | completes |
| 28 | 20 fF | 12,078 | 57,213 | completes |
| 70 | 20 fF | 9,312 | 46,415 | completes at tt, ss_cold (48,468 iterations) and ff_hot (47,483) |

A 20 fF MIM capacitor on late2 holds its edge long enough for the truncation check to shrink the
step before the chain behind it switches; it adds 1.3 % of iterations at trtol 7 and about
0.6 ns to the ph2d delay, which the ramp resistor gives back (82.5 to 79 um): clkgen_phases
gives ph2d 10.98 to 19.36 ns after ph2 over tt, ss_cold, ff_hot and the six crossings, against
10.30 to 19.64 ns before.

Single runs at +0.1 do not show whether a recipe holds. Each candidate was screened with 15
short runs made by hand (4 warm-up and 40 counted cycles at -0.7, -0.3, +0.1, +0.5 and +0.9 of
full scale, at tt, ss_cold and ff_hot):

| Candidate | Completed | Stalls |
|---|---|---|
| trtol 70, late2 20 fF, 8 ns cap | 9 of 15 | ff_hot at -0.3 and +0.1 (53.99 us) and +0.5 (42.27 us), 0.4 to 0.5 ns after clk rises; ss_cold at -0.3 (23.72 us) as clk rises; ss_cold at -0.7 (26.65 us) and +0.9 (38.37 us) as ph1 rises |
| trtol 14, late2 20 fF, 16 ns cap | 15 of 15 | none |

With trtol 70 the stalls left the ph2d edge and moved to the clk and ph1 edges, so the late2
capacitor cured the edge it was made for and no more. trtol 14 went on to the whole runs.

### Step cap

Between the edges the integrators hold and the step runs at the cap. On the earlier circuit and
recipe at tt a 16 ns cap cut the accepted points from 17,558 to 15,321 and the iterations from
80,228 to 75,636, a 32 ns cap to 14,287 and 73,992: a long step needs more Newton iterations, so
the iterations fall far less than the points. On the stall of the DC sweep (ss_cold, -0.3 of
full scale, 157.02 us in, repeated by hand in a run of 4 warm-up and 148 counted cycles) the
16 ns cap completed, and so did the phs circuit with the 8 ns cap. The cap is now 16 ns for the
DC and sine runs; the start-up bench keeps its own.

### trtol 14 in a batch

With trtol 14, the phs circuit, the late2 capacitor and a 16 ns cap, six short runs went at once
on the 8-core machine with nothing else on it, the earlier circuit and recipe from a checkout of
the last landed commit, so the CPU columns compare:

| Corner | Points a cycle, earlier / trtol 14 | Iterations, earlier / trtol 14 | Rejected, earlier / trtol 14 | CPU s, earlier / trtol 14 | CPU ratio |
|---|---|---|---|---|---|
| tt | 549.4 / 387.0 | 80,228 / 60,999 | 5,428 / 3,984 | 145.4 / 115.3 | 0.79 |
| ss_cold | 555.5 / 393.4 | 83,031 / 64,209 | 5,655 / 4,351 | 154.0 / 119.4 | 0.78 |
| ff_hot | 536.6 / 377.6 | 78,043 / 60,075 | 5,049 / 3,683 | 140.0 / 115.8 | 0.83 |

### trtol 14 in the sweep and in CI

`make dcsweep` (doc/dc_sweep.md) ran all 20 runs with trtol 14 in 52.9 minutes: 19 completed, with
errors of 0.005 to 0.048 % of full scale, no change of d outside its window and no register
miss; at the five ss_cold inputs that the earlier recipe completed, the errors are within
0.013 % of its own. ff_hot at -0.5 of full scale stopped with "timestep too small" 79.89 us in,
19.5 ns after clk fell: on the ph2d edge again. A run of the same deck that saved every node
showed late2 now followed in steps of 0.36 to 0.45 ns, and the failed solve came on the step in
which late2b, ph2d and the DAC drivers switch. With itl4 at 30 and at 100 the run stopped at
the same time, so more Newton iterations do not rescue that step. The late2 capacitor therefore
removed one way into the stall at ph2d and not all of them.

The clean-clone CI with trtol 14 then lost its ff_hot sine run, which stopped 30.56 us in, 0.4 ns
after clk rose. Two of 31 whole runs stalled, against none of the 15 shorter screening runs,
so trtol 14 was dropped.

### Landed

phs, the late2 capacitor and the 16 ns cap, with the default trtol of 7. The short deck, three
runs at once beside the CI run of this round (so their CPU seconds do not compare with the batch
above):

| Corner | Points a cycle, earlier / now | Iterations, earlier / now | Rejected, earlier / now |
|---|---|---|---|
| tt | 549.4 / 481.2 | 80,228 / 72,673 | 5,428 / 5,163 |
| ss_cold | 555.5 / 492.4 | 83,031 / 76,488 | 5,655 / 5,545 |
| ff_hot | 536.6 / 465.9 | 78,043 / 70,139 | 5,049 / 4,729 |

The iterations fall by 8 to 10 %. A second batch, after CI, ran the same six short runs at once
with nothing else on the machine, the earlier circuit and recipe from a checkout of the commit
before this round: the counts repeated exactly, and the CPU came to 140.8 against 154.4 s at tt,
148.2 against 155.7 s at ss_cold and 141.9 against 146.4 s at ff_hot, ratios of 0.91, 0.95 and
0.97. The CPU falls less than the iterations: the longer steps at the cap need more work a
solve. A whole run should then take about 0.93 of the earlier 17 CPU-minutes alone, some 16,
against the budget's 8. The DC sweep with this recipe came in the sixth round.

The clean-clone `.ci/run` with this recipe (commit 469dc0d) ended with SIGNOFF PASS on all three
configurations; `make check` took 2538 s of wall time and 236.8 CPU-minutes of user and system
time on 8 cores, with the crossing runs and three short cost runs beside it. Its figures against
the earlier clean-clone run are in README.md, Results.

## Fifth round: trapezoidal integration

The edges of the landed circuit are resolved by the truncation check, and gear's second order
leaves a larger local error per step than the trapezoidal rule at the same order. We ran the
short deck with `method=trap` in place of `method=gear`, reltol, the charge and truncation
tolerances and the 16 ns cap unchanged, side by side with the gear recipe on the same circuit
(commit 4da5fc8 without its option change: integrator 2's reset switches and the kit tie cells
in), six runs at once beside other simulations:

| Corner | Points a cycle, gear / trap | Iterations, gear / trap | Rejected, gear / trap | CPU s, gear / trap | CPU ratio |
|---|---|---|---|---|---|
| tt | 481.0 / 360.6 | 72,732 / 57,105 | 5,163 / 3,655 | 143.2 / 116.1 | 0.81 |
| ss_cold | 492.5 / 366.5 | 75,995 / 59,282 | 5,515 / 3,962 | 146.9 / 123.2 | 0.84 |
| ff_hot | 466.0 / 348.9 | 70,125 / 55,514 | 4,720 / 3,241 | 134.0 / 110.1 | 0.82 |

The earlier measurement of trap (tool notes, on the circuit before the fourth round) gave the same
decoded error at tt; trap with a looser truncation tolerance stalled there. The 15 screening runs
of the fourth round (4 warm-up and 40 counted cycles at -0.7, -0.3, +0.1, +0.5 and +0.9 of full
scale, at tt, ss_cold and ff_hot) all completed with trap. On the same deck int1_step at ss_cold
settles in 107.5 ns (106.2 ns with gear in the last CI) and the start-up bench at tt gives a
common-mode error of 15.3 mV.

A clean-clone `.ci/run` with trap for every bench of signoff/modulator.toml (commit 4da5fc8,
beside a DC sweep and other simulations, so its wall time and CPU do not compare) then lost two
runs with "timestep too small", both reported on the reference pin node refp: the ff_hot sine run
268.4 us in, a few cycles before its end, and the ss_cold start-up run 23.7 us in. The five DC
runs completed with the same errors as gear (0.036 % at -0.5 and +0.5 of full scale at tt, power
221.91 uW), and int1_step, the loop margins and the int2 rows moved by less than 1.5 ns and
0.1 deg. So trap is no more robust than the looser truncation tolerance was, and gear stays. The
DC sweep with trap was stopped when CI failed, before its first runs had finished.

## Sixth round: where the points go

The rounds above changed one edge at a time. This round apportions the points of the landed
circuit among its blocks, to see whether any block's edges can bring a run to about 260 points a
cycle. `make costshare` runs the table below: `python3 scripts/cost_variants.py` takes the netlist and deck of a `scripts/clock_cost.py`
run at tt (+0.1 of full scale, 4 warm-up and 24 counted cycles) and replaces blocks by ideal
stand-ins in a build copy: the clock phases by sources with the landed clock generator's tt timing
(50 % points and edge times of ph1, ph1d, ph2 and ph2d read from the same run; phc and phs,
which that run does not save, placed from their NOR inputs), the comparator by a sampler of the sign of
yp - yn while phs is high, ota1 and ota2 by one-pole amplifiers (60 dB, 13 MHz) with the output
common mode at vdd/2 (integrator 1 then as its schematic, since its extraction has ota1 inside),
the phase and DAC switches by conductances that carry no charge, and the bench's register left
out. The stand-ins exist only in those copies. Points a cycle are counted over the same 22
cycles as clock_cost.py counts them; iterations and rejected points are ngspice's totals for the
whole deck. The smooth phases run from time zero, so in those rows the supply ramp is clocked as
well and the totals (in brackets) hold about 12 us more of clocking; their points a cycle compare.

| Variant, tt | Points a cycle | Iterations | Rejected |
|---|---|---|---|
| landed circuit | 481.0 | 72,732 | 5,163 |
| register left out | 474.9 | 70,429 | 5,098 |
| comparator as an ideal sampler | 444.0 | 66,616 | 4,507 |
| phases from pulse sources | 487.1 | 62,148 | 3,416 |
| phases as smooth functions of time, no breakpoints | 436.2 | (82,670) | (5,623) |
| smooth phases, ideal comparator, no register | 386.1 | (67,365) | (4,656) |
| the same with one-pole OTAs | 333.3 | (57,652) | (3,839) |
| the same with a 64 ns step cap | 299.5 | (56,312) | (3,951) |
| 333.3 with integrator 1's switches as charge-free conductances | 275.8 | (48,284) | (2,791) |
| 333.3 with every switch of integrators 1 and 2 and the summer charge-free | 312.8 | (47,664) | (2,552) |
| pulse phases, ideal comparator, no register | 433.1 | 49,942 | 2,443 |
| the same with edges half as long | 450.5 | 51,608 | 2,566 |
| the same with edges three times as long | 405.3 | 47,418 | 2,346 |

What the table shows:

- The clock generator costs about 45 points a cycle (481.0 against 436.2 with smooth ideal
  phases), the comparator about 37, the register 6 and the two OTAs about 53: about 150
  points together (481.0 against 333.3).
- With all of those ideal, the switched-capacitor networks of integrator 1, integrator 2 and
  the summer alone take 333.3 points a cycle, and 299.5 with a 64 ns cap. That is above the
  budget of about 260 with nothing left to cut but the networks. So no change to the clock
  generator's or comparator's edges can reach 260 at the landed tolerances: deleting them
  outright leaves the networks 70 points over.
- An edge's points hardly depend on its speed: ideal edges three times as long cost 6 % fewer
  points and half as long 4 % more. The truncation error of a transition scales with its own
  duration, so a slower edge takes proportionally longer steps.
- In the networks' 333.3 points, each of the five edge groups costs 45 to 60 (48.7 from 2 ns
  before clk falls to 3 ns after, 59.3 from there to 17 ns for ph1d and ph2, 45.6 from 17 to 30 ns
  for ph2d, 45.1 in the 5 ns after clk rises and 60.4 in the next 8 ns as ph1 and ph1d rise and
  the inputs are sampled) and the two quiet stretches 74 at the 16 ns cap.
- The switches' own charges matter in integrator 1: with its switches charge-free the
  networks take 275.8 points. The same stand-in in integrator 2 and the summer raised the count
  again (312.8), because their floating nodes then hang on conductances alone; it is no clean
  measure of those two networks.
- Pulse sources put a breakpoint at each corner of a phase. They add points (487.1 against
  436.2) but cut the rejected points by a third and the iterations by 15 % against the landed
  circuit, most likely because the simulator meets each edge with a short step. The landed phases come
  from the circuit, so its edges are not announced that way.

### The networks' points against the tolerance

The same network-only variant (smooth phases, ideal comparator and OTAs, no register) with a
looser truncation or relative tolerance, to check how the points of the networks scale:

| Tolerance | Points a cycle | Iterations | Rejected | Ratio of points | Tolerance ratio to the power -1/3 |
|---|---|---|---|---|---|
| landed (reltol 1e-4, trtol 7) | 333.3 | (57,652) | (3,839) | 1 | 1 |
| trtol 14 | 272.4 | (48,139) | (3,052) | 0.82 | 0.79 |
| trtol 56 | 178.2 | (31,032) | (1,763) | 0.53 | 0.50 |
| reltol 1e-3 | 166.3 | (26,275) | (1,571) | 0.50 | 0.46 |

The points follow the tolerance to the power -1/3 within a few per cent. At the landed
tolerances the networks alone would need a tolerance about (333.3 / 260)^3 = 2.1 times looser
to reach 260 points a cycle, before the clock generator, comparator, register and amplifiers
add their 150; the whole circuit would need about (481 / 260)^3 = 6.3 times. On the whole
circuit trtol 14 (2 times) already stalled runs and reltol 1e-3 (10 times) moved the decoded
mean by 0.45 % of full scale.

### Step cap on the landed circuit

Nine short runs at once on the 8-core machine, the landed circuit with its 16 ns cap beside the
same deck with 32 and 64 ns caps, so the CPU columns compare within the batch:

| Corner | Points a cycle, 16 / 32 / 64 ns | Iterations, 16 / 32 / 64 ns | CPU s, 16 / 32 / 64 ns | CPU ratio of 64 ns |
|---|---|---|---|---|
| tt | 481.0 / 456.7 / 446.4 | 72,732 / 70,921 / 70,066 | 159.8 / 158.1 / 152.7 | 0.96 |
| ss_cold | 492.5 / 469.6 / 459.4 | 75,995 / 74,000 / 73,553 | 168.5 / 165.1 / 160.0 | 0.95 |
| ff_hot | 466.0 / 441.2 / 430.8 | 70,125 / 67,349 / 66,336 | 158.2 / 152.0 / 143.8 | 0.91 |

A 64 ns cap saves 3 to 5 % of the iterations. It was not taken: the gain is small against the
0.47 needed, and a longer cap has stalled a whole run before (tool notes: a 20 ns cap at tt) and
would need its own DC sweep and clean CI first.

### The DC sweep with the landed recipe

`make dcsweep` ran all 20 runs with the landed recipe (gear, reltol 1e-4, default trtol, 16 ns
cap), 7 at a time, in 61.9 minutes: every run completed, with errors of 0.010 to 0.078 % of full
scale, no change of d outside its window and no register miss (doc/dc_sweep.md). The ss_cold run
at -0.3 of full scale, which stopped 157.0 us in with the earlier recipe, completed with an error
of 0.039 %, and so did the ff_hot run at -0.5, which stopped with trtol 14 (0.024 %). Each run
took 17.0 to 25.1 CPU-minutes beside six others.

### Where that leaves the budget

The budget of 0.47 of the landed CPU (about 260 points a cycle) is not reachable by edge work on
this architecture at reltol 1e-4 and the default truncation and charge tolerances: the
switched-capacitor networks with ideal clocks, comparator and amplifiers are already above it.
The points of an edge go as the tolerance to the power -1/3 with gear 2, so halving them needs a
tolerance about eight times looser, and every looser tolerance tried (trtol 14 to 70, reltol
1e-3, chgtol 1e-13 and 1e-12, trapezoidal integration) either stalled a run or moved the decoded
mean. The row stays on signoff/pending with the landed recipe's figures.
