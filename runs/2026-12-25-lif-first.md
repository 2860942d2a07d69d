# runs/2026-12-25-lif-first: first pass of lif through layout and sign-off

Commit 5a6cb2c, seed sizes of `designs/lif.sizes.toml`. Two runs make up this report:

- After extraction: `bash .ci/run` on a clean clone, which runs `signoff run signoff/lif.toml` (416 s in all on 8 cores). The per-corner figures are from the post-processing output that signoff keeps under `build/signoff/lif/spec/spike/`.
- On the schematic: `nonfire spike lif --corner all`.

The first-spike times were read afterwards from the same waveform files with `python3 -m nonfire.measure spike FOLDER`, after `first_spike_us` was added to the measurement.

## Verdict

`SIGNOFF OPEN lif (not signed off)`. DRC passes in both decks, on the kit's KLayout deck and on Magic's full rules. LVS passes with 49 devices and 5 ports matched, pins and sizes included. pex passes. The spec group is open, because rows 1, 2, 5 and 6 and the project's mismatch row fail at some corners. The benches for rows 3 and 4 are not built yet. Every failing item is in `signoff/pending`. The lock was not compared in that clone, because it has no `../shared` beside it. `signoff lock` in the working tree passes.

The block measures 38.2 x 67.7 um, which is 2584.7 um2 (`lif.area_um2`). It misses the 500 um2 stretch row, as the plan expected.

## After extraction

| corner | swing_v | vth_v | cycles | cycles_from_zero | first spike (us) | interval_us | energy_pj | out_peak_ratio | im5_before_fold_na | im5_discharge_peak_na | rS (Mohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3756 | 1.129 | 3 | 2 | 6.54 | 2.002 | 0.6718 | 1.009 | 19.32 | 23920 | 9.996 |
| ss_cold | **0.1144** | 1.206 | **0** | 3 | none | - | not measured | **0** | - | - | 8.497 |
| ff_hot | 0.4082 | 1.021 | **2** | 2 | 5.83 | 2.357 | 0.975 | 1.009 | 24.82 | 17970 | 11.49 |
| ff_hot_lowv | 0.4083 | 1.021 | **2** | 2 | 5.83 | 2.352 | 0.6754 | 1.008 | 23.84 | 17920 | 11.49 |
| ff_cold | 0.2959 | 1.192 | 3 | 2 | 4.96 | 1.872 | 0.7802 | 1.006 | 21.04 | 32250 | 11.49 |
| fs_hot | 0.4218 | 1.022 | **1** | 2 | 12.88 | - | not measured | 1.024 | - | - | 8.496 |
| sf_cold | 0.2789 | 1.241 | **2** | 3 | 5.98 | 1.841 | 0.5623 | 1.009 | 21.18 | 27790 | 11.49 |

Bold figures fail their row (swing at least 0.15 V, cycles at least 3, output at least 0.9 of vdd). Energy is not measured where the last 5 us hold fewer than two spikes, and signoff counts that as a failure.

Mismatch, 40 samples per corner:
- The sigma of VTH at tt is 2.5 mV, so the 20 mV stretch row is met.
- In the project's row of cycles under mismatch at ff_hot and ss_cold, 78 of 80 samples give fewer than 3 cycles. The worst sample gives 0 at ss_cold.

## On the schematic

| corner | swing_v | vth_v | cycles | cycles_from_zero | first spike (us) | interval_us | energy_pj | out_peak_ratio | im5_before_fold_na | im5_discharge_peak_na | rS (Mohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3691 | 1.124 | 3 | 3 | 4.55 | 1.624 | 0.4802 | 1.01 | 19.86 | 30440 | 9.996 |
| ss_cold | 0.2736 | 1.21 | 4 | 4 | 9.21 | 1.319 | 0.3359 | 1.009 | 13.02 | 18140 | 8.497 |
| ff_hot | 0.4028 | 1.017 | 3 | 2 | 4.52 | 1.95 | 0.7247 | 1.007 | 24.81 | 21730 | 11.49 |
| ff_hot_lowv | 0.4028 | 1.017 | 3 | 2 | 4.82 | 1.938 | 0.5037 | 1.01 | 23.49 | 21650 | 11.49 |
| ff_cold | 0.2914 | 1.189 | 3 | 2 | 3.90 | 1.572 | 0.5641 | 1.007 | 21.29 | 47650 | 11.49 |
| fs_hot | 0.4155 | 1.017 | 4 | 3 | 5.54 | 1.538 | 0.3689 | 1.007 | 17.41 | 9325 | 8.496 |
| sf_cold | 0.2752 | 1.237 | 3 | 3 | 4.19 | 1.545 | 0.4273 | 1.008 | 21.37 | 44770 | 11.49 |

On the schematic every binding row that has a bench is met at all seven corners. The margin is thin: three cycles is the least that row 2 accepts.

## What the numbers say

- The extracted netlist adds 34.5 fF from vmem to vss and 4.9 fF from nd to vmem. We did not split the 34.5 fF by its source. The interval grows by about 23 percent (1.62 to 2.00 us at tt), and with intervals near 2 us the last 5 us hold only two whole cycles at four corners.
- At ss_cold the extracted neuron stays at a stable operating point under 100 nA. Started from vmem = 0, it fires 3 cycles. This is finding R2 of the design review, now seen after extraction. At fs_hot the first spike from the operating point comes only at 12.9 us, so the equilibrium there is barely unstable.
- The detector window holds wherever the neuron fires, with I2 = 200 nA nominal. The largest M5 current before the fold is 24.8 nA (a factor of 8 below I2). The smallest discharge peak is 17.9 uA, a factor of 90 above I2. The peak is what the M5 replica can sink with its drain at vdd, which is the figure that I2 competes with.
- Energy per spike meets row 5 wherever it is measured (worst 0.975 pJ at ff_hot). It misses the plan's 0.5 pJ budget at tt, ff_hot, ff_hot_lowv, ff_cold and sf_cold after extraction.
- The printed interval is about 2.2 times the hand formula C1 (VTH - VREST) / I_in at tt. The hold phase after each firing takes about 330 ns (out high), and M1's gate and the membrane's junctions add to C1. The test is a listed miss (`tests/misses.md`).
- rS is 9.996 Mohm at tt, 8.50 on the low sheet and 11.49 on the high sheet, whatever the temperature. ngspice drops the temperature coefficient of the kit's xhigh_po body because the body's value depends on its own voltage. The simulated corners therefore never show the hot low-sheet rS of 0.74 of nominal that the design review expected. Silicon will have it.

These results point the sizing issue at the interval: the hold time, the membrane parasitics and the stability of the operating point at ss_cold and fs_hot.

## Second review, case 1

We ran the schematic spike deck at tt with 5 pF added from vmem to ground, standing in for pad and probe, for 120 us. The interval became 20.3 us against 1.62 us without the load. That is 12.5 times slower, so the case holds. The deck was rendered by `nonfire.benches.spike_deck` and edited for this run only, so it is not a committed bench.
