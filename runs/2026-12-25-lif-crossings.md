# Run 2026-12-25-lif-crossings

The spike bench at the crossings that the specification's ranges allow, after extraction, with the kit's rS and with the silicon's; the first sign-off run of `spike_silicon_rs`; and the sizing attempts that did not mend the cases that miss.

- Commit: e0cc7df (the crossings and the attempts); the sign-off run below ran on 300f0d4, whose design, benches and sign-off configuration are the same.
- Netlist: `build/extracted/lif.spice`, written by `signoff extract signoff/lif.toml` from the layout of the searched sizes (commit 31f01d5; no design change since).
- Machine: 8 cores. The crossings ran on 5 of them, beside the attempt script on the other 3.

## Commands

```
nonfire crossings lif --extracted --workers 5 --workdir build/crossings-ext     # 830 s
python3 runs/2026-12-25-lif-crossings-attempts.py --workers 3                 # the attempt table
signoff run signoff/lif.toml                                                   # on 4 cores, spec 854 s
```

## The crossings

The cases follow the plan's section 4, Crossings:
- the seven sign-off corners;
- ss at -40 C and ff at 85 C, both at 1.62 V, on both sheets;
- every process at -40 and 85 C, at 1.62 and 1.98 V, with the sheet against the nfet: the low sheet with ss and fs (the kit's fs loads the slow nfet), the high sheet with ff and sf, and both sheets with tt;
- each sign-off corner with the cap against its sheet (both caps at tt).

Every case also runs with the silicon's rS, as `spike_silicon_rs` runs it (column rS: the factor on the kit's rS). The runs start from the DC operating point (15 us, 100 nA, 20 fF on out). `cycles_from_zero` is a second run from vmem = 0, made for the kit's rS only. Rows 1, 2, 5 and 6 are judged with the limits of `signoff/lif.limits.toml`.

The tables below are the command's output, unedited.

Spike bench from the DC operating point (15 us, 100 nA, 20 fF on out) on the extracted netlist, 35 cases, each with the kit's rS and with the silicon's; 5 workers, 830 s.

| case | groups | process | temp C | vdd V | res | cap | rS | cycles | cycles_from_zero | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | rS Mohm | rows 1, 2, 5, 6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | sign-off corner | tt | 27 | 1.8 | nom | nom | kit | 3 | 3 | 0.258 | 0.500 | 1.008 | 1.358 | 3.95 | 15.83 | meets |
| tt | sign-off corner | tt | 27 | 1.8 | nom | nom | silicon x0.995 | 3 | - | 0.258 | 0.499 | 1.011 | 1.356 | 3.94 | 15.75 | meets |
| ss_cold | sign-off corner; slow and cold; sheet against the process | ss | -40 | 1.62 | low | low | kit | 5 | 4 | 0.212 | 0.323 | 1.009 | 0.993 | 8.57 | 13.45 | meets |
| ss_cold | sign-off corner; slow and cold; sheet against the process | ss | -40 | 1.62 | low | low | silicon x1.162 | 5 | - | 0.208 | 0.329 | 1.008 | 0.986 | 4.34 | 15.64 | meets |
| ff_hot | sign-off corner; sheet against the process | ff | 85 | 1.98 | high | high | kit | 3 | 3 | 0.268 | 0.809 | 1.005 | 1.789 | 5.09 | 18.20 | meets |
| ff_hot | sign-off corner; sheet against the process | ff | 85 | 1.98 | high | high | silicon x0.853 | 3 | - | 0.278 | 0.747 | 1.006 | 1.645 | 5.89 | 15.51 | meets |
| ff_hot_lowv | sign-off corner; fast and hot at low supply; sheet against the process | ff | 85 | 1.62 | high | high | kit | 3 | 3 | 0.268 | 0.531 | 1.009 | 1.788 | 5.08 | 18.20 | meets |
| ff_hot_lowv | sign-off corner; fast and hot at low supply; sheet against the process | ff | 85 | 1.62 | high | high | silicon x0.853 | 3 | - | 0.279 | 0.486 | 1.010 | 1.644 | 4.57 | 15.51 | meets |
| ff_cold | sign-off corner; sheet against the process | ff | -40 | 1.98 | high | high | kit | 3 | 3 | 0.213 | 0.579 | 1.007 | 1.277 | 2.26 | 18.20 | meets |
| ff_cold | sign-off corner; sheet against the process | ff | -40 | 1.98 | high | high | silicon x1.182 | 3 | - | 0.204 | 0.626 | 1.007 | 1.388 | 2.80 | 21.51 | meets |
| fs_hot | sign-off corner; sheet against the process | fs | 85 | 1.62 | low | low | kit | 4 | 4 | 0.268 | 0.385 | 1.009 | 1.191 | 9.50 | 13.45 | meets |
| fs_hot | sign-off corner; sheet against the process | fs | 85 | 1.62 | low | low | silicon x0.871 | 0 | - | 0.251 | - | 0.000 | - | - | 11.71 | misses reset, energy, output |
| sf_cold | sign-off corner; sheet against the process | sf | -40 | 1.62 | high | high | kit | 3 | 3 | 0.194 | 0.390 | 1.007 | 1.253 | 3.26 | 18.20 | meets |
| sf_cold | sign-off corner; sheet against the process | sf | -40 | 1.62 | high | high | silicon x1.182 | 3 | - | 0.184 | 0.439 | 1.012 | 1.401 | 2.45 | 21.51 | meets |
| ff_85C_1.62V_rlow_clow | fast and hot at low supply | ff | 85 | 1.62 | low | low | kit | 3 | 4 | 0.287 | 0.427 | 1.008 | 1.331 | 7.08 | 13.45 | meets |
| ff_85C_1.62V_rlow_clow | fast and hot at low supply | ff | 85 | 1.62 | low | low | silicon x0.871 | 3 | - | 0.291 | 0.412 | 1.009 | 1.293 | 5.68 | 11.71 | meets |
| ss_-40C_1.62V_rhigh_chigh | slow and cold | ss | -40 | 1.62 | high | high | kit | 4 | 3 | 0.204 | 0.368 | 1.008 | 1.206 | 3.41 | 18.20 | meets |
| ss_-40C_1.62V_rhigh_chigh | slow and cold | ss | -40 | 1.62 | high | high | silicon x1.182 | 3 | - | 0.196 | 0.396 | 1.011 | 1.266 | 3.15 | 21.51 | meets |
| tt_-40C_1.62V_rlow_clow | sheet against the process | tt | -40 | 1.62 | low | low | kit | 4 | 4 | 0.217 | 0.326 | 1.008 | 1.002 | 5.63 | 13.45 | meets |
| tt_-40C_1.62V_rlow_clow | sheet against the process | tt | -40 | 1.62 | low | low | silicon x1.162 | 4 | - | 0.213 | 0.335 | 1.010 | 1.004 | 4.92 | 15.64 | meets |
| tt_-40C_1.62V_rhigh_chigh | sheet against the process | tt | -40 | 1.62 | high | high | kit | 4 | 3 | 0.208 | 0.379 | 1.010 | 1.240 | 2.79 | 18.20 | meets |
| tt_-40C_1.62V_rhigh_chigh | sheet against the process | tt | -40 | 1.62 | high | high | silicon x1.182 | 3 | - | 0.200 | 0.408 | 1.011 | 1.323 | 3.29 | 21.51 | meets |
| tt_-40C_1.98V_rlow_clow | sheet against the process | tt | -40 | 1.98 | low | low | kit | 5 | 4 | 0.216 | 0.489 | 1.006 | 0.999 | 4.55 | 13.45 | meets |
| tt_-40C_1.98V_rlow_clow | sheet against the process | tt | -40 | 1.98 | low | low | silicon x1.162 | 5 | - | 0.213 | 0.502 | 1.008 | 1.001 | 4.40 | 15.64 | meets |
| tt_-40C_1.98V_rhigh_chigh | sheet against the process | tt | -40 | 1.98 | high | high | kit | 4 | 3 | 0.208 | 0.557 | 1.007 | 1.237 | 3.12 | 18.20 | meets |
| tt_-40C_1.98V_rhigh_chigh | sheet against the process | tt | -40 | 1.98 | high | high | silicon x1.182 | 3 | - | 0.200 | 0.596 | 1.007 | 1.320 | 3.27 | 21.51 | meets |
| tt_85C_1.62V_rlow_clow | sheet against the process | tt | 85 | 1.62 | low | low | kit | 3 | 4 | 0.283 | 0.413 | 1.008 | 1.303 | 5.69 | 13.45 | meets |
| tt_85C_1.62V_rlow_clow | sheet against the process | tt | 85 | 1.62 | low | low | silicon x0.871 | 4 | - | 0.285 | 0.395 | 1.009 | 1.265 | 10.40 | 11.71 | meets |
| tt_85C_1.62V_rhigh_chigh | sheet against the process | tt | 85 | 1.62 | high | high | kit | 3 | 2 | 0.266 | 0.499 | 1.009 | 1.695 | 5.42 | 18.20 | meets |
| tt_85C_1.62V_rhigh_chigh | sheet against the process | tt | 85 | 1.62 | high | high | silicon x0.853 | 3 | - | 0.275 | 0.463 | 1.010 | 1.592 | 5.37 | 15.51 | meets |
| tt_85C_1.98V_rlow_clow | sheet against the process | tt | 85 | 1.98 | low | low | kit | 3 | 4 | 0.283 | 0.644 | 1.006 | 1.303 | 5.61 | 13.45 | meets |
| tt_85C_1.98V_rlow_clow | sheet against the process | tt | 85 | 1.98 | low | low | silicon x0.871 | 4 | - | 0.284 | 0.616 | 1.006 | 1.254 | 10.38 | 11.71 | meets |
| tt_85C_1.98V_rhigh_chigh | sheet against the process | tt | 85 | 1.98 | high | high | kit | 3 | 2 | 0.266 | 0.747 | 1.007 | 1.696 | 5.43 | 18.20 | meets |
| tt_85C_1.98V_rhigh_chigh | sheet against the process | tt | 85 | 1.98 | high | high | silicon x0.853 | 3 | - | 0.275 | 0.698 | 1.007 | 1.592 | 5.54 | 15.51 | meets |
| ss_-40C_1.98V_rlow_clow | sheet against the process | ss | -40 | 1.98 | low | low | kit | 5 | 4 | 0.211 | 0.479 | 1.006 | 0.990 | 8.55 | 13.45 | meets |
| ss_-40C_1.98V_rlow_clow | sheet against the process | ss | -40 | 1.98 | low | low | silicon x1.162 | 5 | - | 0.208 | 0.486 | 1.006 | 0.984 | 5.17 | 15.64 | meets |
| ss_85C_1.62V_rlow_clow | sheet against the process | ss | 85 | 1.62 | low | low | kit | 4 | 4 | 0.279 | 0.399 | 1.009 | 1.281 | 9.30 | 13.45 | meets |
| ss_85C_1.62V_rlow_clow | sheet against the process | ss | 85 | 1.62 | low | low | silicon x0.871 | 4 | - | 0.282 | 0.389 | 1.009 | 1.268 | 8.79 | 11.71 | meets |
| ss_85C_1.98V_rlow_clow | sheet against the process | ss | 85 | 1.98 | low | low | kit | 4 | 4 | 0.279 | 0.608 | 1.006 | 1.282 | 9.29 | 13.45 | meets |
| ss_85C_1.98V_rlow_clow | sheet against the process | ss | 85 | 1.98 | low | low | silicon x0.871 | 3 | - | 0.282 | 0.594 | 1.007 | 1.268 | 8.75 | 11.71 | meets |
| fs_-40C_1.62V_rlow_clow | sheet against the process | fs | -40 | 1.62 | low | low | kit | 5 | 5 | 0.227 | 0.325 | 1.011 | 1.034 | 7.08 | 13.45 | meets |
| fs_-40C_1.62V_rlow_clow | sheet against the process | fs | -40 | 1.62 | low | low | silicon x1.162 | 4 | - | 0.225 | 0.333 | 1.010 | 1.021 | 4.88 | 15.64 | meets |
| fs_-40C_1.98V_rlow_clow | sheet against the process | fs | -40 | 1.98 | low | low | kit | 4 | 5 | 0.227 | 0.493 | 1.006 | 1.032 | 6.52 | 13.45 | meets |
| fs_-40C_1.98V_rlow_clow | sheet against the process | fs | -40 | 1.98 | low | low | silicon x1.162 | 4 | - | 0.225 | 0.499 | 1.006 | 1.019 | 4.88 | 15.64 | meets |
| fs_85C_1.98V_rlow_clow | sheet against the process | fs | 85 | 1.98 | low | low | kit | 3 | 4 | 0.268 | 0.631 | 1.007 | 1.190 | 7.56 | 13.45 | meets |
| fs_85C_1.98V_rlow_clow | sheet against the process | fs | 85 | 1.98 | low | low | silicon x0.871 | 3 | - | 0.270 | 0.626 | 1.008 | 1.188 | 11.45 | 11.71 | meets |
| ff_-40C_1.62V_rhigh_chigh | sheet against the process | ff | -40 | 1.62 | high | high | kit | 3 | 3 | 0.213 | 0.393 | 1.009 | 1.280 | 2.26 | 18.20 | meets |
| ff_-40C_1.62V_rhigh_chigh | sheet against the process | ff | -40 | 1.62 | high | high | silicon x1.182 | 3 | - | 0.205 | 0.427 | 1.007 | 1.392 | 2.78 | 21.51 | meets |
| sf_-40C_1.98V_rhigh_chigh | sheet against the process | sf | -40 | 1.98 | high | high | kit | 3 | 3 | 0.194 | 0.572 | 1.006 | 1.250 | 3.26 | 18.20 | meets |
| sf_-40C_1.98V_rhigh_chigh | sheet against the process | sf | -40 | 1.98 | high | high | silicon x1.182 | 3 | - | 0.184 | 0.631 | 1.006 | 1.397 | 2.38 | 21.51 | meets |
| sf_85C_1.62V_rhigh_chigh | sheet against the process | sf | 85 | 1.62 | high | high | kit | 2 | 2 | 0.252 | 0.579 | 1.009 | 1.969 | 4.67 | 18.20 | misses reset |
| sf_85C_1.62V_rhigh_chigh | sheet against the process | sf | 85 | 1.62 | high | high | silicon x0.853 | 3 | - | 0.266 | 0.508 | 1.010 | 1.736 | 5.44 | 15.51 | meets |
| sf_85C_1.98V_rhigh_chigh | sheet against the process | sf | 85 | 1.98 | high | high | kit | 2 | 2 | 0.252 | 0.844 | 1.006 | 1.969 | 4.58 | 18.20 | misses reset |
| sf_85C_1.98V_rhigh_chigh | sheet against the process | sf | 85 | 1.98 | high | high | silicon x0.853 | 3 | - | 0.265 | 0.746 | 1.006 | 1.735 | 5.48 | 15.51 | meets |
| tt_27C_1.8V_rnom_clow | cap against the sheet | tt | 27 | 1.8 | nom | low | kit | 3 | 4 | 0.260 | 0.483 | 1.008 | 1.236 | 3.61 | 15.83 | meets |
| tt_27C_1.8V_rnom_clow | cap against the sheet | tt | 27 | 1.8 | nom | low | silicon x0.995 | 3 | - | 0.260 | 0.478 | 1.009 | 1.235 | 3.60 | 15.75 | meets |
| tt_27C_1.8V_rnom_chigh | cap against the sheet | tt | 27 | 1.8 | nom | high | kit | 3 | 3 | 0.256 | 0.519 | 1.010 | 1.487 | 4.30 | 15.83 | meets |
| tt_27C_1.8V_rnom_chigh | cap against the sheet | tt | 27 | 1.8 | nom | high | silicon x0.995 | 3 | - | 0.257 | 0.521 | 1.009 | 1.485 | 4.30 | 15.75 | meets |
| ss_-40C_1.62V_rlow_chigh | cap against the sheet | ss | -40 | 1.62 | low | high | kit | 4 | 4 | 0.207 | 0.345 | 1.015 | 1.177 | 10.69 | 13.45 | meets |
| ss_-40C_1.62V_rlow_chigh | cap against the sheet | ss | -40 | 1.62 | low | high | silicon x1.162 | 4 | - | 0.206 | 0.355 | 1.009 | 1.182 | 5.69 | 15.64 | meets |
| ff_85C_1.98V_rhigh_clow | cap against the sheet | ff | 85 | 1.98 | high | low | kit | 3 | 3 | 0.271 | 0.752 | 1.006 | 1.482 | 4.28 | 18.20 | meets |
| ff_85C_1.98V_rhigh_clow | cap against the sheet | ff | 85 | 1.98 | high | low | silicon x0.853 | 3 | - | 0.281 | 0.693 | 1.008 | 1.360 | 4.94 | 15.51 | meets |
| ff_85C_1.62V_rhigh_clow | cap against the sheet | ff | 85 | 1.62 | high | low | kit | 3 | 3 | 0.272 | 0.481 | 1.008 | 1.481 | 4.26 | 18.20 | meets |
| ff_85C_1.62V_rhigh_clow | cap against the sheet | ff | 85 | 1.62 | high | low | silicon x0.853 | 3 | - | 0.282 | 0.441 | 1.010 | 1.360 | 5.00 | 15.51 | meets |
| ff_-40C_1.98V_rhigh_clow | cap against the sheet | ff | -40 | 1.98 | high | low | kit | 4 | 4 | 0.215 | 0.545 | 1.007 | 1.068 | 1.92 | 18.20 | meets |
| ff_-40C_1.98V_rhigh_clow | cap against the sheet | ff | -40 | 1.98 | high | low | silicon x1.182 | 4 | - | 0.207 | 0.584 | 1.006 | 1.168 | 2.37 | 21.51 | meets |
| fs_85C_1.62V_rlow_chigh | cap against the sheet | fs | 85 | 1.62 | low | high | kit | 2 | 4 | 0.262 | 0.409 | 1.008 | 1.403 | 12.33 | 13.45 | misses reset |
| fs_85C_1.62V_rlow_chigh | cap against the sheet | fs | 85 | 1.62 | low | high | silicon x0.871 | 0 | - | 0.001 | - | 0.000 | - | - | 11.71 | misses swing, reset, energy, output |
| sf_-40C_1.62V_rhigh_clow | cap against the sheet | sf | -40 | 1.62 | high | low | kit | 5 | 4 | 0.197 | 0.360 | 1.008 | 1.051 | 2.76 | 18.20 | meets |
| sf_-40C_1.62V_rhigh_clow | cap against the sheet | sf | -40 | 1.62 | high | low | silicon x1.182 | 4 | - | 0.187 | 0.397 | 1.011 | 1.181 | 2.06 | 21.51 | meets |

DC window of each case that missed a row, as `nonfire bench` bisects it from the operating point with a 2 nA kick: the onset (the smallest DC input that fires) and the holding current (the largest that still gives 2 or more spikes after 5 us of a 10 us run), each the last bracket.

| case | rS | onset nA | hold nA |
|---|---|---|---|
| fs_hot | kit | 76.2 to 77.7 | 228.0 to 230.0 |
| fs_hot | silicon | 84.7 to 86.1 | 256.0 to 258.0 |
| sf_85C_1.62V_rhigh_chigh | kit | 49.5 to 50.9 | 130.0 to 132.0 |
| sf_85C_1.62V_rhigh_chigh | silicon | 55.2 to 56.6 | 158.0 to 160.0 |
| sf_85C_1.98V_rhigh_chigh | kit | 49.5 to 50.9 | 130.0 to 132.0 |
| sf_85C_1.98V_rhigh_chigh | silicon | 55.2 to 56.6 | 158.0 to 160.0 |
| fs_85C_1.62V_rlow_chigh | kit | 79.1 to 80.5 | 236.0 to 238.0 |
| fs_85C_1.62V_rlow_chigh | silicon | 87.5 to 88.9 | 268.0 to 270.0 |

## What misses, and why

With the silicon's rS, two cases miss, both fs (slow nfet) at 85 C, 1.62 V on the low sheet:
- fs_hot (low cap): the operating point is left only at 14.5 us, so one spike falls in the window and rows 2, 5 and 6 miss;
- the same with the high cap: the run stays at its operating point for the whole 15 us.

In both cases the onset, bisected with a 2 nA kick, lies at 85 to 89 nA. The operating point is therefore unstable at 100 nA, and a kick makes it fire, but it is only 12 to 15 percent past the onset. The growth from the operating point is slow there, and the run from it cannot show a spike in time.

The cause is the onset at the slow nfet, hot, on the smallest rS. The fold current k nUT / rS and VG_trig / rS both grow as rS falls to 0.740 of nominal, and the slow nfet needs the most gate drive. The plan's budget puts the onset at no more than 70 nA, and here it is 85 to 89 nA. With the kit's rS the onset at fs_hot is 76 to 78 nA, and the run fires, but its first spike comes only at 9.5 us.

With the kit's rS, three cases hold only 2 cycles:
- sf at 85 C on the high sheet, at 1.62 and at 1.98 V (interval 1.97 us). Their holding current is 130 to 132 nA, so 100 nA is close to the hold. There the thyristor turns off slowly after each discharge (at 1.62 V, vmem sits near 0.71 V with out high for about 1.1 us of each 1.97 us), and the interval grows.
- fs at 85 C, 1.62 V, low sheet, high cap (interval 1.40 us, first spike at 12.3 us).

On silicon the high sheet at 85 C gives 0.853 of the kit's rS, and the two sf cases then hold 3 cycles. The kit's rS at 85 C on the high sheet corresponds to no silicon sheet within the kit's corners. The sign-off corners use the kit's rS as well, so these cases are kept all the same.

The two edges pull rS in opposite directions: the onset at the slow nfet wants a larger rS or a smaller k, and the hold at the fast nfet wants a smaller rS or a larger k. `nonfire size` met neither edge's target at every cell of the grid (best worst margin -0.206, run `runs/2026-12-25-lif-size`).

## Attempts to mend it by size

Each attempt is an edit of a copy of the extracted netlist (no new layout), run by the scratch script `runs/2026-12-25-lif-crossings-attempts.py`, committed beside this report:
- rS through the length of every strip;
- M1, M4 and M5 through W and L, with the drain and source areas left as extracted;
- k by dropping instances of M3.

It runs the spike bench from the operating point at the cases that bound the window. Each cell gives the cycles in the last 5 us and, where two or more spikes fall in the window, the mean interval. The table is the script's output.

| attempt | fs_hot silicon | fs_85C_1.62V_rlow_chigh silicon | fs_85C_1.62V_rlow_chigh kit | sf_85C_1.62V_rhigh_chigh kit | sf_85C_1.62V_rhigh_chigh silicon | sf_cold silicon | ff_cold silicon | ff_hot kit | ff_hot silicon | ss_cold kit | tt kit |
|---|---|---|---|---|---|---|---|---|---|---|---|
| as drawn | 0 | 0 | 2 (1.41 us) | 2 (1.97 us) | 3 (1.74 us) | 3 (1.40 us) | 3 (1.39 us) | 3 (1.79 us) | 3 (1.64 us) | 5 (0.99 us) | 3 (1.36 us) |
| rS +10 % | 4 (1.18 us) | 2 (1.34 us) | 3 (1.43 us) | 2 (2.25 us) | 3 (1.85 us) | 2 (1.59 us) | 3 (1.52 us) | 2 (1.95 us) | 3 (1.72 us) | 5 (0.99 us) | 3 (1.40 us) |
| M1 L 6.38 -> 12 um | 3 (1.45 us) | 2 (1.74 us) | 3 (1.73 us) | 2 (2.24 us) | 2 (2.01 us) | 3 (1.78 us) | 3 (1.72 us) | 2 (2.05 us) | 2 (1.91 us) | 3 (1.29 us) | 3 (1.63 us) |
| M1 W 0.76 -> 0.42 um | 0 | 0 | 3 (1.47 us) | 2 (2.01 us) | 3 (1.79 us) | 3 (1.26 us) | 3 (1.24 us) | 2 (1.80 us) | 3 (1.66 us) | 5 (0.86 us) | 3 (1.32 us) |
| k 4 -> 3 | 4 (1.22 us) | 3 (1.47 us) | 3 (1.48 us) | 0 | 1 | 1 | 2 (1.89 us) | 2 (2.26 us) | 2 (1.82 us) | 4 (1.04 us) | 3 (1.47 us) |
| k 4 -> 3, rS -10 % | 4 (1.22 us) | 3 (1.47 us) | 3 (1.48 us) | 2 (2.16 us) | 2 (1.80 us) | 2 (1.64 us) | 2 (1.57 us) | 2 (1.92 us) | 2 (1.70 us) | 5 (1.04 us) | 3 (1.41 us) |
| M4, M5 L 0.41 -> 0.6 um, rS +10 % | 4 (1.21 us) | 3 (1.46 us) | 3 (1.46 us) | 2 (2.19 us) | 2 (1.84 us) | 2 (1.58 us) | 3 (1.54 us) | 2 (1.93 us) | 3 (1.72 us) | 4 (1.00 us) | 3 (1.42 us) |
| M4, M5 L 0.41 -> 0.8 um, rS +20 % | 3 (1.24 us) | 3 (1.49 us) | 3 (1.50 us) | 1 | 1 | 2 (1.96 us) | 2 (1.81 us) | 1 | 2 (1.85 us) | 4 (1.02 us) | 3 (1.51 us) |

No attempt holds 3 cycles in every column:
- rS 10 % longer mends fs_hot. It leaves the high-cap case at 2 cycles and takes sf_cold (silicon) and ff_hot (kit) to 2.
- k = 3 mends both slow-nfet cases but takes every fast-nfet case to 2 or fewer, and sf at 85 C on the high sheet to 0.
- k = 3 with rS 10 % shorter still leaves every fast-nfet case at 2.
- A longer M1 lowers the onset but lengthens every interval, because VTH rises and the swing grows to about 0.33 V.
- A narrower M1 leaves fs_hot silent.
- A longer M4 and M5 do not raise the holding current enough to pay for the longer rS.

The design therefore stays as it is. The cases stay open in `signoff/pending` with their figures.

Sizing alone has not closed the window: neither these attempts nor the search reached it. The plan keeps two changes of circuit open for this (the plan's section 1.5):
- rS returned to a bias VS from an nfet replica of M4, so that the trigger tracks the nfet's threshold;
- positive feedback from the detector into ng.

Neither is built, and neither has been simulated here.

## What stays in sign-off

- `spike_silicon_rs` (seven corners) holds rows 1, 2, 5 and 6 as the project rows `silicon_swing`, `silicon_reset`, `silicon_energy` and `silicon_output`, and `silicon_rs` holds its rS to the factor times the netlist's rS within 2 %.
- `spike_crossings` runs the three cases that missed with the kit's rS or the silicon's: sf at 85 C on the high sheet at 1.62 and 1.98 V, and fs at 85 C, 1.62 V, on the low sheet with the high cap. The fs_hot case is already the sign-off corner fs_hot under `spike_silicon_rs`. signoff's corners cannot set the cap against the sheet, so this bench writes each case's model header itself. Its four rows (`crossing_swing`, `crossing_reset`, `crossing_energy` and `crossing_output`, the worst over its cases) hold at one corner, with the reason in `signoff/lif.toml`.

The sign-off run (`signoff run signoff/lif.toml`, SIGNOFF OPEN):

| corner | rs_factor | kit's rS Mohm | silicon's rS Mohm | rs_hand_error_pct | swing V | cycles | energy pJ | out peak | interval us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9951 | 15.83 | 15.75 | 0.0001 | 0.258 | 3 | 0.499 | 1.008 | 1.356 |
| ss_cold | 1.1622 | 13.45 | 15.64 | 0.0074 | 0.208 | 5 | 0.329 | 1.007 | 0.986 |
| ff_hot | 0.8525 | 18.20 | 15.51 | 0.0101 | 0.278 | 3 | 0.746 | 1.006 | 1.645 |
| ff_hot_lowv | 0.8525 | 18.20 | 15.51 | 0.0101 | 0.279 | 3 | 0.484 | 1.016 | 1.644 |
| ff_cold | 1.1817 | 18.20 | 21.51 | 0.0081 | 0.204 | 3 | 0.625 | 1.007 | 1.388 |
| fs_hot | 0.8705 | 13.45 | 11.71 | 0.0083 | 0.251 | 0 | not printed | 0 | - |
| sf_cold | 1.1817 | 18.20 | 21.51 | 0.0081 | 0.184 | 3 | 0.438 | 1.008 | 1.400 |

`spike_crossings` gave the worst over its cases: 0 cycles, a swing of 0.0006 V and an output peak of 0, all from fs at 85 C, 1.62 V, low sheet, high cap with the silicon's rS. No energy was printed, because that case gives no two spikes. The seven rows that miss are in `signoff/pending`.

## CI time

The clean clone of 4ef0845 passed `.ci/run`, run as `taskset -c 0,1 bash .ci/run` with an empty HOME, in 2219 s on 2 cores. The job ended SIGNOFF OPEN, with every failure on the pending list. Of that time, pytest took 721 s (391 passed, 8 listed misses) and signoff's spec group 1489 s. The spec group includes `spike_silicon_rs` (seven runs) and `spike_crossings` (six spike runs, at one corner). After the review commit 47902c3, the clean clone passed again on 2 cores in 2229 s (SIGNOFF OPEN; pytest 710 s with 394 passed and 8 listed misses, spec 1511 s). The 2-core time of the bench issue was 2357 s. That run predates the review commit e99db94, which took the supplies from the spec file.

## Checks of our own

- `tests/test_silicon_rs.py`:
  - the factor against a hand calculation at three corners (1.1817075 at -40 C on the high sheet, 0.87052 at 85 C on the low sheet, 0.9950708 at 27 C on the nominal sheet);
  - the sheet from the header, at corner_factor 1 and 0.5;
  - every strip length scaled and nothing else, continuation lines included;
  - a netlist with no xhigh_po instance, or with a length that is not a plain number (a parameter, a suffix, negative, missing, given twice), fails with one line; the command bench then writes nothing and runs nothing;
  - a header without a sheet, with two sheets, without corner_factor, or with the sheet drawn per sample, fails.
- `tests/test_silicon_rs_sim.py` (fs_hot, schematic, about 25 s): `rs_kit_ohm` against rS from the separate deck `rs.sp.j2` within 0.5 %, `rs_ohm` against the factor times that rS within 1 %, and rS against the nominal rS at tt: 0.740 within 0.004, the case that ngspice alone cannot give (listed miss `test_rs_hot_low_sheet`).
- `tests/test_crossings.py`:
  - the case list holds every crossing of the plan, each case once;
  - the limits are read from the locked file;
  - a figure just past each of the four limits misses, and a missing figure misses;
  - the worst over the cases is tested with unequal values in both orders;
  - a case without energy leaves the worst energy out, so its row fails;
  - unknown cases, a missing environment and a garbled or missing limits file fail.
