# The package move: decks, CI and time

Commit 7852c2b moved the neuron's own modules under `nonfire/lif/`, put the ngspice runner and deck writer in `nonfire/spice.py` below every bench and equation, and left the shared modules (corners, units, sizes, spec, measure, render) at the package's top. This note records what was compared before and after the move, the CI run that failed on it, and the CI times.

## Decks before and after

Every deck that the tests and the `nonfire` commands write was captured on 1f7afbd (before) and on 7852c2b (after), with a wrapper named `ngspice` first on PATH that copied each deck and then ran the real ngspice. That covered 39 decks from the simulation tests and 130 from the `nonfire` commands. The decks were compared byte for byte. The captured decks stayed outside the project and are not committed.

| What | Result |
|---|---|
| decks of the simulation tests (39) | identical |
| decks of the commands (130) | identical except line 2 of the crowbar deck, which names its generator (`nonfire.crowbar` before, `nonfire.lif.crowbar` after) |
| `cells/lif.spice`, `benches/*.sp` | identical |
| `layout/lif.tcl` | line 1 names the moved generator (`nonfire/lif/layout.py`) |
| the scaled netlist of the silicon rS bench (`silicon_cells.spice`) | line 1 names the moved generator |

The decks of signoff's own command benches were not captured. Those benches ran on the moved modules in the CI runs below and gave the same sign-off verdicts as before. The templates stayed where they were, because every deck names its template in its title lines, and moving them would have changed those lines.

## The first CI run

The first CI run on 7852c2b failed after 1058 s. The fixture of `tests/test_equations_sim.py` and the spike pool sized their thread pools with `os.cpu_count()`, which ignores `taskset`, so eight ngspice processes shared two cores and one deck passed the runner's 600 s limit. Commits 607929d and 3937e77 size every pool from the process's CPU affinity (`spice.cores()`).

## CI time

The three runs below were clean clones with an empty HOME, started together on one 8-core machine, each pinned to its own two cores with `taskset`. The other two cores ran candidate stages of the next issue, so every core was busy. The two older commits ran in their own Python virtual environments, so that each clone's editable install served only itself. The affinity fix on 7852c2b replaced `os.cpu_count()` by the CPU affinity in the four places that sized a pool, and changed nothing else.

| Commit | What it holds | Cores | `.ci/run` | pytest | spec group | Verdict |
|---|---|---|---|---|---|---|
| 1f7afbd | before the move | 4, 5 | 2455 s | 737 s, 394 passed, 8 listed misses | 1692 s, 10 of 18 | SIGNOFF OPEN |
| 7852c2b with the affinity fix | the move alone | 2, 3 | 2426 s | 711 s, 416 passed, 8 listed misses | 1689 s, 10 of 18 | SIGNOFF OPEN |
| 442aacc | the move and the next issue's work (full grid, candidate stages, interval equation) | 0, 1 | 2574 s | 875 s, 523 passed, 7 listed misses | 1686 s, 10 of 18 | SIGNOFF OPEN |

Every job passed, and the spec group printed the same failures with the same figures in all three, each on the pending list. The move alone ran 1.2 percent faster than the commit before it under the same load. The tests of the next issue add about 140 s of pytest, so 442aacc takes 4.8 percent longer than 1f7afbd under the same load, and 15 percent longer than the 2229 s recorded for 1f7afbd alone in runs/2026-12-25-lif-crossings. The 1f7afbd run here took 2455 s against those 2229 s, because all eight cores were busy. Every run stays within the 60 minutes allowed on two cores.
