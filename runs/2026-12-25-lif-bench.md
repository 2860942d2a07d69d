# runs/2026-12-25-lif-bench: supply and ripple rows, the workloads and the first-stage energy of lif

Rows 3 and 4 now have benches, and both are met after extraction at the seven sign-off corners. This report gives the two sign-off benches, the `nonfire bench` tables on the schematic and after extraction, the first buffer stage's energy at ff_hot, and the CI times. The sizes are those of `runs/2026-12-25-lif-size` (commit 31f01d5), unchanged. Every run used the kit models under `$PDK_ROOT` with one ngspice thread per process.

## Sign-off after extraction

```
taskset -c 0,1 bash .ci/run      # clean clone of commit 699374f, empty HOME
```

The spec group of that CI run gives these rows (from `build/signoff/lif/spec/values.csv` and each bench's log):

| Corner | VTH at 1.62 V | VTH at 1.98 V | dVTH/dVDD mV/V | quiet interval us | ripple interval us | shift % | applied mV | square droop mV |
|---|---|---|---|---|---|---|---|---|
| tt | 1.04577 | 1.04564 | 0.387 | 1.358 | 1.358 | 0.011 | 197.5 | 179.7 |
| ss_cold | 1.18087 | 1.18077 | 0.271 | 0.993 | 0.995 | 0.186 | 149.4 | 139.9 |
| ff_hot | 0.90916 | 0.90890 | 0.722 | 1.789 | 1.789 | 0.017 | 223.3 | 204.0 |
| ff_hot_lowv | 0.90916 | 0.90890 | 0.722 | 1.788 | 1.790 | 0.134 | 175.9 | 161.2 |
| ff_cold | 1.13735 | 1.13720 | 0.421 | 1.277 | 1.279 | 0.123 | 224.0 | 202.8 |
| fs_hot | 0.91328 | 0.91316 | 0.335 | 1.191 | 1.193 | 0.146 | 175.5 | 161.3 |
| sf_cold | 1.19084 | 1.19064 | 0.540 | 1.253 | 1.253 | 0.019 | 142.8 | 134.0 |

- Row 3 (supply, at most 60 mV/V) is met everywhere. The worst is 0.72 mV/V at ff_hot. The supply bench sets vdd itself, so ff_hot and ff_hot_lowv give the same figure. VTH hardly moves because the firing stage (the M3 mirror, M1, M4 and rS) works between vmem and vss, and vdd reaches only the bias sources and the buffer. Signoff's unit check flagged a figure this small as possibly missing its prefix, so the bench lists `dvth_dvdd_mv_per_v` under `as_printed`.
- Row 4 (ripple, at most 10 %) is met everywhere, with the worst shift 0.19 % at ss_cold.
- The ripple applied (at least 100 mV) is met everywhere. The least is 142.8 mV at sf_cold, where the pmos of the inverters is weakest.
- `ripple_applied` is the peak to peak at the pin. It includes the short overshoot at each switching edge, so it reads 7 to 10 % above the square droop between the quartiles of the waveform.

Rows 1, 2, 5 and 6 stay met. Swing and cycles are those of `runs/2026-12-25-lif-size` at every corner. Energy moves by at most 0.5 % (0.810 pJ at ff_hot against 0.806) and the output peak by at most 0.006 of vdd. The spike deck lost the source and switch of the vmem = 0 run, and that moved the simulator's time points. `reset_mismatch` stays open: 34 of 80 samples give fewer than 3 cycles (9 silent at ss_cold, 25 with 2 cycles at ff_hot), one more at ff_hot than before.

### The ripple bench

vdd reaches the neuron's pin through 50 ohm, about a 1 um met1 strap 400 um long at 0.125 ohm per square. Twelve sky130_fd_sc_hd__inv_8 from the kit's cell netlist share the pin. Each drives 4.7 kohm to ground, so while the outputs are high the bank draws a square current of about 2.7 to 4.1 mA. Their inputs toggle at 10 MHz from an ideal source. The first run holds the inputs high, so the loads draw nothing, and the second toggles them. Both runs last 15 us from the operating point under 100 nA, and the mean interval comes from the last 5 us.

The bank was sized with a scratch deck of the rail, the bank and the loads alone, without the neuron, at the seven corners on the sign-off models. With 16 inverters the droop was 173 to 282 mV, and with 12 it was 142 to 219 mV. Twelve keeps at least 40 % over the 100 mV at the weakest corner. That scratch deck was not kept, and the figures above come from the sign-off runs.

The ripple bench is a command bench (`python3 -m nonfire.ripple`). It writes its deck around signoff's header and netlist, because a plain deck cannot include the kit's cell netlist. The supply and ripple runs first ended at 10 us. At fs_hot the neuron left its operating point only after 9.5 us. The supply run at 1.62 V and the quiet ripple run then had a single spike in the window, so both benches failed there. Both now run 15 us, as the spike bench does.

### Checks of our own

- `tests/test_supply_ripple_sim.py` (tt, schematic). It runs the supply deck and two spike benches at 1.62 and 1.98 V. The supply deck's VTH at each supply agrees with the spike bench's within 1 mV, which checks the sense of the figure as well. The droop between the quartiles is held within 10 % of the load current times 50 ohm, with the load current read as twelve times v(y1) / 4.7 kohm from the same run. The peak to peak must not fall below the droop.
- `tests/test_supply_ripple.py` (synthetic waveforms):
  - cases at 59 and 61 mV/V, at 9.9 % and 10.1 %, and at 99 and 101 mV;
  - an interval shift from a longer and from a shorter interval;
  - VTH rising and falling with the supply;
  - a silent run, a missing file, a garbled line and a truncated line, each of which must fail.
- Where a figure picks a worst over corners, signoff picks it. `nonfire bench` picks the corners that bound the window, and `tests/test_workloads.py` tests that pick with unequal values in both orders.
- The onset of `nonfire bench` is `nonfire threshold --start op`, whose bisection the existing `test_onset_against_bisection_from_the_operating_point` holds against the onset equation at tt. The pulses to fire are counted from the waveform by a second method in `tests/test_workloads_sim.py`. That test uses 1 uA at 5 MHz (13 pulses), because no train at 500 kHz fires this neuron (below).

## nonfire bench

```
nonfire bench lif --workers 3                  # schematic
nonfire bench lif --extracted --workers 3      # build/extracted/lif.spice from signoff extract
```

Both ran on commit 8b6b963 with the default workloads (`--dc 65n,95n,130n --pulses 750n,1u,1.25u@500k --ripple 100m@10meg`) and all seven corners. They ran side by side, three cores each, and a CI run held the other two cores for their first few minutes. The schematic run took 1411 s and the extracted run 1443 s. The tables below are the command's output, unedited except for the heading levels. An earlier pair of runs on commit 699374f gave the same tables except the ripple, which failed there because `nonfire/ripple.py` was edited while the runs were going. The reference design's rows are another node's figures, printed for comparison only.

![Rate across the DC window after extraction](../doc/lif-rate-extracted.png)

### Schematic

Corners tt, ss_cold, ff_hot, ff_hot_lowv, ff_cold, fs_hot, sf_cold; 3 workers.

#### DC input 65 nA

Runs of 15 us from the operating point with no kick, as the spike bench, and from vmem = 0. Rate and interval over the whole run from the operating point; VTH, VREST and cycles in the last 5 us; hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor at the corner.

| corner | rate kHz | interval us | hand interval us | C1 fF | VTH V | VREST V | cycles in last 5 us | cycles from vmem = 0 |
|---|---|---|---|---|---|---|---|---|
| tt | - | - | - | 206 | 0.9854 | - | 0 | 3 |
| ss_cold | - | - | - | 180 | 1.14 | - | 0 | 0 |
| ff_hot | 496.6 | 2.014 | 0.9787 | 234.1 | 0.8987 | 0.6269 | 2 | 2 |
| ff_hot_lowv | 501.6 | 1.993 | 0.9788 | 234.1 | 0.8987 | 0.6269 | 2 | 2 |
| ff_cold | 645 | 1.55 | 0.759 | 234.1 | 1.127 | 0.9158 | 3 | 3 |
| fs_hot | - | - | - | 180 | 0.8539 | - | 0 | 3 |
| sf_cold | 667.2 | 1.499 | 0.7061 | 234.1 | 1.182 | 0.9861 | 3 | 3 |
| reference design, another node (comparison only) | 140 | - | - | - | - | - | - | - |

#### DC input 95 nA

Runs of 15 us from the operating point with no kick, as the spike bench, and from vmem = 0. Rate and interval over the whole run from the operating point; VTH, VREST and cycles in the last 5 us; hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor at the corner.

| corner | rate kHz | interval us | hand interval us | C1 fF | VTH V | VREST V | cycles in last 5 us | cycles from vmem = 0 |
|---|---|---|---|---|---|---|---|---|
| tt | 846.8 | 1.181 | 0.5517 | 206 | 1.042 | 0.788 | 4 | 4 |
| ss_cold | 1144 | 0.8745 | 0.3971 | 180 | 1.177 | 0.9672 | 5 | 5 |
| ff_hot | 654 | 1.529 | 0.6611 | 234.1 | 0.9089 | 0.6406 | 3 | 3 |
| ff_hot_lowv | 654.2 | 1.529 | 0.6613 | 234.1 | 0.909 | 0.6406 | 3 | 3 |
| ff_cold | 872.9 | 1.146 | 0.523 | 234.1 | 1.136 | 0.9232 | 4 | 4 |
| fs_hot | 977.5 | 1.023 | 0.4955 | 180 | 0.9078 | 0.6462 | 5 | 5 |
| sf_cold | 901 | 1.11 | 0.4797 | 234.1 | 1.19 | 0.9951 | 4 | 4 |
| reference design, another node (comparison only) | 260 | - | - | - | - | - | - | - |

#### DC input 130 nA

Runs of 15 us from the operating point with no kick, as the spike bench, and from vmem = 0. Rate and interval over the whole run from the operating point; VTH, VREST and cycles in the last 5 us; hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor at the corner.

| corner | rate kHz | interval us | hand interval us | C1 fF | VTH V | VREST V | cycles in last 5 us | cycles from vmem = 0 |
|---|---|---|---|---|---|---|---|---|
| tt | 1043 | 0.9586 | 0.3958 | 206 | 1.049 | 0.7996 | 5 | 5 |
| ss_cold | 1506 | 0.6639 | 0.2927 | 180 | 1.186 | 0.9747 | 7 | 7 |
| ff_hot | 664.5 | 1.505 | 0.4574 | 234.1 | 0.9078 | 0.6537 | 3 | 3 |
| ff_hot_lowv | 665.3 | 1.503 | 0.458 | 234.1 | 0.9081 | 0.6537 | 3 | 3 |
| ff_cold | 1000 | 0.9996 | 0.3692 | 234.1 | 1.138 | 0.9332 | 4 | 5 |
| fs_hot | 1292 | 0.7742 | 0.3645 | 180 | 0.9199 | 0.6566 | 7 | 7 |
| sf_cold | 981.1 | 1.019 | 0.3343 | 234.1 | 1.191 | 1.005 | 5 | 4 |
| reference design, another node (comparison only) | 330 | - | - | - | - | - | - | - |

#### Pulse trains, 20 ns at 500 kHz, 100 pulses from the operating point with no DC input

| corner | 750 nA pulses to fire | 750 nA spikes per 100 pulses | 750 nA highest vmem V | 1 uA pulses to fire | 1 uA spikes per 100 pulses | 1 uA highest vmem V | 1.25 uA pulses to fire | 1.25 uA spikes per 100 pulses | 1.25 uA highest vmem V |
|---|---|---|---|---|---|---|---|---|---|
| tt | none in 100 | 0 | 0.9486 | none in 100 | 0 | 0.9792 | none in 100 | 0 | 1.007 |
| ss_cold | none in 100 | 0 | 1.098 | none in 100 | 0 | 1.127 | none in 100 | 0 | 1.155 |
| ff_hot | none in 100 | 0 | 0.8169 | none in 100 | 0 | 0.8473 | none in 100 | 0 | 0.873 |
| ff_hot_lowv | none in 100 | 0 | 0.8169 | none in 100 | 0 | 0.8473 | none in 100 | 0 | 0.873 |
| ff_cold | none in 100 | 0 | 1.065 | none in 100 | 0 | 1.091 | none in 100 | 0 | 1.114 |
| fs_hot | none in 100 | 0 | 0.7946 | none in 100 | 0 | 0.8295 | none in 100 | 0 | 0.8607 |
| sf_cold | none in 100 | 0 | 1.123 | none in 100 | 0 | 1.148 | none in 100 | 0 | 1.172 |
| reference design, another node (comparison only) | 8 | - | - | 4 | - | - | 3 | - | - |

#### Supply ripple, 100 mV at 10 MHz

| corner | quiet interval us | ripple interval us | interval shift % | applied mV |
|---|---|---|---|---|
| tt | 1.137 | 1.137 | 0.009532 | 198.8 |
| ss_cold | 0.8367 | 0.8368 | 0.01711 | 150 |
| ff_hot | 1.502 | 1.502 | 0.01083 | 225.4 |
| ff_hot_lowv | 1.499 | 1.5 | 0.006602 | 176.4 |
| ff_cold | 1.109 | 1.109 | 0.04204 | 223.6 |
| fs_hot | 0.9759 | 0.9758 | 0.004122 | 177.1 |
| sf_cold | 1.088 | 1.088 | 0.02521 | 143.3 |

#### DC window from the operating point

Onset: smallest DC input that fires. Hold: largest DC input that still gives 2 or more spikes after 5 us of a 10 us run. Both start from the operating point with a 2 nA kick at 1 us. Each is the last bisection bracket; the window runs from the onset's top to the hold's bottom.

| corner | onset nA | hold nA | window nA | rS Mohm |
|---|---|---|---|---|
| tt | 58.0 to 59.4 | 194.0 to 196.0 | 134.6 | 15.8 |
| ss_cold | 74.8 to 76.2 | 266.0 to 268.0 | 189.8 | 13.5 |
| ff_hot | 46.7 to 48.1 | 142.0 to 144.0 | 93.9 | 18.2 |
| ff_hot_lowv | 46.7 to 48.1 | 144.0 to 146.0 | 95.9 | 18.2 |
| ff_cold | 53.8 to 55.2 | 176.0 to 178.0 | 120.8 | 18.2 |
| fs_hot | 69.2 to 70.6 | 246.0 to 248.0 | 175.4 | 13.5 |
| sf_cold | 50.9 to 52.3 | 166.0 to 168.0 | 113.7 | 18.2 |

#### Rate across the window

Runs of 15 us from the operating point with the 2 nA kick of the window bisections, at evenly spaced DC inputs from the onset's top to the hold's bottom.

- highest onset at ss_cold (76.2 nA), lowest holding current at ff_hot (142.0 nA)
- plot: build/bench-sch-8b6b963/lif-rate.png

| corner | DC input nA | rate kHz | spikes in 15 us |
|---|---|---|---|
| tt | 59.4 | - | 0 |
| tt | 86.3 | 785 | 10 |
| tt | 113.2 | 965.7 | 13 |
| tt | 140.2 | 1065 | 14 |
| tt | 167.1 | 1048 | 14 |
| tt | 194.0 | 707.4 | 8 |
| ss_cold | 76.2 | 924.5 | 5 |
| ss_cold | 114.2 | 1353 | 18 |
| ss_cold | 152.2 | 1677 | 22 |
| ss_cold | 190.1 | 1844 | 26 |
| ss_cold | 228.1 | 1746 | 25 |
| ss_cold | 266.0 | 665.3 | 8 |
| ff_hot | 48.1 | - | 0 |
| ff_hot | 66.9 | 511.8 | 7 |
| ff_hot | 85.7 | 616.6 | 8 |
| ff_hot | 104.5 | 683 | 9 |
| ff_hot | 123.2 | 685.9 | 8 |
| ff_hot | 142.0 | 546.5 | 6 |

### After extraction

Corners tt, ss_cold, ff_hot, ff_hot_lowv, ff_cold, fs_hot, sf_cold; 3 workers.

#### DC input 65 nA

Runs of 15 us from the operating point with no kick, as the spike bench, and from vmem = 0. Rate and interval over the whole run from the operating point; VTH, VREST and cycles in the last 5 us; hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor at the corner.

| corner | rate kHz | interval us | hand interval us | C1 fF | VTH V | VREST V | cycles in last 5 us | cycles from vmem = 0 |
|---|---|---|---|---|---|---|---|---|
| tt | - | - | - | 206 | 0.9849 | - | 0 | 3 |
| ss_cold | - | - | - | 180 | 1.14 | - | 0 | 0 |
| ff_hot | - | - | - | 234.1 | 0.8438 | - | 0 | 2 |
| ff_hot_lowv | - | - | - | 234.1 | 0.9011 | - | 1 | 2 |
| ff_cold | - | - | - | 234.1 | 1.097 | - | 0 | 2 |
| fs_hot | - | - | - | 180 | 0.8539 | - | 0 | 2 |
| sf_cold | 634.2 | 1.577 | 0.6871 | 234.1 | 1.183 | 0.9923 | 2 | 3 |
| reference design, another node (comparison only) | 140 | - | - | - | - | - | - | - |

#### DC input 95 nA

Runs of 15 us from the operating point with no kick, as the spike bench, and from vmem = 0. Rate and interval over the whole run from the operating point; VTH, VREST and cycles in the last 5 us; hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor at the corner.

| corner | rate kHz | interval us | hand interval us | C1 fF | VTH V | VREST V | cycles in last 5 us | cycles from vmem = 0 |
|---|---|---|---|---|---|---|---|---|
| tt | 721.6 | 1.386 | 0.5605 | 206 | 1.044 | 0.7861 | 3 | 4 |
| ss_cold | 991.6 | 1.008 | 0.3886 | 180 | 1.179 | 0.9738 | 4 | 4 |
| ff_hot | 547.4 | 1.827 | 0.665 | 234.1 | 0.9088 | 0.6389 | 2 | 3 |
| ff_hot_lowv | 547.4 | 1.827 | 0.6655 | 234.1 | 0.9091 | 0.6389 | 2 | 3 |
| ff_cold | 758.6 | 1.318 | 0.5262 | 234.1 | 1.137 | 0.923 | 3 | 4 |
| fs_hot | 805.7 | 1.241 | 0.5079 | 180 | 0.9112 | 0.6431 | 4 | 4 |
| sf_cold | 782.5 | 1.278 | 0.4812 | 234.1 | 1.191 | 0.9952 | 3 | 4 |
| reference design, another node (comparison only) | 260 | - | - | - | - | - | - | - |

#### DC input 130 nA

Runs of 15 us from the operating point with no kick, as the spike bench, and from vmem = 0. Rate and interval over the whole run from the operating point; VTH, VREST and cycles in the last 5 us; hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor at the corner.

| corner | rate kHz | interval us | hand interval us | C1 fF | VTH V | VREST V | cycles in last 5 us | cycles from vmem = 0 |
|---|---|---|---|---|---|---|---|---|
| tt | 855.3 | 1.169 | 0.3978 | 206 | 1.049 | 0.7982 | 3 | 4 |
| ss_cold | 1287 | 0.7771 | 0.2945 | 180 | 1.188 | 0.9749 | 6 | 6 |
| ff_hot | 564.8 | 1.771 | 0.4461 | 234.1 | 0.9007 | 0.6529 | 2 | 2 |
| ff_hot_lowv | 535.4 | 1.868 | 0.4473 | 234.1 | 0.9014 | 0.653 | 2 | 2 |
| ff_cold | 866.7 | 1.154 | 0.3682 | 234.1 | 1.138 | 0.933 | 4 | 3 |
| fs_hot | 1063 | 0.9411 | 0.37 | 180 | 0.9215 | 0.6543 | 4 | 5 |
| sf_cold | 849.4 | 1.177 | 0.3306 | 234.1 | 1.189 | 1.005 | 4 | 4 |
| reference design, another node (comparison only) | 330 | - | - | - | - | - | - | - |

#### Pulse trains, 20 ns at 500 kHz, 100 pulses from the operating point with no DC input

| corner | 750 nA pulses to fire | 750 nA spikes per 100 pulses | 750 nA highest vmem V | 1 uA pulses to fire | 1 uA spikes per 100 pulses | 1 uA highest vmem V | 1.25 uA pulses to fire | 1.25 uA spikes per 100 pulses | 1.25 uA highest vmem V |
|---|---|---|---|---|---|---|---|---|---|
| tt | none in 100 | 0 | 0.9447 | none in 100 | 0 | 0.9737 | none in 100 | 0 | 0.9995 |
| ss_cold | none in 100 | 0 | 1.092 | none in 100 | 0 | 1.12 | none in 100 | 0 | 1.145 |
| ff_hot | none in 100 | 0 | 0.8139 | none in 100 | 0 | 0.8433 | none in 100 | 0 | 0.868 |
| ff_hot_lowv | none in 100 | 0 | 0.8139 | none in 100 | 0 | 0.8433 | none in 100 | 0 | 0.868 |
| ff_cold | none in 100 | 0 | 1.062 | none in 100 | 0 | 1.087 | none in 100 | 0 | 1.109 |
| fs_hot | none in 100 | 0 | 0.7896 | none in 100 | 0 | 0.8225 | none in 100 | 0 | 0.8518 |
| sf_cold | none in 100 | 0 | 1.119 | none in 100 | 0 | 1.144 | none in 100 | 0 | 1.166 |
| reference design, another node (comparison only) | 8 | - | - | 4 | - | - | 3 | - | - |

#### Supply ripple, 100 mV at 10 MHz

| corner | quiet interval us | ripple interval us | interval shift % | applied mV |
|---|---|---|---|---|
| tt | 1.358 | 1.358 | 0.008589 | 197.5 |
| ss_cold | 0.9931 | 0.995 | 0.1872 | 149.2 |
| ff_hot | 1.789 | 1.789 | 0.01521 | 222.9 |
| ff_hot_lowv | 1.788 | 1.79 | 0.1307 | 175.6 |
| ff_cold | 1.277 | 1.279 | 0.1201 | 223.3 |
| fs_hot | 1.191 | 1.193 | 0.1469 | 175.5 |
| sf_cold | 1.253 | 1.253 | 0.01871 | 142.8 |

#### DC window from the operating point

Onset: smallest DC input that fires. Hold: largest DC input that still gives 2 or more spikes after 5 us of a 10 us run. Both start from the operating point with a 2 nA kick at 1 us. Each is the last bisection bracket; the window runs from the onset's top to the hold's bottom.

| corner | onset nA | hold nA | window nA | rS Mohm |
|---|---|---|---|---|
| tt | 63.6 to 65.0 | 192.0 to 194.0 | 127.0 | 15.8 |
| ss_cold | 80.5 to 81.9 | 222.0 to 224.0 | 140.1 | 13.5 |
| ff_hot | 50.9 to 52.3 | 140.0 to 142.0 | 87.7 | 18.2 |
| ff_hot_lowv | 50.9 to 52.3 | 140.0 to 142.0 | 87.7 | 18.2 |
| ff_cold | 56.6 to 58.0 | 174.0 to 176.0 | 116.0 | 18.2 |
| fs_hot | 76.2 to 77.7 | 228.0 to 230.0 | 150.3 | 13.5 |
| sf_cold | 55.2 to 56.6 | 164.0 to 166.0 | 107.4 | 18.2 |

#### Rate across the window

Runs of 15 us from the operating point with the 2 nA kick of the window bisections, at evenly spaced DC inputs from the onset's top to the hold's bottom.

- highest onset at ss_cold (81.9 nA), lowest holding current at ff_hot (140.0 nA)
- plot: build/bench-ext-8b6b963/lif-rate.png

| corner | DC input nA | rate kHz | spikes in 15 us |
|---|---|---|---|
| tt | 65.0 | - | 0 |
| tt | 90.4 | 684.9 | 8 |
| tt | 115.8 | 814 | 11 |
| tt | 141.2 | 873.2 | 11 |
| tt | 166.6 | 831.9 | 10 |
| tt | 192.0 | 521.5 | 5 |
| ss_cold | 81.9 | - | 0 |
| ss_cold | 109.9 | 1106 | 14 |
| ss_cold | 137.9 | 1327 | 18 |
| ss_cold | 165.9 | 1475 | 20 |
| ss_cold | 194.0 | 1509 | 20 |
| ss_cold | 222.0 | 705.2 | 5 |
| ff_hot | 52.3 | - | 0 |
| ff_hot | 69.9 | 449.6 | 5 |
| ff_hot | 87.4 | 526.3 | 6 |
| ff_hot | 104.9 | 580 | 8 |
| ff_hot | 122.5 | 582.7 | 8 |
| ff_hot | 140.0 | 438.9 | 4 |

### What the workloads show

- No pulse train fires the neuron, at any corner, in either view. The reference design fires after 8, 4 and 3 pulses. Each 20 ns pulse of 1.25 uA lifts vmem by about 0.12 V on C1, and between pulses, 2 us apart, the leak that sets the onset (47 to 82 nA here) pulls vmem most of the way back. The mean input of these trains (7.5 to 12.5 nA) is far below the onset, and at 1.25 uA vmem tops out 18 to 47 mV below the VTH of the 95 nA run on the schematic. The specification sets no limit on pulse trains. The event-level model of `plan:lif:views` will have to carry this leak.
- At 65 nA, the runs from the operating point without a kick stay silent at tt, ss_cold and fs_hot on the schematic. After extraction ff_hot and ff_cold are silent too and ff_hot_lowv gives 1 cycle, though the onset of each of these corners except ss_cold and fs_hot lies at or below 65 nA. The operating point is unstable there, but it grows so slowly that nothing leaves it within 15 us. The window bisections kick vmem by 0.5 mV and find the onset. The sign-off spike bench has no kick either. At 100 nA, fs_hot left its operating point only after 9.5 us. So row 2 at 100 nA depends on how fast the simulator leaves an unstable point, and reads low where it is slow. We keep the deck without a kick, which is the stricter reading.
- After extraction, ff_hot and ff_hot_lowv give 2 cycles in the last 5 us at 95 and 130 nA, against 3 at 100 nA in the sign-off run. Row 2 is met there with no cycle to spare.
- The rate rises through the window and falls again near the holding current, as the high state lengthens.
- The measured interval is 2.0 to 3.3 times C1 (VTH - VREST) / I_in on the schematic and 2.3 to 4.2 times after extraction. This is the listed miss `test_interval_against_hand_formula`: the neuron stays high for a few hundred ns after each firing, and M1's gate and the membrane well add to C1. The C1 column is the MIM device alone on its corner's cap sheet, without the layout's wiring.
- The window after extraction is narrower than on the schematic: the onset rises by 3 to 7 nA and the holding current falls at ss_cold (222 against 266 nA) and fs_hot (228 against 246 nA). The narrowest is 87.7 nA at ff_hot.

## The first buffer stage at ff_hot

```
python3 -m nonfire.crowbar --corner ff_hot,tt      # commit 49c61ec, schematic
```

| Corner | Spikes | Stage energy per spike fJ | Through both devices fJ | Of that at the ndet rise fJ | Equation fJ | Equation / through both |
|---|---|---|---|---|---|---|
| ff_hot | 3 | 48.91 | 26.73 | 21.72 | 28.21 | 1.055 |
| tt | 4 | 27.25 | 11.37 | 11.09 | 11.94 | 1.05 |

The deck integrates vdd times the current of the four starve devices, the stage's only channel path from vdd. ngspice gives a device's `[id]` without sign, so the deck writes `[vds]` beside it for the sign. `tests/test_crowbar_sim.py` checks the signed sum against a 0 V ammeter on a copy of the cell within 2 %, and the equation against the current through both devices within a factor of 2.

The stage takes 49 fJ per spike at ff_hot, a quarter of the 0.2 pJ share that finding R8 feared. The equation's agreement is closer than its model deserves. It caps the current at the 200 nA starve current, but at ff_hot the current through both devices peaks near 640 nA at the ndet rise, drawn from the capacitance on the starve node. About 5 fJ flows at the ndet fall, which the equation leaves out. The deck was not run on the extracted netlist, because the device names it probes are renumbered there.


## CI time

| Run | Cores | Commit | Time | pytest | spec group | Verdict |
|---|---|---|---|---|---|---|
| `taskset -c 0,1 bash .ci/run`, clean clone, empty HOME | 2 | 699374f | 2294 s | 787 s (348 passed, 8 listed misses) | 1497 s | SIGNOFF OPEN |
| `taskset -c 0,1 bash .ci/run`, clean clone, empty HOME | 2 | 8b6b963 | 2357 s | 774 s (348 passed, 8 listed misses) | 1571 s | SIGNOFF OPEN |
| `bash .ci/run`, clean clone, empty HOME | 8 | 63732d6 | 869 s | 465 s (348 passed, 8 listed misses) | 393 s | SIGNOFF OPEN |

The first two-core run shared the machine with `nonfire bench` runs and tests on the other six cores. The second two-core run and the eight-core run had the machine to themselves. Commit 63732d6 differs from 8b6b963 only in how the workload tables are written. Before this issue the two-core time was 2910 s, with the spec group at 2217 s (`runs/2026-12-25-lif-size`). Removing the vmem = 0 run from the sign-off spike deck saved more than the supply and ripple benches cost, so the run stays about 20 minutes inside the hour. The only open item of the spec group is `reset_mismatch`.
