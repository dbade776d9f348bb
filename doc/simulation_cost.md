# Simulation cost

A whole-modulator run of 256 cycles sets the cost of CI. Device evaluation of the PSP
transistors takes about 85 % of its CPU time, so the time is set by the number of Newton
iterations, and those follow the accepted time points. With the landed recipe (gear, reltol
1e-4, default charge tolerance, 8 ns step cap) a cycle at tt takes 549 accepted points and
about 1,900 iterations. The points bunch at the clock edges: about 100 from clk falling to ph1d
falling, 75 from ph2 to ph2d, 70 at ph2d, 70 after clk rises and 60 as ph1 rises. About 120
points a cycle sit at the step cap between the edge groups.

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

## The landed recipe in the sweep

The landed recipe does not hold at every input either. In `make dcsweep` (doc/dc_sweep.md) five
of the first six runs at ss_cold completed, with errors of 0.012 to 0.044 % of full scale, and
the run at -0.3 of full scale stopped with "timestep too small" 157.0 us in, half a nanosecond
into a falling clock edge. We stopped the sweep there for time, so 14 runs were not made. On that
one run, a 6 ns step cap and cshunt 1e-15 each went past the stall (to 157.2 us), and the
landed recipe stopped again at the same point. One run is too few to choose between them.
