# lif: `reset-k3t` over the full grid on the schematic, and the operating point of the reset stages (2026-12-27)

Run `runs/2026-12-27-lif-stage-i2` left `reset-k3t` (designs/candidates/lif-reset-k3t.sizes.toml) as the candidate to take on: its binding cells after extraction met every aim and all 160 of its mismatch draws fired, but its full grid on the schematic had not run. This run takes that step. It found first that the operating-point solver of the kit's mode stops the grid at some cells, with either of two settings of the solver, and that a nodeset in the spike deck of the reset stages mends it at every such cell tried. Every ngspice run here read the kit's start-up file (compatibility mode `hsa`, one thread, `method=gear`) as nonfire's runner writes it, with the options named where there were more.

## Commands

Each ran from a worktree of the commit named, with `PYTHONPATH` on it (`python3 -c "import sys; from nonfire.cli import main; sys.exit(main())" ...`), one ngspice process per core under `taskset`:

```
# commit ad89c92 (no nodeset), stopped after 582 of 1620 runs
nonfire crossings lif --full --sizes designs/candidates/lif-reset-k3t.sizes.toml --workers 6
# commit ad89c92, stopped after 544 of 1620 runs
nonfire crossings lif --full --sizes designs/candidates/lif-reset-k3t.sizes.toml --workers 6 --options gminsteps=0
# commit fafb2b1 (the nodeset), the whole grid
nonfire crossings lif --full --processes fs,sf,ss,ff,tt --sizes designs/candidates/lif-reset-k3t.sizes.toml --workers 8
# the spike runs that a stopped grid had finished, read from its folder
python3 runs/2026-12-27-lif-stage.py read FOLDER 3
```

`nonfire candidate` on the schematic of `reset-k3t` was started twice, with the default settings on commit ad89c92 and with `--samples 40 --options gminsteps=0`, and stopped each time after 8 and 6 of its jobs when the grid's settings changed; neither wrote its table, and no figure here comes from them.

## Operating points beyond the rails

The first grid, with the kit's settings as sign-off has them, had finished 290 spike runs of the tt and ss cells when it was read. 284 meet rows 1, 2 and 6 and the plan's first spike and rail limit (swing at least 0.218 V, first spike within 0.51 us, nodes within 0.261 V of the rails). Six, all with the silicon's rS at 1.98 V, start from a point the solver reports as converged with vmem and ng tens of volts above vdd and give no cycle: ss, -40 C, nominal sheet, every cap (vmem 26.9 V), and ss, 27 C, low sheet, every cap (vmem 70.5 V). Run `runs/2026-12-27-lif-stage-i2` had found points of this kind in the dynamic gmin stepping of the kit's mode, and four decks run with `gminsteps=0` had fired.

The second grid ran with `--options gminsteps=0`, so that the solver goes from the plain Newton iteration to source stepping. It had finished 270 spike runs of the tt and ss cells when it was read. The six cells above now start inside the rails, but three other runs miss:

- ss, -40 C, 1.62 V, high sheet, high cap with the kit's rS, and ss, -40 C, 1.98 V, high sheet, nominal cap with the silicon's: source stepping stops on a singular matrix at a node of rS, ngspice falls back to its transient operating point, and the run starts with ng at -0.93 V and never fires;
- ss, -40 C, 1.98 V, nominal sheet, high cap with the silicon's rS: the run starts inside the rails at vmem 1.18 V, fires once, and then takes one step to about 20 V beyond vdd.

So neither setting of the solver serves every cell. The five decks of those misses were run again with one change each, by editing the deck or its start-up file in a copy (scratch runs; `rail` is the furthest that vmem, ng or the reset's node goes beyond a rail):

| cell, rS | kit's settings | `gminsteps=0` | `reltol=1e-4` | `.nodeset v(vmem)=1.1 v(xdut.ng)=0.5` | the nodeset on vmem only | `gminsteps=0` and the nodeset |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V, nominal sheet, high cap, silicon | 0 cycles, vmem 26.9 V at the start | 1 cycle, then 19.6 V beyond a rail | 5 cycles, rail 0.237 V | 5 cycles, rail 0.220 V | 5 cycles, rail 0.220 V | 5 cycles, rail 0.219 V |
| ss, -40 C, 1.98 V, nominal sheet, nominal cap, silicon | 0 cycles, vmem 26.9 V | 6 cycles, rail 0.220 V | 6 cycles, rail 0.237 V | 6 cycles, rail 0.220 V | 6 cycles, rail 0.223 V | 6 cycles, rail 0.221 V |
| ss, 27 C, 1.98 V, low sheet, nominal cap, silicon | 0 cycles, vmem 70.5 V | 5 cycles, rail 0.243 V | 5 cycles, rail 0.262 V | 5 cycles, rail 0.251 V | 5 cycles, rail 0.248 V | 5 cycles, rail 0.236 V |
| ss, -40 C, 1.62 V, high sheet, high cap, kit | 5 cycles, rail 0.181 V | 0 cycles, ng -0.93 V at the start | 5 cycles, rail 0.200 V | 5 cycles, rail 0.184 V | 5 cycles, rail 0.184 V | 5 cycles, rail 0.182 V |
| ss, -40 C, 1.98 V, high sheet, nominal cap, silicon | 6 cycles, rail 0.227 V | 0 cycles, ng -0.92 V | 6 cycles, rail 0.237 V | 6 cycles, rail 0.220 V | 6 cycles, rail 0.224 V | 6 cycles, rail 0.223 V |

Where a run starts inside the rails, it starts from the same point whatever the settings (vmem 1.18 V and ng 0.593 V at ss, -40 C; vmem 1.06 V and ng 0.532 V at ss, 27 C), except `gminsteps=0` with the nodeset at the fourth row, whose transient fallback starts at vmem 1.13 V and ng 0.24 V and still fires 5 cycles. A tighter tolerance alone served these five decks, but run `runs/2026-12-26-lif-stage` found a point 41.8 V beyond a rail that `reltol=1e-4` kept, so it was not taken. Eight decks of the first grid that had fired, at tt and ss from -40 to 85 C on each sheet, were run again with the nodeset: each started from the same vmem to five digits (0.944 to 1.177 V) and gave the same cycles (4 to 6), its swing within 0.5 mV and its energy within 1 percent. Only the first spike moved, by up to 0.38 us and within 0.51 us in both, since it is the time to leave an unstable point.

The spike deck of a `reset` or `reset_vs` stage now holds `.nodeset v(vmem)=1.1 v(xdut.ng)=0.5` after the neuron (commit fafb2b1, `templates/benches/spike.sp.j2`). ngspice holds the nodes there for its first iterations and then releases them, so the point it reports is still a solution of the circuit, found from near the stage's own point under 100 nA instead of from zero. The signed-off stage's deck is unchanged (`benches/spike.sp` is the same file). `tests/test_stage_sim.py` runs `reset-k3t` at ss, 27 C, 1.98 V, low sheet with the silicon's rS: with the nodeset it fires at least 3 cycles with a swing of at least 0.18 V inside the rails, and the same deck without it starts more than 10 V beyond a rail.

The runs at 0 nA of both stopped grids (293 and 274 runs) all kept vmem inside the rails. A run at 0 nA that started beyond them would show no spike and pass the zero-input check, so from commit fafb2b1 a run at 0 nA whose vmem goes more than 0.3 V beyond a rail fails as undecided (`fullgrid.quiet_report`; `tests/test_fullgrid.py` holds 0.29 V and 0.31 V on each side).

## The full grid of `reset-k3t` with the nodeset

All 1620 runs of the grid and the bisections of the DC window at its bounding cells ran on 8 cores in 8069 s (commit fafb2b1). The command's summary, window and misses tables follow as it wrote them; its every-cell table (810 rows) stays in the run folder and is not committed. The worst figures over the runs that meet were gathered from the same folders with `runs/2026-12-27-lif-stage.py read` and the zero-input reading of `fullgrid.quiet_report`.

### Summary

| rS | cells | meet all | worst cycles | worst swing_v | worst energy_pj | worst out_peak_ratio | worst interval_us | worst first_spike_us | spikes at 0 nA |
|---|---|---|---|---|---|---|---|---|---|
| kit | 405 | 404 | 0 (sf_-40C_1.98V_rlow_clow) | 0.0134 (sf_-40C_1.98V_rlow_clow) | 0.439 (fs_85C_1.98V_rlow_chigh) | 1.01 (ff_85C_1.8V_rlow_chigh) | 1.14 (fs_27C_1.98V_rlow_chigh) | 0.502 (ss_-40C_1.62V_rhigh_chigh) | 0 cells fire or failed |
| silicon | 405 | 402 | 0 (ff_85C_1.8V_rhigh_clow) | 0 (ff_85C_1.8V_rhigh_clow) | 0.443 (fs_85C_1.98V_rlow_chigh) | 0 (ff_85C_1.8V_rhigh_clow) | 1.16 (fs_85C_1.8V_rlow_chigh) | 0.411 (ss_-40C_1.62V_rlow_chigh) | 0 cells fire or failed |

| rS | check | cells that miss it |
|---|---|---|
| kit | beyond a rail | 1 |
| kit | energy | 1 |
| kit | reset | 1 |
| kit | swing | 1 |
| silicon | beyond a rail | 3 |
| silicon | energy | 3 |
| silicon | first spike | 3 |
| silicon | output | 3 |
| silicon | reset | 3 |
| silicon | reset timing | 3 |
| silicon | swing | 3 |

### DC window at the bounding cells

| cell | rS | why | onset nA | hold nA |
|---|---|---|---|---|
| ff_85C_1.8V_rhigh_chigh | silicon | last first spike | 36.9 to 38.3 | 558.0 to 560.0 |
| ff_85C_1.8V_rhigh_clow | silicon | last first spike | 34.1 to 35.5 | above 560.0 |
| ff_85C_1.8V_rhigh_cnom | silicon | last first spike | 35.5 to 36.9 | above 560.0 |
| fs_27C_1.62V_rlow_chigh | kit | longest interval | 53.8 to 55.2 | 558.0 to 560.0 |
| fs_27C_1.8V_rlow_chigh | kit | longest interval | 53.8 to 55.2 | above 560.0 |
| fs_27C_1.98V_rlow_chigh | kit | longest interval | 53.8 to 55.2 | above 560.0 |
| fs_85C_1.62V_rlow_chigh | silicon | longest interval | 58.0 to 59.4 | above 560.0 |
| fs_85C_1.8V_rlow_chigh | silicon | longest interval | 58.0 to 59.4 | above 560.0 |
| fs_85C_1.98V_rlow_chigh | silicon | longest interval | 58.0 to 59.4 | above 560.0 |
| ss_-40C_1.62V_rhigh_chigh | kit | last first spike | 39.7 to 41.1 | above 560.0 |
| ss_-40C_1.62V_rhigh_clow | kit | last first spike | 36.9 to 38.3 | above 560.0 |
| ss_-40C_1.62V_rhigh_cnom | kit | last first spike | 38.3 to 39.7 | above 560.0 |

### Cells that miss a check

| cell | process | temp C | vdd V | res | cap | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | reset_delay_max_ns | rail_excess_v | spikes at 0 nA | rS Mohm | rows 1, 2, 5, 6, first spike, zero input, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_-40C_1.98V_rlow_clow | sf | -40 | 1.98 | low | low | kit | 0 | 0.013 | - | 1.009 | - | 0.19 | 98 | 34.075 | 0 | 19.83 | misses swing, reset, energy, beyond a rail |
| ff_85C_1.8V_rhigh_clow | ff | 85 | 1.8 | high | low | silicon x0.853 | 0 | 0.000 | - | 0.000 | - | - | - | 18.258 | 0 | 22.86 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| ff_85C_1.8V_rhigh_cnom | ff | 85 | 1.8 | high | nom | silicon x0.853 | 0 | 0.000 | - | 0.000 | - | - | - | 18.258 | 0 | 22.86 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| ff_85C_1.8V_rhigh_chigh | ff | 85 | 1.8 | high | high | silicon x0.853 | 0 | 0.000 | - | 0.000 | - | - | - | 18.258 | 0 | 22.86 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |

The window at the bounding cells lies at 34.1 to 59.4 nA for the onset, inside the plan's 30 to about 60 nA, and the holding current at 558 nA or more. The bounding cells of the silicon's rS by first spike are the three silent ones at ff, 85 C, whose onset and hold were bisected from the operating point that the bisection decks found.

806 of the 810 spike runs meet rows 1, 2 and 6 and the plan's aims on the schematic: at least 4 cycles (ff, 85 C, 1.62 V, low sheet, high cap, kit's rS), a swing of at least 0.189 V (sf, -40 C, 1.98 V, high sheet, high cap, silicon's rS), an output of at least 1.006 of vdd, at most 0.443 pJ, an interval of at most 1.158 us (fs, 85 C, 1.8 V, low sheet, high cap, silicon's rS), the first spike within 0.50 us of the operating point with no kick, and every node within 0.292 V of the rails (sf, 85 C, 1.8 V, high sheet, low cap, silicon's rS). None of the 810 runs at 0 nA fires, and none leaves the rails. The first spike, which `reset-k3m` missed at six rows of fs, -40 C on the low sheet, comes within 0.41 us at every fs cell.

Four runs miss, none of them at a point the circuit can reach:

| cell | rS | what the run did |
|---|---|---|
| ff, 85 C, 1.8 V, high sheet, low cap | silicon | starts with vmem at 18.9 V: dynamic gmin stepping reports the point as converged despite the nodeset; no cycle |
| ff, 85 C, 1.8 V, high sheet, nominal cap | silicon | the same point |
| ff, 85 C, 1.8 V, high sheet, high cap | silicon | the same point |
| sf, -40 C, 1.98 V, low sheet, low cap | kit | starts inside the rails at vmem 1.214 V and fires, then at 8.91 us takes one step from vmem 1.07 V to 8.98 V with ng from 0.2 mV to 10.2 V, and climbs to 35 V |

Scratch reruns of those two decks (the deck or its start-up file edited in a copy):

| deck | change | result |
|---|---|---|
| ff, 85 C, 1.8 V, high sheet, nominal cap, silicon | `reltol=1e-4` | the same point, 18.3 V beyond a rail |
| | `gminsteps=0` | source stepping, 6 cycles, rail 0.232 V |
| | `gminsteps=0 reltol=1e-4` | 6 cycles, rail 0.255 V |
| | `gminsteps=0 trtol=1` | 6 cycles, rail 0.256 V |
| sf, -40 C, 1.98 V, low sheet, low cap, kit | `reltol=1e-4` | 7 cycles, rail 0.268 V |
| | `trtol=1` | 7 cycles, rail 0.269 V |
| | the time step held to 0.5 ns | 7 cycles, rail 0.257 V |
| | `gminsteps=0` | the same step beyond the rails |
| | `gminsteps=0 trtol=1` | 7 cycles, rail 0.269 V |

So the misses are of two kinds. An operating point beyond the rails, which the nodeset mends at the ss cells and not at ff, 85 C on the high sheet, and which `gminsteps=0` with the nodeset mends at every deck tried (the six of this section and the five of the one above). And a single time step into a state tens of volts beyond vdd during a run, which a tighter truncation-error control (`trtol=1` in place of 7) or tolerance mends and which no operating-point setting touches.

## What is left before the choice

No setting has yet run the whole grid without a miss, so `reset-k3t` is not chosen by this run. The decks tried point to the nodeset with `gminsteps=0` and `trtol=1` together, which fired every deck of both kinds; it has run on two decks only. The next steps are the full grid with it (`nonfire crossings lif --full --sizes designs/candidates/lif-reset-k3t.sizes.toml --options "gminsteps=0 trtol=1"`, about 2 hours on 8 cores), then `nonfire candidate` on the schematic with the same options (the binding cells, half the onset, the forced spike and 40 mismatch samples at ff_hot and at ss_cold, none of which ran here with the nodeset), and the same setting in sign-off's options for the chosen stage.

After extraction `reset-k3t`'s binding cells and 80 mismatch draws ran in run `runs/2026-12-27-lif-stage-i2` with the kit's settings and no nodeset; every binding row there started inside the rails (at most 0.176 V beyond them). They were not run again here.

The 2-core CI time was not measured for this work: every core ran the grid until the end of the session. The changes add two simulation tests of about 85 s on two threads to a suite whose 2-core time was 2872 s at commit 39632eb (run `runs/2026-12-26-lif-startup`) and 3120 s at commit d942964, as the closing note of that work gave it; with them it is expected near 3200 s, inside the hour, but that is an estimate.

## The binding cells and mismatch under sign-off's options

Run `runs/2026-12-27-lif-options` then settled sign-off's options at `method=gear trtol=1 gminfactor=2` (commit 49756ee) instead of the `gminsteps=0 trtol=1` named above, which lost a mismatch sample of the whole sign-off to an overflow in source stepping. The second step named above then ran under them, from a clone of commit 49756ee on 6 cores in 1855 s:

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3t.sizes.toml --samples 40 --workers 6
```

The command's tables follow as it printed them.

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 6 | 0.244 | 0.288 | 1.006 | 0.890 | 0.06 | 39.7 to 41.1 / 496.0 to 498.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 44 to 96 | 152 | 0.260 | - |
| tt | silicon | 6 | 0.244 | 0.289 | 1.006 | 0.890 | 0.06 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 45 to 96 | 169 | 0.260 | - |
| ss_cold | kit | 6 | 0.230 | 0.211 | 1.018 | 0.813 | 0.12 | 49.5 to 50.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 84 to 92 | 157 | 0.200 | - |
| ss_cold | silicon | 7 | 0.228 | 0.209 | 1.013 | 0.794 | 0.12 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 85 to 92 | 164 | 0.200 | - |
| ff_hot | kit | 5 | 0.238 | 0.423 | 1.004 | 0.939 | 0.06 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | -238 to 101 | 154 | 0.223 | - |
| ff_hot | silicon | 5 | 0.243 | 0.426 | 1.005 | 0.962 | 0.07 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | -253 to 101 | 154 | 0.221 | - |
| fs_hot | kit | 5 | 0.279 | 0.256 | 1.006 | 0.932 | 0.30 | 48.1 to 49.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 83 to 96 | 113 | 0.256 | - |
| fs_hot | silicon | 5 | 0.282 | 0.258 | 1.006 | 0.951 | 0.33 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 83 to 97 | 132 | 0.256 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 6 | 0.206 | 0.235 | 1.006 | 0.825 | 0.08 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 66 to 83 | 182 | 0.295 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 5 | 0.211 | 0.238 | 1.008 | 0.850 | 0.09 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 64 to 84 | 198 | 0.297 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 7 | 0.198 | 0.369 | 1.005 | 0.802 | 0.06 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 44 to 96 | 230 | 0.271 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 6 | 0.203 | 0.371 | 1.005 | 0.824 | 0.06 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 45 to 94 | 185 | 0.273 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 5 | 0.231 | 0.247 | 1.013 | 0.941 | 0.23 | 35.5 to 36.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 82 to 97 | 181 | 0.277 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 5 | 0.236 | 0.250 | 1.006 | 0.967 | 0.25 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 82 to 96 | 152 | 0.277 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.269 | 0.279 | 1.006 | 1.129 | 0.33 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 85 to 97 | 124 | 0.262 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.273 | 0.281 | 1.008 | 1.156 | 0.36 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 85 to 97 | 122 | 0.263 | - |

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 4 | 0.203 | 0.447 | 0 | 0 |
| ss_cold | 40 | 40 | 5 | 0.208 | 0.222 | 0 | 0 |

At every binding cell, with both rS, `reset-k3t` meets the issue's list on the schematic: at least 4 cycles, a swing of at least 0.198 V, an onset of 31.2 to 59.4 nA, a holding current of at least 496 nA, the first spike within 0.36 us with no kick, and no spike at 0 nA or at half the onset, from the operating point or after one forced spike. All 80 mismatch samples give at least 4 cycles. The reset's node comes closest to the rail limit: at sf, 85 C, 1.62 V, high sheet it dips to 0.297 V below vss with the silicon's rS (0.295 V with the kit's), 3 mV inside the 0.3 V limit, at 1.31 us of the run, while vmem and ng stay at least 0.107 V inside. The reset's gate peaks from 253 ns before to 101 ns after vmem reaches VREST at ff_hot, and 44 to 97 ns after it at the other cells.

The full grid under the chosen options has not run. It took 2.2 hours on 8 cores under the earlier options and did not fit in what was left of this work beside its CI runs. Until it runs, `reset-k3t` is not chosen.

The crowbar hand figure of the first buffer stage had not been compared with a simulation for a stacked I2 unit. Under sign-off's options, from a clone of commit 0c36e20 on 6 cores in 119 s:

```
python3 -m nonfire.lif.crowbar --corner ff_hot,tt --sizes designs/candidates/lif-reset-k3t.sizes.toml
```

| corner | spikes | stage energy per spike fJ | crowbar part fJ | of which at the ndet rise fJ | hand crowbar fJ | hand / crowbar part |
|---|---|---|---|---|---|---|
| ff_hot | 5 | 70.94 | 55.99 | 44.69 | 42.26 | 0.7548 |
| tt | 6 | 33.69 | 22.84 | 20.74 | 17.99 | 0.7879 |

The hand figure, with I2 divided by the stack, lies within the factor of 2 that design review R8 asks of it at both corners, 25 and 21 percent under the simulated crowbar part.

## Afterwards

The next run, `runs/2026-12-27-lif-stage-k3s`, finds the cause of the reset gate's dip, takes `reset-k3s` (`reset-k3t` with the charge switch at 0.42/1.0 um), adds the start check to the reset stages' decks, and gives `reset-k3s`'s full grid, binding cells, mismatch and extraction; `doc/stage_choice.rst` chooses it.
