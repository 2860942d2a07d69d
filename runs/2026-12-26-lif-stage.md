# Firing stage candidates

Three candidate stages were built as `[stage]` kinds of the sizes file and run against the plan's list for the next stage (section 1.5). All three keep the specification's stage (M4 driving the M3/M2 mirror, M2 into rS of res_xhigh_po, M1, M5 matched to M4 with I2, and the output buffer) and add a reset of ng that the end of the discharge triggers. None meets the list. The first two ran on the schematic only. The third, `reset-i2`, also has a layout and ran after extraction at the binding cells, and so do its two resized forms, `reset-k3` (fifth attempt) and `reset-k3m` (sixth attempt). `reset-i2` and `reset-k3m` ran over the whole full grid, the others over its fs and sf cells or none of it. The signed-off sizes (k = 4, 38 strips) are the reference, from run `runs/2026-12-26-lif-full-grid`.

## The candidates

| | `reset` | `reset_vs` |
|---|---|---|
| sizes file | `designs/candidates/lif-reset.sizes.toml` | `designs/candidates/lif-reset-vs.sizes.toml` |
| mirror | k = 2, units 1.63/0.52 | k = 2, units 2.5/0.52 |
| M1 | 0.76/6.38 | 0.76/6.38 |
| M4, M5 | 0.42/0.5 | 0.58/0.41 |
| rS | 50 strips of 56.5 um, about 20.8 Mohm at tt | 14 strips, about 5.8 Mohm at tt, returned to vs |
| source level | none | 16 diode-connected nfets 0.58/0.41 from vs to vss, which carry the rS current only |

Both add the same reset leg (`templates/cells/stage.j2`, `reset_stage`), and so does the third attempt below:

| Device | Type, W/L um | Connection | Purpose |
|---|---|---|---|
| MS | pfet 0.42/0.52 | S vmem, G nd, D nsense, well vmem | copies part of M3's current |
| MSD | nfet 1.0/1.0 | diode on nsense | |
| MSH | nfet 1.0/1.0 | D nreset, G nsense | holds nreset low while the discharge is strong |
| MCS | pfet 0.42/0.5 | S vdd, G n2, D ncharge | lets the charge units in while the spike lasts |
| MC_1, MC_2 | pfet 2.0/3.0, bias units | S ncharge, G ibias, D nreset | charge nreset |
| MCL | nfet 0.42/0.5 | D nreset, G n2, S vss | clears nreset between spikes, so every cycle starts low |
| MR | nfet 0.42/0.5 | D ng, G nreset, S vss | the reset |

The mirror ratio is 2 in both, against about 10 in the specification's description and 4 in the signed-off sizes. With the high state ended by the reset, a small k lowers the fold current k nUT / rS, and with it the onset, without lengthening the hold. The sense pfet is 0.26 of a mirror unit, for the reason given below.

## Commands

Each ran on a worktree of commit f91145f, on the schematic.

```
taskset -c 2,3,4 nonfire candidate lif --sizes designs/candidates/lif-reset.sizes.toml --workers 3      # 3396 s
taskset -c 2,3,4 nonfire candidate lif --sizes designs/candidates/lif-reset-vs.sizes.toml --workers 3   # 1151 s
taskset -c 0,1,5,6,7 nonfire crossings lif --full --processes fs,sf --sizes designs/candidates/lif-reset.sizes.toml --workers 5
python3 runs/2026-12-26-lif-stage-sweep.py designs/candidates/lif-reset.sizes.toml ss:85:1.62:high:high silicon FOLDER 40,50,60,70,80,90,100,105,110,115,120,140,160,200,300
python3 runs/2026-12-26-lif-stage-sweep.py designs/candidates/lif-reset-vs.sizes.toml sf:85:1.62:high:high kit FOLDER 30,40,50,60,80,100,105,110,115,120,140
```

The full grid of `reset` ran on the fs and sf processes only, which bound the signed-off sizes (the slowest first spike and the only missed row). A run over all five processes was started and stopped after 10 minutes, because it would not have ended in the time left. The tt, ss and ff cells of `reset` and the whole grid of `reset_vs` are not run. Nothing here is extracted: neither candidate has a layout yet.

## `reset` over the fs and sf cells of the full grid

162 cells, each with both rS, 648 runs, 4111 s on 5 cores. This run used the code of f91145f, in which a cell whose reset could not be timed lost its other figures and printed as failed. Commit fc31d67 keeps them and marks the cell as missing. The 20 failed rows below were read from their waveforms afterwards. 18 sit in the silent latch described below, with vmem at 0.74 V, ng at 0.49 V and out low for the whole run. They are every sf cell at 85 C on the low sheet with the kit's rS and on the nominal sheet with the silicon's rS. Two start from an operating point outside the rails (sf, -40 C, 1.98 V, high sheet, low cap with the kit's rS, ng at -0.93 V, and sf, 27 C, 1.62 V, nominal sheet, high cap with the kit's rS, vmem at 96 V).

The swing falls to 0.148 V at sf, -40 C, 1.98 V, high sheet, high cap with the silicon's rS, which misses row 1. The first spike comes later than 4 us at 5 cells with the silicon's rS (at most 11.5 us at fs, 27 C, 1.98 V, high sheet, high cap). No cell fires at 0 nA.


| rS | cells | meet all | worst cycles | worst swing_v | worst energy_pj | worst out_peak_ratio | worst interval_us | worst first_spike_us | spikes at 0 nA |
|---|---|---|---|---|---|---|---|---|---|
| kit | 162 | 151 | 4 (fs_27C_1.62V_rlow_chigh) | 0.152 (sf_-40C_1.98V_rhigh_chigh) | 0.429 (fs_85C_1.98V_rlow_chigh) | 1.01 (fs_85C_1.98V_rhigh_cnom) | 1.06 (fs_27C_1.8V_rlow_chigh) | 3.82 (fs_85C_1.98V_rlow_chigh) | 0 cells fire or failed |
| silicon | 162 | 145 | 4 (fs_27C_1.98V_rlow_chigh) | 0.148 (sf_-40C_1.98V_rhigh_chigh) | 0.443 (fs_85C_1.98V_rlow_chigh) | 1.01 (fs_85C_1.98V_rlow_clow) | 1.09 (fs_85C_1.98V_rlow_chigh) | 11.5 (fs_27C_1.98V_rhigh_chigh) | 0 cells fire or failed |

| rS | check | cells that miss it |
|---|---|---|
| kit | failed | 11 |
| silicon | failed | 9 |
| silicon | first spike | 5 |
| silicon | swing | 3 |

### DC window at the bounding cells

| cell | rS | why | onset nA | hold nA |
|---|---|---|---|---|
| fs_27C_1.62V_rlow_chigh | kit | longest interval | 56.6 to 58.0 | 306.0 to 308.0 |
| fs_27C_1.62V_rlow_chigh | silicon | last first spike | 58.0 to 59.4 | 306.0 to 308.0 |
| fs_27C_1.8V_rlow_chigh | kit | longest interval | 56.6 to 58.0 | 308.0 to 310.0 |
| fs_27C_1.98V_rhigh_chigh | silicon | last first spike | 42.5 to 43.9 | 298.0 to 300.0 |
| fs_27C_1.98V_rlow_chigh | kit | longest interval | 56.6 to 58.0 | 310.0 to 312.0 |
| fs_85C_1.62V_rlow_chigh | kit | last first spike | 55.2 to 56.6 | 330.0 to 332.0 |
| fs_85C_1.62V_rlow_chigh | silicon | longest interval | 60.8 to 62.2 | 336.0 to 338.0 |
| fs_85C_1.8V_rlow_chigh | kit | last first spike | 55.2 to 56.6 | 334.0 to 336.0 |
| fs_85C_1.8V_rlow_chigh | silicon | last first spike and longest interval | 60.8 to 62.2 | 338.0 to 340.0 |
| fs_85C_1.98V_rlow_chigh | kit | last first spike | 55.2 to 56.6 | 334.0 to 336.0 |
| fs_85C_1.98V_rlow_chigh | silicon | longest interval | 60.8 to 62.2 | 340.0 to 342.0 |

### Cells that miss a check

| cell | process | temp C | vdd V | res | cap | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | reset_delay_max_ns | rail_excess_v | spikes at 0 nA | rS Mohm | rows 1, 2, 5, 6, first spike, zero input, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fs_27C_1.62V_rlow_chigh | fs | 27 | 1.62 | low | high | silicon x0.995 | 5 | 0.242 | 0.269 | 1.009 | 1.062 | 4.21 | 38 | 0.150 | 0 | 17.62 | misses first spike |
| fs_27C_1.98V_rhigh_chigh | fs | 27 | 1.98 | high | high | silicon x0.995 | 4 | 0.229 | 0.365 | 1.006 | 0.933 | 11.51 | 42 | 0.191 | 0 | 23.82 | misses first spike |
| fs_85C_1.62V_rlow_chigh | fs | 85 | 1.62 | low | high | silicon x0.871 | 4 | 0.244 | 0.281 | 1.008 | 1.087 | 4.14 | 38 | 0.177 | 0 | 15.41 | misses first spike |
| fs_85C_1.8V_rlow_chigh | fs | 85 | 1.8 | low | high | silicon x0.871 | 4 | 0.244 | 0.340 | 1.007 | 1.087 | 4.15 | 41 | 0.155 | 0 | 15.41 | misses first spike |
| fs_85C_1.98V_rlow_chigh | fs | 85 | 1.98 | low | high | silicon x0.871 | 4 | 0.245 | 0.443 | 1.006 | 1.090 | 4.15 | 47 | 0.158 | 0 | 15.41 | misses first spike |
| sf_-40C_1.62V_rhigh_chigh | sf | -40 | 1.62 | high | high | silicon x1.182 | 8 | 0.149 | 0.204 | 1.007 | 0.608 | 0.16 | 30 | 0.144 | 0 | 28.26 | misses swing |
| sf_-40C_1.8V_rhigh_chigh | sf | -40 | 1.8 | high | high | silicon x1.182 | 8 | 0.149 | 0.246 | 1.007 | 0.605 | 0.32 | 33 | 0.155 | 0 | 28.26 | misses swing |
| sf_-40C_1.98V_rhigh_clow | sf | -40 | 1.98 | high | low | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_-40C_1.98V_rhigh_chigh | sf | -40 | 1.98 | high | high | silicon x1.182 | 8 | 0.148 | 0.296 | 1.007 | 0.600 | 0.16 | 36 | 0.165 | 0 | 28.26 | misses swing |
| sf_27C_1.62V_rnom_chigh | sf | 27 | 1.62 | nom | high | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.62V_rlow_clow | sf | 85 | 1.62 | low | low | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.62V_rlow_cnom | sf | 85 | 1.62 | low | nom | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.62V_rlow_chigh | sf | 85 | 1.62 | low | high | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.62V_rnom_clow | sf | 85 | 1.62 | nom | low | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.62V_rnom_cnom | sf | 85 | 1.62 | nom | nom | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.62V_rnom_chigh | sf | 85 | 1.62 | nom | high | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.8V_rlow_clow | sf | 85 | 1.8 | low | low | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.8V_rlow_cnom | sf | 85 | 1.8 | low | nom | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.8V_rlow_chigh | sf | 85 | 1.8 | low | high | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.8V_rnom_clow | sf | 85 | 1.8 | nom | low | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.8V_rnom_cnom | sf | 85 | 1.8 | nom | nom | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.8V_rnom_chigh | sf | 85 | 1.8 | nom | high | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.98V_rlow_clow | sf | 85 | 1.98 | low | low | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.98V_rlow_cnom | sf | 85 | 1.98 | low | nom | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.98V_rlow_chigh | sf | 85 | 1.98 | low | high | kit | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.98V_rnom_clow | sf | 85 | 1.98 | nom | low | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.98V_rnom_cnom | sf | 85 | 1.98 | nom | nom | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |
| sf_85C_1.98V_rnom_chigh | sf | 85 | 1.98 | nom | high | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  |  |  |  |  |

## `reset` at the binding cells and over mismatch

As `nonfire candidate` printed it (3396 s on 3 cores). The ff_hot row with the silicon's rS printed as failed because its reset could not be timed. Its waveform shows the silent latch (vmem at 0.663 V, ng at 0.502 V, out low for the whole run). The code of f91145f still exited 0 with such a row. Commit fc31d67 keeps the row's figures, marks it as missing and exits 1.

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 6 | 0.212 | 0.284 | 1.008 | 0.785 | 1.19 | 39.7 to 41.1 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 35 | 80 | 0.225 | - |
| tt | silicon | 6 | 0.212 | 0.286 | 1.008 | 0.785 | 1.16 | 41.1 to 42.5 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 35 | 65 | 0.230 | - |
| ss_cold | kit | 6 | 0.194 | 0.216 | 1.007 | 0.703 | 1.56 | 52.3 to 53.8 / 366.0 to 368.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 38 | 71 | 0.152 | - |
| ss_cold | silicon | 7 | 0.190 | 0.214 | 1.007 | 0.676 | 1.37 | 46.7 to 48.1 / 356.0 to 358.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 36 | 65 | 0.136 | - |
| ff_hot | kit | 6 | 0.207 | 0.397 | 1.006 | 0.837 | 0.17 | 32.7 to 34.1 / 372.0 to 374.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 50 | 53 | 0.163 | - |
| ff_hot | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  | 36.9 to 38.3 / 378.0 to 380.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | - | - | - | - |
| fs_hot | kit | 6 | 0.246 | 0.256 | 1.007 | 0.858 | 2.44 | 52.3 to 53.8 / 330.0 to 332.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 38 | 76 | 0.177 | - |
| fs_hot | silicon | 5 | 0.250 | 0.259 | 1.010 | 0.883 | 3.64 | 56.6 to 58.0 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 38 | 74 | 0.158 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 7 | 0.162 | 0.227 | 1.008 | 0.671 | 0.19 | 28.4 to 29.8 / 508.0 to 510.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 28 to 31 | 114 | 0.180 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 7 | 0.173 | 0.231 | 1.009 | 0.715 | 0.16 | 32.7 to 34.1 / 508.0 to 510.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 28 to 31 | 112 | 0.180 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 7 | 0.158 | 0.344 | 1.007 | 0.651 | 0.54 | 28.4 to 29.8 / 312.0 to 314.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 35 | 118 | 0.177 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 8 | 0.170 | 0.336 | 1.007 | 0.696 | 0.15 | 32.7 to 34.1 / 522.0 to 524.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 49 | 58 | 0.177 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 6 | 0.198 | 0.247 | 1.008 | 0.834 | 0.20 | 36.9 to 38.3 / 436.0 to 438.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 33 | 90 | 0.152 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 6 | 0.207 | 0.250 | 1.009 | 0.874 | 3.36 | 112.8 to 114.2 / 442.0 to 444.0 | 0 | 0 (forced 1) | 1 | 5 (forced 1) | 30 to 34 | 85 | 0.150 | - |
| fs_85C_1.62V_rlow_chigh | kit | 5 | 0.239 | 0.279 | 1.007 | 1.051 | 3.79 | 55.2 to 56.6 / 330.0 to 332.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 36 | 75 | 0.177 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.244 | 0.281 | 1.008 | 1.087 | 4.14 | 60.8 to 62.2 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 38 | 76 | 0.177 | - |

### Mismatch, 40 samples per corner, kit's rS

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 28 | 0 | 0 | 0.455 | 12 | 0 |
| ss_cold | 40 | 40 | 6 | 0.17 | 0.242 | 0 | 0 |
## `reset_vs` at the binding cells and over mismatch

As `nonfire candidate` printed it (1151 s on 3 cores). The run exits 1 for two rows. The spike bench at ss_cold with the silicon's rS gave fewer than two spikes, so its reset could not be timed, and this code (f91145f) dropped its other figures. Its waveform shows a latch (vmem at 0.977 V, ng at 0.652 V, out low for the whole run). Mismatch sample 24 at ss_cold stopped with an ngspice error (a value of 1.1e155 out of range).

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 7 | 0.197 | 0.277 | 1.008 | 0.701 | 2.64 | 35.5 to 36.9 / 456.0 to 458.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 37 | 82 | 0.161 | 0.043 |
| tt | silicon | 7 | 0.197 | 0.276 | 1.008 | 0.702 | 2.49 | 35.5 to 36.9 / 448.0 to 450.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 37 | 81 | 0.162 | 0.043 |
| ss_cold | kit | 8 | 0.177 | 0.205 | 1.008 | 0.585 | 2.12 | 34.1 to 35.5 / 426.0 to 428.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 34 | 66 | 0.132 | 0.035 |
| ss_cold | silicon | failed: fewer than two spikes, so no reset can be timed |  |  |  |  |  |  | 29.8 to 31.2 / 416.0 to 418.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | - | - | - | - |
| ff_hot | kit | 6 | 0.208 | 0.413 | 1.006 | 0.825 | 2.43 | 36.9 to 38.3 / 452.0 to 454.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 37 | 87 | 0.155 | 0.050 |
| ff_hot | silicon | 6 | 0.212 | 0.403 | 1.006 | 0.838 | 1.44 | 42.5 to 43.9 / 460.0 to 462.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 37 | 98 | 0.183 | 0.046 |
| fs_hot | kit | 6 | 0.233 | 0.247 | 1.008 | 0.773 | 2.80 | 52.3 to 53.8 / 380.0 to 382.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 39 | 73 | 0.203 | 0.059 |
| fs_hot | silicon | 6 | 0.234 | 0.246 | 1.008 | 0.779 | 3.23 | 59.4 to 60.8 / 386.0 to 388.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 39 | 73 | 0.186 | 0.055 |
| sf_85C_1.62V_rhigh_chigh | kit | 7 | 0.175 | 0.226 | 1.010 | 0.698 | 8.72 | 111.4 to 112.8 / 416.0 to 418.0 | 0 | 0 (forced 1) | 4 | 7 (forced 1) | 28 to 32 | 115 | 0.218 | 0.047 |
| sf_85C_1.62V_rhigh_chigh | silicon | 6 | 0.179 | 0.228 | 1.008 | 0.715 | 1.37 | 39.7 to 41.1 / 556.0 to 558.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 28 to 30 | 129 | 0.266 | 0.045 |
| sf_85C_1.98V_rhigh_chigh | kit | 8 | 0.168 | 0.334 | 1.008 | 0.671 | 8.80 | 111.4 to 112.8 / 528.0 to 530.0 | 0 | 0 (forced 1) | 4 | 7 (forced 1) | 32 to 34 | 120 | 0.201 | 0.047 |
| sf_85C_1.98V_rhigh_chigh | silicon | 7 | 0.172 | 0.336 | 1.007 | 0.686 | 1.42 | 39.7 to 41.1 / 544.0 to 546.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 25 to 35 | 139 | 0.230 | 0.045 |
| ss_85C_1.62V_rhigh_chigh | kit | 7 | 0.193 | 0.239 | 1.008 | 0.783 | 3.84 | 36.9 to 38.3 / 532.0 to 534.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 34 | 101 | 0.177 | 0.051 |
| ss_85C_1.62V_rhigh_chigh | silicon | 7 | 0.196 | 0.240 | 1.008 | 0.795 | 1.37 | 42.5 to 43.9 / 540.0 to 542.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 34 | 81 | 0.248 | 0.047 |
| fs_85C_1.62V_rlow_chigh | kit | 5 | 0.226 | 0.271 | 1.008 | 0.941 | 3.62 | 53.8 to 55.2 / 380.0 to 382.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 30 to 38 | 78 | 0.204 | 0.059 |
| fs_85C_1.62V_rlow_chigh | silicon | 5 | 0.227 | 0.269 | 1.008 | 0.947 | 3.92 | 60.8 to 62.2 / 386.0 to 388.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 32 to 39 | 74 | 0.196 | 0.055 |

### Mismatch, 40 samples per corner, kit's rS

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 34 | 0 | 0 | 0.451 | 6 | 0 |
| ss_cold | 40 | 31 | 0 | 0 | 0.222 | 8 | 1 |

## What blocks the candidates

**The silent latch.** The reset is armed by the spike: the charge units reach nreset only while n2 is low. A DC state in which the stage holds the whole input through M4 never spikes when M5's copy of that current stays below I2, so it is never reset. Near I2 (two bias units, about 100 nA) the stage then sits in a stable latch with out low. The sweeps show a silent band inside the firing range:

| cell | rS | candidate | spikes in 10 us from the operating point |
|---|---|---|---|
| ss, 85 C, 1.62 V, high sheet, high cap | silicon | `reset` | 40 and 50 nA: 0; 60: 2; 70: 4; 80: 8; 90: 9; 100: 8; 105: 2; **110: 0**; 115: 13; 120: 14; 140: 15; 160: 16; 200: 20; 300: 23 |
| sf, 85 C, 1.62 V, high sheet, high cap | kit | `reset_vs` | 30 and 40 nA: 0; 50: 1; 60: 5; 80: 10; 100: 2; **105 and 110: 0**; 115: 16; 120: 16; 140: 18 |

At 110 nA the `reset` stage holds vmem at 0.713 V, ng at 0.585 V and nd at 0.030 V, with ndet at 1.53 V and nreset at 0. The onset bisection assumes one threshold, so where it lands in the band it reports that band's edge (112.8 to 114.2 nA for `reset`, 111.4 to 112.8 nA for `reset_vs`), while the same cells fire at half of that after a forced spike (5 and 7 spikes). Under mismatch the band moves onto 100 nA. 9 of the 12 `reset` samples at ff_hot that miss sit in this latch (vmem 0.646 to 0.669 V, out low for the whole run).

A reset that ends every high state must be armed by the stage's own state, not by the detector, or I2 must lie below the smallest current at which the stage can latch. With M5 matched to M4, the second way puts I2 under the onset (at most about 30 nA at the floor), which the I2 window allows only if the fold current k nUT / rS falls to about a third of that. The small k and large rS of `reset` move that way.

**Operating points outside the rails.** 3 of the 12 `reset` samples at ff_hot that miss start from an operating point that no circuit on a 1.98 V rail can hold (vmem at 53.4 and 58.3 V in two, ng at -1.30 V in one). The bench starts from ngspice's DC solution and does not check it. These samples say nothing about the stage. A bench that starts a stage with a reset must reject such a point, or give the operating point a start near vss.

**The sense leg and the onset.** The sense pfet draws its current from vmem, so it acts as one more M3 unit. Scratch runs at ss_cold on the signed-off sizes with k = 3, on the schematic and not kept, gave an onset of 65.0 to 66.4 nA for the thyristor alone and 70.6 to 72.0 nA with a sense pfet of one unit. The same 70.6 to 72.0 nA came with only that pfet (drain to vss) added. With its drain returned to vmem, and with the reset built without the sense pfet, the onset stayed at 65.0 to 66.4 nA. At the onset M4 carries k nUT / rS, and a sense of one unit adds about one k-th of that through its own path, 5.2 nA by hand from the device deck's figures at ss_cold, against the 5.6 plus or minus 1.4 nA that the bisections give. A sense pfet of 0.26 of a unit adds about 1.4 nA. The hold mirror of the sense current (MSD to MSH) must stay 1:1. At 4:1, nreset crept to 0.5 V in 450 ns and the reset never came.

**The swing at sf, 85 C, high sheet.** Both candidates keep row 1 there, but not the plan's 0.18 V: `reset` gives 0.158 to 0.173 V, and `reset_vs` 0.168 to 0.179 V. At ss_cold `reset_vs` gives 0.177 V. A scratch variant of `reset_vs` (mirror units 4.0 um, 32 diodes, 15 strips) reached 0.181 V at ss_cold, but then the first spike at fs_hot with the silicon's rS came at 4.70 us.

## The third attempt: `reset-i2`

The silent latch sits where M5's copy of the stage's DC current stays under the detector's threshold while out is low. While ndet is high, n1 is low and MSW adds the hysteresis unit to I2, so in `reset` and `reset_vs` that threshold is three bias units, about 150 nA. `designs/candidates/lif-reset-i2.sizes.toml` is `reset` with I2 at one bias unit and no hysteresis unit, so the threshold is one unit, about 50 nA, whether ndet is high or low. Everything else is unchanged.

### The silent band

The sweep script above, on the working tree of 442aacc with scratch copies of `lif-reset.sizes.toml` that differ from the committed `lif-reset-i2.sizes.toml` only in their first line. Spikes in 10 us from the operating point:

| cell | rS | detector | spikes at each DC input |
|---|---|---|---|
| ss, 85 C, 1.62 V, high sheet, high cap | silicon | I2 one unit, hysteresis one unit | 40 nA: 0; 60: 2; 80: 8; 100: 8; **105: 0**; 110: 12; 115: 12; 120: 13; 160: 16; 300: 22 |
| ss, 85 C, 1.62 V, high sheet, high cap | silicon | I2 one unit, no hysteresis (`reset-i2`) | 40 nA: 0; 60: 3; 80: 7; 100: 11; 105: 12; 110: 12; 115: 12; 120: 13; 160: 16; 300: 22 |
| sf, 85 C, 1.62 V, high sheet, high cap | kit | I2 one unit, no hysteresis (`reset-i2`) | 30 and 40 nA: 0; 50: 3; 60: 6; 80: 11; 100: 14; 105: 14; 110: 15; 115: 15; 120: 16; 140: 18 |
| ff_hot | silicon | I2 one unit, hysteresis one unit | 30 and 50 nA: 0; 70: 6; 90: 7; 100: 11; 105: 11; 110: 12; 115: 12; 120: 13; 160: 16 |

With I2 at one unit and the hysteresis unit kept, the threshold while out is low is still two units, and the band moves down to 105 nA. Without the hysteresis unit no band is left at either cell where `reset` and `reset_vs` had one.

### Binding cells and mismatch

```
taskset -c 6,7 nonfire candidate lif --sizes designs/candidates/lif-reset-i2.sizes.toml --workers 3   # on a worktree of 3615ca6; 3564 s, on 3 cores after the first 2000 s
```

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 6 | 0.222 | 0.277 | 1.009 | 0.840 | 0.25 | 39.7 to 41.1 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 64 to 68 | 72 | 0.258 | - |
| tt | silicon | 6 | 0.223 | 0.281 | 1.008 | 0.841 | 0.27 | 41.1 to 42.5 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 65 to 68 | 77 | 0.259 | - |
| ss_cold | kit | 7 | 0.200 | 0.204 | 1.008 | 0.747 | 0.40 | 52.3 to 53.8 / 366.0 to 368.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 59 to 64 | 67 | 0.226 | - |
| ss_cold | silicon | 7 | 0.197 | 0.202 | 1.009 | 0.723 | 0.14 | 46.7 to 48.1 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 56 to 63 | 67 | 0.225 | - |
| ff_hot | kit | 6 | 0.224 | 0.442 | 1.006 | 0.914 | 0.09 | 32.7 to 34.1 / 374.0 to 376.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 68 to 78 | 92 | 0.252 | - |
| ff_hot | silicon | 5 | 0.231 | 0.446 | 1.006 | 0.943 | 0.29 | 36.9 to 38.3 / 378.0 to 380.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 69 to 76 | 81 | 0.263 | - |
| fs_hot | kit | 6 | 0.254 | 0.249 | 1.008 | 0.900 | 2.98 | 52.3 to 53.8 / 330.0 to 332.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 66 to 78 | 71 | 0.221 | - |
| fs_hot | silicon | 5 | 0.257 | 0.250 | 1.008 | 0.920 | 3.76 | 56.6 to 58.0 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 65 to 81 | 68 | 0.227 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 7 | 0.184 | 0.224 | 1.008 | 0.755 | 0.06 | 28.4 to 29.8 / 304.0 to 306.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 51 to 58 | 105 | 0.235 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 6 | 0.193 | 0.229 | 1.009 | 0.789 | 0.08 | 32.7 to 34.1 / 512.0 to 514.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 53 to 58 | 108 | 0.234 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 7 | 0.182 | 0.371 | 1.006 | 0.741 | 0.07 | 28.4 to 29.8 / 496.0 to 498.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 42 to 69 | 105 | 0.258 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 6 | 0.189 | 0.375 | 1.007 | 0.772 | 0.06 | 32.7 to 34.1 / 522.0 to 524.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 29 to 69 | 107 | 0.256 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 5 | 0.213 | 0.242 | 1.008 | 0.901 | 0.10 | 36.9 to 38.3 / 436.0 to 438.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 72 | 104 | 0.216 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 5 | 0.219 | 0.242 | 1.008 | 0.935 | 0.34 | 41.1 to 42.5 / 442.0 to 444.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 61 to 65 | 91 | 0.218 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.247 | 0.272 | 1.008 | 1.104 | 3.67 | 55.2 to 56.6 / 330.0 to 332.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 66 to 81 | 72 | 0.215 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.251 | 0.274 | 1.008 | 1.133 | 4.99 | 60.8 to 62.2 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 67 to 75 | 74 | 0.207 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 39 | 0 | 0.18 | 0.479 | 1 | 0 |
| ss_cold | 40 | 40 | 6 | 0.173 | 0.219 | 1 | 0 |

Every binding cell fires, and none sits in a latch. The reset comes 29 to 81 ns after VREST, later than in `reset` (28 to 50 ns), because ndet now rises on one bias unit. The onset falls to 28.4 to 29.8 nA at sf, 85 C, high sheet with the kit's rS, under the 30 nA floor, and the first spike at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's rS comes at 4.99 us.

The two samples that miss come from ngspice's default tolerance, not from the stage. At ff_hot, sample 16 starts from an operating point inside a spike (out high, nreset at 0.32 V). In its last cycle, with out still high and nreset at 1.80 V, vmem jumps from 0.717 V to 9.06 V in one time step of 0.76 ns, with 222 uA through one M3 unit. A 100 nA input cannot do that to 200 fF. The run ends at vmem 58.7 V. At ss_cold, sample 19 also starts inside a spike (out at 0.29 V, vmem at 1.17 V), and its first pulse peaks at 0.55 of vdd. Both decks run again with `.option reltol=1e-4` added: sample 16 then gives 6 cycles, swing 0.211 V, energy 0.418 pJ, and sample 19 gives 7 cycles with an output peak of 1.038. The same tolerance over all 80 samples:

```
python3 runs/2026-12-26-lif-stage-reltol.py designs/candidates/lif-reset-i2.sizes.toml ff_hot 40 1e-4 FOLDER 5
python3 runs/2026-12-26-lif-stage-reltol.py designs/candidates/lif-reset-i2.sizes.toml ss_cold 40 1e-4 FOLDER 5
python3 runs/2026-12-26-lif-stage-reltol.py designs/candidates/lif-reset.sizes.toml ff_hot 40 1e-4 FOLDER 5
```

| stage | corner | default reltol (1e-3), at least 3 cycles | reltol 1e-4, at least 3 cycles | reltol 1e-4, samples that miss rows 1, 2, 5 or 6 |
|---|---|---|---|---|
| `reset-i2` | ff_hot | 39 of 40 | 40 of 40 | 0 |
| `reset-i2` | ss_cold | 40 of 40 (one misses row 6) | 40 of 40 | 0 |
| `reset` | ff_hot | 28 of 40 | 31 of 40 | 9 |

The tighter tolerance does not mend a real latch. The nine `reset` samples that still miss at reltol 1e-4 are the ones whose operating point is the silent latch (samples 2, 7, 16, 17, 22, 25, 27, 35 and 36, vmem 0.646 to 0.669 V with out low). The three that it mends are those whose operating point lay outside the rails, so those were numerical too. Scratch operating points of `reset` at ff_hot showed how fragile the start is. Without help, samples 14 and 20 land outside the rails after ngspice's gmin and source stepping fail and its transient operating point takes over. A `.nodeset` of nreset, or of the buffer's nodes in the state with out low, moves the wrong solution to other samples (15 and 24, vmem 55 to 66 V) instead of removing it.

### The fs and sf cells of the full grid

```
taskset -c 3,4,5,6,7 nonfire crossings lif --full --processes fs,sf --sizes designs/candidates/lif-reset-i2.sizes.toml --workers 5   # on a worktree of 3615ca6; 3351 s
```

| rS | cells | meet all | worst cycles | worst swing_v | worst energy_pj | worst out_peak_ratio | worst interval_us | worst first_spike_us | spikes at 0 nA |
|---|---|---|---|---|---|---|---|---|---|
| kit | 162 | 155 | 4 (fs_-40C_1.62V_rlow_chigh) | 0.165 (sf_-40C_1.98V_rhigh_chigh) | 0.449 (fs_85C_1.98V_rlow_chigh) | 1 (sf_85C_1.98V_rnom_chigh) | 1.12 (fs_85C_1.98V_rlow_chigh) | 4.02 (fs_85C_1.8V_rlow_cnom) | 0 cells fire or failed |
| silicon | 162 | 151 | 4 (fs_-40C_1.62V_rnom_chigh) | 0.161 (sf_-40C_1.98V_rhigh_chigh) | 0.457 (fs_85C_1.98V_rlow_chigh) | 1 (sf_27C_1.98V_rnom_chigh) | 1.14 (fs_85C_1.98V_rlow_chigh) | 4.99 (fs_85C_1.62V_rlow_chigh) | 0 cells fire or failed |

| rS | check | cells that miss it |
|---|---|---|
| kit | beyond a rail | 6 |
| kit | first spike | 1 |
| silicon | beyond a rail | 4 |
| silicon | first spike | 7 |

DC window at the bounding cells:

| cell | rS | why | onset nA | hold nA |
|---|---|---|---|---|
| fs_27C_1.8V_rlow_chigh | kit | longest interval | 56.6 to 58.0 | 308.0 to 310.0 |
| fs_27C_1.98V_rlow_chigh | kit | longest interval | 56.6 to 58.0 | 310.0 to 312.0 |
| fs_85C_1.62V_rlow_chigh | silicon | last first spike and longest interval | 60.8 to 62.2 | 336.0 to 338.0 |
| fs_85C_1.8V_rlow_chigh | kit | last first spike | 55.2 to 56.6 | 334.0 to 336.0 |
| fs_85C_1.8V_rlow_chigh | silicon | last first spike and longest interval | 60.8 to 62.2 | 338.0 to 340.0 |
| fs_85C_1.8V_rlow_cnom | kit | last first spike | 53.8 to 55.2 | 332.0 to 334.0 |
| fs_85C_1.98V_rlow_chigh | kit | last first spike and longest interval | 55.2 to 56.6 | 336.0 to 338.0 |
| fs_85C_1.98V_rlow_chigh | silicon | last first spike and longest interval | 60.8 to 62.2 | 340.0 to 342.0 |

Cells that miss a check:

| cell | process | temp C | vdd V | res | cap | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | reset_delay_max_ns | rail_excess_v | spikes at 0 nA | rS Mohm | rows 1, 2, 5, 6, first spike, zero input, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fs_-40C_1.62V_rnom_clow | fs | -40 | 1.62 | nom | low | kit | 4 | 0.226 | 0.219 | 1.009 | 0.827 | 2.19 | 77 | 1.316 | 0 | 20.82 | misses beyond a rail |
| fs_-40C_1.98V_rnom_clow | fs | -40 | 1.98 | nom | low | kit | 6 | 0.226 | 0.328 | 1.008 | 0.832 | 2.18 | 94 | 0.303 | 0 | 20.82 | misses beyond a rail |
| fs_-40C_1.98V_rhigh_clow | fs | -40 | 1.98 | high | low | kit | 6 | 0.224 | 0.324 | 1.009 | 0.806 | 1.55 | 94 | 0.307 | 0 | 23.95 | misses beyond a rail |
| fs_-40C_1.98V_rhigh_clow | fs | -40 | 1.98 | high | low | silicon x1.182 | 6 | 0.221 | 0.322 | 1.007 | 0.785 | 0.89 | 102 | 0.302 | 0 | 28.30 | misses beyond a rail |
| fs_27C_1.98V_rnom_clow | fs | 27 | 1.98 | nom | low | silicon x0.995 | 5 | 0.250 | 0.358 | 1.006 | 0.873 | 1.87 | 93 | 0.303 | 0 | 20.72 | misses beyond a rail |
| fs_27C_1.98V_rhigh_clow | fs | 27 | 1.98 | high | low | kit | 6 | 0.245 | 0.361 | 1.006 | 0.843 | 0.12 | 85 | 0.302 | 0 | 23.95 | misses beyond a rail |
| fs_27C_1.98V_rhigh_clow | fs | 27 | 1.98 | high | low | silicon x0.995 | 6 | 0.245 | 0.359 | 1.005 | 0.841 | 0.13 | 85 | 0.304 | 0 | 23.82 | misses beyond a rail |
| fs_85C_1.62V_rlow_cnom | fs | 85 | 1.62 | low | nom | silicon x0.871 | 5 | 0.254 | 0.262 | 1.009 | 1.025 | 4.02 | 79 | 0.216 | 0 | 15.41 | misses first spike |
| fs_85C_1.62V_rlow_chigh | fs | 85 | 1.62 | low | high | silicon x0.871 | 4 | 0.251 | 0.274 | 1.008 | 1.133 | 4.99 | 75 | 0.207 | 0 | 15.41 | misses first spike |
| fs_85C_1.8V_rlow_clow | fs | 85 | 1.8 | low | low | silicon x0.871 | 5 | 0.257 | 0.316 | 1.008 | 0.921 | 4.25 | 84 | 0.258 | 0 | 15.41 | misses first spike |
| fs_85C_1.8V_rlow_cnom | fs | 85 | 1.8 | low | nom | kit | 5 | 0.251 | 0.329 | 1.007 | 1.004 | 4.02 | 83 | 0.242 | 0 | 17.70 | misses first spike |
| fs_85C_1.8V_rlow_cnom | fs | 85 | 1.8 | low | nom | silicon x0.871 | 5 | 0.255 | 0.332 | 1.007 | 1.028 | 4.15 | 88 | 0.245 | 0 | 15.41 | misses first spike |
| fs_85C_1.8V_rlow_chigh | fs | 85 | 1.8 | low | high | silicon x0.871 | 4 | 0.252 | 0.345 | 1.007 | 1.138 | 4.93 | 82 | 0.231 | 0 | 15.41 | misses first spike |
| fs_85C_1.98V_rlow_cnom | fs | 85 | 1.98 | low | nom | silicon x0.871 | 4 | 0.255 | 0.443 | 1.006 | 1.032 | 4.62 | 86 | 0.266 | 0 | 15.41 | misses first spike |
| fs_85C_1.98V_rlow_chigh | fs | 85 | 1.98 | low | high | silicon x0.871 | 4 | 0.253 | 0.457 | 1.006 | 1.144 | 4.88 | 86 | 0.246 | 0 | 15.41 | misses first spike |
| sf_-40C_1.98V_rnom_clow | sf | -40 | 1.98 | nom | low | kit | 9 | 0.172 | 0.280 | 1.008 | 0.589 | 0.05 | 75 | 0.304 | 0 | 20.82 | misses beyond a rail |
| sf_-40C_1.98V_rhigh_clow | sf | -40 | 1.98 | high | low | kit | 9 | 0.169 | 0.277 | 1.007 | 0.566 | 0.10 | 76 | 0.307 | 0 | 23.95 | misses beyond a rail |
| sf_-40C_1.98V_rhigh_clow | sf | -40 | 1.98 | high | low | silicon x1.182 | 8 | 0.166 | 0.274 | 1.009 | 0.552 | 0.06 | 74 | 0.303 | 0 | 28.30 | misses beyond a rail |

No cell fails, latches or fires at 0 nA. Rows 1, 2, 5 and 6 hold at all 324 rows: the smallest swing is 0.161 V (sf, -40 C, 1.98 V, high sheet, high cap, silicon rS), against 0.148 V for `reset`. Below the plan's 0.18 V lie 53 rows, every one of them sf at -40 C. The first spike comes later than 4 us at 8 rows, all fs at 85 C on the low sheet (at most 4.99 us). Ten rows pass the 0.3 V rail limit. Nine of them by 2 to 7 mV, and one by 1.316 V: at fs, -40 C, 1.62 V, nominal sheet, low cap with the kit's rS, ng steps from 0 to -1.18 V in 0.6 ns while out is still high and nreset is at 1.53 V. Run again with reltol 1e-4, ng stays above -0.159 V there.

### The tt, ss and ff cells of the full grid

```
nonfire crossings lif --full --processes tt,ss,ff --sizes designs/candidates/lif-reset-i2.sizes.toml --workers 7   # on a worktree of 3615ca6; 4411 s, sharing the machine's cores with the runs above
```

| rS | cells | meet all | worst cycles | worst swing_v | worst energy_pj | worst out_peak_ratio | worst interval_us | worst first_spike_us | spikes at 0 nA |
|---|---|---|---|---|---|---|---|---|---|
| kit | 243 | 229 | 0 (ss_-40C_1.8V_rlow_clow) | 0 (ss_-40C_1.8V_rlow_clow) | 0.454 (ff_85C_1.98V_rlow_chigh) | 0 (ss_-40C_1.8V_rlow_clow) | 0.998 (ss_85C_1.8V_rlow_chigh) | 2.58 (ff_-40C_1.62V_rlow_chigh) | 0 cells fire or failed |
| silicon | 243 | 235 | 0 (ff_-40C_1.8V_rnom_clow) | 1.52e-05 (ff_-40C_1.8V_rnom_clow) | 0.448 (ff_85C_1.98V_rnom_chigh) | 1 (ff_85C_1.98V_rnom_chigh) | 1.03 (ss_85C_1.8V_rlow_chigh) | 0.897 (ss_-40C_1.62V_rnom_chigh) | 0 cells fire or failed |

| rS | check | cells that miss it |
|---|---|---|
| kit | beyond a rail | 12 |
| kit | energy | 3 |
| kit | first spike | 3 |
| kit | output | 5 |
| kit | reset | 3 |
| kit | reset timing | 6 |
| kit | swing | 3 |
| silicon | beyond a rail | 8 |
| silicon | energy | 1 |
| silicon | reset | 1 |
| silicon | reset timing | 1 |
| silicon | swing | 1 |

DC window at the bounding cells:

| cell | rS | why | onset nA | hold nA |
|---|---|---|---|---|
| ss_-40C_1.62V_rhigh_clow | silicon | last first spike | 34.1 to 35.5 | 346.0 to 348.0 |
| ss_-40C_1.62V_rhigh_cnom | silicon | last first spike | 34.1 to 35.5 | 336.0 to 338.0 |
| ss_-40C_1.62V_rnom_chigh | silicon | last first spike | 41.1 to 42.5 | 352.0 to 354.0 |
| ss_-40C_1.8V_rlow_chigh | kit | last first spike | 55.2 to 56.6 | 372.0 to 374.0 |
| ss_-40C_1.8V_rlow_clow | kit | last first spike | 52.3 to 53.8 | 372.0 to 374.0 |
| ss_-40C_1.8V_rlow_cnom | kit | last first spike | 53.8 to 55.2 | 372.0 to 374.0 |
| ss_85C_1.62V_rlow_chigh | silicon | longest interval | 55.2 to 56.6 | 454.0 to 456.0 |
| ss_85C_1.8V_rlow_chigh | kit | longest interval | 49.5 to 50.9 | 452.0 to 454.0 |
| ss_85C_1.8V_rlow_chigh | silicon | longest interval | 55.2 to 56.6 | 458.0 to 460.0 |
| ss_85C_1.98V_rlow_chigh | kit | longest interval | 49.5 to 50.9 | 454.0 to 456.0 |
| ss_85C_1.98V_rlow_chigh | silicon | longest interval | 55.2 to 56.6 | 462.0 to 464.0 |
| tt_85C_1.98V_rlow_chigh | kit | longest interval | 46.7 to 48.1 | 416.0 to 418.0 |

Cells that miss a check:

| cell | process | temp C | vdd V | res | cap | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | reset_delay_max_ns | rail_excess_v | spikes at 0 nA | rS Mohm | rows 1, 2, 5, 6, first spike, zero input, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-40C_1.8V_rlow_chigh | tt | -40 | 1.8 | low | high | kit | 5 | 0.202 | 0.270 | 0.638 | 0.915 | 1.70 | - | 0.232 | 0 | 17.70 | misses output, reset timing |
| tt_-40C_1.98V_rlow_clow | tt | -40 | 1.98 | low | low | kit | 7 | 0.206 | 0.305 | 1.008 | 0.745 | 1.36 | - | 0.301 | 0 | 17.70 | misses beyond a rail, reset timing |
| tt_-40C_1.98V_rlow_cnom | tt | -40 | 1.98 | low | nom | kit | 6 | 0.204 | 0.323 | 0.687 | 0.830 | 1.49 | - | 0.286 | 0 | 17.70 | misses output, reset timing |
| tt_-40C_1.98V_rnom_clow | tt | -40 | 1.98 | nom | low | kit | 7 | 0.202 | 0.305 | 1.007 | 0.713 | 0.09 | 78 | 0.306 | 0 | 20.82 | misses beyond a rail |
| tt_-40C_1.98V_rnom_clow | tt | -40 | 1.98 | nom | low | silicon x1.172 | 7 | 0.199 | 0.302 | 1.008 | 0.692 | 0.13 | 81 | 0.301 | 0 | 24.41 | misses beyond a rail |
| tt_-40C_1.98V_rhigh_clow | tt | -40 | 1.98 | high | low | kit | 3 | 0.199 | 0.302 | 1.007 | 0.687 | 0.05 | 76 | 22.622 | 0 | 23.95 | misses beyond a rail |
| tt_-40C_1.98V_rhigh_clow | tt | -40 | 1.98 | high | low | silicon x1.182 | 8 | 0.195 | 0.299 | 1.008 | 0.669 | 0.06 | 75 | 0.304 | 0 | 28.30 | misses beyond a rail |
| tt_27C_1.98V_rhigh_clow | tt | 27 | 1.98 | high | low | kit | 7 | 0.220 | 0.327 | 1.007 | 0.728 | 0.08 | 75 | 0.305 | 0 | 23.95 | misses beyond a rail |
| tt_27C_1.98V_rhigh_clow | tt | 27 | 1.98 | high | low | silicon x0.995 | 7 | 0.219 | 0.334 | 1.007 | 0.725 | 0.08 | 75 | 0.304 | 0 | 23.82 | misses beyond a rail |
| ss_-40C_1.8V_rlow_clow | ss | -40 | 1.8 | low | low | kit | 0 | 0.000 | - | 0.000 | - | - | - | 1.031 | 0 | 17.70 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| ss_-40C_1.8V_rlow_cnom | ss | -40 | 1.8 | low | nom | kit | 0 | 0.000 | - | 0.000 | - | - | - | 1.031 | 0 | 17.70 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| ss_-40C_1.8V_rlow_chigh | ss | -40 | 1.8 | low | high | kit | 0 | 0.000 | - | 0.000 | - | - | - | 1.031 | 0 | 17.70 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| ss_-40C_1.98V_rnom_clow | ss | -40 | 1.98 | nom | low | kit | 7 | 0.196 | 0.295 | 1.008 | 0.708 | 0.28 | 74 | 0.301 | 0 | 20.82 | misses beyond a rail |
| ss_-40C_1.98V_rhigh_clow | ss | -40 | 1.98 | high | low | kit | 7 | 0.192 | 0.293 | 1.007 | 0.679 | 0.07 | 79 | 0.310 | 0 | 23.95 | misses beyond a rail |
| ss_-40C_1.98V_rhigh_clow | ss | -40 | 1.98 | high | low | silicon x1.182 | 7 | 0.189 | 0.292 | 1.007 | 0.660 | 0.08 | 78 | 0.301 | 0 | 28.30 | misses beyond a rail |
| ss_27C_1.98V_rhigh_clow | ss | 27 | 1.98 | high | low | silicon x0.995 | 7 | 0.214 | 0.317 | 1.007 | 0.725 | 0.07 | 79 | 0.301 | 0 | 23.82 | misses beyond a rail |
| ff_-40C_1.8V_rnom_clow | ff | -40 | 1.8 | nom | low | silicon x1.172 | 0 | 0.000 | - | 1.014 | - | 0.06 | - | 1.153 | 0 | 24.41 | misses swing, reset, energy, beyond a rail, reset timing |
| ff_-40C_1.98V_rlow_clow | ff | -40 | 1.98 | low | low | kit | 6 | 0.212 | 0.321 | 1.008 | 0.750 | 1.54 | 103 | 0.304 | 0 | 17.70 | misses beyond a rail |
| ff_-40C_1.98V_rnom_clow | ff | -40 | 1.98 | nom | low | kit | 7 | 0.208 | 0.315 | 1.007 | 0.717 | 0.14 | 85 | 0.309 | 0 | 20.82 | misses beyond a rail |
| ff_-40C_1.98V_rnom_clow | ff | -40 | 1.98 | nom | low | silicon x1.172 | 7 | 0.205 | 0.316 | 1.007 | 0.699 | 0.06 | 76 | 0.303 | 0 | 24.41 | misses beyond a rail |
| ff_-40C_1.98V_rhigh_clow | ff | -40 | 1.98 | high | low | kit | 7 | 0.204 | 0.317 | 1.008 | 0.693 | 0.06 | 75 | 0.313 | 0 | 23.95 | misses beyond a rail |
| ff_-40C_1.98V_rhigh_clow | ff | -40 | 1.98 | high | low | silicon x1.182 | 7 | 0.201 | 0.307 | 1.008 | 0.675 | 0.08 | 77 | 0.308 | 0 | 28.30 | misses beyond a rail |

Of the 486 rows, 482 fire, and 480 meet rows 1, 2, 5 and 6. The 482 give at least 3 cycles, a swing of at least 0.184 V, the first spike within 2.58 us, at most 0.454 pJ and no spike at 0 nA. The reset comes at most 103 ns after VREST. Every row that passes the rail limit by a few mV is at 1.98 V with the low cap (15 rows, 1 to 13 mV).

The other misses come from the simulator's tolerance. The four silent rows start from an operating point outside the rails. At ss, -40 C, 1.8 V on the low sheet with the kit's rS (all three caps) ng sits at -1.031 V for the whole run, and at ff, -40 C, 1.8 V, nominal sheet, low cap with the silicon's rS ng steps to -1.153 V. At tt, -40 C, 1.98 V, high sheet, low cap with the kit's rS vmem steps to 23.8 V. At tt, -40 C on the low sheet the first output pulse peaks at 0.64 and 0.69 of vdd, and the reset cannot be timed in seven rows. Four of these decks were run again with reltol 1e-4, and each then meets rows 1, 2, 5 and 6 with ng and vmem inside the rails:

| row | default reltol | reltol 1e-4 |
|---|---|---|
| ss, -40 C, 1.8 V, low sheet, low cap, kit | 0 cycles, ng at -1.031 V | 6 cycles, swing 0.200 V, output 1.024, ng down to -0.176 V |
| ff, -40 C, 1.8 V, nominal sheet, low cap, silicon | 0 cycles, ng at -1.153 V | 7 cycles, swing 0.204 V, output 1.024, ng down to -0.166 V |
| tt, -40 C, 1.8 V, low sheet, high cap, kit | output 0.638 | 5 cycles, swing 0.202 V, output 0.969 |
| tt, -40 C, 1.98 V, high sheet, low cap, kit | vmem at 23.8 V | 7 cycles, swing 0.198 V, output 1.017, ng down to -0.185 V |

### The I2 window

With I2 at one unit the window's lower side narrows. The largest M5 current before the fold, from the spike bench's own figures at the binding cells of the run above, against 50 nA:

| cell | rS | M5 before the fold nA | I2 over it | discharge peak nA | peak over I2 |
|---|---|---|---|---|---|
| sf, 85 C, 1.98 V, high sheet, high cap | kit | 22.9 | 2.19 | 8302 | 166 |
| sf, 85 C, 1.62 V, high sheet, high cap | kit | 22.1 | 2.26 | 7962 | 159 |
| sf, 85 C, 1.98 V, high sheet, high cap | silicon | 20.8 | 2.40 | 8557 | 171 |
| ff_hot | kit | 18.5 | 2.70 | 6012 | 120 |
| ss_cold | kit | 0.7 | 77 | 12959 | 259 |

The plan asks for 2.5 to each side, which the sf cells on the high sheet miss. The output also loses the regenerative ndet edge that the hysteresis unit gave. Row 6 holds at every cell of the grid and at every mismatch sample at reltol 1e-4, but the first stage's crowbar share of the energy was not measured here.

### After extraction

The layout of `reset-i2` comes from `nonfire layout lif --sizes designs/candidates/lif-reset-i2.sizes.toml --out FILE` and Magic, outside the project, with signoff's drc, lvs and pex groups run on a scratch configuration that names the candidate's GDS and rendered netlist. Two layouts were drawn:

| layout | commit | drc, lvs, pex | wiring on nreset | on ncharge | bounding box |
|---|---|---|---|---|---|
| charge units at the end of the bias row | fa4095d | pass, pass (77 devices, 5 ports), pass (192.7 fF of wiring) | 17.8 fF | 13.1 fF | 65.955 x 70.215 um, 4631 um2 |
| charge units beside MCS under the reset nfets | f752c58 | pass, pass (77 devices, 5 ports), pass (182.0 fF of wiring) | 2.60 fF | 1.85 fF | 66.045 x 70.215 um, 4637 um2 |

The signed-off layout is 49.895 x 70.215 um (3503 um2). The 50 strips of rS account for about 8 um of the extra width and the reset leg for about 8 um. In a copy of each extracted netlist the instance of one M3 unit with its drain on nd and its source on vmem was renamed `XM3_1`, because the bench reads M3's current from that name. The candidate command then ran on each copy:

```
nonfire candidate lif --sizes designs/candidates/lif-reset-i2.sizes.toml --netlist FILE --workers 3   # first layout, on a worktree of 003f1c4; 2879 s
nonfire candidate lif --sizes designs/candidates/lif-reset-i2.sizes.toml --netlist FILE --workers 4   # second layout, same worktree; 2902 s
```

With the first layout the reset never comes. The charge units reach nreset through 17.8 fF of wiring, so it peaks at 0.04 to 0.28 V, and the stage falls back on the thyristor's own end of the high state: swing 0.116 to 0.146 V, which misses row 1 everywhere, and 0.76 pJ at ff_hot.

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 7 | 0.124 | 0.383 | 1.004 | 0.651 | 0.23 | 43.9 to 45.3 / 378.0 to 380.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.229 us ends with no reset (gate peak 0.234 V) | - | 0.086 | - |
| tt | silicon | 7 | 0.124 | 0.383 | 1.003 | 0.651 | 0.23 | 43.9 to 45.3 / 380.0 to 382.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.226 us ends with no reset (gate peak 0.264 V) | - | 0.085 | - |
| ss_cold | kit | 9 | 0.142 | 0.251 | 1.006 | 0.608 | 0.84 | 56.6 to 58.0 / 366.0 to 368.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 1.537 us ends with no reset (gate peak 0.041 V) | - | 0.050 | - |
| ss_cold | silicon | 8 | 0.145 | 0.256 | 1.006 | 0.613 | 0.86 | 49.5 to 50.9 / 358.0 to 360.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 1.563 us ends with no reset (gate peak 0.039 V) | - | 0.046 | - |
| ff_hot | kit | 7 | 0.146 | 0.759 | 1.003 | 0.679 | 0.36 | 35.5 to 36.9 / 372.0 to 374.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.359 us ends with no reset (gate peak 0.076 V) | - | 0.070 | - |
| ff_hot | silicon | 6 | 0.133 | 0.749 | 1.003 | 0.677 | 0.35 | 39.7 to 41.1 / 378.0 to 380.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.351 us ends with no reset (gate peak 0.109 V) | - | 0.067 | - |
| fs_hot | kit | 7 | 0.142 | 0.327 | 1.005 | 0.675 | 5.73 | 56.6 to 58.0 / 330.0 to 332.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 6.461 us ends with no reset (gate peak 0.278 V) | - | 0.079 | - |
| fs_hot | silicon | 6 | 0.138 | 0.330 | 1.006 | 0.668 | 6.28 | 63.6 to 65.0 / 336.0 to 338.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 6.916 us ends with no reset (gate peak 0.267 V) | - | 0.055 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 7 | 0.116 | 0.305 | 1.007 | 0.618 | 0.73 | 31.2 to 32.7 / 502.0 to 504.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.728 us ends with no reset (gate peak 0.259 V) | - | 0.076 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 7 | 0.118 | 0.307 | 1.007 | 0.631 | 0.79 | 35.5 to 36.9 / 512.0 to 514.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 1.346 us ends with no reset (gate peak 0.270 V) | - | 0.071 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 8 | 0.132 | 0.621 | 1.004 | 0.598 | 0.48 | 31.2 to 32.7 / 512.0 to 514.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.478 us ends with no reset (gate peak 0.085 V) | - | 0.077 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 8 | 0.134 | 0.622 | 1.003 | 0.608 | 0.30 | 35.5 to 36.9 / 516.0 to 518.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.298 us ends with no reset (gate peak 0.109 V) | - | 0.074 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 6 | 0.127 | 0.319 | 1.006 | 0.698 | 0.25 | 39.7 to 41.1 / 434.0 to 436.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.938 us ends with no reset (gate peak 0.282 V) | - | 0.070 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 6 | 0.128 | 0.320 | 1.006 | 0.708 | 0.24 | 45.3 to 46.7 / 440.0 to 442.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 0.922 us ends with no reset (gate peak 0.274 V) | - | 0.071 | - |
| fs_85C_1.62V_rlow_chigh | kit | 5 | 0.121 | 0.342 | 1.006 | 0.798 | 6.56 | 59.4 to 60.8 / 330.0 to 332.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 7.321 us ends with no reset (gate peak 0.283 V) | - | 0.064 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 6 | 0.142 | 0.346 | 1.006 | 0.777 | 7.43 | 65.0 to 66.4 / 336.0 to 338.0 | 0 | 1 (forced 1) | 0 | 1 (forced 1) | no reset timed: the spike at 8.105 us ends with no reset (gate peak 0.279 V) | - | 0.078 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 5 | 0.124 | 0.905 | 40 | 0 |
| ss_cold | 40 | 40 | 3 | 0.127 | 0.425 | 17 | 0 |

With the second layout the reset fires after extraction as on the schematic, about 110 ns after the spike at tt. ng is pulled to vss within a few ns of VREST, as on the schematic. The output pulse then lasts about 450 ns longer than on the schematic, and the column "reset after VREST" reads that instead of the reset. The bench takes the peak of the reset's gate as its arrival, on the assumption that the gate is cleared soon after the reset has ended the spike. Here the gate keeps rising slowly to vdd until out falls, so its peak comes at the end of the pulse. ndet carries 21.5 fF of wiring from M5 to the buffer and the bias row, and one bias unit charges it without help from a hysteresis unit, so ndet rises past the first stage's threshold only about 450 ns after M5 turns off. While ndet crosses, the starved first stage conducts, and the energy rises to 0.82 pJ at ff_hot and 0.71 pJ at sf, 85 C, 1.98 V, high sheet (0.442 and 0.371 pJ on the schematic). One ff_hot mismatch sample (13) stopped with an ngspice error in the xhigh_po body model (`5.99507e+205 out of range`) during gmin stepping, and counts as failed.

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.241 | 0.498 | 1.007 | 1.096 | 0.58 | 43.9 to 45.3 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 454 to 472 | 50 | 0.106 | - |
| tt | silicon | 4 | 0.241 | 0.496 | 1.007 | 1.094 | 0.58 | 43.9 to 45.3 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 454 to 474 | 52 | 0.106 | - |
| ss_cold | kit | 5 | 0.219 | 0.333 | 1.007 | 1.052 | 0.66 | 56.6 to 58.0 / 366.0 to 368.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 460 to 466 | 44 | 0.088 | - |
| ss_cold | silicon | 4 | 0.219 | 0.331 | 1.009 | 1.035 | 0.34 | 49.5 to 50.9 / 358.0 to 360.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 452 to 462 | 46 | 0.087 | - |
| ff_hot | kit | 4 | 0.245 | 0.822 | 1.006 | 1.144 | 0.37 | 35.5 to 36.9 / 374.0 to 376.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 466 to 516 | 54 | 0.125 | - |
| ff_hot | silicon | 3 | 0.247 | 0.821 | 1.006 | 1.156 | 0.60 | 39.7 to 41.1 / 378.0 to 380.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 464 to 508 | 58 | 0.110 | - |
| fs_hot | kit | 4 | 0.273 | 0.444 | 1.006 | 1.178 | 5.76 | 56.6 to 58.0 / 330.0 to 332.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 442 to 492 | 47 | 0.125 | - |
| fs_hot | silicon | 3 | 0.273 | 0.445 | 1.007 | 1.189 | 6.23 | 62.2 to 63.6 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 428 to 442 | 39 | 0.141 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.219 | 0.402 | 1.007 | 1.025 | 0.28 | 31.2 to 32.7 / 506.0 to 508.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 380 to 432 | 63 | 0.109 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 4 | 0.220 | 0.405 | 1.007 | 1.038 | 0.36 | 35.5 to 36.9 / 512.0 to 514.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 380 to 428 | 61 | 0.115 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 5 | 0.213 | 0.714 | 1.005 | 1.004 | 0.20 | 31.2 to 32.7 / 516.0 to 518.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 420 to 452 | 75 | 0.117 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 4 | 0.215 | 0.714 | 1.005 | 1.020 | 0.24 | 35.5 to 36.9 / 522.0 to 524.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 418 to 462 | 66 | 0.116 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 4 | 0.240 | 0.419 | 1.007 | 1.193 | 0.57 | 39.7 to 41.1 / 436.0 to 438.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 428 to 450 | 50 | 0.103 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 4 | 0.242 | 0.421 | 1.008 | 1.215 | 0.68 | 45.3 to 46.7 / 442.0 to 444.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 428 to 446 | 52 | 0.105 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.267 | 0.473 | 1.006 | 1.408 | 6.82 | 59.4 to 60.8 / 330.0 to 332.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 438 to 498 | 60 | 0.117 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.268 | 0.476 | 1.007 | 1.427 | 7.38 | 65.0 to 66.4 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 440 to 468 | 44 | 0.137 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 39 | 3 | 0.224 | 0.886 | 0 | 1 |
| ss_cold | 40 | 40 | 4 | 0.203 | 0.36 | 0 | 0 |

Against the plan's budgets after extraction (R25, R26):

| budget | `reset-i2`, second layout, extracted |
|---|---|
| onset at most 70 nA at every binding cell | met: 31.2 to 66.4 nA, the highest at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's rS |
| energy at most 0.7 pJ at sf, 85 C, 1.98 V, high sheet and at ff_hot | missed: 0.714 and 0.822 pJ (row 5's 1 pJ holds, at most 0.886 pJ over mismatch) |
| at least 3 cycles | met at every binding cell (3 to 5) and in 39 of 40 samples at ff_hot (one failed to run) and 40 of 40 at ss_cold |
| first spike | 7.38 us at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's rS, against 4.99 us on the schematic |
| reset within about 100 ns of VREST | ng reaches vss about at VREST at tt (from the waveform); the bench's column gives 380 to 516 ns because the gate peaks only when out falls |

The extracted runs show that the missing hysteresis unit costs more than the I2 window. A detector with a regenerative edge is needed for the energy, and the threshold while out is low must stay under the latch current.

A scratch check asked whether a smaller hysteresis device leaves room between the two. The rendered cell of `reset-i2` with one hysteresis device at half a unit's width (1.0/3.0, so the threshold while out is low is about 75 nA) ran the quiet bench of the sweep script, edited to take that cell, on the working tree of 611e8e0. The script and the cells were not kept. Spikes in 10 us from the operating point:

| cell | rS | spikes at each DC input |
|---|---|---|
| ss, 85 C, 1.62 V, high sheet, high cap | silicon | 40 nA: 0; 60: 2; 80: 8; 100: 9; **105: 0**; 110: 11; 115: 13; 120: 12; 160: 16; 300: 21 |
| sf, 85 C, 1.62 V, high sheet, high cap | kit | 30 and 40 nA: 0; 50: 3; 60: 6; **80: 0**; 100: 13; 105: 14; 110: 14; 115: 15; 120: 16; 140: 17 |
| sf, 85 C, 1.98 V, high sheet, high cap | kit | 30 nA: 0; 50: 4; **70: 0**; 90: 13; 100: 14; 105: 14; 110: 15; 115: 16; 120: 16; 160: 19 |
| ff_hot | silicon | 30 and 50 nA: 0; 70: 6; 90: 7; 100: 11; 105: 12; 110: 12; 115: 12; 120: 12; 160: 15 |

The band comes back, at 70 to 80 nA on the sf cells. A latch there holds M5 under 75 nA, and with a threshold of 50 nA no band was seen, so the latch's M5 current lies between 50 and 75 nA, against the 57 nA that the I2 window asks for as the least threshold. That leaves at most a few nA between the two, so the regenerative edge should come from a path with no effect at DC.

## The fourth attempt: `reset-i2` with ndet kept short

The energy of the third attempt after extraction came from ndet's wiring. Scratch copies of its extracted netlist (second layout), edited and run with the spike bench from the operating point with the kit's rS on the working tree of 848ddf0, gave:

| edit of the extracted netlist | energy at ff_hot pJ | at sf, 85 C, 1.98 V, high sheet, high cap pJ | reset after VREST at ff_hot ns |
|---|---|---|---|
| none | 0.822 | 0.714 | 516 |
| every wiring capacitor on ndet at a quarter of its value | 0.585 | 0.512 | 216 |
| ndet's 10.1 fF to ns removed | 0.659 | 0.583 | 300 |
| ndet's 3.9 fF to ibias removed | 0.798 | 0.698 | 468 |
| both removed | 0.632 | 0.553 | 234 |
| a cap_mim_m3_1 of 1.5 x 1.5 um from n2 back to ndet | 0.716 | 0.637 | 538 |
| the same, 2 x 2 um | 0.706 | 0.656 | 584 |
| the same, 3 x 3 um | 0.779 | 0.721 | 716 |

Of the 21.5 fF on ndet, 10.1 fF lay beside ns, the starved supply of the first stage, along the 50 um from the pfet row down to the I2 unit in the bias row. A capacitor from n2 back to ndet does give the edge some regeneration, but it loads ndet before the first stage moves, so the edge starts later and the energy falls only to about 0.71 pJ. Shortening ndet does more, and costs nothing at DC.

Commit 0191fa3 draws, for a reset stage with no hysteresis unit, the I2 units as one pfet (`MDET`) beside MP1 in the vdd pfet row, in the place the hysteresis switch would take, and brings ibias to its gate on metal3 from the charge units' gates. ndet then runs a few um from M5's drain to the first stage's gates and the I2 drain. Nothing else moves, and the signed-off layout is unchanged.

| layout | commit | drc, lvs, pex | wiring on ndet | on nreset | on ncharge | bounding box |
|---|---|---|---|---|---|---|
| second, I2 unit in the bias row | f752c58 | pass, pass (77 devices, 5 ports), pass (182.0 fF of wiring) | 21.5 fF | 2.60 fF | 1.85 fF | 66.045 x 70.215 um, 4637 um2 |
| third, I2 unit beside MP1 | 0191fa3 | pass, pass (77 devices, 5 ports), pass (177.5 fF of wiring) | 2.65 fF | 2.60 fF | 1.88 fF | 68.69 x 70.215 um, 4823 um2 |

The third layout was run through signoff's drc, lvs and pex groups on a scratch configuration as before, and, with `i2_units = 2` in a scratch copy of the sizes, once more (pass, pass, pass). Its extracted netlist, with one M3 unit renamed `XM3_1`, ran the candidate command:

```
nonfire candidate lif --sizes designs/candidates/lif-reset-i2.sizes.toml --netlist FILE --workers 6   # on a worktree of 0191fa3; 2046 s
```

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.249 | 0.393 | 1.009 | 1.128 | 0.47 | 43.9 to 45.3 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 124 | 44 | 0.129 | - |
| tt | silicon | 4 | 0.249 | 0.393 | 1.009 | 1.129 | 0.47 | 43.9 to 45.3 / 382.0 to 384.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 124 | 44 | 0.130 | - |
| ss_cold | kit | 4 | 0.221 | 0.286 | 1.008 | 1.035 | 0.62 | 56.6 to 58.0 / 366.0 to 368.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 122 to 126 | 39 | 0.100 | - |
| ss_cold | silicon | 5 | 0.219 | 0.284 | 1.008 | 1.005 | 0.28 | 49.5 to 50.9 / 358.0 to 360.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 118 to 124 | 39 | 0.100 | - |
| ff_hot | kit | 4 | 0.252 | 0.565 | 1.006 | 1.195 | 0.24 | 35.5 to 36.9 / 374.0 to 376.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 119 to 174 | 66 | 0.129 | - |
| ff_hot | silicon | 4 | 0.257 | 0.569 | 1.008 | 1.227 | 0.44 | 39.7 to 41.1 / 378.0 to 380.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 119 to 168 | 66 | 0.129 | - |
| fs_hot | kit | 4 | 0.276 | 0.352 | 1.008 | 1.212 | 6.55 | 56.6 to 58.0 / 330.0 to 332.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 114 to 144 | 57 | 0.139 | - |
| fs_hot | silicon | 4 | 0.278 | 0.355 | 1.008 | 1.236 | 7.16 | 62.2 to 63.6 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 114 to 144 | 57 | 0.139 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.221 | 0.318 | 1.009 | 1.041 | 0.18 | 31.2 to 32.7 / 506.0 to 508.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 106 to 124 | 56 | 0.152 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 4 | 0.227 | 0.322 | 1.008 | 1.075 | 0.23 | 35.5 to 36.9 / 512.0 to 514.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 106 to 124 | 57 | 0.152 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 5 | 0.215 | 0.504 | 1.005 | 1.002 | 0.13 | 31.2 to 32.7 / 514.0 to 516.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 138 | 67 | 0.158 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 5 | 0.221 | 0.502 | 1.007 | 1.036 | 0.16 | 35.5 to 36.9 / 522.0 to 524.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 156 | 68 | 0.162 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 4 | 0.245 | 0.338 | 1.009 | 1.218 | 0.39 | 39.7 to 41.1 / 436.0 to 438.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 116 to 122 | 47 | 0.137 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 3 | 0.250 | 0.343 | 1.007 | 1.258 | 0.21 | 45.3 to 46.7 / 442.0 to 444.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 118 | 50 | 0.138 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.269 | 0.378 | 1.008 | 1.430 | 6.72 | 59.4 to 60.8 / 328.0 to 330.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 162 | 63 | 0.135 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.272 | 0.382 | 1.008 | 1.467 | 8.49 | 65.0 to 66.4 / 336.0 to 338.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 122 to 142 | 60 | 0.138 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 3 | 0.236 | 0.613 | 0 | 0 |
| ss_cold | 40 | 40 | 4 | 0.21 | 0.313 | 1 | 0 |

Against the plan's budgets after extraction, the energy now holds: at most 0.569 pJ at ff_hot and 0.504 pJ at sf, 85 C, 1.98 V, high sheet (0.822 and 0.714 pJ with the second layout), and at most 0.613 pJ over the 40 samples at ff_hot. The onset stays at 31.2 to 66.4 nA. Every binding cell gives 3 to 5 cycles, and every sample at least 3. The reset now peaks 62 to 174 ns after VREST, because ndet rises within about 100 ns of M5 turning off and out falls soon after. Sample 18 at ss_cold misses row 6: its first output pulse peaks at 0.725 of vdd, after an operating point inside a spike at ngspice's default tolerance. Its deck run again with `.option reltol=1e-4` gives 4 cycles, swing 0.226 V, 0.288 pJ and an output peak of 1.025.

What the layout does not mend is the first spike with no kick. After extraction it comes at 6.55 and 7.16 us at fs_hot and at 6.72 and 8.49 us at fs, 85 C, 1.62 V, low sheet, high cap (kit's and silicon's rS), against 3.67 and 4.99 us on the schematic. The operating point there has out low, nreset at 0 and vmem at 0.81 V (schematic, silicon's rS, from the waveform), with M3 at 19.5 nA per unit, so M4 carries about 39 nA against an I2 of 50 nA: an equilibrium of the stage below the detector's threshold. At 100 nA it is unstable, but it grows so slowly that the run leaves it only after microseconds. The same schematic deck run again with `.option reltol=1e-4` leaves it at 4.985 us, as at the default tolerance, so the figure is the circuit's and not the tolerance's. The extracted membrane carries more capacitance and slows it further. The swing at sf, -40 C and the onset floor at sf, 85 C are schematic figures, and the layout does not change them.

## The search with the candidates in its objective

`nonfire size --candidate` (commit e08e600) searches a stage with a reset from its own sizes, with the CMA-ES search of `nonfire size`. Each evaluation runs 26 jobs: the spike bench from the operating point and 10 us at 0 nA at the five hardest cells of the `reset-i2` full grid above, each with both rS, the DC window at sf, 85 C, 1.62 V, high sheet (kit's rS) and at fs, 85 C, 1.62 V, low sheet (silicon's rS), and two mismatch samples at ff_hot and at ss_cold. Its bounds and the two targets beyond `specs/lif.toml` (first spike within 4 us, onset at least 30 nA) are in `specs/lif-stage.toml`.

```
nonfire size --spec specs/lif.toml --candidate designs/candidates/lif-reset-i2.sizes.toml --budget 12 --samples 2 --workers 4 --seed 1   # on a worktree of e08e600; 4519 s on 4 cores
```

| evaluation | score | worst margin | worst | k | M3 unit W/L | M1 W/L | M4 W/L | rS segments | rS Mohm | sense L | charge units | s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | -0.2427 | -0.246 | first_spike at fs_85C_1.62V_rlow_chigh silicon | 2 | 1.63/0.52 | 0.76/6.38 | 0.42/0.5 | 50 | 20.83 | 0.52 | 2 | 495 |
| 2 | -0.8497 | -0.853 | first_spike at fs_85C_1.62V_rlow_chigh silicon | 2 | 2.19/0.52 | 0.71/6.15 | 0.44/0.38 | 48 | 19.99 | 0.43 | 2 | 419 |
| 3 | -1.0007 | -1.000 | cycles at fs_85C_1.62V_rlow_chigh kit | 3 | 1.12/0.48 | 0.84/5.02 | 0.47/0.37 | 55 | 22.91 | 0.31 | 2 | 365 |
| 4 | -0.4742 | -0.478 | first_spike at fs_85C_1.62V_rlow_chigh silicon | 2 | 1.19/0.44 | 0.74/5.53 | 0.45/0.65 | 47 | 19.58 | 0.42 | 2 | 321 |
| 5 | -1.6428 | -1.646 | first_spike at fs_85C_1.62V_rlow_chigh silicon | 3 | 1.87/0.55 | 0.74/7.63 | 0.45/0.57 | 66 | 27.49 | 0.41 | 2 | 400 |
| 6 | -1.6807 | -1.683 | first_spike at fs_85C_1.62V_rlow_chigh silicon | 3 | 2.14/0.44 | 0.75/8.21 | 0.44/0.37 | 51 | 21.24 | 0.39 | 2 | 369 |
| 7 | -0.1419 | -0.146 | onset_floor at sf_85C_1.62V_rhigh_chigh kit | 2 | 1.62/0.38 | 0.85/6.98 | 0.45/0.69 | 49 | 20.41 | 0.73 | 1 | 354 |
| 8 | -0.9966 | -1.000 | failed window run at sf_85C_1.62V_rhigh_chigh kit | 2 | 2.28/0.33 | 0.86/9.64 | 0.59/0.73 | 54 | 22.49 | 0.52 | 2 | 425 |
| 9 | -1.2848 | -1.288 | first_spike at fs_85C_1.62V_rlow_chigh silicon | 2 | 2.63/0.43 | 0.85/5.07 | 0.58/0.74 | 36 | 14.99 | 0.41 | 2 | 261 |
| 10 | -0.9966 | -1.000 | failed window run at sf_85C_1.62V_rhigh_chigh kit | 2 | 1.28/0.47 | 0.83/5.48 | 0.51/0.53 | 46 | 19.16 | 0.65 | 2 | 338 |
| 11 | -0.4614 | -0.465 | first_spike at fs_85C_1.62V_rlow_chigh silicon | 2 | 1.72/0.49 | 0.84/3.54 | 0.45/0.63 | 54 | 22.49 | 0.46 | 2 | 354 |
| 12 | -0.9964 | -1.000 | failed window run at sf_85C_1.62V_rhigh_chigh kit | 2 | 1.67/0.43 | 0.95/8.61 | 0.57/0.85 | 56 | 23.33 | 0.58 | 2 | 418 |

Evaluations 8, 10 and 12 count as failed at the DC window of sf, 85 C, because their holding current lay above the top of the bisection's range (562 nA), which this commit read as undecided. Commit 44fb779 reads such a bracket as open above, which meets a least target. The onsets in those runs' own logs are 22.8 to 24.2, 28.4 to 29.8 and 24.2 to 25.6 nA at that cell, and evaluations 8 and 10 also lost the window at fs, 85 C the same way. With the fix their worst margins would be at most -0.19, -0.24 and -0.19, so evaluation 7 stays the best.

The best evaluation, 7, has one charge unit, M1 at 0.85/6.98 and a sense device of 0.42/0.73. It meets the swing, the first spike and every mismatch sample, and misses the onset floor (25.6 to 27.0 nA at sf, 85 C, high sheet, kit's rS) and, by 4 to 6 mV, the 0.3 V rail limit at the same cell:

| cell | why | rS | rS Mohm | cycles | swing V | energy pJ | out peak | interval us | first spike us | latest reset ns | beyond a rail V | spikes at 0 nA | worst margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_-40C_1.98V_rhigh_chigh | smallest swing | kit | 23.47 | 6 | 0.191 | 0.285 | 1.007 | 0.758 | 0.07 | 76 | 0.291 | 0 | +0.000 |
| sf_-40C_1.98V_rhigh_chigh | smallest swing | silicon x1.182 | 27.74 | 6 | 0.187 | 0.282 | 1.007 | 0.734 | 0.25 | 69 | 0.291 | 0 | +0.000 |
| fs_85C_1.62V_rlow_chigh | last first spike, longest interval, highest onset | kit | 17.35 | 5 | 0.258 | 0.250 | 1.008 | 1.082 | 0.53 | 67 | 0.277 | 0 | +0.000 |
| fs_85C_1.62V_rlow_chigh | last first spike, longest interval, highest onset | silicon x0.871 | 15.10 | 4 | 0.262 | 0.252 | 1.008 | 1.112 | 0.33 | 69 | 0.278 | 0 | +0.000 |
| sf_85C_1.62V_rhigh_chigh | lowest onset and holding current | kit | 23.47 | 6 | 0.208 | 0.215 | 1.008 | 0.804 | 0.06 | 69 | 0.304 | 0 | -0.013 |
| sf_85C_1.62V_rhigh_chigh | lowest onset and holding current | silicon x0.853 | 20.01 | 6 | 0.217 | 0.219 | 1.009 | 0.841 | 0.07 | 67 | 0.306 | 0 | -0.019 |
| sf_85C_1.98V_rhigh_chigh | narrowest I2 window | kit | 23.47 | 6 | 0.204 | 0.348 | 1.007 | 0.785 | 0.40 | 68 | 0.234 | 0 | +0.000 |
| sf_85C_1.98V_rhigh_chigh | narrowest I2 window | silicon x0.853 | 20.01 | 6 | 0.212 | 0.361 | 1.005 | 0.823 | 0.06 | 68 | 0.238 | 0 | +0.000 |
| ff_85C_1.98V_rlow_chigh | largest energy | kit | 17.35 | 5 | 0.259 | 0.428 | 1.004 | 1.017 | 0.06 | 69 | 0.169 | 0 | +0.000 |
| ff_85C_1.98V_rlow_chigh | largest energy | silicon x0.871 | 15.10 | 4 | 0.264 | 0.430 | 1.006 | 1.044 | 0.08 | 68 | 0.166 | 0 | +0.000 |

DC window:

| cell | rS | onset nA | hold nA | judged on | worst margin |
|---|---|---|---|---|---|
| sf_85C_1.62V_rhigh_chigh | kit | 25.6 to 27.0 | 496.0 to 498.0 | onset_floor, hold | -0.146 |
| fs_85C_1.62V_rlow_chigh | silicon | 49.5 to 50.9 | 550.0 to 552.0 | onset | +0.272 |

Mismatch, kit's rS:

| corner | sample | cycles | swing V | energy pJ | out peak | worst margin |
|---|---|---|---|---|---|---|
| ff_hot | 1 | 5 | 0.261 | 0.436 | 1.006 | +0.448 |
| ff_hot | 2 | 5 | 0.243 | 0.386 | 1.006 | +0.349 |
| ss_cold | 1 | 5 | 0.235 | 0.203 | 1.008 | +0.307 |
| ss_cold | 2 | 6 | 0.230 | 0.190 | 1.008 | +0.280 |

With the silicon's rS at fs, 85 C, low sheet, the first spike came within 4 us in evaluations 7, 8, 10 and 12 (0.20 to 0.55 us, all with k = 2), whose onsets at sf, 85 C lay at 22.8 to 29.8 nA, and late in the others (up to 10.7 us, in evaluations 5 and 6 with k = 3). Two generations of six did not find the onset floor and the first spike together. The sweep of single changes below, made beside the search, found a point that meets both at those cells.

## The fifth attempt: `reset-k3`

Single changes of `reset-i2` were run by hand on the schematic at its two worst cells, with scratch copies of its sizes file and a scratch script that calls the spike bench and the window of `nonfire candidate` (`fullgrid.run_spike`, `crossings.run_window`), on the working trees of 0191fa3 to 44fb779, whose rendered cells do not differ. Spike bench from the operating point with the silicon's rS:

| change from `reset-i2` | swing V at sf, -40 C, 1.98 V, high sheet, high cap | first spike us at fs, 85 C, 1.62 V, low sheet, high cap |
|---|---|---|
| none | 0.161 | 4.99 |
| one charge unit | 0.172 | 4.95 |
| sense device 0.42/1.0 | 0.123 | 0.20 |
| sense device 0.42/0.3 | 0.182 | none in 15 us |
| k = 3 | 0.167 | 8.26, and no reset timed |
| rS of 60 strips | 0.158 | 3.10 |
| M1 0.42/6.38 | 0.131 | 4.99 |
| M1 0.76/8 | 0.184 | 4.87 |
| M1 0.76/10 | 0.199 | 3.68 |
| M1 0.76/12 | 0.212 | none in 15 us |
| M1 0.76/10, rS of 60 strips | 0.194 | 1.45 |
| k = 3, rS of 75 strips | 0.160 | 0.37 |
| k = 3, rS of 75 strips, M1 0.76/8 | 0.183 | 0.40 |
| k = 3, rS of 75 strips, M1 0.76/10 | 0.198 | 0.46 |
| k = 3, rS of 65 strips, M1 0.76/10 | 0.201 | 0.12 |

The onset from the operating point, bisected as `nonfire bench` does:

| change from `reset-i2` | sf, 85 C, 1.62 V, high sheet, high cap, kit's rS nA | fs, 85 C, 1.62 V, low sheet, high cap, silicon's rS nA |
|---|---|---|
| none | 28.4 to 29.8 | 60.8 to 62.2 |
| M1 0.76/10 | 27.0 to 28.4 | 56.6 to 58.0 |
| M1 0.76/10, rS of 60 strips | 24.2 to 25.6 | 50.9 to 52.3 |
| k = 3, rS of 70 strips, M1 0.76/10 | 27.0 to 28.4 | 55.2 to 56.6 |
| k = 3, rS of 65 strips, M1 0.76/10 | 29.8 to 31.2 | 58.0 to 59.4 |

A longer M1 widens the swing at sf, -40 C, and a larger k with rS grown in step brings the first spike at fs, 85 C under 1 us. With k and rS raised together the onset moves little, and its spread narrows: the onset at fs, 85 C over that at sf, 85 C falls from about 2.1 to 1.9. `designs/candidates/lif-reset-k3.sizes.toml` (commit 2a9500a) is `reset-i2` with k = 3, rS of 63 strips (26.2 Mohm at tt) and M1 at 0.76/10, which puts the onset at sf, 85 C about 3 percent above the 65-strip point.

### `reset-k3` on the schematic

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3.sizes.toml --workers 4   # on a worktree of 2a9500a; 2725 s
```

That commit failed the DC window of the sf and ss cells at 85 C on the high sheet, because their holding current lay above the bisection's 562 nA, and so also lost the runs at half the onset there. Commit 1cb36e9 keeps such a bracket open above ("above 560.0"). The six rows of those cells below come from the same checks run again on the working tree of 1cb36e9 (`candidate.run_cell` called by a scratch script); the other rows are as the command printed them.

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 5 | 0.263 | 0.287 | 1.006 | 0.947 | 0.06 | 38.3 to 39.7 / 432.0 to 434.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 60 to 68 | 106 | 0.261 | - |
| tt | silicon | 5 | 0.263 | 0.287 | 1.008 | 0.949 | 0.06 | 39.7 to 41.1 / 492.0 to 494.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 68 | 106 | 0.258 | - |
| ss_cold | kit | 5 | 0.243 | 0.210 | 1.009 | 0.847 | 0.09 | 46.7 to 48.1 / 462.0 to 464.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 53 to 65 | 83 | 0.229 | - |
| ss_cold | silicon | 6 | 0.240 | 0.208 | 1.008 | 0.823 | 0.09 | 42.5 to 43.9 / 456.0 to 458.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 36 to 65 | 87 | 0.225 | - |
| ff_hot | kit | 5 | 0.263 | 0.452 | 1.006 | 1.028 | 0.36 | 32.7 to 34.1 / 486.0 to 488.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 70 to 74 | 119 | 0.258 | - |
| ff_hot | silicon | 4 | 0.269 | 0.458 | 1.006 | 1.054 | 0.05 | 35.5 to 36.9 / 490.0 to 492.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | -294 to 72 | 117 | 0.274 | - |
| fs_hot | kit | 5 | 0.291 | 0.256 | 1.010 | 0.991 | 0.07 | 49.5 to 50.9 / 418.0 to 420.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 22 to 68 | 97 | 0.226 | - |
| fs_hot | silicon | 4 | 0.295 | 0.259 | 1.007 | 1.013 | 0.15 | 53.8 to 55.2 / 422.0 to 424.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 67 to 78 | 113 | 0.229 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 6 | 0.225 | 0.237 | 1.008 | 0.885 | 0.33 | 29.8 to 31.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 57 to 60 | 142 | 0.276 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 5 | 0.232 | 0.239 | 1.008 | 0.913 | 0.06 | 32.7 to 34.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 43 to 59 | 142 | 0.283 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 5 | 0.221 | 0.393 | 1.007 | 0.862 | 0.21 | 29.8 to 31.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 68 to 74 | 136 | 0.246 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 6 | 0.227 | 0.394 | 1.006 | 0.890 | 0.30 | 32.7 to 34.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 68 to 71 | 136 | 0.252 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 4 | 0.252 | 0.252 | 1.008 | 1.024 | 0.08 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 63 to 67 | 142 | 0.258 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 4 | 0.258 | 0.252 | 1.007 | 1.052 | 0.18 | 41.1 to 42.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 63 to 66 | 106 | 0.261 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.283 | 0.281 | 1.010 | 1.206 | 0.06 | 53.8 to 55.2 / 418.0 to 420.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 21 to 69 | 106 | 0.216 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.288 | 0.283 | 1.010 | 1.238 | 0.16 | 59.4 to 60.8 / 422.0 to 424.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 68 to 71 | 96 | 0.212 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 4 | 0.131 | 0.483 | 1 | 0 |
| ss_cold | 40 | 40 | 5 | 0.0208 | 0.224 | 2 | 0 |

Every binding cell fires 4 to 6 cycles with a swing of 0.221 to 0.295 V, leaves its operating point within 0.36 us, draws at most 0.458 pJ, and fires neither at 0 nA nor at half its onset, from the operating point or after a forced spike. The onset runs from 29.8 to 31.2 nA (sf, 85 C, high sheet, kit's rS; the bisection's 1.4 nA step does not place it on either side of 30) to 59.4 to 60.8 nA (fs, 85 C, low sheet, silicon's rS), and the holding current stays above 418 nA. The reset comes 21 to 78 ns after VREST, except in the first cycle of ff_hot with the silicon's rS (-294 ns), which starts 0.1 us after the operating point.

All 80 samples give at least 3 cycles, but three miss row 1: sample 22 at ff_hot (0.131 V) and samples 2 and 22 at ss_cold (0.127 V and 0.021 V, the last with 18 cycles). Their decks run again with `.option reltol=1e-4` give the same swings (0.131, 0.128 and 0.022 V), so they are the circuit's. In sample 22 at ss_cold vmem stays near 1.22 V and out fires while one M3 unit carries under 35 nA, which points to the detector tripping before the stage regenerates, with M5's copy of the pre-fold current reaching I2 under mismatch. That is the I2 window again (not measured per sample here). With k = 3 and 63 strips k / rS is about 19 percent above that of `reset-i2`, so the window's lower side, already 2.19 there, narrows further.

A scratch check of the next step, on the working tree of 1cb36e9: a copy of `lif-reset-k3.sizes.toml` with M4 and M5 at 0.84/1.0 (the same W/L, four times the area), run on the same three samples (the same seeds) and at the two hard cells with the silicon's rS:

| run | cycles | swing V | interval us | first spike us |
|---|---|---|---|---|
| ss_cold, sample 2 | 5 | 0.252 | 0.908 | 0.10 |
| ss_cold, sample 22 | 5 | 0.260 | 0.935 | 0.37 |
| ff_hot, sample 22 | 4 | 0.289 | 1.163 | 0.21 |
| sf, -40 C, 1.98 V, high sheet, high cap | 5 | 0.212 | 0.871 | 0.06 |
| fs, 85 C, 1.62 V, low sheet, high cap | 3 | 0.306 | 1.305 | 0.09 |

The three samples meet row 1 there, but the interval at fs, 85 C grows from 1.24 to 1.31 us on the schematic, which extraction would stretch further. The onset and the other cells were not run.

### `reset-k3` after extraction

`nonfire layout lif --sizes designs/candidates/lif-reset-k3.sizes.toml --out FILE` on the working tree of 2a9500a, with signoff's drc, lvs and pex groups on a scratch configuration: pass, pass (91 devices, 5 ports), pass (197.2 fF of wiring, 2.65 fF on ndet, 2.60 fF on nreset, 27.96 fF on vmem); 81.1 x 70.215 um, 5694 um2. One M3 unit renamed `XM3_1` in a copy of the extracted netlist, as before:

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3.sizes.toml --netlist FILE --workers 4   # on a worktree of 2a9500a; 2590 s
```

The six rows of the sf and ss cells at 85 C on the high sheet come, as on the schematic, from the checks run again on the working tree of 1cb36e9 with the holding current open above.

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.291 | 0.406 | 1.007 | 1.262 | 0.20 | 42.5 to 43.9 / 492.0 to 494.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 122 to 138 | 52 | 0.154 | - |
| tt | silicon | 4 | 0.291 | 0.407 | 1.008 | 1.264 | 0.59 | 42.5 to 43.9 / 492.0 to 494.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 122 to 126 | 56 | 0.154 | - |
| ss_cold | kit | 4 | 0.266 | 0.298 | 1.009 | 1.159 | 0.19 | 50.9 to 52.3 / 462.0 to 464.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 118 to 128 | 48 | 0.128 | - |
| ss_cold | silicon | 4 | 0.264 | 0.294 | 1.009 | 1.130 | 0.18 | 45.3 to 46.7 / 454.0 to 456.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 80 to 128 | 48 | 0.128 | - |
| ff_hot | kit | 3 | 0.291 | 0.584 | 1.006 | 1.329 | 0.13 | 36.9 to 38.3 / 486.0 to 488.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 126 to 158 | 79 | 0.151 | - |
| ff_hot | silicon | 3 | 0.296 | 0.590 | 1.007 | 1.361 | 0.16 | 39.7 to 41.1 / 490.0 to 492.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 126 to 160 | 77 | 0.150 | - |
| fs_hot | kit | 4 | 0.315 | 0.362 | 1.009 | 1.329 | 0.72 | 55.2 to 56.6 / 418.0 to 420.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 124 | 55 | 0.143 | - |
| fs_hot | silicon | 3 | 0.319 | 0.365 | 1.008 | 1.360 | 0.25 | 60.8 to 62.2 / 422.0 to 424.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 122 to 158 | 79 | 0.144 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.263 | 0.334 | 1.010 | 1.199 | 0.15 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 108 to 124 | 73 | 0.180 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 4 | 0.268 | 0.338 | 1.007 | 1.229 | 0.17 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 108 to 124 | 73 | 0.179 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 4 | 0.253 | 0.526 | 1.004 | 1.143 | 0.11 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 106 to 134 | 77 | 0.178 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 4 | 0.259 | 0.531 | 1.005 | 1.178 | 0.12 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 108 to 133 | 75 | 0.177 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 3 | 0.286 | 0.354 | 1.010 | 1.369 | 0.24 | 41.1 to 42.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 120 to 130 | 61 | 0.166 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 4 | 0.291 | 0.355 | 1.007 | 1.405 | 0.30 | 45.3 to 46.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 118 to 126 | 59 | 0.164 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.307 | 0.389 | 1.010 | 1.562 | 0.76 | 59.4 to 60.8 / 418.0 to 420.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 126 to 128 | 68 | 0.141 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.311 | 0.391 | 1.005 | 1.600 | 0.25 | 65.0 to 66.4 / 422.0 to 424.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 128 to 138 | 79 | 0.143 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 39 | 2 | 0.263 | 0.667 | 1 | 0 |
| ss_cold | 40 | 40 | 3 | 0.255 | 0.323 | 0 | 0 |

Against the plan's budgets after extraction (R25, R26) `reset-k3` holds the energy (at most 0.590 pJ at the binding cells and 0.667 pJ over the 40 samples at ff_hot) and the onset (34.1 to 66.4 nA), and its first spike comes within 0.76 us at every binding cell. Every binding cell gives 3 or 4 cycles, with the interval grown to 1.13 to 1.60 us (0.82 to 1.24 us on the schematic), and one extracted sample at ff_hot (7) gives only 2 cycles at an interval of 1.55 us. The three samples that miss row 1 on the schematic do not miss here, but the mismatch draws of the extracted netlist fall on other instance names and are not the same samples. The reset comes 80 to 160 ns after VREST.

### The fs and sf cells of the full grid of `reset-k3`

```
nonfire crossings lif --full --processes fs,sf --sizes designs/candidates/lif-reset-k3.sizes.toml --workers 4   # on a worktree of 1cb36e9; 5224 s
```

| rS | cells | meet all | worst cycles | worst swing_v | worst energy_pj | worst out_peak_ratio | worst interval_us | worst first_spike_us | spikes at 0 nA |
|---|---|---|---|---|---|---|---|---|---|
| kit | 162 | 155 | 4 (fs_-40C_1.62V_rlow_cnom) | 0.204 (sf_-40C_1.98V_rhigh_chigh) | 0.467 (fs_85C_1.98V_rlow_chigh) | 1 (fs_85C_1.98V_rlow_clow) | 1.23 (fs_27C_1.98V_rlow_chigh) | 0.921 (sf_-40C_1.62V_rnom_chigh) | 0 cells fire or failed |
| silicon | 162 | 156 | 4 (fs_-40C_1.62V_rlow_chigh) | 0.201 (sf_-40C_1.98V_rhigh_chigh) | 0.47 (fs_85C_1.98V_rlow_chigh) | 1 (fs_27C_1.98V_rlow_cnom) | 1.25 (fs_85C_1.98V_rlow_chigh) | 0.483 (fs_85C_1.62V_rnom_chigh) | 0 cells fire or failed |

| rS | check | cells that miss it |
|---|---|---|
| kit | beyond a rail | 7 |
| silicon | beyond a rail | 6 |

DC window at the bounding cells:

| cell | rS | why | onset nA | hold nA |
|---|---|---|---|---|
| fs_-40C_1.62V_rhigh_chigh | kit | last first spike | 41.1 to 42.5 | 296.0 to 298.0 |
| fs_-40C_1.62V_rnom_chigh | silicon | last first spike | 42.5 to 43.9 | 296.0 to 298.0 |
| fs_27C_1.62V_rlow_chigh | kit | longest interval | 53.8 to 55.2 | 378.0 to 380.0 |
| fs_27C_1.8V_rhigh_clow | silicon | last first spike | 36.9 to 38.3 | 372.0 to 374.0 |
| fs_27C_1.8V_rlow_chigh | kit | longest interval | 53.8 to 55.2 | 380.0 to 382.0 |
| fs_27C_1.98V_rlow_chigh | kit | longest interval | 53.8 to 55.2 | 384.0 to 386.0 |
| fs_85C_1.62V_rlow_chigh | silicon | longest interval | 59.4 to 60.8 | 422.0 to 424.0 |
| fs_85C_1.62V_rnom_chigh | silicon | last first spike | 50.9 to 52.3 | 418.0 to 420.0 |
| fs_85C_1.8V_rlow_chigh | silicon | longest interval | 59.4 to 60.8 | 426.0 to 428.0 |
| fs_85C_1.98V_rlow_chigh | silicon | longest interval | 59.4 to 60.8 | 428.0 to 430.0 |
| sf_-40C_1.62V_rnom_chigh | kit | last first spike | 36.9 to 38.3 | 556.0 to 558.0 |
| sf_-40C_1.62V_rnom_clow | kit | last first spike | 34.1 to 35.5 | 556.0 to 558.0 |

Cells that miss a check:

| cell | process | temp C | vdd V | res | cap | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | reset_delay_max_ns | rail_excess_v | spikes at 0 nA | rS Mohm | rows 1, 2, 5, 6, first spike, zero input, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fs_-40C_1.98V_rlow_clow | fs | -40 | 1.98 | low | low | kit | 5 | 0.271 | 0.341 | 1.008 | 0.959 | 0.21 | 92 | 0.300 | 0 | 22.30 | misses beyond a rail |
| fs_-40C_1.98V_rnom_clow | fs | -40 | 1.98 | nom | low | kit | 5 | 0.268 | 0.335 | 1.008 | 0.924 | 0.08 | 83 | 0.304 | 0 | 26.24 | misses beyond a rail |
| fs_-40C_1.98V_rnom_clow | fs | -40 | 1.98 | nom | low | silicon x1.172 | 6 | 0.265 | 0.334 | 1.007 | 0.904 | 0.12 | 87 | 0.304 | 0 | 30.75 | misses beyond a rail |
| fs_-40C_1.98V_rhigh_clow | fs | -40 | 1.98 | high | low | kit | 6 | 0.264 | 0.332 | 1.008 | 0.897 | 0.17 | 80 | 0.312 | 0 | 30.17 | misses beyond a rail |
| fs_-40C_1.98V_rhigh_clow | fs | -40 | 1.98 | high | low | silicon x1.182 | 5 | 0.261 | 0.331 | 1.007 | 0.878 | 0.06 | 80 | 0.304 | 0 | 35.66 | misses beyond a rail |
| fs_27C_1.98V_rnom_clow | fs | 27 | 1.98 | nom | low | silicon x0.995 | 5 | 0.290 | 0.378 | 1.006 | 0.966 | 0.12 | 83 | 0.301 | 0 | 26.11 | misses beyond a rail |
| fs_27C_1.98V_rhigh_clow | fs | 27 | 1.98 | high | low | kit | 5 | 0.285 | 0.372 | 1.006 | 0.936 | 0.07 | 80 | 0.306 | 0 | 30.17 | misses beyond a rail |
| fs_27C_1.98V_rhigh_clow | fs | 27 | 1.98 | high | low | silicon x0.995 | 5 | 0.285 | 0.377 | 1.006 | 0.937 | 0.07 | 80 | 0.307 | 0 | 30.02 | misses beyond a rail |
| sf_-40C_1.98V_rlow_clow | sf | -40 | 1.98 | low | low | kit | 7 | 0.218 | 0.294 | 1.008 | 0.720 | 0.11 | 75 | 0.301 | 0 | 22.30 | misses beyond a rail |
| sf_-40C_1.98V_rnom_clow | sf | -40 | 1.98 | nom | low | kit | 7 | 0.213 | 0.290 | 1.008 | 0.688 | 0.06 | 74 | 0.308 | 0 | 26.24 | misses beyond a rail |
| sf_-40C_1.98V_rnom_clow | sf | -40 | 1.98 | nom | low | silicon x1.172 | 7 | 0.210 | 0.288 | 1.008 | 0.674 | 0.06 | 73 | 0.303 | 0 | 30.75 | misses beyond a rail |
| sf_-40C_1.98V_rhigh_clow | sf | -40 | 1.98 | high | low | kit | 7 | 0.209 | 0.289 | 1.008 | 0.665 | 0.26 | 70 | 0.313 | 0 | 30.17 | misses beyond a rail |
| sf_-40C_1.98V_rhigh_clow | sf | -40 | 1.98 | high | low | silicon x1.182 | 7 | 0.206 | 0.287 | 1.005 | 0.651 | 0.05 | 74 | 0.308 | 0 | 35.66 | misses beyond a rail |

Rows 1, 2, 5 and 6 hold at all 324 rows: at least 4 cycles, a swing of at least 0.201 V (sf, -40 C, 1.98 V, high sheet, high cap, silicon's rS), at most 0.47 pJ and an interval of at most 1.25 us. Every row leaves its operating point within 0.92 us with no kick, none fires at 0 nA, and the reset comes at most 92 ns after VREST. The onset at the bounding cells lies at 34.1 to 60.8 nA and the holding current at 296 nA or more. The only misses are the 0.3 V rail limit at 13 rows, by 0 to 13 mV (0.300 to 0.313 V), every one at 1.98 V with the low cap, as for `reset-i2`. The tt, ss and ff cells of this grid were not run: the time of this stop did not allow it.

## The sixth attempt: `reset-k3m`

`reset-k3` left two points open on the schematic: three mismatch samples miss row 1 through the I2 window, and its onset at sf, 85 C, 1.62 V, high sheet with the kit's rS lies at 29.8 to 31.2 nA, which the bisection's 1.4 nA step cannot place against the 30 nA floor. Its 13 rows of the fs and sf grid at 1.98 V with the low cap also pass the 0.3 V rail limit, and after extraction its interval grows to 1.60 us. Single changes were run by hand on the schematic, from scratch copies of its sizes file, with scratch scripts that call the spike bench (`fullgrid.run_spike`), the DC window (`crossings.run_window`) and the onset bisection (`benches.run_threshold`, 10 steps instead of 7, so 0.18 nA) on the working trees of ef828e0 to 6f474ce, whose rendered cells and decks do not differ. The spike bench ran from the operating point at fs, 85 C, 1.62 V, low sheet, high cap and at sf, -40 C, 1.98 V, high sheet, high cap with the silicon's rS, and at ff_hot and the two rail cells (fs and sf at -40 C, 1.98 V, high sheet, low cap) with the kit's rS. The onset was bisected at sf, 85 C, 1.62 V, high sheet, high cap with the kit's rS and at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's.

| change from `reset-k3` | fs 85 C: cycles | fs 85 C: interval us | sf -40 C: swing V | ff_hot: energy pJ | ff_hot: interval us | 1.98 V, low cap, -40 C: beyond a rail V, fs / sf | onset at sf 85 C nA (1.4 nA step) | onset at sf 85 C nA (0.18 nA step) | onset at fs 85 C nA |
|---|---|---|---|---|---|---|---|---|---|
| none (`reset-k3`) | 4 | 1.238 | 0.201 | 0.452 | 1.028 | 0.312 / 0.313 | 29.8 to 31.2 | 30.02 to 30.20 | 59.4 to 60.8 |
| M4 and M5 0.84/1.0 | 3 | 1.305 | 0.212 | 0.471 | 1.099 | 0.173 / 0.253 | 28.4 to 29.8 | not run | 52.3 to 53.8 |
| M4 and M5 0.84/1.0, 61 strips | 3 | 1.312 | 0.212 | 0.471 | 1.102 | 0.175 / 0.254 | 28.4 to 29.8 | not run | 53.8 to 55.2 |
| M4 and M5 0.84/1.0, three charge units | 4 | 1.242 | 0.203 | 0.470 | 1.018 | 0.178 / 0.274 | 28.4 to 29.8 | 28.79 to 28.96 | 52.3 to 53.8 |
| M4 and M5 0.84/1.0, M1 0.76/9 | 4 | 1.264 | 0.205 | 0.466 | 1.058 | 0.174 / 0.253 | 28.4 to 29.8 | not run | 53.8 to 55.2 |
| M4 and M5 0.63/0.75 | 4 | 1.273 | 0.206 | 0.467 | 1.063 | 0.230 / 0.247 | 28.4 to 29.8 | not run | 55.2 to 56.6 |
| M4 and M5 0.84/1.0, three charge units, M1 0.76/9 | 4 | 1.202 | 0.194 | 0.464 | 0.983 | 0.178 / 0.269 | not run | not run | not run |
| M4 and M5 0.63/0.75, three charge units | 4 | 1.211 | 0.196 | 0.461 | 0.972 | 0.238 / 0.267 | not run | not run | not run |
| M4 and M5 0.84/1.0, three charge units, 58 strips | 4 | 1.259 | 0.204 | 0.475 | 1.030 | 0.178 / 0.275 | 29.8 to 31.2 | 30.02 to 30.20 | 55.2 to 56.6 |
| M4 and M5 0.84/1.0, three charge units, 59 strips | 4 | 1.255 | 0.204 | 0.471 | 1.027 | 0.178 / 0.275 | 28.4 to 29.8 | 29.67 to 29.84 | 55.2 to 56.6 |
| M4 and M5 0.84/1.0, 58 strips | 4 | 1.322 | 0.213 | 0.471 | 1.112 | 0.173 / 0.250 | 29.8 to 31.2 | not run | 55.2 to 56.6 |
| M4 and M5 0.84/1.0, three charge units, 56 strips | 3 | 1.264 | 0.205 | not run | not run | not run / not run | not run | 30.72 to 30.90 | not run |
| M4 and M5 0.84/1.0, three charge units, 55 strips | 3 | 1.268 | 0.205 | not run | not run | not run / not run | not run | 31.07 to 31.25 | not run |
| M4 and M5 0.84/1.0, three charge units, M1 0.76/9, 58 strips | 4 | 1.218 | 0.196 | not run | not run | not run / not run | not run | 30.55 to 30.72 | not run |
| M4 and M5 0.84/1.0, three charge units, M1 0.76/9, 56 strips (`reset-k3m`) | 4 | 1.224 | 0.196 | not run | not run | not run / not run | not run | 31.25 to 31.43 | not run |

The last two rows were run at ff_hot with the silicon's rS only, where the chosen sizes give 4 cycles, an interval of 1.023 us and 0.473 pJ. Their rail cells are in the full grid below.

M4 and M5 at four times the area (0.84/1.0) keep nreset, ng and vmem within 0.17 to 0.28 V of the rails at the two cells where `reset-k3` passed 0.3 V, and widen the swing at sf, -40 C, but they lengthen the interval at fs, 85 C from 1.24 to 1.31 us and lower the onset at both ends, to 28.4 to 29.8 nA at sf, 85 C. A third charge unit ends the discharge sooner and takes the interval back to 1.24 us. M1 at 0.76/9 shortens it further and raises the onset a little, at the cost of about 9 mV of swing at sf, -40 C. Fewer strips of rS raise the onset only slowly (about 1.9 nA from 63 to 56 strips). With the finer bisection `reset-k3` itself lies at 30.02 to 30.20 nA, 0.07 percent over the floor.

Two of these were laid out (`nonfire layout --out`, signoff's drc, lvs and pex groups on a scratch configuration, all passing) and run after extraction beside the extraction of `reset-k3` from the fifth attempt, with the spike bench from the operating point and the silicon's rS, before the choice:

| sizes | fs, 85 C, 1.62 V, low sheet, high cap: cycles, interval us, swing V | ff_hot: cycles, interval us, energy pJ | sf, -40 C, 1.98 V, high sheet, high cap: cycles, interval us, swing V |
|---|---|---|---|
| `reset-k3` | 3, 1.600, 0.311 | 3, 1.361, 0.590 | 4, 1.064, 0.228 |
| M4 and M5 0.84/1.0 | 3, 1.668, 0.330 | 3, 1.431, 0.619 | 4, 1.134, 0.234 |
| M4 and M5 0.84/1.0, three charge units | 3, 1.607, 0.323 | 4, 1.309, 0.624 | 4, 1.096, 0.228 |

Where the interval goes, read from the waveform of one steady cycle at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's rS (a scratch script that finds the rises of out, VREST as the lowest vmem between them, and the time vmem spends in the last 30 mV before the next rise):

| run | interval ns | out high ns | out rise to VREST ns | VREST to 30 mV below the trip ns | last 30 mV ns | vmem slope after VREST mV/us |
|---|---|---|---|---|---|---|
| `reset-k3`, schematic | 1236 | 225 | 163 | 683 | 390 | 363 |
| `reset-k3`, extracted | 1600 | 363 | 251 | 773 | 575 | 308 |
| M4 and M5 0.84/1.0, three charge units, schematic | 1242 | 225 | 143 | 698 | 401 | 356 |
| the same, extracted | 1607 | 369 | 218 | 799 | 590 | 308 |

After extraction every part grows, but the largest is the last 30 mV before the trip, 390 to 575 ns. The input of 100 nA lies only 1.5 to 1.7 times over the onset at this cell (after and before extraction), so vmem creeps through the fold, and the wiring and junctions on vmem and ng slow that creep further. The ramp from VREST grows about as the 28 fF of wiring on vmem. So after extraction the interval at this cell stays near 1.6 us whatever the reset does. A pulse is counted in the last 5 us when it rises and falls there, so an interval under about 1.5 us (5 us less one pulse, over 3) gives 3 cycles at every phase, and one near 1.6 us gives 3 or 2 by the phase of the run.

`designs/candidates/lif-reset-k3m.sizes.toml` (commit 6f474ce) is `reset-k3` with M4 and M5 at 0.84/1.0, three charge units, M1 at 0.76/9 and rS of 56 strips (23.3 Mohm at tt). It keeps the interval at fs, 85 C under that of `reset-k3` on the schematic, and its onset at sf, 85 C lies 4 percent over the floor. The two changes that lower the swing (the third charge unit and the shorter M1) leave about 16 mV of it over 0.18 V at sf, -40 C.

### `reset-k3m` on the schematic

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --workers 2   # on a worktree of 6f474ce; 5157 s
```

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 5 | 0.255 | 0.301 | 1.007 | 0.936 | 0.41 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 85 to 88 | 156 | 0.243 | - |
| tt | silicon | 6 | 0.255 | 0.300 | 1.008 | 0.937 | 0.13 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 81 to 88 | 151 | 0.244 | - |
| ss_cold | kit | 5 | 0.238 | 0.221 | 1.008 | 0.850 | 0.13 | 49.5 to 50.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 55 to 87 | 137 | 0.215 | - |
| ss_cold | silicon | 6 | 0.236 | 0.216 | 1.009 | 0.833 | 0.11 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 41 to 87 | 139 | 0.218 | - |
| ff_hot | kit | 5 | 0.253 | 0.463 | 1.006 | 1.001 | 0.09 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 50 to 90 | 149 | 0.194 | - |
| ff_hot | silicon | 4 | 0.257 | 0.473 | 1.006 | 1.023 | 0.14 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 64 to 90 | 145 | 0.193 | - |
| fs_hot | kit | 5 | 0.292 | 0.267 | 1.008 | 0.986 | 0.08 | 48.1 to 49.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 14 to 85 | 116 | 0.234 | - |
| fs_hot | silicon | 4 | 0.295 | 0.269 | 1.007 | 1.004 | 0.23 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 75 to 85 | 114 | 0.237 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 5 | 0.216 | 0.245 | 1.008 | 0.866 | 0.09 | 31.2 to 32.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 60 to 76 | 198 | 0.293 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 6 | 0.222 | 0.245 | 1.008 | 0.892 | 0.11 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 62 to 76 | 197 | 0.288 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 6 | 0.212 | 0.405 | 1.006 | 0.852 | 0.07 | 31.2 to 32.7 / 552.0 to 554.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 29 to 87 | 215 | 0.234 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 6 | 0.216 | 0.409 | 1.006 | 0.874 | 0.08 | 34.1 to 35.5 / 540.0 to 542.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 37 to 87 | 214 | 0.236 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 5 | 0.245 | 0.259 | 1.008 | 0.998 | 0.19 | 35.5 to 36.9 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 77 to 85 | 162 | 0.273 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 5 | 0.251 | 0.261 | 1.008 | 1.029 | 0.41 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 80 to 84 | 154 | 0.273 | - |
| fs_85C_1.62V_rlow_chigh | kit | 4 | 0.283 | 0.292 | 1.010 | 1.196 | 0.08 | 52.3 to 53.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 15 to 85 | 116 | 0.238 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 4 | 0.288 | 0.293 | 1.007 | 1.224 | 0.24 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 64 to 85 | 117 | 0.238 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 39 | 0 | 0 | 0.504 | 1 | 0 |
| ss_cold | 40 | 38 | 0 | 0 | 0.239 | 1 | 1 |

At all sixteen binding rows the stage fires 4 to 6 cycles with a swing of 0.212 to 0.295 V, leaves its operating point within 0.41 us, draws at most 0.473 pJ, keeps its nodes within 0.293 V of the rails and fires neither at 0 nA nor at half its onset, from the operating point or after a forced spike. The onset runs from 31.2 to 32.7 nA (sf, 85 C, high sheet, kit's rS), over the floor on the bisection's own step, to 58.0 to 59.4 nA (fs, 85 C, low sheet, silicon's rS), and the holding current is 540 nA or more. The reset comes 14 to 90 ns after VREST.

Three mismatch samples give no whole cycle, and each of them is the simulator's: sample 8 at ff_hot steps vmem to 32.5 V in one time step, sample 5 at ss_cold starts from an operating point with ng at -1.12 V and stays there, and sample 12 at ss_cold stops in dynamic gmin stepping with an out-of-range value in the body expression of one rS strip, so it counts as failed. Their decks were run again by hand (scratch copies, one option changed, the same mismatch seeds):

| sample | `.option reltol=1e-4` | `reltol=1e-4 gminsteps=0` |
|---|---|---|
| ff_hot 8 | 6 cycles, swing 0.221 V, 0.445 pJ, 0.235 V beyond a rail | not run |
| ss_cold 5 | no cycle, ng at -1.12 V from the operating point (the same with reltol 1e-5, and with a `.nodeset` of ng at 0 V) | 6 cycles, swing 0.243 V, 0.279 V beyond a rail |
| ss_cold 12 | 5 cycles, swing 0.235 V, 0.226 pJ | not run |

The operating point of sample 5 comes from ngspice's dynamic gmin stepping. With gmin stepping off, ngspice finds the operating point with ng at 0.598 V and the stage fires. The other 77 samples give at least 3 cycles and meet rows 1, 2, 5 and 6 at the default tolerance, except sample 38 at ss_cold, whose reset node nreset falls 0.303 V below vss (6 cycles, swing 0.232 V), 3 mV past the limit. The seeds whose samples of `reset-k3` missed row 1 through the I2 window (22 at ff_hot, 2 and 22 at ss_cold) give swings of 0.278, 0.238 and 0.252 V here. A seed's draws depend on the devices of the netlist, and M4, M5 and rS differ, so these are not the same samples. Over the 77 samples that fire at the default tolerance the smallest swing is 0.219 V (ss_cold, sample 8).

### `reset-k3m` after extraction

`nonfire layout lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --out FILE` on the working tree of 6f474ce, with signoff's drc, lvs and pex groups on a scratch configuration: pass, pass (85 devices, 5 ports), pass (200.0 fF of wiring: 26.8 fF on vmem, 6.5 fF on ng, 3.9 fF on nreset, 2.8 fF on ndet), 5566 um2. The command names one M3 unit `XM3_1` in its own copy of the extracted netlist (commit 5a0e2f2), so no scratch edit was needed this time:

```
nonfire candidate lif --sizes designs/candidates/lif-reset-k3m.sizes.toml --netlist FILE --workers 3   # on a worktree of a8388b0; 3320 s
```

| cell | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | onset / hold nA | spikes at 0 nA | at 0 nA after a forced spike | at half the onset | at half the onset after a forced spike | reset after VREST ns | M3 at VREST nA | beyond a rail V | VS margin V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | kit | 4 | 0.284 | 0.426 | 1.008 | 1.241 | 0.44 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 162 | 78 | 0.156 | - |
| tt | silicon | 4 | 0.284 | 0.424 | 1.008 | 1.241 | 0.40 | 43.9 to 45.3 / 496.0 to 498.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 162 | 79 | 0.155 | - |
| ss_cold | kit | 4 | 0.260 | 0.307 | 1.007 | 1.157 | 0.27 | 55.2 to 56.6 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 150 to 170 | 69 | 0.125 | - |
| ss_cold | silicon | 4 | 0.258 | 0.304 | 1.008 | 1.130 | 0.23 | 48.1 to 49.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 146 to 170 | 67 | 0.124 | - |
| ff_hot | kit | 4 | 0.274 | 0.620 | 1.006 | 1.251 | 0.23 | 36.9 to 38.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 186 | 80 | 0.159 | - |
| ff_hot | silicon | 4 | 0.279 | 0.623 | 1.007 | 1.283 | 0.31 | 41.1 to 42.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 158 to 188 | 81 | 0.157 | - |
| fs_hot | kit | 4 | 0.321 | 0.380 | 1.004 | 1.316 | 0.16 | 53.8 to 55.2 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 44 to 154 | 65 | 0.151 | - |
| fs_hot | silicon | 3 | 0.323 | 0.381 | 1.007 | 1.342 | 0.37 | 59.4 to 60.8 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 152 to 172 | 50 | 0.151 | - |
| sf_85C_1.62V_rhigh_chigh | kit | 4 | 0.256 | 0.346 | 1.008 | 1.176 | 0.26 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 136 to 144 | 94 | 0.182 | - |
| sf_85C_1.62V_rhigh_chigh | silicon | 4 | 0.261 | 0.350 | 1.007 | 1.205 | 0.32 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 138 to 142 | 101 | 0.181 | - |
| sf_85C_1.98V_rhigh_chigh | kit | 4 | 0.238 | 0.550 | 1.007 | 1.096 | 0.18 | 34.1 to 35.5 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 144 to 152 | 135 | 0.182 | - |
| sf_85C_1.98V_rhigh_chigh | silicon | 5 | 0.242 | 0.556 | 1.008 | 1.123 | 0.21 | 38.3 to 39.7 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 148 to 152 | 123 | 0.183 | - |
| ss_85C_1.62V_rhigh_chigh | kit | 3 | 0.281 | 0.363 | 1.008 | 1.333 | 0.45 | 39.7 to 41.1 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 154 to 158 | 89 | 0.168 | - |
| ss_85C_1.62V_rhigh_chigh | silicon | 4 | 0.286 | 0.367 | 1.008 | 1.365 | 0.57 | 43.9 to 45.3 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 154 to 156 | 87 | 0.168 | - |
| fs_85C_1.62V_rlow_chigh | kit | 3 | 0.312 | 0.407 | 1.004 | 1.549 | 0.16 | 58.0 to 59.4 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 36 to 154 | 67 | 0.151 | - |
| fs_85C_1.62V_rlow_chigh | silicon | 3 | 0.315 | 0.411 | 1.007 | 1.584 | 0.38 | 63.6 to 65.0 / above 560.0 | 0 | 0 (forced 1) | 0 | 0 (forced 1) | 152 to 164 | 51 | 0.150 | - |

Mismatch, 40 samples per corner, kit's rS:

| corner | samples | at least 3 cycles | fewest cycles | smallest swing V | largest energy pJ | samples that miss rows 1, 2, 5 or 6 | failed |
|---|---|---|---|---|---|---|---|
| ff_hot | 40 | 40 | 3 | 0.246 | 0.649 | 0 | 0 |
| ss_cold | 40 | 39 | 2 | 0.118 | 0.32 | 2 | 0 |

After extraction `reset-k3m` draws at most 0.623 pJ at the binding cells and 0.649 pJ over the 40 samples at ff_hot, inside the 0.7 pJ budget (R25), and its onset runs from 34.1 to 65.0 nA, under the 70 nA budget (R26). Every binding cell fires 3 to 5 cycles and leaves its operating point within 0.57 us, and nothing fires at 0 nA or half the onset. The interval grows to 1.10 to 1.58 us, as the decomposition above expects. All 40 extracted samples at ff_hot give at least 3 cycles. At ss_cold sample 2 gives 2 cycles with a swing of 0.118 V: its pulses come every 0.78 us while vmem falls only about 44 mV, so out fires before the stage regenerates, the I2 window under mismatch once more. Sample 31 at ss_cold gives a pulse whose peak reaches only 0.513 of vdd (row 6). These two are the circuit's, not the simulator's, and were not run again.

### The full grid of `reset-k3m` on the schematic

```
nonfire crossings lif --full --sizes designs/candidates/lif-reset-k3m.sizes.toml --workers 5   # on a worktree of 6f474ce; 8799 s
```

| rS | cells | meet all | worst cycles | worst swing_v | worst energy_pj | worst out_peak_ratio | worst interval_us | worst first_spike_us | spikes at 0 nA |
|---|---|---|---|---|---|---|---|---|---|
| kit | 405 | 393 | 0 (tt_27C_1.98V_rhigh_clow) | 0 (tt_27C_1.98V_rhigh_clow) | 0.482 (fs_85C_1.98V_rlow_chigh) | 0 (tt_27C_1.98V_rhigh_clow) | 1.2 (fs_85C_1.8V_rlow_chigh) | 5.61 (fs_-40C_1.98V_rlow_chigh) | 0 cells fire or failed |
| silicon | 405 | 401 | 0 (ff_85C_1.98V_rhigh_clow) | 4.8e-06 (ff_85C_1.98V_rhigh_clow) | 0.484 (fs_85C_1.98V_rlow_chigh) | 1 (sf_27C_1.8V_rhigh_cnom) | 1.23 (fs_85C_1.8V_rlow_chigh) | 0.441 (fs_85C_1.98V_rhigh_chigh) | 0 cells fire or failed |

| rS | check | cells that miss it |
|---|---|---|
| kit | beyond a rail | 6 |
| kit | energy | 4 |
| kit | first spike | 9 |
| kit | output | 3 |
| kit | reset | 4 |
| kit | reset timing | 5 |
| kit | swing | 3 |
| silicon | beyond a rail | 4 |
| silicon | energy | 2 |
| silicon | reset | 2 |
| silicon | swing | 2 |

DC window at the bounding cells:

| cell | rS | why | onset nA | hold nA |
|---|---|---|---|---|
| fs_27C_1.98V_rlow_chigh | kit | longest interval | 53.8 to 55.2 | above 560.0 |
| fs_85C_1.62V_rhigh_chigh | silicon | last first spike | 43.9 to 45.3 | above 560.0 |
| fs_85C_1.62V_rlow_chigh | silicon | longest interval | 58.0 to 59.4 | above 560.0 |
| fs_85C_1.8V_rhigh_chigh | silicon | last first spike | 43.9 to 45.3 | above 560.0 |
| fs_85C_1.8V_rlow_chigh | kit | longest interval | 52.3 to 53.8 | above 560.0 |
| fs_85C_1.8V_rlow_chigh | silicon | longest interval | 58.0 to 59.4 | above 560.0 |
| fs_85C_1.98V_rhigh_chigh | silicon | last first spike | 43.9 to 45.3 | above 560.0 |
| fs_85C_1.98V_rlow_chigh | kit | longest interval | 52.3 to 53.8 | above 560.0 |
| fs_85C_1.98V_rlow_chigh | silicon | longest interval | 58.0 to 59.4 | above 560.0 |
| tt_27C_1.98V_rhigh_chigh | kit | last first spike | 35.5 to 36.9 | 558.0 to 560.0 |
| tt_27C_1.98V_rhigh_clow | kit | last first spike | 32.7 to 34.1 | 558.0 to 560.0 |
| tt_27C_1.98V_rhigh_cnom | kit | last first spike | 34.1 to 35.5 | 558.0 to 560.0 |

Cells that miss a check:

| cell | process | temp C | vdd V | res | cap | rS | cycles | swing_v | energy_pj | out_peak_ratio | interval_us | first_spike_us | reset_delay_max_ns | rail_excess_v | spikes at 0 nA | rS Mohm | rows 1, 2, 5, 6, first spike, zero input, rails |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27C_1.98V_rhigh_clow | tt | 27 | 1.98 | high | low | kit | 0 | 0.000 | - | 0.000 | - | - | - | 1.185 | 0 | 26.82 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| tt_27C_1.98V_rhigh_cnom | tt | 27 | 1.98 | high | nom | kit | 0 | 0.000 | - | 0.000 | - | - | - | 1.185 | 0 | 26.82 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| tt_27C_1.98V_rhigh_chigh | tt | 27 | 1.98 | high | high | kit | 0 | 0.000 | - | 0.000 | - | - | - | 1.185 | 0 | 26.82 | misses swing, reset, energy, output, first spike, beyond a rail, reset timing |
| ff_85C_1.98V_rhigh_clow | ff | 85 | 1.98 | high | low | silicon x0.853 | 0 | 0.000 | - | 1.006 | - | 0.14 | 90 | 44.438 | 0 | 22.86 | misses swing, reset, energy, beyond a rail |
| sf_-40C_1.8V_rnom_cnom | sf | -40 | 1.8 | nom | nom | silicon x1.172 | 0 | 0.000 | - | 1.009 | - | 0.08 | 84 | 1.995 | 0 | 27.34 | misses swing, reset, energy, beyond a rail |
| sf_-40C_1.98V_rnom_chigh | sf | -40 | 1.98 | nom | high | kit | 1 | 0.237 | - | 1.008 | - | 0.29 | 92 | 1.321 | 0 | 23.32 | misses reset, energy, beyond a rail |
| sf_85C_1.62V_rnom_clow | sf | 85 | 1.62 | nom | low | kit | 7 | 0.231 | 0.230 | 1.007 | 0.745 | 0.11 | 75 | 0.303 | 0 | 23.32 | misses beyond a rail |
| sf_85C_1.62V_rnom_clow | sf | 85 | 1.62 | nom | low | silicon x0.862 | 6 | 0.236 | 0.232 | 1.008 | 0.764 | 0.14 | 75 | 0.303 | 0 | 20.09 | misses beyond a rail |
| sf_85C_1.62V_rhigh_clow | sf | 85 | 1.62 | high | low | kit | 7 | 0.226 | 0.228 | 1.008 | 0.720 | 0.10 | 75 | 0.301 | 0 | 26.82 | misses beyond a rail |
| sf_85C_1.62V_rhigh_clow | sf | 85 | 1.62 | high | low | silicon x0.853 | 7 | 0.231 | 0.229 | 1.009 | 0.739 | 0.11 | 75 | 0.305 | 0 | 22.86 | misses beyond a rail |
| fs_-40C_1.62V_rlow_chigh | fs | -40 | 1.62 | low | high | kit | 5 | 0.261 | 0.260 | 1.022 | 1.156 | 4.78 | 110 | 0.215 | 0 | 19.83 | misses first spike |
| fs_-40C_1.8V_rlow_cnom | fs | -40 | 1.8 | low | nom | kit | 5 | 0.264 | 0.304 | 1.009 | 1.054 | 4.46 | 110 | 0.212 | 0 | 19.83 | misses first spike |
| fs_-40C_1.8V_rlow_chigh | fs | -40 | 1.8 | low | high | kit | 4 | 0.261 | 0.316 | 1.011 | 1.159 | 4.93 | - | 0.189 | 0 | 19.83 | misses first spike, reset timing |
| fs_-40C_1.98V_rlow_clow | fs | -40 | 1.98 | low | low | kit | 5 | 0.267 | 0.355 | 1.007 | 0.952 | 4.14 | 124 | 0.174 | 0 | 19.83 | misses first spike |
| fs_-40C_1.98V_rlow_cnom | fs | -40 | 1.98 | low | nom | kit | 4 | 0.264 | 0.375 | 1.007 | 1.057 | 5.08 | 110 | 0.204 | 0 | 19.83 | misses first spike |
| fs_-40C_1.98V_rlow_chigh | fs | -40 | 1.98 | low | high | kit | 4 | 0.262 | 0.385 | 1.008 | 1.164 | 5.61 | - | 0.170 | 0 | 19.83 | misses first spike, reset timing |

Of the 810 rows, 794 meet rows 1, 2, 5 and 6, the first spike within 4 us, the zero-input count and the rail limit. Nothing fires at 0 nA anywhere. The rows that miss fall in three groups.

Six rows are the simulator's. The three tt, 27 C, 1.98 V, high-sheet rows with the kit's rS start from an operating point with ng at -1.185 V and stay there. ff, 85 C, 1.98 V, high sheet, low cap with the silicon's rS steps vmem to 44 V. sf, -40 C, 1.8 V, nominal sheet and cap with the silicon's rS and sf, -40 C, 1.98 V, nominal sheet, high cap with the kit's rS leave the rails by 2.0 and 1.3 V. Their decks, run again by hand with one option changed:

| row | `.option reltol=1e-4` | `reltol=1e-4 gminsteps=0` |
|---|---|---|
| tt, 27 C, 1.98 V, high sheet, high cap, kit's rS | 5 cycles, swing 0.244 V, 0.225 V beyond a rail | 5 cycles, swing 0.244 V, 0.225 V |
| tt, 27 C, 1.98 V, high sheet, low cap, kit's rS | 6 cycles, swing 0.249 V, 0.220 V | 6 cycles, swing 0.250 V, 0.221 V |
| tt, 27 C, 1.98 V, high sheet, nominal cap, kit's rS | 6 cycles, swing 0.247 V, 0.222 V | 6 cycles, swing 0.247 V, 0.222 V |
| ff, 85 C, 1.98 V, high sheet, low cap, silicon's rS | 6 cycles, swing 0.262 V, 0.191 V | 6 cycles, swing 0.262 V, 0.197 V |
| sf, -40 C, 1.8 V, nominal sheet and cap, silicon's rS | 6 cycles, swing 0.206 V, 0.276 V | no cycle, 12.5 V beyond a rail |
| sf, -40 C, 1.98 V, nominal sheet, high cap, kit's rS | 5 cycles, swing 0.202 V, 0.268 V | 5 cycles, swing 0.202 V, 0.269 V |

With reltol 1e-4 all six meet every row. Turning gmin stepping off as well mends the mismatch sample 5 at ss_cold above but breaks one of these, so neither option alone settles the operating point of every deck.

Four rows at sf, 85 C, 1.62 V with the low cap pass the 0.3 V rail limit by 1 to 5 mV (nreset below vss), where `reset-k3` passed it by up to 13 mV at 1.98 V with the low cap.

Six rows start late: fs at -40 C on the low sheet with the kit's rS leaves the operating point at 4.14 to 5.61 us at 1.98 V with every cap, at 1.8 V with the nominal and high caps and at 1.62 V with the high cap (3.44 to 3.81 us at the other three), while the same cells with the silicon's rS, 1.17 times larger at -40 C, fire within 0.2 us. The onset there is 59.4 to 60.8 nA at 1.62 and 1.98 V (high cap, a scratch run of the DC window), so 100 nA is well inside the window and the operating point is only weakly unstable. Single changes at fs, -40 C, 1.98 V, low sheet, high cap with the kit's rS (scratch runs as above) place the cause in the strips of rS:

| sizes | first spike us |
|---|---|
| `reset-k3` (63 strips) | 0.24 |
| M4 and M5 0.84/1.0 | 0.24 |
| M4 and M5 0.84/1.0, three charge units | 0.25 |
| M4 and M5 0.84/1.0, three charge units, M1 0.76/9 (63 strips) | 0.23 |
| M4 and M5 0.84/1.0, three charge units, M1 0.76/9, 58 strips | 0.42 |
| M4 and M5 0.84/1.0, three charge units, 59 strips | 0.30 |
| M4 and M5 0.84/1.0, three charge units, 58 strips | 0.57, and one pulse peaks at only 0.688 of vdd |
| M4 and M5 0.84/1.0, three charge units, 56 strips | 5.12 |
| `reset-k3m` (56 strips) | 5.61 |

The 56 strips that lift the onset floor at sf, 85 C, high sheet to 31.25 nA cost the start at fs, -40 C, low sheet, kit's rS. It is the same trade between the two ends of the sheet that `reset-i2` met at 85 C. With M1 at 0.76/9 and 58 strips the start there is 0.42 us and the onset at sf, 85 C is 30.55 to 30.72 nA (0.18 nA step), both inside the list, but that variant has not run over the grid, the binding cells, mismatch or extraction.

Outside these three groups every row gives at least 4 cycles, a swing of at least 0.196 V (sf, -40 C, 1.98 V, high sheet, high cap, silicon's rS), at most 0.484 pJ and an interval of at most 1.23 us, leaves its operating point within 0.47 us, and keeps its nodes within 0.3 V of the rails. The holding current lies above 558 nA at every bounding cell.

## Where each candidate stands against the list

| plan's aim | `reset` | `reset_vs` | `reset-i2` | `reset-k3` | `reset-k3m` |
|---|---|---|---|---|---|
| reset within about 100 ns of VREST | 28 to 50 ns after it at every binding cell where the stage fired | 25 to 39 ns | 29 to 81 ns at the binding cells, 56 to 120 ns over the fs and sf grid (14 rows over 100 ns); after extraction ng reaches vss about at VREST (the column reads the end of the pulse) | 21 to 78 ns at the binding cells, except -294 ns in the first cycle after the operating point at ff_hot (silicon's rS); 80 to 160 ns after extraction | 14 to 90 ns at the binding cells and at most 126 ns over the full grid; 36 to 188 ns after extraction |
| no node more than 0.3 V beyond a rail | at most 0.230 V | at most 0.266 V | at most 0.263 V at the binding cells; 9 rows of the fs and sf grid by 2 to 7 mV, and one numerical step | at most 0.283 V at the binding cells, vmem included; 13 rows of the fs and sf grid by up to 13 mV, all at 1.98 V with the low cap; at most 0.180 V after extraction | at most 0.293 V at the binding cells; 4 rows of the full grid by 1 to 5 mV (nreset at sf, 85 C, 1.62 V, low cap) and one mismatch sample by 3 mV; at most 0.183 V after extraction |
| at least 3 cycles at every cell | 20 of the 324 fs and sf rows of the full grid give none (18 in the silent latch, 2 from an operating point outside the rails), and the latch also at ff_hot with the silicon's rS | no latch at the binding cells except ss_cold with the silicon's rS; full grid not run | every row of the fs and sf grid and of the binding cells; in the tt, ss and ff grid four rows give none from an operating point outside the rails at the default tolerance, and the two of them run again with reltol 1e-4 give 6 and 7 | 4 to 6 at the binding cells, at least 4 at every row of the fs and sf grid; 3 or 4 after extraction; tt, ss and ff grid not run | 4 to 6 at the binding cells, at least 4 at every row of the full grid but six that the simulator stopped (all six give 5 or 6 with reltol 1e-4); 3 to 5 after extraction |
| swing at least 0.18 V | misses at sf, 85 C, high sheet (0.158 V), and row 1 itself at sf, -40 C, 1.98 V, high sheet, high cap with the silicon's rS (0.148 V) | misses at sf, 85 C, high sheet (0.168 V) and at ss_cold (0.177 V) | 0.182 V at the binding cells; row 1 holds over the grid, but 53 rows at sf, -40 C lie under 0.18 V (down to 0.161 V); at least 0.184 V in the tt, ss and ff grid | at least 0.221 V at the binding cells and 0.201 V over the fs and sf grid (sf, -40 C, 1.98 V, high sheet, high cap) | at least 0.212 V at the binding cells and 0.196 V over the full grid (sf, -40 C, 1.98 V, high sheet, high cap) |
| onset about 60 nA, at least 30 nA | 28.4 to 62.2 nA outside the silent band; under 30 nA at sf, 85 C, high sheet (kit's rS) | 29.8 to 62.2 nA outside the silent band; under 30 nA at ss_cold (silicon's rS) | 28.4 to 62.2 nA at the binding cells; under 30 nA at sf, 85 C, high sheet (kit's rS); 31.2 to 66.4 nA after extraction | 29.8 to 31.2 nA at sf, 85 C, high sheet (kit's rS) up to 59.4 to 60.8 nA at fs, 85 C, low sheet (silicon's rS); 34.1 to 66.4 nA after extraction | 31.2 to 32.7 nA at sf, 85 C, high sheet (kit's rS; 31.25 to 31.43 nA at the 0.18 nA step) up to 58.0 to 59.4 nA at fs, 85 C, low sheet (silicon's rS); 34.1 to 65.0 nA after extraction |
| first spike within 4 us, no kick | 4.14 us at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's rS, at most 3.79 us at the other binding cells | 8.72 and 8.80 us at sf, 85 C, high sheet, kit's rS | 4.99 us at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's rS; 8 rows past 4 us, all fs, 85 C, low sheet; 7.38 us there after extraction | within 0.36 us at the binding cells and 0.92 us over the fs and sf grid, 0.76 us after extraction | within 0.41 us at the binding cells; 4.14 to 5.61 us at six rows of fs, -40 C, low sheet with the kit's rS, within 0.47 us at every other row; within 0.57 us after extraction |
| no spike at 0 nA or half the onset | none at 0 nA, from the operating point or after a forced spike; fires at half the bisected onset at ss, 85 C, high sheet (silicon's rS), where the onset lies in the silent band | the same at sf, 85 C, high sheet (kit's rS) | none at the binding cells, on the schematic or after extraction; none at 0 nA over the grid | none at the binding cells, on the schematic or after extraction; none at 0 nA over the fs and sf grid | none at the binding cells, on the schematic or after extraction; none at 0 nA over the full grid |
| 40 of 40 mismatch samples with 3 cycles at ff_hot and ss_cold | 28 at ff_hot, 40 at ss_cold | 34 at ff_hot, 31 at ss_cold (one sample failed to run) | 39 at ff_hot and 40 at ss_cold, and 40 and 40 with reltol 1e-4; after extraction 39 (one failed to run) and 40 | 40 and 40, but three samples miss row 1 (down to 0.021 V), the same at reltol 1e-4; after extraction 39 and 40 | 39 and 38, the three others the simulator's (each gives 5 or 6 with one tighter option); after extraction 40 and 39 (ss_cold sample 2: 2 cycles through the I2 window) |
| energy at most 0.7 pJ after extraction | not extracted; at most 0.397 pJ on the schematic at the binding cells (ff_hot) | not extracted; at most 0.413 pJ (ff_hot) | 0.822 pJ at ff_hot and 0.714 pJ at sf, 85 C, 1.98 V, high sheet after extraction; with ndet kept short (fourth attempt) 0.569 and 0.504 pJ | at most 0.590 pJ at the binding cells and 0.667 pJ over 40 samples at ff_hot | at most 0.623 pJ at the binding cells and 0.649 pJ over 40 samples at ff_hot |
| holding current at least 130 nA | 312 to 510 nA where decided | 380 to 558 nA | 304 to 514 nA at the binding cells, 330 to 524 nA after extraction | 418 to 494 nA, and above 560 nA at the sf and ss cells at 85 C on the high sheet | 540 nA or more at the binding cells, above 558 nA at the bounding cells of the grid |

Scaled by 1.41 to 1.49, the ratio of extracted to schematic energy that the design review of the next design step (R25) gives for the signed-off sizes, the first two would stay under 0.7 pJ (0.56 to 0.62 pJ). That is an estimate, not an extraction. The extraction of `reset-i2` gave 1.8 to 1.9 times its schematic energy, because of its slow ndet edge, so the estimate holds only for a stage whose detector keeps a regenerative edge.

## CI time

Main at 442aacc, which holds the full grid command, the interval equation and the first two candidates, passed `.ci/run` on a clean clone in 2574 s on two cores with an empty HOME, while every core of the machine was busy (runs/2026-12-26-package-move). The clean clone of 611e8e0, which adds the third attempt, its layout, `candidate --netlist` and the listed miss of the reset's timing, passed `taskset -c 0,1 bash .ci/run` with an empty HOME in 2467 s, with the rest of the machine idle but for four scratch runs in its first minutes. pytest took 900 s (562 passed, 8 listed misses) and signoff's spec group 1557 s, ending SIGNOFF OPEN with the same failures and figures as before, each on the pending list.

The clean clone of b045558, which adds `size --candidate`, the I2 units beside the first stage and `reset-k3`, passed `taskset -c 4,5 bash .ci/run` with an empty HOME in 2445 s on two cores while the other six cores ran simulations (pytest 870 s with 670 passed and 8 listed misses, spec group 1565 s). The clean clone of ff90323, which adds `reset-k3m`, the named M3 unit of an extraction and the repeated last row of a waveform, passed `taskset -c 0,1 bash .ci/run` with an empty HOME in 2413 s, while cores 2 to 7 ran the last windows of the full grid and scratch decks in its first 15 minutes and stood idle after. pytest took 860 s (687 passed, 8 listed misses) and signoff's spec group 1544 s, ending SIGNOFF OPEN with the same failures and figures as before, each on the pending list. The commit after it changes only this report and doc/.
