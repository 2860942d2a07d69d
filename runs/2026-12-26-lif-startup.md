# The kit's start-up settings in every run, and `reset-k3m` judged again under them

Until commit 250d6da nonfire's ngspice runner wrote no start-up file, so every run outside sign-off logged "No compatibility mode selected!". signoff runs ngspice with a start-up file that sets the kit's compatibility mode (`ngbehavior=hsa`, the first command line of the kit's `sky130A/libs.tech/ngspice/spinit`). From 250d6da on, the runner writes a `.spiceinit` into each run folder with the kit's own lines, one thread and the options of `[spice]` in `signoff/lif.toml` (`method=gear`), and fails a run whose log does not name the kit's mode. ngspice reads a start-up file in the folder it runs in before the one that `SPICE_USERINIT_DIR` names (checked on a two-line deck: with both present only the folder's file was read), so the command benches that signoff starts run with the same file.

No template holds an option of its own any more. The script `runs/2026-12-26-lif-stage-reltol.py` of the earlier report edits the deck's `.option method=gear` line, so from 250d6da on it stops with its own error. `--options reltol=1e-4` of `nonfire candidate` and `nonfire crossings --full` takes its place, and the report of either command names the options its runs had.

## Which earlier figures were made without the kit's start-up settings

Made without them (ngspice's own default mode):

- every figure of a `nonfire` command, of pytest and of a script under `runs/` before 250d6da, on the schematic or on an extraction: runs `runs/2026-12-25-lif-bench`, `runs/2026-12-25-lif-ndr`, the `nonfire crossings` table and the attempts script of `runs/2026-12-25-lif-crossings`, the search and grid of `runs/2026-12-25-lif-size`, `runs/2026-12-26-lif-full-grid`, every table of `runs/2026-12-26-lif-stage` (candidates, mismatch, full grids, the search, the scratch sweeps and the reltol script), and the schematic half of `runs/2026-12-25-lif-first`.

Made with them:

- every figure of `signoff run` and `signoff sim`, including those of the command benches that signoff starts (`ripple`, `spike_silicon_rs`, `spike_crossings`): the sign-off tables of `runs/2026-12-25-lif-first` (after extraction), `runs/2026-12-25-lif-crossings` and `runs/2026-12-25-lif-size`, and every CI run.

Those reports are left as they were. The figures below stand beside them.

## What the mode changes at one point

The spike bench at tt on the schematic of the signed-off sizes, the same deck run twice side by side on one machine, once with only one thread and `method=gear` in the start-up file and once with the runner's file (scratch runs on the worktree of 250d6da):

| figure | without the mode | with the kit's mode | signoff sim, tt, schematic |
|---|---|---|---|
| cycles | 4 | 4 | 4 |
| first_spike_us | 2.91433 | 2.91375 | 2.9137 |
| vth_v | 1.04387 | 1.04387 | 1.0439 |
| swing_v | 0.25407 | 0.25407 | 0.25407 |
| interval_us | 1.13592 | 1.13611 | 1.1361 |
| energy_pj | 0.33643 | 0.33592 | 0.33592 |
| out_peak_ratio | 1.00717 | 1.00849 | 1.0085 |
| run time s | 43.6 | 49.9 | |

At the nominal corner without mismatch the mode moves the figures by at most 0.15 percent, and the run with it gives signoff's own figures (`signoff sim signoff/lif.toml spike --corner tt --schematic` on 47223a2). A transient takes about 14 percent longer.

A DC sweep takes far longer. In the kit's mode ngspice solves a whole operating point at each point of a `dc` sweep instead of stepping on from the last point (the DC transfer curve of ngspice's source does so under HSPICE compatibility). The M4 sweep of the device deck, 1981 points at 1 mV, took 21.9 s without the mode and 108 to 115 s with `hs` or `hsa`, with 3988 against 39620 Newton iterations (`rusage`). A resistor and a diode swept the same way took 3609 against 15495 iterations. The whole device deck at ff_hot ran 144 s without the mode and past the runner's 600 s with it, so in commit 7630b18 the device curves step 5 mV instead of 1 mV: at ff_hot the M4 curve then gives the same slope factor at 50 nA (0.0510732 V against 0.0510728 V at 1 mV without the mode), the same gate voltage at 50 nA within 0.01 mV and the same conductance at 0.6 V within 0.01 percent, and the deck takes 133 s.

Because every point starts from its own operating point, a DC sweep no longer follows a branch. The stage sweep of the device deck is single-valued and does not change (vmem within 0.5 mV over all 2001 points, the fold at the same input). The IA-VA sweeps of `nonfire ndr` do change: their down sweep now repeats the up sweep point for point (largest difference 1e-13 A at VS = 0.15, 0.19 and 0.24 V, against 1.1 to 1.6 uA without the mode), so the drop back at a lower vmem that the `switches` verdict needs is never seen, and the up sweep still jumps at the same vmem as before (0.960, 0.950 and 0.935 V). Tests that need the verdict are listed below.

## One mismatch sample beside signoff's

The script `runs/2026-12-26-lif-startup-sample.py` runs nonfire's spike bench (`benches.run_spike`, a mismatch seed in the model header) on the netlist that one of signoff's samples ran, with the kit's start-up file as the runner now writes it, and once more from the same deck with no start-up file. The netlist is signoff's extraction of `reset-k3m` from the sign-off run below.

```
python3 runs/2026-12-26-lif-startup-sample.py build/signoff/lif/spec/spike/ss_cold_sample_26 designs/candidates/lif-reset-k3m.sizes.toml ss_cold 26 FOLDER
python3 runs/2026-12-26-lif-startup-sample.py build/signoff/lif/spec/spike/ff_hot_sample_2 designs/candidates/lif-reset-k3m.sizes.toml ff_hot 2 FOLDER
```

| sample | figure | signoff | nonfire, kit's start-up | nonfire's deck, no start-up |
|---|---|---|---|---|
| ss_cold 26 | cycles | 0 | 0 | 4 |
| ss_cold 26 | vth_v | 1.13256 | 1.13256 | 1.22186 |
| ss_cold 26 | swing_v | 5.7193e-06 | 5.72e-06 | 0.257751 |
| ss_cold 26 | out_peak_ratio | 0 | 0 | 1.03174 |
| ff_hot 2 | cycles | 4 | 4 | 4 |
| ff_hot 2 | vth_v | 0.962715 | 0.962477 | 0.959568 |
| ff_hot 2 | vrest_v | 0.690424 | 0.690451 | 0.683357 |
| ff_hot 2 | swing_v | 0.272291 | 0.272025 | 0.276211 |
| ff_hot 2 | energy_pj | 0.619442 | 0.619356 | 0.635268 |
| ff_hot 2 | first_spike_us | 0.302072 | 0.301937 | 0.704131 |
| ff_hot 2 | interval_us | 1.23101 | 1.22952 | 1.26289 |
| ff_hot 2 | out_peak_ratio | 1.00658 | 1.00639 | 1.04327 |

With the kit's start-up file nonfire's sample is signoff's: ss_cold 26 sits at the same vmem to six digits, and ff_hot 2 agrees within 0.12 percent (signoff's deck saves other vectors and includes the models through other files, so its time steps differ). Without the start-up file the same seed draws another sample: ss_cold 26 fires 4 times, and ff_hot 2 leaves its operating point at 0.70 us instead of 0.30 us, with 2.6 percent more energy and 3.6 percent more output peak.

## `reset-k3m` under the kit's settings

### Sign-off on a scratch clone

A worktree of 250d6da with `designs/candidates/lif-reset-k3m.sizes.toml` copied to `designs/lif.sizes.toml`, then `make netlists gds` and `signoff run signoff/lif.toml` under `taskset -c 4-7` (the spec group took 3132 s). The rendered spike deck of the reset stage holds no vector of an instance name any more, so every spike-based row ran. drc, lvs (85 devices) and pex pass, 5565.9 um2. Rows 1 to 6 are met at all seven corners after extraction: swing at least 0.22967 V (sf_cold), 3 cycles at ff_hot_lowv, 4.1189 mV/V, 2.0292 percent ripple, at most 0.61895 pJ (ff_hot) and an output of at least 1.0036 of vdd. Every silicon-rS and crossing row is met too. `reset_mismatch` fails 3 of 80 samples:

| sample | cycles | what the run shows |
|---|---|---|
| ff_hot 1 | 0 | vmem at 19.27 V from the operating point on |
| ff_hot 29 | 0 | vmem at 41.90 V from the operating point on |
| ss_cold 26 | 0 | vmem at 1.13256 V, swing 5.72 uV, out low for the whole run |

The stretch row `vth_sigma` lost one of its 40 runs at tt (sample 17) to ngspice's "1.39898e+213, 2 out of range for ^", which the kit's xhigh_po expressions raise in this mode (the same message stopped two holding-current bisections below).

### nonfire's runs after extraction

The same extraction (signoff's `build/signoff/lif/netlists/lif.spice` of that clone, here EXTRACTED), on the worktree of 250d6da:

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --netlist EXTRACTED --workers 3                          # 5762 s
nonfire candidate lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --netlist EXTRACTED --workers 4 --options reltol=1e-4   # 5330 s
```

At ngspice's default tolerance:

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.284 | 0.424 | 1.007 | 1.241 | 0.37 | tt/kit/window/onset: ngspice ran past 600 s | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 158 to 166 | 79 | 0.156 | - |
| tt | silicon | 4 | 0.285 | 0.424 | 1.009 | 1.242 | 0.40 | tt/silicon/window/onset: ngspice ran past 600 s | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 158 to 162 | 79 | 0.155 | - |
| ss_cold | kit | 4 | 0.260 | 0.309 | 1.008 | 1.156 | 0.39 | ss_cold/kit/window/onset: ngspice ran past 600 s | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 148 to 170 | 69 | 0.125 | - |
| ss_cold | silicon | 5 | 0.258 | 0.306 | 1.009 | 1.128 | 0.22 | 48.1 to 49.5 / 552.0 to 554.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 144 to 170 | 67 | 0.126 | - |
| ff_hot | kit | 4 | 0.274 | 0.614 | 1.007 | 1.250 | 0.66 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 166 | 87 | 0.158 | - |
| ff_hot | silicon | 4 | 0.279 | 0.621 | 1.007 | 1.282 | 0.30 | 41.1 to 42.5 / 558.0 to 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 190 | 81 | 0.158 | - |
| fs_hot | kit | 4 | 0.320 | 0.378 | 1.004 | 1.316 | 0.17 | 53.8 to 55.2 / 558.0 to 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 50 to 154 | 64 | 0.151 | - |
| fs_hot | silicon | 3 | 0.324 | 0.378 | 1.007 | 1.343 | 0.37 | fs_hot/silicon/window/hold: ngspice reported 'Error: 9.74108e+243, 2 out of range for ^' | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 152 to 172 | 50 | 0.150 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.256 | 0.346 | 1.008 | 1.175 | 0.26 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 138 to 144 | 93 | 0.182 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 4 | 0.261 | 0.348 | 1.009 | 1.206 | 0.32 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 138 to 142 | 101 | 0.182 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 4 | 0.238 | 0.554 | 1.007 | 1.095 | 0.18 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 140 to 150 | 128 | 0.182 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 5 | 0.242 | 0.557 | 1.006 | 1.123 | 0.21 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 148 to 152 | 130 | 0.184 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 3 | 0.281 | 0.361 | 1.008 | 1.331 | 0.43 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 154 to 156 | 86 | 0.167 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 4 | 0.285 | 0.367 | 1.009 | 1.364 | 0.53 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 154 to 156 | 87 | 0.167 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.312 | 0.406 | 1.006 | 1.548 | 0.17 | 58.0 to 59.4 / 558.0 to 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 44 to 154 | 67 | 0.150 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.315 | 0.409 | 1.007 | 1.584 | 0.38 | fs_85C_1.62V_rlow_chigh/silicon/window/hold: ngspice reported 'Error: 9.74108e+243, 2 out of range for ^' | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 150 to 164 | 51 | 0.151 | - |

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 3 | 0.24 | 0.66 | 0 | 0 |
| ss_cold | 40 | 39 | 0 | 5.72e-06 | 0.326 | 2 | 0 |

With `reltol=1e-4`:

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.285 | 0.430 | 1.009 | 1.241 | 0.40 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 160 to 163 | 80 | 0.161 | - |
| tt | silicon | 4 | 0.285 | 0.430 | 1.008 | 1.242 | 0.41 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 160 to 165 | 84 | 0.161 | - |
| ss_cold | kit | 4 | 0.260 | 0.314 | 1.022 | 1.156 | 0.26 | 55.2 to 56.6 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 149 to 171 | 68 | 0.126 | - |
| ss_cold | silicon | 5 | 0.258 | 0.312 | 1.023 | 1.129 | 0.22 | ss_cold/silicon/window/hold: ngspice reported 'tran simulation(s) aborted' | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 145 to 171 | 69 | 0.126 | - |
| ff_hot | kit | 4 | 0.275 | 0.616 | 1.005 | 1.256 | 0.24 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 190 | 82 | 0.171 | - |
| ff_hot | silicon | 4 | 0.280 | 0.619 | 1.006 | 1.286 | 0.31 | 41.1 to 42.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 160 to 191 | 81 | 0.171 | - |
| fs_hot | kit | 4 | 0.321 | 0.384 | 1.009 | 1.317 | 0.16 | 53.8 to 55.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 46 to 154 | 64 | 0.156 | - |
| fs_hot | silicon | 3 | 0.324 | 0.386 | 1.009 | 1.343 | 0.37 | 59.4 to 60.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 152 to 174 | 50 | 0.156 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.257 | 0.351 | 1.009 | 1.178 | 0.27 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 138 to 144 | 95 | 0.184 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 3 | 0.261 | 0.354 | 1.009 | 1.208 | 0.33 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 137 to 143 | 97 | 0.184 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 4 | 0.239 | 0.553 | 1.005 | 1.102 | 0.18 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 142 to 153 | 125 | 0.192 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 5 | 0.243 | 0.556 | 1.005 | 1.129 | 0.21 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 149 to 154 | 131 | 0.192 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 3 | 0.281 | 0.370 | 1.009 | 1.332 | 0.45 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 155 to 156 | 87 | 0.170 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 4 | 0.286 | 0.373 | 1.010 | 1.366 | 0.53 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 155 to 157 | 87 | 0.170 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.312 | 0.411 | 1.010 | 1.549 | 0.16 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 37 to 154 | 65 | 0.157 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.315 | 0.415 | 1.009 | 1.584 | 0.39 | 63.6 to 65.0 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 153 to 166 | 50 | 0.157 | - |

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 3 | 0.242 | 0.659 | 0 | 0 |
| ss_cold | 40 | 39 | 0 | 5.72e-06 | 0.331 | 1 | 0 |

At both tolerances every binding cell fires 3 to 5 cycles with a swing of at least 0.238 V, draws at most 0.621 pJ (0.619 pJ at reltol 1e-4), peaks at least 1.004 of vdd, leaves its operating point within 0.66 us and fires neither at 0 nA nor at half its onset, from the operating point or after a forced spike. The interval reaches 1.584 us at fs, 85 C, low sheet with the silicon's rS, as before. Where a window was bisected the onset runs from 34.1 to 65.0 nA and the holding current lies above 552 nA. Three windows at the default tolerance passed the runner's 600 s while 11 to 12 ngspice processes shared the 8 cores (tt with both rS, ss_cold with the kit's). Run again one at a time on a quieter machine with a scratch script that calls `crossings.run_window` on the same extraction, they give 43.9 to 45.3 / above 560.0 nA (tt, kit's rS), 43.9 to 45.3 / 496.0 to 498.0 nA (tt, silicon's rS) and 55.2 to 56.6 / above 560.0 nA (ss_cold, kit's rS), the figures of the earlier extracted run in the default mode. The run at reltol 1e-4 gives the same onsets and reads the holding current at tt with the silicon's rS above 560 nA. Two holding-current bisections with the silicon's rS stopped on the `^` error at the default tolerance and read above 560 nA at reltol 1e-4, and one (ss_cold, silicon's rS) stopped at reltol 1e-4 with "tran simulation(s) aborted" after giving its onset at the default tolerance (48.1 to 49.5 nA).

Over the 80 draws that signoff judged, nonfire's decks give at least 3 cycles in all 40 at ff_hot and in 39 of 40 at ss_cold, at both tolerances. The largest energy is 0.66 pJ (ff_hot), inside the 0.7 pJ budget of R25.

- ff_hot 1 and 29 give 3 and 4 cycles from nonfire's decks at the default tolerance (swing 0.2746 and 0.2751 V), while signoff's decks of the same draws start at 19.27 and 41.90 V. The draw is the same (the comparison above). The operating point comes from ngspice's dynamic gmin stepping, and at the default tolerance where it lands depends on the rest of the deck (signoff's saves other vectors and reaches the models through other files). This is the simulator's, as before: at reltol 1e-4 nonfire's decks give 3 and 4 cycles again, and signoff's decks of these two were reported to fire with the same option (13 and 12 rises) by the hand run that opened this work, which was not repeated here.
- ss_cold 30 peaks at 0.821 of vdd at the default tolerance in both runs, nonfire's and signoff's (0.820858), and at 1.023 of vdd at reltol 1e-4, with 4 cycles at both. Its last pulse's peak falls between time steps, so this is the tolerance's.
- ss_cold 26 is silent at both tolerances, from the same state as in signoff's run. It is the circuit's (next section).

### ss_cold 26

Scratch runs on the worktree of 250d6da: the spike bench of that draw on the extraction with the reset's vectors, ndet and the currents of M5 (`X15`), M4 (`X38`) and the I2 unit (`X63`) printed at the operating point, and then the same deck with a current source drawing 2.5, 10 or 25 nA from ndet.

| node or device | at the operating point |
|---|---|
| vmem | 1.132558 V |
| ng | 0.6005 V |
| nd (M4's drain) | 0.2046 V |
| ndet | 0.967 V |
| nreset | 3.3e-8 V |
| out | 3.5e-9 V |
| M4 | 46.63 nA |
| M5 | 52.530 nA |
| I2 unit | 52.530 nA |

| drawn from ndet | cycles | swing V | VTH V | first spike us |
|---|---|---|---|---|
| none | 0 | 0 | 1.1326 | - |
| 2.5 nA | 0 | 0 | 1.1326 | - |
| 10 nA | 3 | 0.2658 | 1.2243 | 0.514 |
| 25 nA | 4 | 0.2683 | 1.2269 | 0.325 |

The stage rests in a partly switched state below its VTH, with ng at 0.60 V. M5 on that gate carries no more than the single I2 unit sources, so ndet stays at 0.967 V, above the first buffer stage's threshold, out stays low and the reset is never armed. A fifth of I2 drawn from ndet ends the state and the stage fires with the VTH of the other samples. This is the I2 window under mismatch: the detector's threshold of one unit lies above what M5 carries in this DC latch. The three earlier stages with a one-unit threshold were judged on draws of the default mode, in which this seed fired (4 cycles, the comparison above).

### The binding cells on the schematic

On the worktree of 250d6da, with one mismatch sample per corner only (the 80 draws were judged after extraction above):

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --samples 1 --workers 3                          # 5374 s
nonfire candidate lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --samples 1 --workers 5 --options reltol=1e-4   # stopped, see below
```

At ngspice's default tolerance:

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 5 | 0.255 | 0.301 | 1.008 | 0.937 | 0.31 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 84 to 88 | 155 | 0.245 | - |
| tt | silicon | 6 | 0.255 | 0.300 | 1.008 | 0.937 | 0.13 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 80 to 88 | 153 | 0.244 | - |
| ss_cold | kit | 5 | 0.238 | 0.220 | 1.009 | 0.850 | 0.13 | 49.5 to 50.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 53 to 87 | 135 | 0.217 | - |
| ss_cold | silicon | 6 | 0.236 | 0.218 | 1.005 | 0.831 | 0.11 | 43.9 to 45.3 / 540.0 to 542.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 44 to 87 | 140 | 0.218 | - |
| ff_hot | kit | 5 | 0.253 | 0.465 | 1.006 | 1.002 | 0.09 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 47 to 90 | 152 | 0.189 | - |
| ff_hot | silicon | 4 | 0.257 | 0.472 | 1.006 | 1.022 | 0.13 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 90 | 144 | 0.193 | - |
| fs_hot | kit | 5 | 0.292 | 0.267 | 1.005 | 0.984 | 0.08 | 48.1 to 49.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 14 to 85 | 113 | 0.235 | - |
| fs_hot | silicon | 4 | 0.295 | 0.269 | 1.007 | 1.003 | 0.23 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 75 to 85 | 114 | 0.235 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 5 | 0.216 | 0.244 | 1.008 | 0.862 | 0.10 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 76 | 199 | 0.293 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 6 | 0.222 | 0.246 | 1.008 | 0.893 | 0.11 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 64 to 76 | 196 | 0.294 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 6 | 0.211 | 0.411 | 1.006 | 0.849 | 0.07 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 87 | 218 | 0.235 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 6 | 0.216 | 0.412 | 1.006 | 0.875 | 0.08 | 34.1 to 35.5 / 544.0 to 546.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 38 to 87 | 214 | 0.236 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 0 | 0.000 | - | 0.000 | - | - | 35.5 to 36.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | no reset timed: fewer than two spikes, so no reset can be timed | - | 41.831 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 5 | 0.250 | 0.262 | 1.008 | 1.026 | 0.33 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 81 to 84 | 159 | 0.277 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.284 | 0.292 | 1.009 | 1.197 | 0.08 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 15 to 85 | 118 | 0.237 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.288 | 0.294 | 1.007 | 1.224 | 0.24 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 64 to 85 | 116 | 0.234 | - |

Fifteen of the sixteen rows meet every aim as they did in the default mode (4 to 6 cycles, swing at least 0.211 V, at most 0.472 pJ, first spike within 0.33 us, nothing at 0 nA or half the onset, onset 31.2 to 59.4 nA, holding current 540 nA or more, nodes within 0.294 V of the rails, reset 14 to 90 ns after VREST). The sixteenth, ss at 85 C, 1.62 V, high sheet, high cap with the kit's rS, starts from an operating point 41.8 V beyond a rail and gives no cycle. In the default mode it gave 5 cycles. Whether that operating point is the tolerance's is not known yet: the run with `reltol=1e-4` was stopped after 10 of its 18 jobs to free the cores for CI, and it prints its table only at the end, so the binding cells on the schematic at reltol 1e-4 are not judged.


### The binding cells on the schematic at reltol 1e-4 (2026-12-27)

The run stopped above, made whole on the next day on a worktree of e828dbf, with five workers under `taskset -c 3-7`, 2475 s:

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --samples 1 --workers 5 --options reltol=1e-4
```

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 5 | 0.255 | 0.305 | 1.017 | 0.937 | 0.14 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 86 to 89 | 153 | 0.260 | - |
| tt | silicon | 5 | 0.255 | 0.305 | 1.017 | 0.938 | 0.15 | 39.7 to 41.1 / 552.0 to 554.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 87 to 89 | 154 | 0.260 | - |
| ss_cold | kit | 5 | 0.238 | 0.225 | 1.033 | 0.851 | 0.13 | 49.5 to 50.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 55 to 88 | 134 | 0.227 | - |
| ss_cold | silicon | 6 | 0.235 | 0.223 | 1.036 | 0.830 | 0.11 | 43.9 to 45.3 / 544.0 to 546.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 46 to 87 | 131 | 0.226 | - |
| ff_hot | kit | 5 | 0.252 | 0.465 | 1.008 | 0.998 | 0.10 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 56 to 91 | 151 | 0.203 | - |
| ff_hot | silicon | 5 | 0.257 | 0.467 | 1.008 | 1.023 | 0.16 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 90 to 91 | 150 | 0.204 | - |
| fs_hot | kit | 5 | 0.292 | 0.271 | 1.020 | 0.985 | 0.08 | 48.1 to 49.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 15 to 84 | 105 | 0.252 | - |
| fs_hot | silicon | 4 | 0.296 | 0.272 | 1.019 | 1.004 | 0.23 | fs_hot/silicon/window/hold: ngspice reported 'Error: 4.40993e+179, 2 out of range for ^' | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 76 to 85 | 107 | 0.252 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 5 | 0.217 | 0.249 | 1.018 | 0.866 | 0.10 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 77 | 198 | 0.305 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 6 | 0.223 | 0.252 | 1.014 | 0.894 | 0.12 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 64 to 77 | 197 | 0.306 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 6 | 0.211 | 0.408 | 1.009 | 0.850 | 0.07 | 31.2 to 32.7 / 528.0 to 530.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 88 | 201 | 0.246 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 6 | 0.217 | 0.411 | 1.009 | 0.875 | 0.08 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 43 to 88 | 198 | 0.246 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 0 | 0.000 | - | 0.000 | - | - | 35.5 to 36.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | no reset timed: fewer than two spikes, so no reset can be timed | - | 41.831 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 5 | 0.251 | 0.266 | 1.018 | 1.028 | 0.34 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 81 to 85 | 162 | 0.289 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.284 | 0.295 | 1.020 | 1.196 | 0.08 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 16 to 85 | 113 | 0.252 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.288 | 0.298 | 1.019 | 1.225 | 0.24 | fs_85C_1.62V_rlow_chigh/silicon/window/hold: ngspice reported 'Error: 4.40993e+179, 2 out of range for ^' | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 67 to 86 | 115 | 0.252 | - |

The one sample per corner fired (ff_hot 4 cycles, 0.272 V, 0.491 pJ; ss_cold 5 cycles, 0.25 V, 0.232 pJ).

ss at 85 C, 1.62 V, high sheet, high cap with the kit's rS starts 41.831 V beyond a rail at reltol 1e-4 too, the same figure to the millivolt, and gives no cycle. Its operating point is not the tolerance's. The waveform of that run starts with vmem at 42.28 V and ng at 43.45 V and stays there: the solver of the kit's mode finds a state with vmem and ng tens of volts above the supply, which no device of the circuit can drive (the input is a 100 nA source into vmem, and vmem's only other paths are the stage's transistors). In ngspice's default mode the same cell started inside the rails and fired 5 cycles. So the spike deck's operating point can land outside the rails in the kit's mode, whatever the tolerance, and a bench of the chosen stage needs to refuse such a start or guide the operating point to the physical one.

The other rows keep their aims as at the default tolerance, with two differences. At sf, 85 C, 1.62 V, high sheet, the nodes pass the rail by 0.305 and 0.306 V, 5 to 6 mV past the 0.3 V limit (0.293 and 0.294 V at the default tolerance). The holding-current bisection with the silicon's rS at fs_hot and at fs, 85 C, 1.62 V, low sheet stopped on ngspice's "out of range for ^" error, so those rows give no onset and no run at half of it; at the default tolerance they gave 52.3 to 53.8 nA and 58.0 to 59.4 nA.

## Tests under the settings

New tests: `tests/test_startup.py` (a run's log names the kit's mode, a run with the mode's line taken out of the start-up file or with another mode fails, the plain run of before names none, garbled logs, kit files, settings and study options fail, the start-up option reaches the simulation against the same option written in the deck, and a deck's own option overrides it), `tests/test_stage.py` (the sign-off decks of every candidate hold no vector of an instance name, the study's deck writes the reset's vectors only when asked, and a deck that has one is seen) and `tests/test_fullgrid.py` (the full grid asks for the reset's vectors for a reset stage and not for the thyristor).

The simulation tests were run in the kit's mode before CI, on the working tree of 250d6da and then 7630b18, one core each while the runs above shared the machine: `tests/test_equations_sim.py`, `test_crowbar_sim.py` and `test_stage_sim.py` in 2856 s, and `test_spike_sim.py`, `test_supply_ripple_sim.py`, `test_fullgrid_sim.py`, `test_search_sim.py`, `test_workloads_sim.py` and `test_silicon_rs_sim.py` in 1234 s.

- Four NDR tests started failing and are listed in `tests/misses.md`: every row reads `no switching`, because the down sweep repeats the up sweep (the table above). The switching vmem against the switching condition still passes.
- The two reset tests of `test_stage_sim.py` failed because their deck no longer wrote the reset's vectors. The fixture now asks for them (`reset_probe=True`), as the study's decks do, and they pass.
- `test_energy_against_ngspice_integral` now passes: 0.337 against 0.350 pJ, 3.8 percent apart (4.8 percent in the default mode). It left the list.
- The other listed misses still fail with the same figures: the rheobase from rest at 49.5 to 50.9 nA (tt) and 70.6 to 72.0 nA (ss_cold), the half-bound M4 with 0 cycles, rS at the hot low sheet (0.85 of nominal). The layout and reset-timing misses run no simulation.

A first clean-clone CI run of 269c23c passed pytest (731 passed, 11 listed misses) in 2425 s on two cores, about 1560 s more than before, and was stopped in its sign-off group, because with sign-off's 1544 s it would pass the hour. The DC sweeps are the cause. From 8cdd393 on, the stage sweep of the device deck steps 1 nA instead of 0.5 nA (the fold moves by 0.5 nA, 1.6 percent, on the ff_hot sweep of the kit's mode), the NDR tests run every 20 mV of VS instead of every 10 mV, and the half-bound spike reads the device deck at tt that the other checks use instead of running its own.

## CI time

The clean-clone CI run of 269c23c on two cores (`taskset -c 4,5`, empty HOME, the other six cores running the candidate runs) passed pytest in 2425 s and was stopped in its sign-off group, which took 1544 s on two cores before. Together that is about 66 minutes, over the hour. A second run on two cores, of 8cdd393 (the shorter sweeps), failed after 2085 s: the half-bound spike wrote its cell into a folder that the device deck had made before (mended in 5350f21), so its test module stopped early and that time says nothing of a whole run. A two-core time of a whole run with the shorter sweeps was not obtained in this session, so the two-core time stays open. The check of the final commit ran on eight cores and is given in the closing note of this work rather than here, so that the commit CI ran is main's last.

### 2026-12-27

A clean clone of e828dbf, the last commit of the work above, passed `taskset -c 0,1 bash .ci/run` with an empty HOME in 3042 s: pytest 1243 s (731 passed, 11 listed misses), then SIGNOFF OPEN with every failure on the pending list. pytest was asked for its slowest tests in that clone only: the fixture of `tests/test_equations_sim.py` took 596 s, the search fixture 148 s, the supply-ripple fixture 97 s, the crowbar fixture 78 s, the NDR command test 74 s and `test_interval_against_hand_formula` 63 s. The NDR characterisation ran its own device deck at tt three times, and the device deck and the onset bisection at tt ran again in two other modules.

Commits 81f4613 and 3e0577e then ran the NDR check on a ramp of VA (run `runs/2026-12-27-lif-ndr-ramp`), which mends the four listed NDR misses and takes about 3.3 s a row against about 9 s, put the NDR rows back at every 10 mV of VS, and made the device deck and the onset bisection at tt once a session for every module that reads them (`tests/conftest.py`), the NDR rows reading that deck instead of their own. A clean clone of 39632eb (those commits and the reltol run above) passed `taskset -c 0,1 bash .ci/run` with an empty HOME in 2872 s: pytest 997 s (754 passed, 7 listed misses), the spec group 1860 s, SIGNOFF OPEN with every failure on the pending list. Cores 2 to 7 ran the stage study's simulations through both runs, so the sign-off group took longer than the 1544 s it took on a quieter machine. Both runs end inside the hour on two cores.
