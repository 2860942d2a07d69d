# lif: the I2 unit of reset-k3m, and the seventh attempt, `reset-k3h` and `reset-k3t` (2026-12-27)

The sixth attempt, `reset-k3m`, met the plan's list in the kit's mode but for one DC latch: signoff's ss_cold sample 26 after extraction rests with ng at 0.60 V and M5 carrying 52.5 nA, no more than its single I2 unit sources, so ndet never falls and the reset is never armed (run `runs/2026-12-26-lif-startup`). doc/stage_choice.rst named the next step: a wider I2 window on its latch side, by a weaker I2 unit or M5 wider than M4. This run takes that step. Every ngspice run here read the kit's start-up file (compatibility mode `hsa`, one thread, `method=gear`) as nonfire's runner writes it; where reltol 1e-4 was added it says so.

The steps are the subcommands of `runs/2026-12-27-lif-stage-i2.py` (`samples`, `spike`, `split`, `variants`, `cell`), run with `PYTHONPATH` on a worktree of the working tree that became commit da65744 or on that commit itself, one process per core under `taskset`, while the machine also ran CI and the candidate runs below. `samples`, `spike`, `split` and `variants` were scratch scripts while the runs were made and are gathered in that file with the same working; rerun from it, the split of `reset-k3m` at ff_hot gives the same figures to four digits and ff_hot sample 37 of `reset-k3h` after extraction the same ngspice error. Netlists named "scratch edit" below are copies of an extraction or a schematic with one device line changed or added by hand; a device added at the end of a netlist keeps every other device's mismatch draw, because the kit draws each instance's mismatch in netlist order.

Extractions were made by `signoff run signoff/lif.toml --only drc,lvs,pex` on a worktree whose `designs/lif.sizes.toml` was the candidate; drc, lvs and pex passed for each.

## The unit

`runs/2026-12-27-lif-stage-i2-unit.sp`, at ss_cold without mismatch, each device beside the diode MB at 50 nA with its drain at 0.9 V:

| I2 unit | current nA |
|---|---|
| one bias unit, 2/3 um | 49.7 |
| one unit at W = 1 um | 56.3 |
| two bias units in series | 26.9 |
| one unit at L = 6 um | 22.3 |

A narrower unit does not carry less: in the kit's continuous pfet model a 1/3 um device beside a 2/3 um diode carries 13 percent more. Two units in series carry 0.54 of one and keep the unit's geometry, so `[stage] i2_stack = 2` (commit da65744) makes each I2 unit of that many bias units in series, in the cell, the device and search decks and the layout (one device of that many fingers whose inner diffusions join nothing else).

## The latch of ss_cold sample 26, on `reset-k3m`'s extraction

The extraction of `reset-k3m` (85 devices, X63 its I2 unit), ss_cold, mismatch seed 26, the spike bench from the operating point (`samples`):

| I2 unit (scratch edit of X63) | cycles | swing V | interval us | energy pJ |
|---|---|---|---|---|
| one bias unit, as drawn | 0 | 0.000 | - | - |
| W = 1 um | 0 | 0.0005 | - | - |
| two units in series (one device added at the end) | 4 | 0.266 | 1.231 | 0.322 |
| two chains of three units (five devices added at the end) | 4 | 0.262 | 1.174 | 0.324 |

At the operating point of the W = 1 edit ng sits at 0.601 V as before, M5 carries 58.5 nA, and the narrower unit supplies it with ndet at 1.497 V, 0.12 V from vdd: the latch stays. With half or two thirds of a unit, M5's 52 nA pulls ndet down, out fires and the reset follows. The rest of the draw is the same in every row, so the latch is the I2 unit's.

## What a weaker unit costs

After extraction, without mismatch (`spike`, extractions of each variant):

| variant | corner | cycles | swing V | energy pJ | interval us | output | first spike us |
|---|---|---|---|---|---|---|---|
| reset-k3m | ff_hot | 4 | 0.274 | 0.614 | 1.250 | 1.007 | 0.66 |
| half unit, inverters of reset-k3m | ff_hot | 4 | 0.280 | 0.726 | 1.285 | 1.007 | 0.19 |
| two thirds, inverters of reset-k3m | ff_hot | 4 | 0.268 | 0.720 | 1.225 | 1.004 | 0.15 |
| reset-k3m | ss_cold | 4 | 0.260 | 0.309 | 1.156 | 1.008 | 0.39 |
| half unit, inverters of reset-k3m | ss_cold | 3 | 0.261 | 0.310 | 1.175 | 1.007 | 0.22 |
| two thirds, inverters of reset-k3m | ss_cold | 4 | 0.256 | 0.323 | 1.138 | 1.005 | 0.23 |
| reset-k3m | tt | 4 | 0.284 | 0.424 | 1.241 | 1.007 | 0.37 |
| half unit, inverters of reset-k3m | tt | 4 | 0.286 | 0.455 | 1.262 | 1.008 | 0.33 |
| two thirds, inverters of reset-k3m | tt | 3 | 0.277 | 0.467 | 1.211 | 1.008 | 0.24 |
| reset-k3m | fs_hot | 4 | 0.321 | 0.378 | 1.316 | 1.004 | 0.17 |
| half unit, inverters of reset-k3m | fs_hot | 3 | 0.322 | 0.401 | 1.331 | 1.008 | 0.40 |
| two thirds, inverters of reset-k3m | fs_hot | 4 | 0.314 | 0.411 | 1.281 | 1.007 | 0.48 |
| half unit, second inverter pfet 0.42 | ff_hot | 3 | 0.282 | 0.687 | 1.299 | 1.006 | 0.20 |
| half unit, second inverter pfet 0.42 | ss_cold | 4 | 0.261 | 0.303 | 1.177 | 1.008 | 0.20 |
| half unit, second inverter pfet 0.42 | tt | 4 | 0.287 | 0.451 | 1.268 | 1.008 | 0.33 |
| half unit, second inverter pfet 0.42 | fs_hot | 4 | 0.323 | 0.398 | 1.332 | 1.007 | 0.19 |
| reset-k3h (half unit, n2_wp 0.42, out 1.0/0.5) | ff_hot | 4 | 0.282 | 0.662 | 1.299 | 1.009 | 0.17 |
| reset-k3h (half unit, n2_wp 0.42, out 1.0/0.5) | ss_cold | 4 | 0.261 | 0.291 | 1.176 | 1.009 | 0.60 |
| reset-k3h (half unit, n2_wp 0.42, out 1.0/0.5) | tt | 4 | 0.287 | 0.432 | 1.266 | 1.010 | 0.32 |
| reset-k3h (half unit, n2_wp 0.42, out 1.0/0.5) | fs_hot | 3 | 0.323 | 0.381 | 1.332 | 1.010 | 0.43 |

The weaker unit closes the latch but costs about 0.11 pJ at ff_hot after extraction, past the 0.7 pJ of row 5; two thirds of a unit cost as much. On the schematic the half unit costs 0.05 pJ at ff_hot. The supply energy of one cycle at ff_hot on the schematic, device by device (`split`, second-last whole cycle):

| pfet from vdd | `reset-k3m` pJ | half unit pJ | `reset-k3h` pJ |
|---|---|---|---|
| MB, the bias diode | 0.099 | 0.100 | 0.102 |
| the I2 unit | 0.037 | 0.031 | 0.031 |
| MIS, four starve units | 0.066 | 0.092 | 0.088 |
| MP2, second inverter | 0.122 | 0.146 | 0.086 |
| MP3, output inverter | 0.107 | 0.118 | 0.096 |
| MCS, the charge switch | 0.053 | 0.060 | 0.061 |
| whole cycle | 0.465 | 0.523 | 0.442 |

With half the current, ndet rises more slowly at the end of each pulse, the starved first stage spends longer in its transition and its output n1 moves slowly through the second inverter's threshold, so the second and output inverters conduct from rail to rail for longer. Sizes changed one at a time on the schematic of the half unit (`variants`, then `spike`):

| variant of the half unit | ff_hot cycles | ff_hot swing V | ff_hot energy pJ | ss_cold cycles | ss_cold energy pJ | tt cycles | tt energy pJ |
|---|---|---|---|---|---|---|---|
| none (the half unit) | 5 | 0.256 | 0.516 | not run | not run | not run | not run |
| two starve units | 5 | 0.258 | 0.597 | 5 | 0.218 | 5 | 0.309 |
| three starve units | 5 | 0.253 | 0.528 | 5 | 0.220 | 0 | - |
| six starve units | 5 | 0.255 | 0.515 | 6 | 0.218 | 5 | 0.318 |
| eight starve units | 5 | 0.253 | 0.520 | 6 | 0.217 | 5 | 0.327 |
| second inverter pfet 0.42 | 5 | 0.257 | 0.471 | 5 | 0.216 | 5 | 0.309 |
| two charge units | 5 | 0.273 | 0.511 | 6 | 0.217 | 5 | 0.311 |
| output inverter 1.0/0.5 | 5 | 0.255 | 0.492 | 5 | 0.208 | 5 | 0.297 |
| first inverter nfet 0.84 | 5 | 0.253 | 0.562 | 5 | 0.227 | 5 | 0.333 |
| buffer L 0.25 | 5 | 0.254 | 0.654 | 6 | 0.195 | 5 | 0.316 |
| second inverter pfet 0.42 and output 1.0/0.5 (reset-k3h) | 5 | 0.258 | 0.443 | 5 | 0.203 | 5 | 0.296 |

Fewer starve units make n1 slower still and cost more; more of them gain nothing. A second inverter with its pfet at 0.42 um (half its width) takes most of the cost back, and an output inverter at 1.0/0.5 um the rest; both keep the output at 1.008 of vdd or more into the bench's 20 fF. With three starve units the run at tt started from an operating point with ng at -1.18 V and gave no cycle (the section on operating points below). M5 at twice M4 (a second M5 added at the end of `reset-k3m`'s schematic) instead trips the detector on the current before the fold: 13 cycles of 0.038 V at ff_hot.

`reset-k3h` (designs/candidates/lif-reset-k3h.sizes.toml) is `reset-k3m` with the half unit, the second inverter's pfet at 0.42 um and the output inverter at 1.0/0.5 um. Its layout passes drc, lvs (86 devices) and pex at 5797 um2 (5566 um2 for `reset-k3m`). After extraction it draws 0.662 pJ at ff_hot.

## `reset-k3h` over mismatch

The 80 draws of the kit's mode at the default tolerance (`samples`, 40 seeds each at ss_cold and ff_hot, the kit's rS):

| netlist | corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | longest interval us | lowest output | failed |
|---|---|---|---|---|---|---|---|---|---|
| extraction | ss_cold | 40 | 40 | 3 | 0.250 | 0.310 | 1.271 | 1.005 | 0 |
| extraction | ff_hot | 40 | 39 | 3 | 0.251 | 0.708 | 1.474 | 1.005 | 1 |
| schematic | ss_cold | 40 | 40 | 5 | 0.229 | 0.226 | 0.943 | 1.007 | 0 |
| schematic | ff_hot | 40 | 40 | 4 | 0.065 | 0.484 | 1.149 | 1.008 | 0 |

After extraction ff_hot sample 37 stopped on ngspice's "out of range for ^" error; at reltol 1e-4 it gives 3 cycles, 0.311 V and 0.687 pJ. The energy over the 39 other draws at ff_hot has a median of 0.660 pJ, and one draw (seed 22) reaches 0.708 pJ. On the schematic ff_hot sample 17 fires 11 cycles of 0.065 V: M5 carries 25.2 nA before the fold, against about 16 nA without mismatch, and the half unit lets the detector trip on it before the stage regenerates. That is the I2 window's other edge. The same draws with one bias unit were not run on the schematic in the kit's mode.

The first judgement of the half unit alone, before the inverters were changed (its own extraction and schematic): after extraction all 80 draws give at least 3 cycles with a swing of at least 0.246 V, but the energy at ff_hot reaches 0.770 pJ (median 0.728 pJ). On its schematic ss_cold sample 26 has a first pulse of 0.532 of vdd, and ff_hot sample 17 starts from an operating point above the rails (VTH read as 17.7 V).

## `reset-k3h` at the binding cells

`nonfire candidate lif --sizes designs/candidates/lif-reset-k3h.sizes.toml --netlist EXTRACTED --samples 1 --workers 2` on the working tree of da65744, 4523 s:

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.287 | 0.432 | 1.009 | 1.266 | 0.32 | 45.3 to 46.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 278 to 292 | 79 | 0.170 | - |
| tt | silicon | 4 | 0.287 | 0.428 | 1.009 | 1.266 | 0.38 | 45.3 to 46.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 278 to 290 | 79 | 0.169 | - |
| ss_cold | kit | 4 | 0.261 | 0.291 | 1.009 | 1.176 | 0.60 | 59.4 to 60.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 292 to 296 | 72 | 0.138 | - |
| ss_cold | silicon | 4 | 0.260 | 0.289 | 1.010 | 1.155 | 0.56 | 53.8 to 55.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 292 to 296 | 74 | 0.137 | - |
| ff_hot | kit | 4 | 0.282 | 0.662 | 1.009 | 1.299 | 0.17 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 272 to 316 | 76 | 0.176 | - |
| ff_hot | silicon | 3 | 0.285 | 0.661 | 1.010 | 1.323 | 0.19 | 42.5 to 43.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 272 to 316 | 72 | 0.174 | - |
| fs_hot | kit | 3 | 0.323 | 0.381 | 1.010 | 1.332 | 0.43 | 59.4 to 60.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 268 to 280 | 63 | 0.161 | - |
| fs_hot | silicon | 3 | 0.325 | 0.384 | 1.009 | 1.355 | 0.41 | 63.6 to 65.0 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 268 to 280 | 63 | 0.162 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 3 | 0.261 | 0.353 | 1.009 | 1.206 | 0.29 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 236 to 250 | 104 | 0.196 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 4 | 0.264 | 0.352 | 1.009 | 1.231 | 0.30 | 38.3 to 39.7 / 556.0 to 558.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 238 to 250 | 104 | 0.197 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 4 | 0.244 | 0.578 | 1.010 | 1.135 | 0.19 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 256 to 296 | 101 | 0.197 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 4 | 0.247 | 0.586 | 1.010 | 1.157 | 0.19 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 256 to 296 | 109 | 0.197 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 3 | 0.285 | 0.365 | 1.009 | 1.359 | 0.35 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 268 to 276 | 89 | 0.182 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 4 | 0.288 | 0.365 | 1.009 | 1.387 | 0.36 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 268 to 274 | 82 | 0.182 | - |
| fs_85C_1.62V_rlow_chigh | kit | 2 | 0.314 | 0.411 | 1.010 | 1.570 | 0.45 | 60.8 to 62.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 270 to 278 | 67 | 0.163 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.317 | 0.416 | 1.010 | 1.598 | 0.43 | 65.0 to 66.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 268 to 278 | 66 | 0.163 | - |

After extraction it meets the aims at 15 of the 16 rows: at most 0.662 pJ, onset 34.1 to 66.4 nA, holding current above 556 nA, nothing at 0 nA or at half the onset, nodes within 0.197 V of the rails, first spike within 0.60 us. At fs, 85 C, 1.62 V, low sheet with the kit's rS its interval is 1.570 us and only 2 cycles fall in the last 5 us (`reset-k3m` had 1.548 us and 3 cycles there). The reset now comes 236 to 316 ns after VREST, against 37 to 190 ns for `reset-k3m` after extraction: why it comes later was not looked into.

On the schematic, `nonfire candidate lif --sizes designs/candidates/lif-reset-k3h.sizes.toml --samples 1 --workers 2` on a worktree of da65744, 4983 s:

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 5 | 0.256 | 0.296 | 1.009 | 0.949 | 0.20 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 144 to 146 | 153 | 0.286 | - |
| tt | silicon | 5 | 0.256 | 0.296 | 1.009 | 0.950 | 0.20 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 144 to 148 | 161 | 0.283 | - |
| ss_cold | kit | 5 | 0.237 | 0.203 | 1.010 | 0.854 | 0.38 | 50.9 to 52.3 / 524.0 to 526.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 138 to 145 | 136 | 0.238 | - |
| ss_cold | silicon | 6 | 0.236 | 0.202 | 1.009 | 0.840 | 0.36 | 45.3 to 46.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 139 to 145 | 143 | 0.241 | - |
| ff_hot | kit | 5 | 0.258 | 0.443 | 1.008 | 1.025 | 0.19 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 150 to 156 | 151 | 0.251 | - |
| ff_hot | silicon | 4 | 0.261 | 0.448 | 1.009 | 1.041 | 0.19 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 150 to 156 | 142 | 0.254 | - |
| fs_hot | kit | 5 | 0.291 | 0.261 | 1.009 | 0.984 | 0.24 | 48.1 to 49.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 140 to 142 | 125 | 0.270 | - |
| fs_hot | silicon | 5 | 0.294 | 0.261 | 1.009 | 1.000 | 0.25 | 53.8 to 55.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 140 to 144 | 120 | 0.277 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 6 | 0.215 | 0.238 | 1.009 | 0.869 | 0.18 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 108 to 124 | 202 | 0.318 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 5 | 0.220 | 0.239 | 1.009 | 0.890 | 0.18 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 110 to 124 | 197 | 0.318 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 6 | 0.212 | 0.381 | 1.008 | 0.860 | 0.17 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 140 to 150 | 196 | 0.294 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 5 | 0.214 | 0.389 | 1.009 | 0.876 | 0.18 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 142 to 148 | 166 | 0.289 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 5 | 0.247 | 0.251 | 1.009 | 1.010 | 0.31 | 35.5 to 36.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 138 to 140 | 176 | 0.300 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 5 | 0.250 | 0.253 | 1.009 | 1.031 | 0.21 | 39.7 to 41.1 / 550.0 to 552.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 138 to 138 | 169 | 0.296 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.283 | 0.285 | 1.009 | 1.198 | 0.26 | 59.4 to 60.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 142 to 142 | 126 | 0.272 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.286 | 0.285 | 1.010 | 1.222 | 0.27 | 63.6 to 65.0 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 140 to 142 | 119 | 0.271 | - |

On the schematic every row fires 4 to 6 cycles with a swing of at least 0.212 V, at most 0.448 pJ, first spike within 0.38 us, onset 31.2 to 65.0 nA, holding current 524 nA or more and nothing at 0 nA or half the onset. The row at ss, 85 C, 1.62 V, high sheet with the kit's rS, which started 41.8 V beyond a rail for `reset-k3m`, starts inside the rails and fires 5 cycles. At sf, 85 C, 1.62 V, high sheet the nodes pass the rails by 0.318 V with both rS, past the 0.3 V limit (0.293 V for `reset-k3m` at the default tolerance), and at ss, 85 C, 1.62 V they reach 0.300 V as printed.

## `reset-k3t`: two thirds of a unit

`reset-k3t` (designs/candidates/lif-reset-k3t.sizes.toml) is `reset-k3h` with two I2 units of three bias units in series (`i2_units = 2`, `i2_stack = 3`). Its layout passes drc, lvs (90 devices) and pex at 6721 um2, larger because the six fingers of the unit widen the pfet row. The runs below used a scratch copy of the file with the same sizes:

| netlist | corner | samples | at least 3 cycles | smallest swing V | largest energy pJ | longest interval us |
|---|---|---|---|---|---|---|
| schematic | ss_cold | 40 | 40 | 0.208 | 0.217 | 0.870 |
| schematic | ff_hot | 40 | 40 | 0.204 | 0.446 | 1.041 |
| extraction | ss_cold | 40 | 40 | 0.238 | 0.338 | 1.279 |
| extraction | ff_hot | 40 | 40 | 0.241 | 0.745 | 1.455 |

After its extraction, without mismatch (`spike`):

| corner | cycles | swing V | energy pJ | interval us | output | first spike us |
|---|---|---|---|---|---|---|
| ff_hot | 4 | 0.270 | 0.654 | 1.237 | 1.006 | 0.14 |
| ss_cold | 4 | 0.256 | 0.307 | 1.140 | 1.009 | 0.71 |
| tt | 4 | 0.279 | 0.447 | 1.221 | 1.009 | 0.15 |
| fs_hot | 4 | 0.314 | 0.395 | 1.285 | 1.010 | 0.41 |

At fs, 85 C, 1.62 V, low sheet, high cap after extraction (`cell`):

| candidate | rS | cycles | swing V | energy pJ | interval us |
|---|---|---|---|---|---|
| reset-k3h | kit | 2 | 0.314 | 0.411 | 1.570 |
| reset-k3h | silicon | 3 | 0.317 | 0.416 | 1.598 |
| reset-k3t | kit | 3 | 0.305 | 0.420 | 1.511 |
| reset-k3t | silicon | 3 | 0.308 | 0.426 | 1.540 |

The `reset-k3h` rows repeat its candidate run's figures at that cell, as a check of the `cell` step.

Its binding cells after extraction, `nonfire candidate lif --sizes designs/candidates/lif-reset-k3t.sizes.toml --netlist EXTRACTED --samples 1 --workers 6` on the working tree of da65744 with the file added, 1880 s:

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.279 | 0.447 | 1.009 | 1.221 | 0.15 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 230 to 256 | 86 | 0.140 | - |
| tt | silicon | 4 | 0.278 | 0.446 | 1.009 | 1.218 | 0.14 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 200 to 256 | 85 | 0.140 | - |
| ss_cold | kit | 4 | 0.256 | 0.307 | 1.009 | 1.140 | 0.71 | 55.2 to 56.6 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 256 to 272 | 77 | 0.105 | - |
| ss_cold | silicon | 4 | 0.255 | 0.304 | 1.009 | 1.118 | 0.67 | 49.5 to 50.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 256 to 272 | 77 | 0.106 | - |
| ff_hot | kit | 4 | 0.270 | 0.654 | 1.006 | 1.237 | 0.14 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 258 | 98 | 0.153 | - |
| ff_hot | silicon | 3 | 0.273 | 0.668 | 1.009 | 1.260 | 0.15 | 42.5 to 43.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 114 to 256 | 92 | 0.154 | - |
| fs_hot | kit | 4 | 0.314 | 0.395 | 1.010 | 1.285 | 0.41 | 55.2 to 56.6 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 230 to 266 | 68 | 0.136 | - |
| fs_hot | silicon | 4 | 0.317 | 0.396 | 1.007 | 1.308 | 0.18 | 60.8 to 62.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 72 to 254 | 67 | 0.135 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.253 | 0.364 | 1.009 | 1.167 | 0.21 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 196 to 222 | 106 | 0.166 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 4 | 0.256 | 0.366 | 1.009 | 1.191 | 0.20 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 196 to 214 | 111 | 0.167 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 4 | 0.241 | 0.596 | 1.010 | 1.119 | 0.14 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 150 to 236 | 118 | 0.176 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 4 | 0.244 | 0.601 | 1.008 | 1.144 | 0.14 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 132 to 236 | 119 | 0.176 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 4 | 0.275 | 0.377 | 1.008 | 1.306 | 0.20 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 228 to 246 | 95 | 0.151 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 3 | 0.278 | 0.380 | 1.009 | 1.335 | 0.29 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 228 to 262 | 84 | 0.151 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.305 | 0.420 | 1.009 | 1.511 | 0.40 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 230 to 266 | 66 | 0.140 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.308 | 0.426 | 1.007 | 1.541 | 0.18 | 63.6 to 65.0 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 254 | 68 | 0.139 | - |

Every row meets the aims: 3 to 4 cycles, a swing of at least 0.241 V, at most 0.668 pJ, output at least 1.006 of vdd, first spike within 0.71 us, onset 34.1 to 65.0 nA, holding current above 560 nA, nothing at 0 nA or at half the onset, nodes within 0.176 V of the rails. The reset comes 62 to 272 ns after VREST.

All 80 draws on the schematic meet rows 1, 2, 5 and 6, with ff_hot sample 17 at 5 cycles of 0.238 V (these draws are not those of `reset-k3h`: the four added devices move every later device's draw). All 80 after extraction give at least 3 cycles with a swing of at least 0.238 V, and two of them at ff_hot pass 0.7 pJ (at most 0.745 pJ).

## Operating points beyond the rails

Several runs of the kit's mode start from an operating point that no state of the circuit can reach, which dynamic gmin stepping reports as converged:

| run | operating point | cycles |
|---|---|---|
| `reset-k3m`, schematic, ss_cold sample 7 | vmem 41.06 V, ng 41.93 V, M4 1.41 mA | 0 |
| `reset-k3m`, schematic, ss_cold sample 8 | vmem 29.54 V, ng 30.40 V, M4 1.34 mA | 0 |
| `reset-k3m`, schematic, ss, 85 C, 1.62 V, high sheet and cap, kit's rS, reltol 1e-4 | vmem 42.28 V, ng 43.45 V | 0 |
| the half unit with three starve units, schematic, tt | ng -1.18 V | 0 |
| the half unit, schematic, ff_hot sample 17 | VTH read as 17.7 V | 0 |

The same decks with `.option gminsteps=0` added, so that ngspice goes from the plain Newton iteration straight to source stepping, start inside the rails and fire: 6, 5 and 5 cycles for the first, third and fourth rows, and 6 cycles of 0.150 V for the fifth, whose draw trips the detector early (the second row was not run). A nodeset of vmem at 1.0 V and ng at 0.3 V mends the fourth row but leaves the third at vmem 51.6 V. `srcsteps=0` changes nothing. The samples of `reset-k3m` that signoff's own run stopped on (ff_hot 1 and 29, run `runs/2026-12-26-lif-startup`) were of this kind. The option was tried on these decks only; its effect on the signed-off figures and on every other row is not known yet.

## Reading

- Half a unit or two thirds of a unit closes the DC latch of `reset-k3m`: the draw that held ss_cold sample 26 silent fires 4 cycles with either. No draw of `reset-k3h` or `reset-k3t` rests silent in a state inside the rails.
- The slower ndet edge that a weaker unit brings costs about 0.11 pJ at ff_hot after extraction, in the second and output inverters and the starve units. Those two inverters at half their widths take it back.
- The window between M5's current before the fold at ff_hot (16 nA without mismatch, 25 nA in one draw) and its current in the latch at ss_cold (47 to 52 nA) is narrow against the detector's spread under mismatch. Half a unit trips early in one of 40 schematic draws at ff_hot; two thirds of a unit did not in its 80 schematic draws.
- `reset-k3h` misses row 2 after extraction at fs, 85 C, 1.62 V, low sheet by one cycle, and the rail limit on the schematic at sf, 85 C, 1.62 V, high sheet by 18 mV.
- `reset-k3t` meets every aim at the binding cells after extraction and fires at least 3 cycles in all 160 draws; two extracted draws at ff_hot pass 0.7 pJ. Its schematic binding cells and its full grid were not run, and its interval at fs, 85 C, 1.62 V, low sheet (1.511 us) keeps the thin margin of the earlier attempts.
- Operating points beyond the rails come from the operating-point solver of the kit's mode, not from the circuit. A sign-off deck of the chosen stage needs an operating-point method that does not produce them, such as `gminsteps=0`, checked over every row.
