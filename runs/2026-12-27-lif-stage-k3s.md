# lif: the reset gate's dip below vss, the start check of the reset stages' decks, and `reset-k3s` over the full grid (2026-12-27)

Run `runs/2026-12-27-lif-options` left two things before a stage could be chosen. Nine spike runs of `reset-k3t`'s full grid started from a false operating point under sign-off's options, so the operating-point method of the reset stage was not settled for every cell. And twelve runs at sf, 85 C took the reset's own gate node (nreset) up to 0.3046 V below vss, past the plan's 0.3 V rail limit, which is the circuit's own dip and not the solver's. This run finds where the dip comes from, takes a candidate with margin there (`reset-k3s`), adds a start check to the reset stages' decks, and runs `reset-k3s` over the full grid, its binding cells, mismatch and a whole sign-off. Every ngspice run here read the kit's start-up file with sign-off's options (`method=gear trtol=1 gminfactor=2`, one thread), as nonfire's runner writes it.

## Commands

```
# the dip: one part of reset-k3t's reset edited in its netlist, and the charge switch's length (commit eda6f85, run on 2 cores)
python3 runs/2026-12-27-lif-stage-k3s.py netlist OUT 2
python3 runs/2026-12-27-lif-stage-k3s.py switch OUT 2
# a whole sign-off of reset-k3s: a clone of commit b5f0c26 with designs/lif.sizes.toml replaced by
# designs/candidates/lif-reset-k3s.sizes.toml, on 2 cores while the grid ran on the other six
taskset -c 6,7 make signoff
# the full grid on the schematic, from a clone of commit b5f0c26, 6 workers
python3 -m nonfire.cli crossings lif --full --sizes designs/candidates/lif-reset-k3s.sizes.toml --workers 6
```

## The dip of the reset's gate

`reset-k3t` as drawn takes nreset to 0.3046 V below vss at sf, 85 C, 1.8 V, high sheet, low cap with the silicon's rS, the deepest of its partial grid, just as out rises. The first step edits one part of the reset at a time in the rendered netlist (a diagnostic: none of these is a candidate) at that cell and at ff_hot, where the energy is largest:

| change in `reset-k3t`'s netlist | cell, rS | cycles | nreset least V | ng least V | energy pJ | interval us | swing V |
|---|---|---|---|---|---|---|---|
| as drawn | sf_85C_1.8V_rhigh_clow silicon | 7 | -0.3046 | -0.1135 | 0.2745 | 0.702 | 0.219 |
| as drawn | ff_85C_1.98V_rhigh_chigh kit | 5 | -0.2227 | -0.1237 | 0.4234 | 0.939 | 0.238 |
| charge units' source at vdd | sf_85C_1.8V_rhigh_clow silicon | 9 | -0.0659 | -0.1220 | 0.3516 | 0.519 | 0.145 |
| charge units' source at vdd | ff_85C_1.98V_rhigh_chigh kit | 6 | -0.0303 | -0.1202 | 0.6095 | 0.832 | 0.208 |
| MCS gated by ndet | sf_85C_1.8V_rhigh_clow silicon | 7 | -0.1200 | -0.1173 | 0.2940 | 0.707 | 0.220 |
| MCS gated by ndet | ff_85C_1.98V_rhigh_chigh kit | 5 | -0.0293 | -0.1177 | 0.4930 | 0.924 | 0.234 |
| MCL at 0.42/0.15 | sf_85C_1.8V_rhigh_clow silicon | 7 | -0.2964 | -0.1313 | 0.2714 | 0.701 | 0.219 |
| MCL at 0.42/0.15 | ff_85C_1.98V_rhigh_chigh kit | 5 | -0.2166 | -0.1214 | 0.4205 | 0.939 | 0.238 |
| MR at 0.84/0.5 | sf_85C_1.8V_rhigh_clow silicon | 7 | -0.2948 | -0.1724 | 0.2805 | 0.725 | 0.226 |
| MR at 0.84/0.5 | ff_85C_1.98V_rhigh_chigh kit | 5 | -0.2162 | -0.1695 | 0.4304 | 0.963 | 0.244 |
| MCS at 2.0/0.5 | sf_85C_1.8V_rhigh_clow silicon | 8 | -0.3635 | -0.1168 | 0.2868 | 0.687 | 0.213 |
| MCS at 2.0/0.5 | ff_85C_1.98V_rhigh_chigh kit | 5 | -0.1985 | -0.1214 | 0.4391 | 0.930 | 0.236 |
| MCS at 0.42/1.5 | sf_85C_1.8V_rhigh_clow silicon | 6 | -0.2242 | -0.1153 | 0.2858 | 0.731 | 0.229 |
| MCS at 0.42/1.5 | ff_85C_1.98V_rhigh_chigh kit | 6 | -0.1633 | -0.1208 | 0.4381 | 0.958 | 0.243 |

Tying the units' source to vdd, so that their channel is formed before the spike, nearly removes the dip, and so does gating MCS by ndet, which turns the units on before n2 falls and MCL lets nreset go. A shorter MCL and a wider MR barely move it, and a wider MCS, which raises the source faster, deepens it at sf. So the charge units draw nreset below vss as their source rises at the start of a spike, after MCL has let it go. Gating MCS by ndet costs 0.07 pJ at ff_hot on the schematic (0.423 to 0.493 pJ), twice the 0.033 pJ that `reset-k3t`'s sign-off left under the plan's 0.7 pJ after extraction; by reasoning, not by a measured current, the units then run against MCL after each spike until ndet has risen. Tying the source to vdd runs them against MCL all the time and breaks the stage (0.61 pJ at ff_hot, a swing of 0.145 V at sf).

A longer MCS lets the source rise more slowly, at the cost of a slightly later reset and a little energy. The second step runs `reset-k3t` with MCS at 0.42/0.5 (as drawn), 0.42/1.0 and 0.42/1.5 um at the cells of sf, 85 C on the low cap where the grid's dip passed the limit, at the high cap, and at the two cells of fs, 85 C, 1.62 V on the low sheet whose interval is the longest:

| MCS W/L um | cell, rS | cycles | nreset least V | energy pJ | interval us | first spike us | swing V |
|---|---|---|---|---|---|---|---|
| 0.42/0.5 | sf_85C_1.62V_rhigh_chigh kit | 6 | -0.2955 | 0.2351 | 0.825 | 0.082 | 0.206 |
| 0.42/0.5 | sf_85C_1.62V_rnom_clow kit | 6 | -0.2986 | 0.2226 | 0.723 | 0.088 | 0.225 |
| 0.42/0.5 | sf_85C_1.62V_rlow_clow silicon | 6 | -0.2982 | 0.2272 | 0.772 | 0.228 | 0.234 |
| 0.42/0.5 | sf_85C_1.8V_rnom_clow kit | 7 | -0.3015 | 0.2755 | 0.707 | 0.074 | 0.219 |
| 0.42/0.5 | fs_85C_1.62V_rlow_cnom kit | 5 | -0.2596 | 0.2674 | 1.029 | 0.312 | 0.274 |
| 0.42/0.5 | fs_85C_1.62V_rlow_chigh kit | 4 | -0.2624 | 0.2786 | 1.129 | 0.326 | 0.269 |
| 0.42/1.0 | sf_85C_1.62V_rhigh_chigh kit | 6 | -0.2461 | 0.2403 | 0.846 | 0.081 | 0.212 |
| 0.42/1.0 | sf_85C_1.62V_rnom_clow kit | 7 | -0.2472 | 0.2273 | 0.740 | 0.087 | 0.231 |
| 0.42/1.0 | sf_85C_1.62V_rlow_clow silicon | 6 | -0.2442 | 0.2321 | 0.789 | 0.119 | 0.240 |
| 0.42/1.0 | sf_85C_1.8V_rnom_clow kit | 6 | -0.2530 | 0.2813 | 0.723 | 0.074 | 0.224 |
| 0.42/1.0 | fs_85C_1.62V_rlow_cnom kit | 4 | -0.2029 | 0.2712 | 1.039 | 0.307 | 0.277 |
| 0.42/1.0 | fs_85C_1.62V_rlow_chigh kit | 4 | -0.2065 | 0.2827 | 1.140 | 0.319 | 0.272 |
| 0.42/1.5 | sf_85C_1.62V_rhigh_chigh kit | 5 | -0.2131 | 0.2450 | 0.863 | 0.079 | 0.216 |
| 0.42/1.5 | sf_85C_1.62V_rnom_clow kit | 7 | -0.2150 | 0.2317 | 0.754 | 0.083 | 0.235 |
| 0.42/1.5 | sf_85C_1.62V_rlow_clow silicon | 6 | -0.2104 | 0.2364 | 0.803 | 0.103 | 0.245 |
| 0.42/1.5 | sf_85C_1.8V_rnom_clow kit | 7 | -0.2225 | 0.2869 | 0.738 | 0.072 | 0.230 |
| 0.42/1.5 | fs_85C_1.62V_rlow_cnom kit | 4 | -0.1805 | 0.2749 | 1.049 | 0.205 | 0.279 |
| 0.42/1.5 | fs_85C_1.62V_rlow_chigh kit | 4 | -0.1825 | 0.2867 | 1.150 | 0.194 | 0.274 |

At 0.42/1.0 the dip is at most 0.253 V at these cells, and at 0.42/1.5 at most 0.223 V. The interval at fs, 85 C grows by about 1 and 2 percent (1.129 to 1.140 and 1.150 us at the high cap), and the energy at ff_hot by 0.008 and 0.015 pJ (0.4234 pJ as drawn; 0.431 pJ for MCS at 0.42/1.0 in the grid below, 0.4381 pJ at 0.42/1.5 in the netlist table). `reset-k3s` (designs/candidates/lif-reset-k3s.sizes.toml) takes 0.42/1.0: the plan's list asks for margin at the rail limit, and the interval at fs, 85 C, which after extraction stood at 1.511 us for `reset-k3t` against about 1.5 us for 3 cycles at every phase, has the least to give.

## The start check

The spike and quiet decks of a reset stage now solve the operating point once (`op`) before the transient. Where vmem or ng lies more than 0.3 V beyond a rail, the deck prints `start_check: ...` and sets `option gminsteps=0`, so that the transient solves the point again by source stepping; a `let` line of the check stops the run with an error if the deck lacks one of its nodes. The reading still refuses a run that starts or steps beyond the rails. The signed-off thyristor stage's decks are unchanged.

Run on the two decks of the false starts of run `runs/2026-12-27-lif-options` (scratch runs: the first through nonfire's spike bench at commit b5f0c26, the second with the same lines typed into a copy of its deck): `reset-k3t` at ff, 85 C, 1.8 V, low sheet, nominal cap with the kit's rS, whose first solve puts ng at -1.414 V, fires 5 cycles; at ff, -40 C, 1.98 V, high sheet, nominal cap with the silicon's rS (ng at 10.607 V) it fires 6 cycles. Both printed the check's line and ngspice's source stepping notes. `tests/test_stage_sim.py` runs the first deck with and without the check, and the check's limit on two sources 10 mV inside and outside it on each side of each rail.

## A whole sign-off of `reset-k3s`

A clone of commit b5f0c26 with designs/lif.sizes.toml replaced by `reset-k3s`'s sizes ran `make signoff` on 2 cores (`taskset -c 6,7`) while the full grid below ran on the other six. drc, lvs (90 devices and 5 ports) and pex (252.7 fF of wiring) pass, and the spec group took 3370 s. The verdict is SIGNOFF FAIL because the ripple bench at sf_cold gave no value (below), so the ripple rows are errors rather than figures. Every other row passes after extraction:

| row | worst | where |
|---|---|---|
| swing | 0.2278 V (at least 0.15) | sf_cold |
| reset | 3 cycles (at least 3); 4 at the other six corners | fs_hot (interval 1.298 us) |
| supply | 2.238 mV/V (at most 60) | ff_hot |
| energy | 0.6714 pJ (at most 1; plan 0.7) | ff_hot |
| output | 1.0021 of vdd (at least 0.9) | ff_cold |
| reset_mismatch | 3 cycles; 80 of 80 samples give 3 to 5 | ff_hot sample 3 |
| silicon_swing, _reset, _energy, _output | 0.2263 V, 3 cycles, 0.6729 pJ, 1.0022 | sf_cold, ff_hot, ff_hot, ff_cold |
| silicon_rs | 0.0098 % | ff_hot |
| crossing_swing, _reset, _energy, _output | 0.2462 V, 3 cycles, 0.6071 pJ, 1.0030 | the kept cases |
| vth_sigma (stretch) | 2.26 mV (at most 20) | tt, 40 samples |
| area (stretch) | 6756 um2 (at most 500), missed | bounding box |

Two of its 127 spike runs used the start check's second solve, tt and ff_hot sample 13; both started inside the rails and fired 4 cycles. At tt the first solve, dynamic gmin stepping, had reported a point beyond a rail on the extracted netlist, where `reset-k3t`'s sign-off had needed none.

The ripple bench at sf_cold stopped on its own reading: the active run's file holds two points at the same printed time, 10.751 us, and `nonfire.lif.ripple` refuses a time column that does not increase. That is a fault of the bench's reading or of the deck's printed precision, not of the circuit, and it belongs to the sign-off of the chosen stage (the next issue); nothing here changes it.

## The full grid of `reset-k3s` on the schematic

`nonfire crossings lif --full` ran from a clone of commit b5f0c26 with 6 workers in 9829 s; the table it wrote is `runs/2026-12-27-lif-stage-k3s-grid`. All 1620 runs ran and were read:

- Every one of the 810 spike runs (405 cells with the kit's rS and 405 with the silicon's) meets rows 1, 2, 5 and 6, the first spike within 4 us and the 0.3 V rail limit: at least 4 cycles (ff, 27 C, 1.62 V, low sheet, high cap, and tt at the same supply and sheet), a swing of at least 0.191 V (sf, -40 C, 1.98 V, high sheet, high cap, silicon rS), at most 0.453 pJ (fs, 85 C, 1.98 V, low sheet, high cap), an output peak of at least 1.003 of vdd, an interval of at most 1.167 us (fs, 85 C, 1.62 V, low sheet, high cap, silicon rS), the first spike within 0.674 us with no kick (ff, -40 C, 1.62 V, high sheet, high cap, silicon rS), the reset within 119 ns of VREST, and no node further than 0.254 V beyond a rail (nreset at sf, 85 C, 1.8 V, high sheet, low cap, silicon rS, where `reset-k3t` went to 0.3046 V).
- None of the 810 runs at 0 nA fires, and none leaves the rails.
- 18 spike runs used the start check's second solve (their logs print the check's line), six cells of the grid, each at all three caps: ff, -40 C, 1.62 V, high sheet; fs, -40 C, 1.8 V, high sheet; sf, -40 C, 1.8 V, nominal sheet and sf, 85 C, 1.62 V, high sheet with the silicon's rS; fs, -40 C, 1.62 V and 1.8 V, nominal sheet with the kit's. Each of them fired and meets every check. No run at 0 nA used it. The nine runs where `reset-k3t`'s first solve had failed (ff, -40 C, 1.98 V, high sheet and ff, 85 C, 1.8 V, low and nominal sheet) found the circuit's point at the first solve for `reset-k3s`: which decks the dynamic gmin stepping misleads moves with the sizes, so no set of options was going to be shown right for every cell in advance.
- The DC window at the twelve bounding cells (the last first spikes and the longest intervals) did not run: each onset bisection passed ngspice's time limit of 600 s, with 14 ngspice processes on 8 cores (the grid's, and two runs of `nonfire candidate` below). Those rows print the time-out as their failure. The onset and holding current at the binding cells come from `nonfire candidate` below; at the grid's bounding cells they were not run again.

## Binding cells and mismatch on the schematic

`nonfire candidate lif --sizes designs/candidates/lif-reset-k3s.sizes.toml --samples 40 --workers 4`, from the clone of commit b5f0c26, 3955 s, side by side with the extracted run below and the grid's last part (its scratch folder is written WORKDIR):

### Binding cells

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 6 | 0.246 | 0.293 | 1.004 | 0.897 | 0.24 | WORKDIR/tt/kit/window/onset: ngspice ran past 600 s | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 84 to 99 | 163 | 0.211 | - |
| tt | silicon | 6 | 0.246 | 0.293 | 1.005 | 0.898 | 0.07 | WORKDIR/tt/silicon/window/hold: ngspice ran past 600 s | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 67 to 96 | 156 | 0.210 | - |
| ss_cold | kit | 6 | 0.231 | 0.214 | 1.016 | 0.820 | 0.44 | WORKDIR/ss_cold/kit/window/hold: ngspice ran past 600 s | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 86 to 94 | 142 | 0.158 | - |
| ss_cold | silicon | 6 | 0.229 | 0.212 | 1.015 | 0.801 | 0.44 | WORKDIR/ss_cold/silicon/window/onset: ngspice ran past 600 s | 0 | 0 (forced 1) | failed: no onset, so no half of it | failed: no onset, so no half of it | 85 to 94 | 144 | 0.157 | - |
| ff_hot | kit | 5 | 0.241 | 0.431 | 1.005 | 0.948 | 0.06 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | -245 to 102 | 162 | 0.186 | - |
| ff_hot | silicon | 5 | 0.245 | 0.433 | 1.004 | 0.972 | 0.07 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | -259 to 101 | 162 | 0.189 | - |
| fs_hot | kit | 5 | 0.282 | 0.260 | 1.005 | 0.941 | 0.29 | 48.1 to 49.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 83 to 97 | 117 | 0.199 | - |
| fs_hot | silicon | 5 | 0.285 | 0.261 | 1.006 | 0.960 | 0.32 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 83 to 98 | 126 | 0.200 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 6 | 0.212 | 0.240 | 1.005 | 0.846 | 0.08 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 70 to 85 | 198 | 0.246 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 6 | 0.217 | 0.243 | 1.010 | 0.871 | 0.42 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 73 to 74 | 229 | 0.241 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 6 | 0.203 | 0.376 | 1.004 | 0.818 | 0.06 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 50 to 96 | 197 | 0.233 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 6 | 0.208 | 0.378 | 1.005 | 0.841 | 0.07 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 50 to 95 | 207 | 0.234 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 5 | 0.235 | 0.251 | 1.013 | 0.956 | 0.12 | 35.5 to 36.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 82 to 93 | 178 | 0.218 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 5 | 0.240 | 0.254 | 1.012 | 0.981 | 0.15 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 83 to 90 | 148 | 0.221 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.272 | 0.283 | 1.011 | 1.140 | 0.32 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 85 to 98 | 120 | 0.207 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.276 | 0.285 | 1.013 | 1.167 | 0.35 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 86 to 97 | 119 | 0.207 | - |

### Mismatch, 40 samples per corner, kit's rS

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 4 | 0.206 | 0.454 | 0 | 0 |
| ss_cold | 40 | 40 | 5 | 0.211 | 0.226 | 0 | 0 |

The DC window at tt and ss_cold, with both rS, passed ngspice's time limit of 600 s in that run, while 14 ngspice processes shared 8 cores, so their onset, holding current and the runs at half the onset are missing above. Those four cells ran again alone, one worker each, with `python3 runs/2026-12-27-lif-stage-k3s-cells.py designs/candidates/lif-reset-k3s.sizes.toml OUT tt:kit tt:silicon ss_cold:kit ss_cold:silicon` on the code of commit d9c4d95 (about 12 minutes):

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 6 | 0.246 | 0.293 | 1.004 | 0.897 | 0.24 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 84 to 99 | 163 | 0.211 | - |
| tt | silicon | 6 | 0.246 | 0.293 | 1.005 | 0.898 | 0.07 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 67 to 96 | 156 | 0.210 | - |
| ss_cold | kit | 6 | 0.231 | 0.214 | 1.016 | 0.820 | 0.44 | 49.5 to 50.9 / 496.0 to 498.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 86 to 94 | 142 | 0.158 | - |
| ss_cold | silicon | 6 | 0.229 | 0.212 | 1.015 | 0.801 | 0.44 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 85 to 94 | 144 | 0.157 | - |

Their spike figures are those of the first run to the digit. So at the sixteen binding rows on the schematic `reset-k3s` gives 4 to 6 cycles, a swing of at least 0.203 V, at most 0.433 pJ, the first spike within 0.44 us, an onset of 31.2 to 59.4 nA, a holding current of at least 496 nA, and nothing at 0 nA or at half the onset from the operating point or after a forced spike. All 80 mismatch samples give at least 4 cycles and meet rows 1, 2, 5 and 6. The reset gate goes no further than 0.246 V below vss at these cells, against 0.297 V for `reset-k3t` at sf, 85 C, 1.62 V, high sheet.
## After extraction

`nonfire candidate lif --sizes designs/candidates/lif-reset-k3s.sizes.toml --netlist FILE --samples 40 --workers 4`, from the clone of commit b5f0c26, on the netlist that the whole sign-off above extracted (`build/signoff/lif/netlists/lif.spice` of its clone), 4055 s:

### Binding cells

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.281 | 0.457 | 1.005 | 1.231 | 0.37 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 233 to 267 | 80 | 0.126 | - |
| tt | silicon | 4 | 0.281 | 0.456 | 1.003 | 1.232 | 0.22 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 233 to 277 | 80 | 0.128 | - |
| ss_cold | kit | 4 | 0.258 | 0.315 | 1.015 | 1.152 | 1.48 | 55.2 to 56.6 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 256 to 258 | 79 | 0.092 | - |
| ss_cold | silicon | 4 | 0.257 | 0.313 | 1.005 | 1.128 | 0.62 | 49.5 to 50.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 256 to 273 | 75 | 0.105 | - |
| ff_hot | kit | 4 | 0.274 | 0.671 | 1.003 | 1.252 | 0.50 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 214 to 269 | 90 | 0.140 | - |
| ff_hot | silicon | 3 | 0.277 | 0.673 | 1.003 | 1.277 | 0.15 | 42.5 to 43.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 258 | 93 | 0.139 | - |
| fs_hot | kit | 3 | 0.317 | 0.404 | 1.004 | 1.298 | 0.38 | 55.2 to 56.6 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 228 to 268 | 64 | 0.124 | - |
| fs_hot | silicon | 3 | 0.319 | 0.406 | 1.003 | 1.321 | 0.48 | 60.8 to 62.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 228 to 264 | 64 | 0.122 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.258 | 0.373 | 1.003 | 1.188 | 0.21 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 198 to 228 | 95 | 0.139 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 3 | 0.261 | 0.375 | 1.003 | 1.213 | 0.22 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 198 to 228 | 95 | 0.139 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 4 | 0.246 | 0.605 | 1.003 | 1.139 | 0.15 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 191 to 238 | 114 | 0.167 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 4 | 0.249 | 0.607 | 1.003 | 1.161 | 0.15 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 184 to 239 | 117 | 0.165 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 3 | 0.279 | 0.385 | 1.003 | 1.327 | 0.28 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 228 to 264 | 87 | 0.129 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 3 | 0.282 | 0.388 | 1.003 | 1.355 | 0.32 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 226 to 264 | 87 | 0.132 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.308 | 0.431 | 1.003 | 1.526 | 0.37 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 230 to 269 | 63 | 0.125 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.310 | 0.433 | 1.007 | 1.556 | 0.49 | 63.6 to 65.0 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 230 to 264 | 64 | 0.125 | - |

### Mismatch, 40 samples per corner, kit's rS

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 3 | 0.243 | 0.722 | 0 | 0 |
| ss_cold | 40 | 40 | 3 | 0.241 | 0.343 | 0 | 0 |

At the binding cells after extraction `reset-k3s` gives 3 or 4 cycles, a swing of at least 0.246 V, at most 0.673 pJ (ff_hot, silicon rS), an onset of 34.1 to 65.0 nA, a holding current above 560 nA, the first spike within 1.48 us, nothing at 0 nA or at half the onset from the operating point or after a forced spike, and nodes within 0.167 V of the rails: the plan's 0.7 pJ and 70 nA after extraction hold (R25, R26). Its interval at fs, 85 C, 1.62 V, low sheet, high cap is 1.526 us with the kit's rS and 1.556 us with the silicon's, against 1.511 us for `reset-k3t`, and both still give 3 cycles: the thinnest margin of the list, 1 percent longer than `reset-k3t`'s, as the switch study gave. All 80 mismatch samples after extraction give at least 3 cycles and meet rows 1, 2, 5 and 6; five of the 40 at ff_hot draw more than the plan's 0.7 pJ (0.710, 0.712, 0.713, 0.713 and 0.722 pJ; samples 33, 22, 17, 37 and 1), under the specification's 1 pJ.

## CI time

A clean clone of commit d9c4d95 (the start check, `reset-k3s` and their tests; CI still signs off the thyristor stage) passed `.ci/run` on two cores (`taskset -c 6,7`, with an empty HOME and `CI=true`) in 2911 s: pytest 1077 s (844 passed, 7 listed misses), the spec group 1824 s, SIGNOFF OPEN with every failure on the pending list, exit 0. The other six cores ran the full grid above for the whole time. The commits after it change only the run reports, the README and doc/.

## Found on the way

- The whole sign-off of `reset-k3s` took 3370 s in its spec group on two cores (with the grid on the other six). With pytest's 1077 s, CI that signs off this stage would take about 75 minutes on two cores, past the 60-minute limit. The sign-off of the chosen stage (the next issue) has to fit its runs into the limit without dropping a row, corner or sample.
- The ripple bench's reading refuses the active run at sf_cold after extraction for two points at the same printed time (10.751 us); above.
- The DC windows of the grid ran past `nonfire/spice.py`'s limit of 600 s per ngspice run when 14 ngspice processes shared 8 cores. That limit is a time in seconds, so a slow cell under load fails where it would pass alone; it is reported as a failure, never as a pass, but the project's rule asks for limits by count. It is not changed here.
- Where the dynamic gmin stepping misleads moves with the sizes: the nine false starts of `reset-k3t` start at the circuit's point for `reset-k3s`, and 18 others need the second solve.

## What this run did not do

- The DC window at the full grid's twelve bounding cells (time-outs, above) was not run again.
- `reset-k3s` is not laid out as the signed-off `lif`; the layout used here is `nonfire layout`'s draw of its sizes in a clone, for the sign-off and the extraction above.
