# The full grid of the signed-off neuron, on the schematic

Command, on a worktree of commit 607929d (the sizes of `designs/lif.sizes.toml`, k = 4, 38 strips):

```
taskset -c 0,1,5,6,7 nonfire crossings lif --full --workers 5
```

It ran every cell of the specification's ranges, 405 cells each with the kit's rS and with the silicon's. Each cell ran the spike bench from the operating point (15 us at 100 nA) and 10 us at 0 nA. That is 1620 runs, taking 5539 s on 5 cores with the window bisections. Other work shared the machine's remaining three cores. The every-cell table (810 rows) stays in the run folder and is not committed. The summary, the window at the bounding cells and every row that misses a check are below, as the command wrote them.

## What it shows

- Only one cell misses a row of the specification: sf, 85 C, 1.62 V, high sheet, high cap, with the kit's rS, gives 2 cycles. Its interval is 1.64 us. With the silicon's rS (0.853 of the kit's) the same cell gives 3 cycles.
- No cell fires at 0 nA.
- The first spike is the weak point. Leaving the operating point with no kick takes longer than the plan's 4 us at 73 cells with the kit's rS and 86 with the silicon's. The longest wait is 7.88 us with the kit's rS and 10.8 us with the silicon's, both at fs, 85 C, 1.98 V, low sheet, high cap. Almost all of these cells are on the low sheet, where rS is smallest and the onset comes closest to 100 nA. The rest are at fs, ss and tt hot on the nominal sheet with the silicon's rS, and 2 cells at fs, 85 C on the high sheet with the silicon's rS.
- The window is narrow at both ends. The onset reaches 74.8 nA with the kit's rS and 83.3 nA with the silicon's at fs, 85 C, low sheet, high cap, above the plan's 60 nA on the schematic. The holding current falls to 132 to 134 nA at sf, 85 C, high sheet, high cap with the kit's rS, at the 130 nA floor. Neither end moves with the supply, because the firing stage runs from vmem.
- The sign-off corners see little of this. They pair the cap with the sheet (low with low at fs_hot and ss_cold), while 133 of the 159 rows that are slow to start have the cap at nominal or against the sheet (66 low sheet with high cap, 47 low sheet with nominal cap).

## Summary


| rS | cells | meet all | worst cycles | worst swing_v | worst energy_pj | worst out_peak_ratio | worst interval_us | worst first_spike_us | spikes at 0 nA |
|---|---|---|---|---|---|---|---|---|---|
| kit | 405 | 331 | 2 (sf_85C_1.62V_rhigh_chigh) | 0.194 (sf_-40C_1.98V_rhigh_chigh) | 0.577 (sf_85C_1.98V_rhigh_chigh) | 1 (fs_85C_1.98V_rlow_cnom) | 1.64 (sf_85C_1.98V_rhigh_chigh) | 7.88 (fs_85C_1.98V_rlow_chigh) | 0 cells fire or failed |
| silicon | 405 | 319 | 3 (tt_27C_1.98V_rnom_chigh) | 0.185 (sf_-40C_1.98V_rhigh_chigh) | 0.515 (ff_85C_1.98V_rhigh_chigh) | 1 (fs_85C_1.98V_rlow_chigh) | 1.45 (sf_85C_1.8V_rhigh_chigh) | 10.8 (fs_85C_1.98V_rlow_chigh) | 0 cells fire or failed |

| rS | check | cells that miss it |
|---|---|---|
| kit | first spike | 73 |
| kit | reset | 1 |
| silicon | first spike | 86 |

## DC window at the bounding cells

| cell | rS | why | onset nA | hold nA |
|---|---|---|---|---|
| fs_85C_1.62V_rlow_chigh | kit | last first spike | 73.4 to 74.8 | 244.0 to 246.0 |
| fs_85C_1.62V_rlow_chigh | silicon | last first spike | 81.9 to 83.3 | 286.0 to 288.0 |
| fs_85C_1.8V_rlow_chigh | kit | last first spike | 73.4 to 74.8 | 244.0 to 246.0 |
| fs_85C_1.8V_rlow_chigh | silicon | last first spike | 81.9 to 83.3 | 286.0 to 288.0 |
| fs_85C_1.98V_rlow_chigh | kit | last first spike | 73.4 to 74.8 | 244.0 to 246.0 |
| fs_85C_1.98V_rlow_chigh | silicon | last first spike | 81.9 to 83.3 | 286.0 to 288.0 |
| sf_85C_1.62V_rhigh_chigh | kit | longest interval | 43.9 to 45.3 | 132.0 to 134.0 |
| sf_85C_1.62V_rhigh_chigh | silicon | longest interval | 49.5 to 50.9 | 160.0 to 162.0 |
| sf_85C_1.8V_rhigh_chigh | kit | longest interval | 43.9 to 45.3 | 132.0 to 134.0 |
| sf_85C_1.8V_rhigh_chigh | silicon | longest interval | 49.5 to 50.9 | 160.0 to 162.0 |
| sf_85C_1.98V_rhigh_chigh | kit | longest interval | 45.3 to 46.7 | 132.0 to 134.0 |
| sf_85C_1.98V_rhigh_chigh | silicon | longest interval | 49.5 to 50.9 | 160.0 to 162.0 |

## Cells that miss a check

| cell | process | temp C | vdd V | res | cap | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | spikes at 0 nA | rS Mohm | rows 1, 2, 5, 6, first spike, zero input |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-40C_1.62V_rlow_cnom | tt | -40 | 1.62 | low | nom | kit | 5 | 0.214 | 0.235 | 1.008 | 0.944 | 4.71 | 0 | 13.45 | misses first spike |
| tt_-40C_1.62V_rlow_chigh | tt | -40 | 1.62 | low | high | kit | 5 | 0.213 | 0.247 | 1.008 | 1.048 | 5.97 | 0 | 13.45 | misses first spike |
| tt_-40C_1.62V_rlow_chigh | tt | -40 | 1.62 | low | high | silicon x1.162 | 4 | 0.209 | 0.255 | 1.008 | 1.047 | 4.27 | 0 | 15.64 | misses first spike |
| tt_-40C_1.8V_rlow_chigh | tt | -40 | 1.8 | low | high | kit | 5 | 0.213 | 0.293 | 1.007 | 1.048 | 4.82 | 0 | 13.45 | misses first spike |
| tt_-40C_1.98V_rlow_cnom | tt | -40 | 1.98 | low | nom | kit | 5 | 0.214 | 0.337 | 1.007 | 0.943 | 4.62 | 0 | 13.45 | misses first spike |
| tt_-40C_1.98V_rlow_chigh | tt | -40 | 1.98 | low | high | kit | 4 | 0.213 | 0.351 | 1.007 | 1.047 | 5.56 | 0 | 13.45 | misses first spike |
| tt_-40C_1.98V_rlow_chigh | tt | -40 | 1.98 | low | high | silicon x1.162 | 5 | 0.209 | 0.357 | 1.008 | 1.046 | 4.06 | 0 | 15.64 | misses first spike |
| tt_27C_1.62V_rlow_clow | tt | 27 | 1.62 | low | low | kit | 5 | 0.259 | 0.251 | 1.009 | 0.993 | 4.26 | 0 | 13.45 | misses first spike |
| tt_27C_1.62V_rlow_clow | tt | 27 | 1.62 | low | low | silicon x0.995 | 5 | 0.259 | 0.250 | 1.009 | 0.992 | 4.29 | 0 | 13.39 | misses first spike |
| tt_27C_1.62V_rlow_cnom | tt | 27 | 1.62 | low | nom | kit | 4 | 0.258 | 0.268 | 1.008 | 1.115 | 5.25 | 0 | 13.45 | misses first spike |
| tt_27C_1.62V_rlow_cnom | tt | 27 | 1.62 | low | nom | silicon x0.995 | 4 | 0.258 | 0.265 | 1.009 | 1.114 | 5.04 | 0 | 13.39 | misses first spike |
| tt_27C_1.62V_rlow_chigh | tt | 27 | 1.62 | low | high | kit | 4 | 0.256 | 0.286 | 1.009 | 1.243 | 5.76 | 0 | 13.45 | misses first spike |
| tt_27C_1.62V_rlow_chigh | tt | 27 | 1.62 | low | high | silicon x0.995 | 4 | 0.256 | 0.287 | 1.009 | 1.242 | 5.49 | 0 | 13.39 | misses first spike |
| tt_27C_1.8V_rlow_clow | tt | 27 | 1.8 | low | low | kit | 5 | 0.259 | 0.304 | 1.007 | 0.993 | 4.12 | 0 | 13.45 | misses first spike |
| tt_27C_1.8V_rlow_clow | tt | 27 | 1.8 | low | low | silicon x0.995 | 5 | 0.259 | 0.305 | 1.008 | 0.993 | 4.12 | 0 | 13.39 | misses first spike |
| tt_27C_1.8V_rlow_cnom | tt | 27 | 1.8 | low | nom | kit | 5 | 0.257 | 0.323 | 1.009 | 1.115 | 4.48 | 0 | 13.45 | misses first spike |
| tt_27C_1.8V_rlow_cnom | tt | 27 | 1.8 | low | nom | silicon x0.995 | 4 | 0.258 | 0.321 | 1.007 | 1.114 | 4.95 | 0 | 13.39 | misses first spike |
| tt_27C_1.8V_rlow_chigh | tt | 27 | 1.8 | low | high | kit | 4 | 0.256 | 0.340 | 1.009 | 1.243 | 5.74 | 0 | 13.45 | misses first spike |
| tt_27C_1.8V_rlow_chigh | tt | 27 | 1.8 | low | high | silicon x0.995 | 4 | 0.256 | 0.341 | 1.007 | 1.242 | 5.51 | 0 | 13.39 | misses first spike |
| tt_27C_1.98V_rlow_clow | tt | 27 | 1.98 | low | low | kit | 5 | 0.259 | 0.365 | 1.007 | 0.994 | 4.10 | 0 | 13.45 | misses first spike |
| tt_27C_1.98V_rlow_clow | tt | 27 | 1.98 | low | low | silicon x0.995 | 4 | 0.259 | 0.367 | 1.006 | 0.992 | 4.04 | 0 | 13.39 | misses first spike |
| tt_27C_1.98V_rlow_cnom | tt | 27 | 1.98 | low | nom | kit | 4 | 0.257 | 0.387 | 1.006 | 1.116 | 5.16 | 0 | 13.45 | misses first spike |
| tt_27C_1.98V_rlow_cnom | tt | 27 | 1.98 | low | nom | silicon x0.995 | 5 | 0.258 | 0.382 | 1.008 | 1.115 | 4.58 | 0 | 13.39 | misses first spike |
| tt_27C_1.98V_rlow_chigh | tt | 27 | 1.98 | low | high | kit | 4 | 0.256 | 0.406 | 1.007 | 1.242 | 5.62 | 0 | 13.45 | misses first spike |
| tt_27C_1.98V_rlow_chigh | tt | 27 | 1.98 | low | high | silicon x0.995 | 4 | 0.256 | 0.401 | 1.006 | 1.241 | 5.53 | 0 | 13.39 | misses first spike |
| tt_85C_1.62V_rlow_clow | tt | 85 | 1.62 | low | low | silicon x0.871 | 5 | 0.279 | 0.260 | 1.008 | 1.034 | 5.06 | 0 | 11.71 | misses first spike |
| tt_85C_1.62V_rlow_cnom | tt | 85 | 1.62 | low | nom | silicon x0.871 | 4 | 0.278 | 0.279 | 1.009 | 1.167 | 6.31 | 0 | 11.71 | misses first spike |
| tt_85C_1.62V_rlow_chigh | tt | 85 | 1.62 | low | high | silicon x0.871 | 4 | 0.277 | 0.296 | 1.007 | 1.306 | 7.64 | 0 | 11.71 | misses first spike |
| tt_85C_1.8V_rlow_clow | tt | 85 | 1.8 | low | low | silicon x0.871 | 5 | 0.279 | 0.316 | 1.006 | 1.034 | 5.05 | 0 | 11.71 | misses first spike |
| tt_85C_1.8V_rlow_cnom | tt | 85 | 1.8 | low | nom | kit | 4 | 0.276 | 0.352 | 1.008 | 1.197 | 4.87 | 0 | 13.45 | misses first spike |
| tt_85C_1.8V_rlow_cnom | tt | 85 | 1.8 | low | nom | silicon x0.871 | 4 | 0.278 | 0.337 | 1.007 | 1.167 | 6.33 | 0 | 11.71 | misses first spike |
| tt_85C_1.8V_rlow_chigh | tt | 85 | 1.8 | low | high | kit | 3 | 0.275 | 0.374 | 1.009 | 1.337 | 5.43 | 0 | 13.45 | misses first spike |
| tt_85C_1.8V_rlow_chigh | tt | 85 | 1.8 | low | high | silicon x0.871 | 4 | 0.277 | 0.357 | 1.008 | 1.307 | 7.66 | 0 | 11.71 | misses first spike |
| tt_85C_1.8V_rnom_chigh | tt | 85 | 1.8 | nom | high | silicon x0.862 | 3 | 0.274 | 0.370 | 1.008 | 1.315 | 4.60 | 0 | 13.63 | misses first spike |
| tt_85C_1.98V_rlow_clow | tt | 85 | 1.98 | low | low | silicon x0.871 | 5 | 0.279 | 0.403 | 1.006 | 1.034 | 5.04 | 0 | 11.71 | misses first spike |
| tt_85C_1.98V_rlow_cnom | tt | 85 | 1.98 | low | nom | silicon x0.871 | 4 | 0.278 | 0.425 | 1.006 | 1.167 | 6.40 | 0 | 11.71 | misses first spike |
| tt_85C_1.98V_rlow_chigh | tt | 85 | 1.98 | low | high | silicon x0.871 | 4 | 0.277 | 0.460 | 1.008 | 1.307 | 7.65 | 0 | 11.71 | misses first spike |
| tt_85C_1.98V_rnom_cnom | tt | 85 | 1.98 | nom | nom | silicon x0.862 | 3 | 0.275 | 0.437 | 1.007 | 1.176 | 4.12 | 0 | 13.63 | misses first spike |
| tt_85C_1.98V_rnom_chigh | tt | 85 | 1.98 | nom | high | silicon x0.862 | 3 | 0.274 | 0.462 | 1.006 | 1.318 | 4.59 | 0 | 13.63 | misses first spike |
| ss_-40C_1.62V_rlow_cnom | ss | -40 | 1.62 | low | nom | kit | 5 | 0.209 | 0.233 | 1.008 | 0.934 | 4.34 | 0 | 13.45 | misses first spike |
| ss_-40C_1.62V_rlow_chigh | ss | -40 | 1.62 | low | high | kit | 4 | 0.208 | 0.247 | 1.008 | 1.037 | 4.74 | 0 | 13.45 | misses first spike |
| ss_-40C_1.62V_rlow_chigh | ss | -40 | 1.62 | low | high | silicon x1.162 | 4 | 0.204 | 0.250 | 1.009 | 1.028 | 4.50 | 0 | 15.64 | misses first spike |
| ss_-40C_1.8V_rlow_cnom | ss | -40 | 1.8 | low | nom | kit | 6 | 0.209 | 0.273 | 1.007 | 0.933 | 4.52 | 0 | 13.45 | misses first spike |
| ss_-40C_1.8V_rlow_chigh | ss | -40 | 1.8 | low | high | kit | 4 | 0.207 | 0.288 | 1.009 | 1.037 | 5.46 | 0 | 13.45 | misses first spike |
| ss_-40C_1.98V_rlow_cnom | ss | -40 | 1.98 | low | nom | kit | 6 | 0.209 | 0.327 | 1.008 | 0.933 | 4.52 | 0 | 13.45 | misses first spike |
| ss_-40C_1.98V_rlow_chigh | ss | -40 | 1.98 | low | high | kit | 4 | 0.207 | 0.343 | 1.009 | 1.036 | 5.46 | 0 | 13.45 | misses first spike |
| ss_27C_1.62V_rlow_cnom | ss | 27 | 1.62 | low | nom | kit | 4 | 0.253 | 0.262 | 1.008 | 1.100 | 4.04 | 0 | 13.45 | misses first spike |
| ss_27C_1.62V_rlow_cnom | ss | 27 | 1.62 | low | nom | silicon x0.995 | 4 | 0.253 | 0.259 | 1.008 | 1.099 | 4.03 | 0 | 13.39 | misses first spike |
| ss_27C_1.62V_rlow_chigh | ss | 27 | 1.62 | low | high | kit | 4 | 0.251 | 0.279 | 1.009 | 1.225 | 4.53 | 0 | 13.45 | misses first spike |
| ss_27C_1.62V_rlow_chigh | ss | 27 | 1.62 | low | high | silicon x0.995 | 4 | 0.252 | 0.276 | 1.023 | 1.225 | 4.57 | 0 | 13.39 | misses first spike |
| ss_27C_1.8V_rlow_cnom | ss | 27 | 1.8 | low | nom | kit | 4 | 0.253 | 0.311 | 1.008 | 1.100 | 4.04 | 0 | 13.45 | misses first spike |
| ss_27C_1.8V_rlow_cnom | ss | 27 | 1.8 | low | nom | silicon x0.995 | 4 | 0.253 | 0.314 | 1.008 | 1.099 | 4.03 | 0 | 13.39 | misses first spike |
| ss_27C_1.8V_rlow_chigh | ss | 27 | 1.8 | low | high | kit | 4 | 0.251 | 0.333 | 1.007 | 1.225 | 4.53 | 0 | 13.45 | misses first spike |
| ss_27C_1.8V_rlow_chigh | ss | 27 | 1.8 | low | high | silicon x0.995 | 4 | 0.252 | 0.329 | 1.009 | 1.225 | 4.57 | 0 | 13.39 | misses first spike |
| ss_27C_1.98V_rlow_cnom | ss | 27 | 1.98 | low | nom | kit | 4 | 0.253 | 0.373 | 1.007 | 1.100 | 4.05 | 0 | 13.45 | misses first spike |
| ss_27C_1.98V_rlow_cnom | ss | 27 | 1.98 | low | nom | silicon x0.995 | 4 | 0.253 | 0.369 | 1.008 | 1.099 | 4.04 | 0 | 13.39 | misses first spike |
| ss_27C_1.98V_rlow_chigh | ss | 27 | 1.98 | low | high | kit | 4 | 0.251 | 0.393 | 1.007 | 1.225 | 4.54 | 0 | 13.45 | misses first spike |
| ss_27C_1.98V_rlow_chigh | ss | 27 | 1.98 | low | high | silicon x0.995 | 4 | 0.252 | 0.398 | 1.007 | 1.225 | 4.58 | 0 | 13.39 | misses first spike |
| ss_85C_1.62V_rlow_clow | ss | 85 | 1.62 | low | low | kit | 5 | 0.273 | 0.265 | 1.009 | 1.044 | 4.19 | 0 | 13.45 | misses first spike |
| ss_85C_1.62V_rlow_clow | ss | 85 | 1.62 | low | low | silicon x0.871 | 5 | 0.274 | 0.255 | 1.008 | 1.024 | 5.94 | 0 | 11.71 | misses first spike |
| ss_85C_1.62V_rlow_cnom | ss | 85 | 1.62 | low | nom | kit | 4 | 0.272 | 0.283 | 1.008 | 1.175 | 4.77 | 0 | 13.45 | misses first spike |
| ss_85C_1.62V_rlow_cnom | ss | 85 | 1.62 | low | nom | silicon x0.871 | 4 | 0.273 | 0.272 | 1.009 | 1.156 | 7.31 | 0 | 11.71 | misses first spike |
| ss_85C_1.62V_rlow_chigh | ss | 85 | 1.62 | low | high | kit | 3 | 0.270 | 0.300 | 1.009 | 1.312 | 5.94 | 0 | 13.45 | misses first spike |
| ss_85C_1.62V_rlow_chigh | ss | 85 | 1.62 | low | high | silicon x0.871 | 4 | 0.272 | 0.288 | 1.010 | 1.293 | 8.89 | 0 | 11.71 | misses first spike |
| ss_85C_1.8V_rlow_clow | ss | 85 | 1.8 | low | low | kit | 4 | 0.273 | 0.318 | 1.007 | 1.045 | 4.36 | 0 | 13.45 | misses first spike |
| ss_85C_1.8V_rlow_cnom | ss | 85 | 1.8 | low | nom | kit | 4 | 0.271 | 0.338 | 1.008 | 1.176 | 5.38 | 0 | 13.45 | misses first spike |
| ss_85C_1.8V_rlow_cnom | ss | 85 | 1.8 | low | nom | silicon x0.871 | 4 | 0.273 | 0.330 | 1.008 | 1.156 | 4.87 | 0 | 11.71 | misses first spike |
| ss_85C_1.8V_rlow_chigh | ss | 85 | 1.8 | low | high | kit | 4 | 0.270 | 0.358 | 1.009 | 1.313 | 6.70 | 0 | 13.45 | misses first spike |
| ss_85C_1.8V_rlow_chigh | ss | 85 | 1.8 | low | high | silicon x0.871 | 4 | 0.272 | 0.345 | 1.010 | 1.293 | 6.13 | 0 | 11.71 | misses first spike |
| ss_85C_1.8V_rnom_chigh | ss | 85 | 1.8 | nom | high | silicon x0.862 | 4 | 0.269 | 0.355 | 1.008 | 1.290 | 4.35 | 0 | 13.63 | misses first spike |
| ss_85C_1.98V_rlow_clow | ss | 85 | 1.98 | low | low | silicon x0.871 | 4 | 0.274 | 0.380 | 1.007 | 1.025 | 4.73 | 0 | 11.71 | misses first spike |
| ss_85C_1.98V_rlow_cnom | ss | 85 | 1.98 | low | nom | silicon x0.871 | 4 | 0.273 | 0.402 | 1.006 | 1.155 | 5.93 | 0 | 11.71 | misses first spike |
| ss_85C_1.98V_rlow_chigh | ss | 85 | 1.98 | low | high | kit | 3 | 0.270 | 0.433 | 1.006 | 1.314 | 4.39 | 0 | 13.45 | misses first spike |
| ss_85C_1.98V_rlow_chigh | ss | 85 | 1.98 | low | high | silicon x0.871 | 3 | 0.272 | 0.418 | 1.007 | 1.293 | 7.27 | 0 | 11.71 | misses first spike |
| ss_85C_1.98V_rnom_chigh | ss | 85 | 1.98 | nom | high | silicon x0.862 | 3 | 0.269 | 0.445 | 1.007 | 1.291 | 4.36 | 0 | 13.63 | misses first spike |
| ff_-40C_1.8V_rlow_chigh | ff | -40 | 1.8 | low | high | kit | 5 | 0.218 | 0.302 | 1.008 | 1.062 | 4.72 | 0 | 13.45 | misses first spike |
| ff_-40C_1.98V_rlow_chigh | ff | -40 | 1.98 | low | high | kit | 5 | 0.218 | 0.365 | 1.007 | 1.062 | 4.77 | 0 | 13.45 | misses first spike |
| ff_85C_1.62V_rlow_cnom | ff | 85 | 1.62 | low | nom | silicon x0.871 | 4 | 0.282 | 0.291 | 1.009 | 1.182 | 4.53 | 0 | 11.71 | misses first spike |
| ff_85C_1.62V_rlow_chigh | ff | 85 | 1.62 | low | high | kit | 3 | 0.279 | 0.327 | 1.009 | 1.368 | 4.12 | 0 | 13.45 | misses first spike |
| ff_85C_1.62V_rlow_chigh | ff | 85 | 1.62 | low | high | silicon x0.871 | 4 | 0.281 | 0.309 | 1.008 | 1.324 | 5.18 | 0 | 11.71 | misses first spike |
| ff_85C_1.8V_rlow_clow | ff | 85 | 1.8 | low | low | silicon x0.871 | 5 | 0.283 | 0.323 | 1.009 | 1.046 | 4.06 | 0 | 11.71 | misses first spike |
| ff_85C_1.8V_rlow_cnom | ff | 85 | 1.8 | low | nom | silicon x0.871 | 3 | 0.282 | 0.346 | 1.007 | 1.183 | 5.27 | 0 | 11.71 | misses first spike |
| ff_85C_1.8V_rlow_chigh | ff | 85 | 1.8 | low | high | kit | 3 | 0.279 | 0.392 | 1.007 | 1.368 | 4.05 | 0 | 13.45 | misses first spike |
| ff_85C_1.8V_rlow_chigh | ff | 85 | 1.8 | low | high | silicon x0.871 | 3 | 0.281 | 0.384 | 1.007 | 1.325 | 5.81 | 0 | 11.71 | misses first spike |
| ff_85C_1.98V_rlow_clow | ff | 85 | 1.98 | low | low | silicon x0.871 | 4 | 0.283 | 0.433 | 1.006 | 1.045 | 4.67 | 0 | 11.71 | misses first spike |
| ff_85C_1.98V_rlow_cnom | ff | 85 | 1.98 | low | nom | silicon x0.871 | 4 | 0.282 | 0.438 | 1.007 | 1.183 | 5.22 | 0 | 11.71 | misses first spike |
| ff_85C_1.98V_rlow_chigh | ff | 85 | 1.98 | low | high | silicon x0.871 | 4 | 0.281 | 0.486 | 1.006 | 1.325 | 6.55 | 0 | 11.71 | misses first spike |
| sf_-40C_1.8V_rlow_chigh | sf | -40 | 1.8 | low | high | kit | 5 | 0.201 | 0.297 | 1.007 | 1.018 | 4.42 | 0 | 13.45 | misses first spike |
| sf_-40C_1.98V_rlow_chigh | sf | -40 | 1.98 | low | high | kit | 5 | 0.201 | 0.352 | 1.007 | 1.017 | 4.43 | 0 | 13.45 | misses first spike |
| sf_27C_1.62V_rlow_chigh | sf | 27 | 1.62 | low | high | kit | 4 | 0.246 | 0.298 | 1.009 | 1.262 | 4.04 | 0 | 13.45 | misses first spike |
| sf_27C_1.8V_rlow_chigh | sf | 27 | 1.8 | low | high | silicon x0.995 | 4 | 0.246 | 0.358 | 1.008 | 1.260 | 4.02 | 0 | 13.39 | misses first spike |
| sf_27C_1.98V_rlow_chigh | sf | 27 | 1.98 | low | high | kit | 4 | 0.246 | 0.430 | 1.007 | 1.261 | 4.05 | 0 | 13.45 | misses first spike |
| sf_85C_1.62V_rlow_clow | sf | 85 | 1.62 | low | low | silicon x0.871 | 4 | 0.274 | 0.273 | 1.009 | 1.066 | 5.11 | 0 | 11.71 | misses first spike |
| sf_85C_1.62V_rlow_cnom | sf | 85 | 1.62 | low | nom | silicon x0.871 | 4 | 0.273 | 0.295 | 1.008 | 1.205 | 5.65 | 0 | 11.71 | misses first spike |
| sf_85C_1.62V_rlow_chigh | sf | 85 | 1.62 | low | high | kit | 3 | 0.269 | 0.341 | 1.009 | 1.413 | 4.37 | 0 | 13.45 | misses first spike |
| sf_85C_1.62V_rlow_chigh | sf | 85 | 1.62 | low | high | silicon x0.871 | 3 | 0.272 | 0.314 | 1.010 | 1.350 | 6.56 | 0 | 11.71 | misses first spike |
| sf_85C_1.62V_rhigh_chigh | sf | 85 | 1.62 | high | high | kit | 2 | 0.253 | 0.411 | 1.010 | 1.640 | 1.62 | 0 | 18.20 | misses reset |
| sf_85C_1.8V_rlow_clow | sf | 85 | 1.8 | low | low | silicon x0.871 | 4 | 0.274 | 0.334 | 1.007 | 1.067 | 4.20 | 0 | 11.71 | misses first spike |
| sf_85C_1.8V_rlow_cnom | sf | 85 | 1.8 | low | nom | silicon x0.871 | 3 | 0.273 | 0.352 | 1.007 | 1.205 | 5.29 | 0 | 11.71 | misses first spike |
| sf_85C_1.8V_rlow_chigh | sf | 85 | 1.8 | low | high | kit | 4 | 0.269 | 0.405 | 1.008 | 1.414 | 4.39 | 0 | 13.45 | misses first spike |
| sf_85C_1.8V_rlow_chigh | sf | 85 | 1.8 | low | high | silicon x0.871 | 4 | 0.272 | 0.384 | 1.007 | 1.350 | 6.18 | 0 | 11.71 | misses first spike |
| sf_85C_1.98V_rlow_clow | sf | 85 | 1.98 | low | low | silicon x0.871 | 4 | 0.274 | 0.400 | 1.006 | 1.067 | 4.21 | 0 | 11.71 | misses first spike |
| sf_85C_1.98V_rlow_cnom | sf | 85 | 1.98 | low | nom | silicon x0.871 | 3 | 0.273 | 0.437 | 1.007 | 1.205 | 5.14 | 0 | 11.71 | misses first spike |
| sf_85C_1.98V_rlow_chigh | sf | 85 | 1.98 | low | high | silicon x0.871 | 3 | 0.272 | 0.476 | 1.007 | 1.350 | 6.54 | 0 | 11.71 | misses first spike |
| fs_-40C_1.62V_rlow_clow | fs | -40 | 1.62 | low | low | kit | 6 | 0.224 | 0.220 | 1.007 | 0.855 | 4.53 | 0 | 13.45 | misses first spike |
| fs_-40C_1.62V_rlow_cnom | fs | -40 | 1.62 | low | nom | kit | 5 | 0.222 | 0.231 | 1.008 | 0.958 | 5.46 | 0 | 13.45 | misses first spike |
| fs_-40C_1.62V_rlow_chigh | fs | -40 | 1.62 | low | high | kit | 4 | 0.221 | 0.246 | 1.008 | 1.066 | 6.53 | 0 | 13.45 | misses first spike |
| fs_-40C_1.62V_rlow_chigh | fs | -40 | 1.62 | low | high | silicon x1.162 | 4 | 0.218 | 0.250 | 1.007 | 1.049 | 4.36 | 0 | 15.64 | misses first spike |
| fs_-40C_1.8V_rlow_clow | fs | -40 | 1.8 | low | low | kit | 6 | 0.223 | 0.262 | 1.007 | 0.855 | 4.52 | 0 | 13.45 | misses first spike |
| fs_-40C_1.8V_rlow_cnom | fs | -40 | 1.8 | low | nom | kit | 5 | 0.222 | 0.277 | 1.007 | 0.958 | 5.46 | 0 | 13.45 | misses first spike |
| fs_-40C_1.8V_rlow_chigh | fs | -40 | 1.8 | low | high | kit | 5 | 0.221 | 0.289 | 1.008 | 1.066 | 6.95 | 0 | 13.45 | misses first spike |
| fs_-40C_1.8V_rlow_chigh | fs | -40 | 1.8 | low | high | silicon x1.162 | 4 | 0.218 | 0.295 | 1.007 | 1.049 | 4.44 | 0 | 15.64 | misses first spike |
| fs_-40C_1.98V_rlow_cnom | fs | -40 | 1.98 | low | nom | kit | 5 | 0.222 | 0.331 | 1.006 | 0.958 | 4.61 | 0 | 13.45 | misses first spike |
| fs_-40C_1.98V_rlow_chigh | fs | -40 | 1.98 | low | high | kit | 4 | 0.221 | 0.345 | 1.007 | 1.066 | 5.57 | 0 | 13.45 | misses first spike |
| fs_-40C_1.98V_rlow_chigh | fs | -40 | 1.98 | low | high | silicon x1.162 | 4 | 0.218 | 0.355 | 1.007 | 1.050 | 4.40 | 0 | 15.64 | misses first spike |
| fs_27C_1.62V_rlow_cnom | fs | 27 | 1.62 | low | nom | kit | 4 | 0.258 | 0.253 | 1.007 | 1.075 | 4.20 | 0 | 13.45 | misses first spike |
| fs_27C_1.62V_rlow_cnom | fs | 27 | 1.62 | low | nom | silicon x0.995 | 4 | 0.258 | 0.253 | 1.008 | 1.075 | 4.19 | 0 | 13.39 | misses first spike |
| fs_27C_1.62V_rlow_chigh | fs | 27 | 1.62 | low | high | kit | 4 | 0.256 | 0.267 | 1.008 | 1.198 | 4.78 | 0 | 13.45 | misses first spike |
| fs_27C_1.62V_rlow_chigh | fs | 27 | 1.62 | low | high | silicon x0.995 | 4 | 0.256 | 0.269 | 1.007 | 1.198 | 5.28 | 0 | 13.39 | misses first spike |
| fs_27C_1.8V_rlow_cnom | fs | 27 | 1.8 | low | nom | kit | 4 | 0.258 | 0.304 | 1.007 | 1.075 | 4.21 | 0 | 13.45 | misses first spike |
| fs_27C_1.8V_rlow_cnom | fs | 27 | 1.8 | low | nom | silicon x0.995 | 4 | 0.258 | 0.305 | 1.008 | 1.076 | 4.19 | 0 | 13.39 | misses first spike |
| fs_27C_1.8V_rlow_chigh | fs | 27 | 1.8 | low | high | kit | 4 | 0.256 | 0.326 | 1.007 | 1.199 | 4.70 | 0 | 13.45 | misses first spike |
| fs_27C_1.8V_rlow_chigh | fs | 27 | 1.8 | low | high | silicon x0.995 | 4 | 0.256 | 0.322 | 1.008 | 1.198 | 4.74 | 0 | 13.39 | misses first spike |
| fs_27C_1.98V_rlow_cnom | fs | 27 | 1.98 | low | nom | kit | 4 | 0.258 | 0.368 | 1.006 | 1.076 | 4.32 | 0 | 13.45 | misses first spike |
| fs_27C_1.98V_rlow_cnom | fs | 27 | 1.98 | low | nom | silicon x0.995 | 4 | 0.258 | 0.382 | 1.005 | 1.074 | 4.22 | 0 | 13.39 | misses first spike |
| fs_27C_1.98V_rlow_chigh | fs | 27 | 1.98 | low | high | kit | 4 | 0.256 | 0.397 | 1.007 | 1.198 | 4.68 | 0 | 13.45 | misses first spike |
| fs_27C_1.98V_rlow_chigh | fs | 27 | 1.98 | low | high | silicon x0.995 | 4 | 0.256 | 0.397 | 1.006 | 1.198 | 4.69 | 0 | 13.39 | misses first spike |
| fs_85C_1.62V_rlow_clow | fs | 85 | 1.62 | low | low | kit | 5 | 0.262 | 0.254 | 1.009 | 0.975 | 4.80 | 0 | 13.45 | misses first spike |
| fs_85C_1.62V_rlow_clow | fs | 85 | 1.62 | low | low | silicon x0.871 | 5 | 0.263 | 0.246 | 1.009 | 0.970 | 6.92 | 0 | 11.71 | misses first spike |
| fs_85C_1.62V_rlow_cnom | fs | 85 | 1.62 | low | nom | kit | 4 | 0.260 | 0.268 | 1.008 | 1.096 | 6.45 | 0 | 13.45 | misses first spike |
| fs_85C_1.62V_rlow_cnom | fs | 85 | 1.62 | low | nom | silicon x0.871 | 5 | 0.262 | 0.262 | 1.009 | 1.092 | 9.13 | 0 | 11.71 | misses first spike |
| fs_85C_1.62V_rlow_chigh | fs | 85 | 1.62 | low | high | kit | 4 | 0.259 | 0.284 | 1.009 | 1.221 | 7.25 | 0 | 13.45 | misses first spike |
| fs_85C_1.62V_rlow_chigh | fs | 85 | 1.62 | low | high | silicon x0.871 | 4 | 0.260 | 0.279 | 1.007 | 1.221 | 10.76 | 0 | 11.71 | misses first spike |
| fs_85C_1.62V_rnom_clow | fs | 85 | 1.62 | nom | low | silicon x0.862 | 5 | 0.261 | 0.251 | 1.007 | 0.958 | 4.33 | 0 | 13.63 | misses first spike |
| fs_85C_1.62V_rnom_cnom | fs | 85 | 1.62 | nom | nom | kit | 4 | 0.256 | 0.274 | 1.007 | 1.088 | 4.32 | 0 | 15.83 | misses first spike |
| fs_85C_1.62V_rnom_cnom | fs | 85 | 1.62 | nom | nom | silicon x0.862 | 4 | 0.260 | 0.264 | 1.007 | 1.076 | 5.47 | 0 | 13.63 | misses first spike |
| fs_85C_1.62V_rnom_chigh | fs | 85 | 1.62 | nom | high | kit | 4 | 0.255 | 0.291 | 1.007 | 1.210 | 4.68 | 0 | 15.83 | misses first spike |
| fs_85C_1.62V_rnom_chigh | fs | 85 | 1.62 | nom | high | silicon x0.862 | 4 | 0.258 | 0.281 | 1.009 | 1.200 | 6.00 | 0 | 13.63 | misses first spike |
| fs_85C_1.62V_rhigh_chigh | fs | 85 | 1.62 | high | high | silicon x0.853 | 4 | 0.255 | 0.284 | 1.009 | 1.193 | 5.05 | 0 | 15.51 | misses first spike |
| fs_85C_1.8V_rlow_clow | fs | 85 | 1.8 | low | low | kit | 5 | 0.262 | 0.311 | 1.006 | 0.975 | 4.95 | 0 | 13.45 | misses first spike |
| fs_85C_1.8V_rlow_clow | fs | 85 | 1.8 | low | low | silicon x0.871 | 5 | 0.263 | 0.299 | 1.007 | 0.970 | 6.94 | 0 | 11.71 | misses first spike |
| fs_85C_1.8V_rlow_cnom | fs | 85 | 1.8 | low | nom | kit | 5 | 0.260 | 0.328 | 1.007 | 1.096 | 7.04 | 0 | 13.45 | misses first spike |
| fs_85C_1.8V_rlow_cnom | fs | 85 | 1.8 | low | nom | silicon x0.871 | 5 | 0.262 | 0.320 | 1.007 | 1.092 | 9.11 | 0 | 11.71 | misses first spike |
| fs_85C_1.8V_rlow_chigh | fs | 85 | 1.8 | low | high | kit | 3 | 0.259 | 0.345 | 1.007 | 1.221 | 7.44 | 0 | 13.45 | misses first spike |
| fs_85C_1.8V_rlow_chigh | fs | 85 | 1.8 | low | high | silicon x0.871 | 4 | 0.260 | 0.341 | 1.008 | 1.219 | 10.81 | 0 | 11.71 | misses first spike |
| fs_85C_1.8V_rnom_cnom | fs | 85 | 1.8 | nom | nom | silicon x0.862 | 4 | 0.260 | 0.324 | 1.006 | 1.076 | 4.44 | 0 | 13.63 | misses first spike |
| fs_85C_1.8V_rnom_chigh | fs | 85 | 1.8 | nom | high | kit | 4 | 0.254 | 0.358 | 1.007 | 1.211 | 4.07 | 0 | 15.83 | misses first spike |
| fs_85C_1.8V_rnom_chigh | fs | 85 | 1.8 | nom | high | silicon x0.862 | 4 | 0.258 | 0.345 | 1.007 | 1.199 | 4.93 | 0 | 13.63 | misses first spike |
| fs_85C_1.98V_rlow_clow | fs | 85 | 1.98 | low | low | kit | 5 | 0.262 | 0.413 | 1.005 | 0.976 | 4.89 | 0 | 13.45 | misses first spike |
| fs_85C_1.98V_rlow_clow | fs | 85 | 1.98 | low | low | silicon x0.871 | 5 | 0.263 | 0.407 | 1.006 | 0.969 | 6.92 | 0 | 11.71 | misses first spike |
| fs_85C_1.98V_rlow_cnom | fs | 85 | 1.98 | low | nom | kit | 4 | 0.260 | 0.424 | 1.005 | 1.095 | 6.16 | 0 | 13.45 | misses first spike |
| fs_85C_1.98V_rlow_cnom | fs | 85 | 1.98 | low | nom | silicon x0.871 | 4 | 0.262 | 0.425 | 1.005 | 1.093 | 8.81 | 0 | 11.71 | misses first spike |
| fs_85C_1.98V_rlow_chigh | fs | 85 | 1.98 | low | high | kit | 4 | 0.259 | 0.454 | 1.006 | 1.222 | 7.88 | 0 | 13.45 | misses first spike |
| fs_85C_1.98V_rlow_chigh | fs | 85 | 1.98 | low | high | silicon x0.871 | 4 | 0.260 | 0.447 | 1.005 | 1.218 | 10.82 | 0 | 11.71 | misses first spike |
| fs_85C_1.98V_rnom_clow | fs | 85 | 1.98 | nom | low | silicon x0.862 | 5 | 0.261 | 0.400 | 1.005 | 0.957 | 4.41 | 0 | 13.63 | misses first spike |
| fs_85C_1.98V_rnom_cnom | fs | 85 | 1.98 | nom | nom | kit | 4 | 0.256 | 0.437 | 1.005 | 1.087 | 4.12 | 0 | 15.83 | misses first spike |
| fs_85C_1.98V_rnom_cnom | fs | 85 | 1.98 | nom | nom | silicon x0.862 | 4 | 0.259 | 0.428 | 1.005 | 1.077 | 5.50 | 0 | 13.63 | misses first spike |
| fs_85C_1.98V_rnom_chigh | fs | 85 | 1.98 | nom | high | kit | 4 | 0.254 | 0.467 | 1.005 | 1.211 | 4.60 | 0 | 15.83 | misses first spike |
| fs_85C_1.98V_rnom_chigh | fs | 85 | 1.98 | nom | high | silicon x0.862 | 3 | 0.258 | 0.445 | 1.005 | 1.199 | 6.39 | 0 | 13.63 | misses first spike |
| fs_85C_1.98V_rhigh_chigh | fs | 85 | 1.98 | high | high | silicon x0.853 | 4 | 0.255 | 0.449 | 1.005 | 1.195 | 4.39 | 0 | 15.51 | misses first spike |

