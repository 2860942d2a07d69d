# Firing stage candidates on the schematic

Two candidate stages were built as `[stage]` kinds of the sizes file and run against the plan's list for the next stage (section 1.5). Both keep the specification's stage (M4 driving the M3/M2 mirror, M2 into rS of res_xhigh_po, M1, M5 matched to M4 with I2, and the output buffer) and add a reset of ng that the end of the discharge triggers. Neither meets the list. The signed-off sizes (k = 4, 38 strips) are the reference, from run `runs/2026-12-26-lif-full-grid`.

## The candidates

| | `reset` | `reset_vs` |
|---|---|---|
| sizes file | `designs/candidates/lif-reset.sizes.toml` | `designs/candidates/lif-reset-vs.sizes.toml` |
| mirror | k = 2, units 1.63/0.52 | k = 2, units 2.5/0.52 |
| M1 | 0.76/6.38 | 0.76/6.38 |
| M4, M5 | 0.42/0.5 | 0.58/0.41 |
| rS | 50 strips of 56.5 um, about 20.8 Mohm at tt | 14 strips, about 5.8 Mohm at tt, returned to vs |
| source level | none | 16 diode-connected nfets 0.58/0.41 from vs to vss, which carry the rS current only |

Both add the same reset leg (`templates/cells/stage.j2`, `reset_stage`):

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

## Where each candidate stands against the list

| plan's aim | `reset` | `reset_vs` |
|---|---|---|
| reset within about 100 ns of VREST | 28 to 50 ns after it at every binding cell where the stage fired | 25 to 39 ns |
| no node more than 0.3 V beyond a rail | at most 0.230 V | at most 0.266 V |
| at least 3 cycles at every cell | 20 of the 324 fs and sf rows of the full grid give none (18 in the silent latch, 2 from an operating point outside the rails), and the latch also at ff_hot with the silicon's rS | no latch at the binding cells except ss_cold with the silicon's rS; full grid not run |
| swing at least 0.18 V | misses at sf, 85 C, high sheet (0.158 V), and row 1 itself at sf, -40 C, 1.98 V, high sheet, high cap with the silicon's rS (0.148 V) | misses at sf, 85 C, high sheet (0.168 V) and at ss_cold (0.177 V) |
| onset about 60 nA, at least 30 nA | 28.4 to 62.2 nA outside the silent band; under 30 nA at sf, 85 C, high sheet (kit's rS) | 29.8 to 62.2 nA outside the silent band; under 30 nA at ss_cold (silicon's rS) |
| first spike within 4 us, no kick | 4.14 us at fs, 85 C, 1.62 V, low sheet, high cap with the silicon's rS, at most 3.79 us at the other binding cells | 8.72 and 8.80 us at sf, 85 C, high sheet, kit's rS |
| no spike at 0 nA or half the onset | none at 0 nA, from the operating point or after a forced spike; fires at half the bisected onset at ss, 85 C, high sheet (silicon's rS), where the onset lies in the silent band | the same at sf, 85 C, high sheet (kit's rS) |
| 40 of 40 mismatch samples with 3 cycles at ff_hot and ss_cold | 28 at ff_hot, 40 at ss_cold | 34 at ff_hot, 31 at ss_cold (one sample failed to run) |
| energy at most 0.7 pJ after extraction | not extracted; at most 0.397 pJ on the schematic at the binding cells (ff_hot) | not extracted; at most 0.413 pJ (ff_hot) |
| holding current at least 130 nA | 312 to 510 nA where decided | 380 to 558 nA |

Scaled by 1.41 to 1.49, the ratio of extracted to schematic energy that the design review of the next design step (R25) gives for the signed-off sizes, both would stay under 0.7 pJ (0.56 to 0.62 pJ). That is an estimate, not an extraction.
