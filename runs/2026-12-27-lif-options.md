# lif: the simulator options that settle the reset stage's operating point and time step (2026-12-27)

The fifth review (design review R30) found that the sign-off deck of the reset stage still accepted operating points that no circuit on the rail holds. A whole sign-off of `reset-k3t` at commit 39300d5 lost ff_cold with the silicon's rS to a start with ng at -1.28 V, and tt sample 26 of the sigma(VTH) row to an overflow. A schematic draw with seed 9106 at ss_cold started with ng at -1.10 V. This run settles the options on those decks and on the two that the full grid of run `runs/2026-12-27-lif-stage` lost. It then runs the whole sign-off of `reset-k3t` and of today's thyristor design under the options chosen.

The options chosen are `method=gear trtol=1 gminfactor=2`, in `[spice]` of `signoff/lif.toml` from commit 49756ee, so every run of sign-off and of nonfire has them. They serve every deck of the study and of the candidate's whole sign-off, but not every cell of the full grid: its first 648 runs found nine spike runs that still start from a false point, which the reading now reports as undecided (last sections). Every ngspice run here read the kit's start-up file (compatibility mode `hsa`) and one thread, as nonfire's runner writes it.

## Commands

```
# the study: each set of options stands in place of signoff/lif.toml's for its runs
python3 runs/2026-12-27-lif-options.py first  designs/candidates/lif-reset-k3t.sizes.toml EXTRACTED FOLDER 1
python3 runs/2026-12-27-lif-options.py second designs/candidates/lif-reset-k3t.sizes.toml EXTRACTED FOLDER 4
python3 runs/2026-12-27-lif-options.py third  designs/candidates/lif-reset-k3t.sizes.toml EXTRACTED FOLDER 6

# whole sign-offs, each in a clone of the commit named; for reset-k3t the clone's
# designs/lif.sizes.toml is designs/candidates/lif-reset-k3t.sizes.toml
make netlists gds && signoff run signoff/lif.toml
```

EXTRACTED is the netlist that signoff extracted from the layout of `reset-k3t` (`build/signoff/lif/netlists/lif.spice` of its clone at commit 37d8df0). The first step ran on commit 37d8df0 with the script as first written, which had no operating-point column. The second and third steps ran on commit 565afed with the script as committed in 49756ee. The whole sign-offs ran under `taskset` on 2 cores for the thyristor and 3 or 6 cores for `reset-k3t`, beside one another and the study.

## The decks under five sets of options

The first step took the five decks that had left the rails. Each cell gives the spike bench's cycles and energy (or why it decided nothing) and the run's wall time on one core. "Undecided" is the reading of `nonfire.measure` from commit 37d8df0, which fails a run that starts with vmem or ng more than 0.3 V beyond a rail.

| deck | `method=gear` | `gminsteps=0` | `trtol=1` | `gminsteps=0 trtol=1` | `gminsteps=0 reltol=1e-4` |
|---|---|---|---|---|---|
| ff_cold, silicon rS, extracted | starts at vmem 1.21 V, ng -1.28 V: undecided, 37 s | 3 cycles, 0.540 pJ, 55 s | starts at vmem 1.21 V, ng -1.28 V: undecided, 36 s | 3 cycles, 0.543 pJ, 53 s | 4 cycles, 0.544 pJ, 55 s |
| tt sample 26, extracted | ngspice error, overflow in the xhigh_po body | 3 cycles, 0.466 pJ, 34 s | ngspice error, overflow in the xhigh_po body | 3 cycles, 0.467 pJ, 35 s | 4 cycles, 0.468 pJ, 42 s |
| ss_cold sample 9106, schematic | starts at vmem 1.24 V, ng -1.10 V: undecided, 24 s | 6 cycles, 0.202 pJ, 30 s | starts at vmem 1.24 V, ng -1.10 V: undecided, 20 s | 6 cycles, 0.206 pJ, 35 s | 6 cycles, 0.206 pJ, 36 s |
| ff 85 C 1.8 V high sheet, silicon rS, schematic | starts at vmem 18.91 V, ng 20.06 V: undecided, 33 s | 6 cycles, 0.314 pJ, 41 s | starts at vmem 18.91 V, ng 20.06 V: undecided, 32 s | 6 cycles, 0.319 pJ, 48 s | 6 cycles, 0.319 pJ, 52 s |
| sf -40 C 1.98 V low sheet, low cap, kit rS, schematic | 0 cycles after a step 34.1 V beyond a rail, 30 s | 0 cycles after a step 34.1 V beyond a rail, 29 s | 7 cycles, 0.302 pJ, 41 s | 7 cycles, 0.302 pJ, 41 s | 7 cycles, 0.302 pJ, 39 s |

`method=gear` alone reproduces every fault of the review and of the stopped grids. `gminsteps=0` (source stepping in place of ngspice's dynamic gmin stepping) mends the four operating points and `trtol=1` mends the single step, so the two together served all five decks. `reltol=1e-4` in place of `trtol=1` did too, at about the same cost, but run `runs/2026-12-26-lif-startup` had found a point 41.8 V beyond a rail that this tolerance kept, so it was not taken. The sf, -40 C deck starts inside the rails and reads 0 cycles under `method=gear`: a step later in the run is not a start. From commit 565afed the reading fails such a run as undecided too, with the node, the time and the value.

## `gminsteps=0 trtol=1` over a whole sign-off

A whole sign-off of `reset-k3t` at commit 37d8df0, with `method=gear gminsteps=0 trtol=1`, took 2410 s on 3 cores. DRC, LVS (90 devices) and pex pass, and every row but the mismatch row passes, among them every row at the silicon's rS and at the crossings. No run started beyond a rail. The mismatch row lost ss_cold sample 9: ngspice's source stepping printed `Error: 1.5091e+230, 2 out of range for ^` in the xhigh_po body on its way to a sane point, and signoff voids any run with an ngspice error. signoff also noted that the spike and supply benches had operating points that only ngspice's transient fallback reached. In its logs 303 operating points needed source stepping, and for 30 of them it failed. Such a start is the end of a pseudo-transient, not the DC point. sf_cold, for instance, started with out high and ng at 0.00015 V, where gmin stepping finds vmem 1.213 V and ng 0.533 V.

The second step ran sample 9 and three of the fallback runs beside the five decks, under `gminsteps=0 trtol=1` and four other sets. Each cell says how ngspice reached the operating point where it was not gmin stepping.

| deck | `gminsteps=0 trtol=1` | `gminsteps=0 trtol=1 itl1=1000` | `gminsteps=20 trtol=1` | `gminsteps=0 srcsteps=20 trtol=1` | `trtol=1 itl1=1000` |
|---|---|---|---|---|---|
| ff_cold, silicon rS, extracted | 3 cycles, 0.543 pJ (source stepping), 54 s | 3 cycles, 0.543 pJ (source stepping), 62 s | 3 cycles, 0.543 pJ (source stepping), 52 s | 4 cycles, 0.543 pJ (transient fallback), 63 s | starts at vmem 1.21 V, ng -1.28 V: undecided, 38 s |
| tt sample 26, extracted | 3 cycles, 0.467 pJ (source stepping), 37 s | 3 cycles, 0.467 pJ (source stepping), 42 s | 3 cycles, 0.467 pJ (source stepping), 35 s | 4 cycles, 0.467 pJ (transient fallback), 44 s | ngspice error, overflow in the xhigh_po body |
| ss_cold sample 9106, schematic | 6 cycles, 0.206 pJ (source stepping), 36 s | 6 cycles, 0.206 pJ (source stepping), 39 s | 6 cycles, 0.206 pJ (source stepping), 36 s | 6 cycles, 0.205 pJ (transient fallback), 46 s | starts at vmem 1.24 V, ng -1.10 V: undecided, 24 s |
| ff 85 C 1.8 V high sheet, silicon rS, schematic | 6 cycles, 0.319 pJ (source stepping), 50 s | 6 cycles, 0.319 pJ (source stepping), 57 s | 6 cycles, 0.319 pJ (source stepping), 46 s | 6 cycles, 0.319 pJ (transient fallback), 66 s | starts at vmem 18.91 V, ng 20.06 V: undecided, 36 s |
| sf -40 C 1.98 V low sheet, low cap, kit rS, schematic | 7 cycles, 0.302 pJ (source stepping), 38 s | 7 cycles, 0.302 pJ (source stepping), 39 s | 7 cycles, 0.302 pJ (source stepping), 37 s | 7 cycles, 0.302 pJ (transient fallback), 45 s | 7 cycles, 0.302 pJ (source stepping), 51 s |
| ss_cold sample 9, extracted | ngspice error, overflow in the xhigh_po body | ngspice error, overflow in the xhigh_po body | ngspice error, overflow in the xhigh_po body | 4 cycles, 0.310 pJ (transient fallback), 44 s | 4 cycles, 0.310 pJ, 39 s |
| sf_cold, extracted | 4 cycles, 0.306 pJ (transient fallback), 49 s | 4 cycles, 0.306 pJ (transient fallback), 48 s | 4 cycles, 0.306 pJ (transient fallback), 45 s | 4 cycles, 0.306 pJ (transient fallback), 44 s | 4 cycles, 0.306 pJ, 36 s |
| ss_cold sample 1, extracted | 4 cycles, 0.342 pJ (transient fallback), 46 s | 4 cycles, 0.342 pJ (transient fallback), 46 s | 4 cycles, 0.342 pJ (transient fallback), 43 s | 4 cycles, 0.341 pJ (transient fallback), 40 s | 4 cycles, 0.342 pJ, 46 s |
| tt sample 22, extracted | 3 cycles, 0.467 pJ (transient fallback), 51 s | 3 cycles, 0.467 pJ (transient fallback), 46 s | 3 cycles, 0.467 pJ (transient fallback), 44 s | 3 cycles, 0.467 pJ (transient fallback), 45 s | 4 cycles, 0.467 pJ, 36 s |

Source stepping and dynamic gmin stepping fail on different decks. Source stepping gives the sane point wherever gmin stepping gave a false one, and gmin stepping gives it at the four decks where source stepping overflowed or fell back. More Newton iterations (`itl1=1000`) change neither. Fixed gmin steps (`gminsteps=20`) fail and hand over to source stepping. Fixed source steps (`srcsteps=20`) fail everywhere and leave every start to the transient fallback; under a DC input the neuron oscillates, so that start is one phase of the oscillation (ff_cold: ng at 0.828 V where the DC point has 0.548 V), not the operating point that the benches are written to start from.

The false points of dynamic gmin stepping come from its steps, which change gmin by a factor of 10 by default. The third step made the steps smaller.

| deck | `trtol=1 gminfactor=2` | `trtol=1 gminfactor=3` | `trtol=1 gminfactor=5` |
|---|---|---|---|
| ff_cold, silicon rS, extracted | 3 cycles, 0.543 pJ, 56 s | 3 cycles, 0.543 pJ, 54 s | 3 cycles, 0.543 pJ, 53 s |
| tt sample 26, extracted | 4 cycles, 0.467 pJ, 38 s | 4 cycles, 0.467 pJ, 35 s | 4 cycles, 0.467 pJ, 37 s |
| ss_cold sample 9106, schematic | 6 cycles, 0.205 pJ, 39 s | 6 cycles, 0.206 pJ, 41 s | 6 cycles, 0.205 pJ, 39 s |
| ff 85 C 1.8 V high sheet, silicon rS, schematic | 6 cycles, 0.319 pJ, 56 s | 6 cycles, 0.319 pJ, 53 s | 6 cycles, 0.319 pJ, 53 s |
| sf -40 C 1.98 V low sheet, low cap, kit rS, schematic | 7 cycles, 0.302 pJ, 44 s | 7 cycles, 0.302 pJ, 39 s | 7 cycles, 0.302 pJ, 46 s |
| ss_cold sample 9, extracted | 4 cycles, 0.310 pJ, 36 s | 4 cycles, 0.310 pJ, 36 s | 4 cycles, 0.310 pJ, 36 s |
| sf_cold, extracted | 4 cycles, 0.306 pJ, 36 s | 4 cycles, 0.306 pJ, 34 s | 5 cycles, 0.306 pJ, 35 s |
| ss_cold sample 1, extracted | 3 cycles, 0.341 pJ, 32 s | 3 cycles, 0.342 pJ, 32 s | 3 cycles, 0.342 pJ, 31 s |
| tt sample 22, extracted | 4 cycles, 0.466 pJ, 31 s | 4 cycles, 0.466 pJ, 37 s | 4 cycles, 0.467 pJ, 32 s |

With a factor of 2, 3 or 5 every deck reaches its operating point by gmin stepping, with no error and no fallback. Each starts from the same vmem and ng as the sane point of the second step, to three digits, and fires 3 to 7 cycles, with vmem and ng never more than 0.122 V beyond a rail. The smallest factor tried, 2, was taken, because 10 fails and 5 is the largest that served. The five decks of the first step took 233 s with `gminfactor=2` in the third step, against 215 s with `gminsteps=0 trtol=1` in the second.

## The whole sign-off of `reset-k3t` under the options chosen

A clone of commit 49756ee with `designs/candidates/lif-reset-k3t.sizes.toml` as its sizes ran `signoff run signoff/lif.toml` in 1184 s on 6 cores. The lock, DRC, LVS (90 devices and 5 ports) and pex (251.6 fF of wiring) pass. Every spec row passes. The verdict is SIGNOFF FAIL only because `signoff/pending` describes today's thyristor design, and its eight rows of the neuron now have nothing failing under them ("remove the row").

| row | worst figure | where |
|---|---|---|
| swing | 0.225 V | sf_cold |
| reset | 3 cycles | tt (7 corners, 3 to 4) |
| supply | 2.02 mV/V | ff_hot |
| ripple | 0.997 % | ff_hot_lowv |
| ripple_applied | 140.8 mV | sf_cold |
| energy | 0.664 pJ | ff_hot |
| output | 1.002 of vdd | ff_cold |
| reset_mismatch | 3 cycles | ff_hot sample 1 (80 samples, 3 to 5) |
| silicon_swing | 0.224 V | sf_cold |
| silicon_reset | 3 cycles | tt |
| silicon_energy | 0.667 pJ | ff_hot |
| silicon_output | 1.002 of vdd | ff_cold |
| silicon_rs | 0.0098 % | ff_hot |
| crossing_swing, _reset, _energy, _output | 0.242 V, 3 cycles, 0.600 pJ, 1.003 of vdd | the kept cases |
| vth_sigma (stretch) | 2.25 mV, met | tt, 40 samples |
| area (stretch) | 6721 um2, missed | bounding box |

No run of it starts or steps beyond a rail. Over its 140 spike runs (the spike bench, `spike_silicon_rs` and the crossing cases), read again with the reading of commit 565afed, vmem and ng start at least 0.407 V inside the rails and go at most 0.059 V beyond them (ng below vss, ff_hot sample 11). In its logs 303 operating points needed stepping: 230 were reached by dynamic gmin stepping and 73 by true gmin stepping after it, with no source stepping, no transient fallback and no error. The three rows that R30 lost pass: ff_cold with the silicon's rS gives 3 cycles, tt sample 26 is in the sigma, and ss_cold sample 9 gives 4 cycles.

Under `gminsteps=0 trtol=1` the same sign-off (commit 37d8df0) gave worst figures within 0.2 percent of these for swing, supply, energy, output and the crossing and silicon rows. The ripple row's worst was 1.80 % at ff_cold there against 0.997 % at ff_hot_lowv here, and the ripple bench's ff_cold runs had reached their points by source stepping there. That difference was not studied further.

## Today's design under the new options

CI signs off the thyristor design until issue 20. Its whole sign-off ran on 2 cores at commit 39300d5 (`method=gear`, 1603 s) and at 49756ee (`method=gear trtol=1 gminfactor=2`, 1720 s). The verdict is SIGNOFF OPEN in both, with the same rows failing, all on the pending list. Every cycle count of every run is the same (127 spike runs, 7 of each command bench, and the six crossing runs).

| row | `method=gear` (39300d5) | `method=gear trtol=1 gminfactor=2` (49756ee) |
|---|---|---|
| swing | 0.19416 V at sf_cold | 0.19416 V at sf_cold |
| reset | 3 cycles at tt | 3 cycles at tt |
| supply | 0.722 mV/V at ff_hot | 0.723 mV/V at ff_hot |
| ripple | 0.186 % at ss_cold | 0.182 % at ss_cold |
| ripple_applied | 142.8 mV at sf_cold | 142.0 mV at sf_cold |
| energy | 0.810 pJ at ff_hot | 0.816 pJ at ff_hot |
| output | 1.005 of vdd at ff_hot | 1.014 of vdd at ff_hot |
| reset_mismatch | fails: 34 of 80 under 3 cycles | fails: 34 of 80 under 3 cycles |
| silicon_swing | 0.184 V | 0.184 V |
| silicon_reset, _energy, _output | fail at fs_hot (0 cycles) | fail at fs_hot (0 cycles) |
| silicon_rs | 0.0101 % | 0.0101 % |
| crossing rows | fail (0.0006 V, 0 cycles) | fail (0.0006 V, 0 cycles) |

Swing, VTH, VREST and the intervals moved by at most 0.05 %. The energy moved by up to 2.4 % (ff_hot sample 8, 0.845 to 0.865 pJ) and the output peak by up to 2.6 % (ss_cold sample 10, 1.007 to 1.033), both upwards: the tighter truncation-error check resolves the output's overshoot and the crowbar current of the edges with smaller steps. The thyristor's operating point needs no stepping in any run, so `gminfactor` does not touch it, and the same runs under `gminsteps=0 trtol=1` (commit 37d8df0, 1690 s) gave the same figures to every digit printed. Every start and every step of its 140 spike runs stays at least 0.263 V inside the rails.

## The nodeset of the reset stage's deck

The spike deck of a reset stage keeps `.nodeset v(vmem)=1.1 v(xdut.ng)=0.5` (commit fafb2b1). Under the options chosen, three decks of `reset-k3t` on the schematic started from the same vmem and ng to nine digits with and without it, and fired the same cycles (ss, -40 C, 1.62 V, high sheet, high cap with the kit's rS; ss, -40 C, 1.98 V, high sheet with the silicon's; ss, 27 C, 1.98 V, low sheet with the silicon's; a scratch script). Every deck of the tables above held it.

## Also found

- On one `option` line ngspice keeps the first value of an option it is given twice (`option trtol=1 trtol=7` runs at trtol 1), and a later line overrides an earlier one. nonfire wrote a study's `--options` after sign-off's on the same line, so a study could not have overridden one of sign-off's options. From commit 37d8df0 they go on a line of their own, and `tests/test_startup.py` holds that `trtol=7` from a study overrides sign-off's `trtol=1`.
- `tests/test_stage_sim.py` held that the reset-k3t deck at ss, 27 C, 1.98 V, low sheet without the nodeset starts more than 10 V beyond a rail. Under the options chosen it starts at the sane point, so the test now holds the options instead: at ff, 85 C, 1.8 V, high sheet with the silicon's rS the deck fires under sign-off's options and, under `method=gear` alone, starts beyond the rails and is read as undecided.

## The first part of the full grid under the options chosen

The full grid of `reset-k3t` on the schematic was started from a clone of commit 3581895 on 6 cores and stopped after 653 of its 1620 runs (3045 s), when every ff and sf cell had run:

```
nonfire crossings lif --full --processes ff,sf,ss,fs,tt --sizes designs/candidates/lif-reset-k3t.sizes.toml --workers 6
python3 runs/2026-12-27-lif-stage.py read FOLDER 3
```

All 324 runs at 0 nA of the ff and sf cells read no spike, and none left the rails. Of the 325 spike runs read (the ff and sf cells and the first ss cell), 304 meet 3 cycles, a swing of 0.18 V, the first spike within 4 us and the rail limit. The other 21 miss:

- Nine are undecided starts, all found by dynamic gmin stepping: ff, -40 C, 1.98 V, high sheet with the silicon's rS at every cap (ng at 10.607 V), and ff, 85 C, 1.8 V, low and nominal sheet with the kit's rS at every cap (ng at -1.414 and -1.371 V). The full grid reports each as failed, with the node and its value.
- Twelve fire 6 or 7 cycles but pass the 0.3 V rail limit by 0.05 to 4.6 mV, all at sf, 85 C, 1.62 and 1.8 V on the low and nominal cap. The node is the reset's own gate (0.3046 V below vss at 1.8 V, high sheet, low cap, silicon rS), while ng goes 0.114 V below vss in the same run and vmem stays inside. This is the circuit's undershoot, not the solver's. `nonfire candidate` had found the same node 0.297 V below vss at sf, 85 C, 1.62 V, high sheet, high cap. The deck at 1.8 V, high sheet, low cap, silicon rS, run again with the rerun script from the same start, takes the gate to 0.3046 V below vss with `trtol=1` (8655 time points) and to 0.290 V with trtol at ngspice's 7 (`method=gear gminfactor=2`, 7819 points; 0.292 V with `method=gear` alone), so the tighter step resolves more of the undershoot that the earlier grids read as within 0.292 V.

Over the 316 runs read, the worst figures are 4 cycles, a swing of 0.188 V, 0.437 pJ, an interval of 1.054 us and the first spike within 0.42 us.

One deck of each kind of false start ran again under other options, with `runs/2026-12-27-lif-options-rerun.py`:

| deck | `gminfactor=2` | `gminfactor=1.5` | `gminfactor=3` | `gminfactor=5` | `gminsteps=0` |
|---|---|---|---|---|---|
| ff, 85 C, 1.8 V, low sheet, nominal cap, kit rS | ng -1.414 V at the start: undecided | 5 cycles | 5 cycles | 5 cycles | 5 cycles (source stepping) |
| ff, -40 C, 1.98 V, high sheet, nominal cap, silicon rS | ng 10.607 V at the start: undecided | 6 cycles (true gmin stepping after dynamic failed) | 6 cycles | 6 cycles | 6 cycles (source stepping) |

Every set had `method=gear trtol=1`. Each other set starts both decks at the same point (vmem 0.925 V, ng 0.435 V; vmem 1.145 V, ng 0.548 V). So the false points of dynamic gmin stepping depend on its exact sequence of steps, and no single factor has been shown to serve every cell. Source stepping served these two decks, but it overflowed on ss_cold sample 9 of the sign-off. The reset stage needs an operating-point method that does not rest on one solver path, for example a second solve by source stepping for a run whose point lies beyond a rail. That method, and the whole grid under it, are left to issue 19. Until then the reading keeps every such run from counting as a quiet neuron.

## CI time

A clean clone of commit 49756ee (the options chosen, the undecided reading and its tests) passed `taskset -c 0,1 bash .ci/run` with an empty HOME in 2534 s: pytest 933 s (825 passed, 7 listed misses), the spec group 1586 s, SIGNOFF OPEN with every failure on the pending list, exit 0. The other six cores ran `nonfire candidate` on `reset-k3t` for most of that time.

A clean clone of commit 3581895 (the DC and search decks also write ng) passed the same way in 2813 s: pytest 1009 s (832 passed, 7 listed misses), the spec group 1795 s, SIGNOFF OPEN, exit 0, while the other six cores ran the full grid above.
