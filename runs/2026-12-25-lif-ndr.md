# runs/2026-12-25-lif-ndr: hand equations and the NDR characterisation of lif

Seed sizes of `designs/lif.sizes.toml` (k = 3, M1 0.42/12, M4 2/0.5, rS of 24 x 56.5 um), on the schematic, kit models with the sheet set per corner. The NDR, equation and threshold runs below ran on commit 13508a1. The spike table ran on commit e695193, which adds the hand interval to `nonfire spike` and changes nothing else that these runs use. No run here used the extracted netlist.

Commands, each from the project's root:

```
nonfire ndr --block lif --vs 0.15:0.35:0.01 --corner tt
nonfire ndr --block lif --vs 0.15:0.35:0.01 --corner ss_cold
nonfire ndr --block lif --vs 0.15:0.35:0.01 --corner tt --without-m1
nonfire ndr --block lif --vs 0.30:0.60:0.02 --corner tt
nonfire equations lif --corner all
nonfire threshold lif --start rest --corner all
nonfire threshold lif --start op --corner all
nonfire spike lif --corner all
```

## The NDR of the firing stage

The stage is the one of the neuron (M1, M2, M3, M4, M5 and rS), with rS returned to VS and vmem held by a source and swept up, then down, in 5 mV steps. At every VS from 0.15 to 0.35 V the stage switches at tt and at ss_cold, and the switching vmem falls as VS rises. The predicted column is the switching condition rS I_M1(vmem) = VG_trig - nUT - VS, with I_M1 from M1 alone and VG_trig and nUT from M4 alone. It lies within 6 mV of the sweep (about one sweep step) in every row of both tables.

At tt:

corner tt, rS 9.996 Mohm, M1 in, predicted critical VS 0.391 V

| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |
|---|---|---|---|---|---|---|
| 0.150 | 1.020 | 1.019 | 0.790 | 39.05 | 7911 | switches |
| 0.160 | 1.015 | 1.016 | 0.785 | 33.3 | 7435 | switches |
| 0.170 | 1.010 | 1.012 | 0.785 | 30.3 | 6980 | switches |
| 0.180 | 1.005 | 1.008 | 0.785 | 28.02 | 6547 | switches |
| 0.190 | 1.000 | 1.004 | 0.785 | 26.15 | 6134 | switches |
| 0.200 | 1.000 | 1.000 | 0.780 | 31.53 | 6133 | switches |
| 0.210 | 0.995 | 0.995 | 0.780 | 28.88 | 5737 | switches |
| 0.220 | 0.990 | 0.991 | 0.780 | 27.02 | 5367 | switches |
| 0.230 | 0.985 | 0.986 | 0.775 | 25.6 | 5014 | switches |
| 0.240 | 0.980 | 0.981 | 0.775 | 24.52 | 4679 | switches |
| 0.250 | 0.975 | 0.976 | 0.775 | 23.77 | 4363 | switches |
| 0.260 | 0.970 | 0.970 | 0.770 | 23.37 | 4064 | switches |
| 0.270 | 0.965 | 0.965 | 0.770 | 23.47 | 3783 | switches |
| 0.280 | 0.960 | 0.958 | 0.770 | 24.59 | 3518 | switches |
| 0.290 | 0.950 | 0.952 | 0.765 | 18.81 | 3036 | switches |
| 0.300 | 0.945 | 0.945 | 0.765 | 19.89 | 2818 | switches |
| 0.310 | 0.940 | 0.937 | 0.760 | 24.32 | 2613 | switches |
| 0.320 | 0.930 | 0.928 | 0.760 | 19.07 | 2244 | switches |
| 0.330 | 0.920 | 0.919 | 0.755 | 17.36 | 1924 | switches |
| 0.340 | 0.910 | 0.908 | 0.755 | 16.96 | 1646 | switches |
| 0.350 | 0.900 | 0.894 | 0.750 | 18.55 | 1407 | switches |

At ss_cold:

corner ss_cold, rS 8.497 Mohm, M1 in, predicted critical VS 0.499 V

| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |
|---|---|---|---|---|---|---|
| 0.150 | 1.130 | 1.133 | 0.975 | 44.67 | 5774 | switches |
| 0.160 | 1.130 | 1.130 | 0.975 | 48.22 | 5773 | switches |
| 0.170 | 1.125 | 1.127 | 0.975 | 43.75 | 5300 | switches |
| 0.180 | 1.125 | 1.124 | 0.975 | 49.59 | 5299 | switches |
| 0.190 | 1.120 | 1.121 | 0.975 | 43.45 | 4858 | switches |
| 0.200 | 1.115 | 1.118 | 0.970 | 39.79 | 4445 | switches |
| 0.210 | 1.115 | 1.114 | 0.970 | 44.65 | 4444 | switches |
| 0.220 | 1.110 | 1.111 | 0.970 | 39.83 | 4062 | switches |
| 0.230 | 1.105 | 1.108 | 0.970 | 36.56 | 3707 | switches |
| 0.240 | 1.105 | 1.104 | 0.970 | 41.99 | 3706 | switches |
| 0.250 | 1.100 | 1.100 | 0.965 | 37.28 | 3378 | switches |
| 0.260 | 1.095 | 1.097 | 0.965 | 34.15 | 3076 | switches |
| 0.270 | 1.090 | 1.093 | 0.965 | 31.64 | 2798 | switches |
| 0.280 | 1.090 | 1.089 | 0.960 | 36.59 | 2796 | switches |
| 0.290 | 1.085 | 1.085 | 0.960 | 33.11 | 2541 | switches |
| 0.300 | 1.080 | 1.081 | 0.960 | 30.56 | 2308 | switches |
| 0.310 | 1.075 | 1.077 | 0.960 | 28.46 | 2094 | switches |
| 0.320 | 1.070 | 1.072 | 0.955 | 26.68 | 1900 | switches |
| 0.330 | 1.070 | 1.068 | 0.955 | 34.45 | 1899 | switches |
| 0.340 | 1.065 | 1.063 | 0.955 | 31.21 | 1721 | switches |
| 0.350 | 1.060 | 1.058 | 0.950 | 29.35 | 1560 | switches |

Across the critical VS at tt (VG_trig - nUT = 0.391 V). Below it the stage switches. Above it no VS switches and returns, and the rows print `no off state`. At 0.400 V the up sweep still steps fourfold at 0.730 V, but the down sweep never drops back.

corner tt, rS 9.996 Mohm, M1 in, predicted critical VS 0.391 V

| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |
|---|---|---|---|---|---|---|
| 0.300 | 0.945 | 0.945 | 0.765 | 19.89 | 2818 | switches |
| 0.320 | 0.930 | 0.928 | 0.760 | 19.07 | 2244 | switches |
| 0.340 | 0.910 | 0.908 | 0.755 | 16.96 | 1646 | switches |
| 0.360 | 0.885 | 0.878 | 0.745 | 16.96 | 1109 | switches |
| 0.380 | 0.840 | 0.819 | 0.740 | 15.02 | 540.9 | switches |
| 0.400 | 0.730 | - | - | 17.17 | 73.31 | no off state |
| 0.420 | - | - | - | - | - | no off state |
| 0.440 | - | - | - | - | - | no off state |
| 0.460 | - | - | - | - | - | no off state |
| 0.480 | - | - | - | - | - | no off state |
| 0.500 | - | - | - | - | - | no off state |
| 0.520 | - | - | - | - | - | no off state |
| 0.540 | - | - | - | - | - | no off state |
| 0.560 | - | - | - | - | - | no off state |
| 0.580 | - | - | - | - | - | no off state |
| 0.600 | - | - | - | - | - | no off state |

Without M1 (`--without-m1`), no VS from 0.15 to 0.35 V switches at tt (21 rows of `no switching`, against 21 switching rows with M1). The down sweeps start at vdd on the high branch and drop back between 0.790 and 0.750 V, so the high state exists, but with M4's gate driven only by VS and M2 nothing brings the stage there from the off state. This is finding R9: without M1 the fold would need VS at or above the critical value.

The curves at tt with M1 are in `runs/2026-12-25-lif-ndr-tt.png` and without it in `runs/2026-12-25-lif-ndr-tt-without-m1.png` (solid up, dashed down, colour by VS).

### Beside the reference design

The reference paper (A spiking neuron implemented in VLSI, section 3.1, figure 5(d)) shows the same shape for its three-transistor stage: a sharp threshold in VA that moves with VS, stepped from 190 to 230 mV, and for its final circuit a jump of IA from below 100 nA to above 1 uA at VA near 0.6 V. Those are another node's figures and are quoted for comparison only. Our stage also jumps from tens of nA to microamps (17 to 50 nA before, 1.4 to 7.9 uA after, at tt and ss_cold). It switches at a higher vmem (0.90 to 1.13 V), because our trigger is M1 with its gate at vss, while the reference drives M4's gate through rS from VS alone. The figure's values themselves are not in the text copy of the paper and are not guessed here.

## Hand equations beside the stage's DC sweep

Each figure is the equation's value, followed by the figure of the stage's DC sweep under an input current where the sweep gives one (hand / sweep). The fold is the highest vmem of the swept S-curve, and its input is the rheobase at the fold. The holding current is the input at the lowest vmem after the fold.

| corner | rS Mohm | nUT mV | VG_trig V | g1 nS | C_ng fF | C_vmem fF | fold vmem V | fold nA | rheobase nA | onset nA | hold nA | M4 bound L um | M5 at fold nA | I2 low nA | critical VS V | crowbar fJ |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.996 | 39.94 | 0.4313 | 372.8 | 38.3 | 225.1 | 1.066 / 1.066 | 11.99 / 12.51 | 55.14 / 56 | 64.7 | 216 / 275.5 | 19.84 | 14.59 / 15.86 | 36.47 | 0.3914 | 9.894 |
| ss_cold | 8.497 | 31.9 | 0.5311 | 480.9 | 31.96 | 199.5 | 1.174 / 1.175 | 11.26 / 12.01 | 73.77 / 75 | 83.03 | 298.4 / 353 | 5.242 | 13.71 / 15.57 | 34.28 | 0.4992 | 0 |
| ff_hot | 11.49 | 47.21 | 0.3418 | 267.3 | 43.9 | 253.1 | 0.939 / 0.9391 | 12.32 / 12.55 | 42.06 / 42.5 | 50.38 | 157.1 / 208 | 39.03 | 15.09 / 15.89 | 37.72 | 0.2946 | 23.43 |
| ff_hot_lowv | 11.49 | 47.21 | 0.3418 | 267.3 | 43.9 | 253.1 | 0.939 / 0.9391 | 12.32 / 12.55 | 42.06 / 42.5 | 50.38 | 157.1 / 208 | 39.18 | 14.36 / 15.12 | 35.9 | 0.2946 | 10.26 |
| ff_cold | 11.49 | 31.42 | 0.4808 | 459.2 | 39.7 | 251.8 | 1.136 / 1.137 | 8.199 / 8.797 | 50.02 / 51 | 58.5 | 201.3 / 251 | 42.76 | 10.86 / 12.45 | 27.16 | 0.4494 | 12.28 |
| fs_hot | 8.496 | 47.62 | 0.4117 | 359.3 | 35.82 | 199.8 | 0.9625 / 0.9627 | 16.81 / 17.26 | 65.27 / 66 | 76.92 | 249.7 / 318 | 4.334 | 19.49 / 20.5 | 48.72 | 0.3641 | 9.326 |
| sf_cold | 11.49 | 31.49 | 0.4665 | 417.5 | 40.54 | 251.3 | 1.182 / 1.183 | 8.218 / 8.599 | 48.8 / 49.5 | 56.73 | 196.1 / 239.5 | 47.93 | 10.08 / 11.31 | 25.21 | 0.435 | 0 |

- The fold current (k nUT / rS), the fold vmem and the rheobase at the fold agree with the sweep within 7 percent, 2 mV and 3 percent at every corner.
- The holding current of the hand form (rS I_D4 / k = VG4(I_D4), with M4's drain at 0.6 V) reads 15 to 25 percent below the sweep's valley at every corner. At the valley nd is low and M4 leaves saturation, so the stage needs more current to hold than the hand form. As a sizing bound the hand form errs low, which is the safe side for the holding-current budget.
- The M4 bound (the minimum width, then the length at which the onset reaches 100 nA) lies between 4.3 and 48 um. The kit's nfet_01v8 has no model bin above L = 20 um, so a longer bound is only a figure. At tt the neuron is already silent at half the bound's length, so the bound is not conservative (listed miss in `tests/misses.md`).
- The crowbar energy of the first buffer stage is 0 at ss_cold and sf_cold, where vdd - VTN - VTP is below zero at 1.62 V and cold. Elsewhere it is 9 to 23 fJ, far inside the plan's 0.2 pJ share, because the stage is starved to 4 bias units.
- The I2 lower edge (2.5 times the M5 current at the fold) is 25 to 49 nA, so the nominal I2 of 200 nA sits 4 to 8 times above it.

## Rheobase and onset, bisected

`nonfire threshold` bisects the DC input of the whole neuron (seven runs of 20 us, 20 to 200 nA, a bracket of 1.4 nA), with an output pulse above vdd / 2 counting as a firing. Later commits add an rS column to this table and print rS from the threshold deck. The tt row was run again on commit ebe9b69 (`nonfire threshold lif --corner tt`) and gave the same bracket, 63.6 to 65.0 nA at 9.996 Mohm.

From vmem = 0 (the rheobase):

| corner | rheobase, from vmem = 0: bisected nA | hand nA | hand / bisected |
|---|---|---|---|
| tt | 63.6 to 65.0 | 55.1 | 0.858 |
| ss_cold | 84.7 to 86.1 | 73.8 | 0.864 |
| ff_hot | 48.1 to 49.5 | 42.1 | 0.861 |
| ff_hot_lowv | 48.1 to 49.5 | 42.1 | 0.861 |
| ff_cold | 59.4 to 60.8 | 50.0 | 0.833 |
| fs_hot | 73.4 to 74.8 | 65.3 | 0.880 |
| sf_cold | 58.0 to 59.4 | 48.8 | 0.832 |

From the DC operating point, with a kick of 2 nA for 50 ns at 1 us (the onset):

| corner | onset, from the operating point: bisected nA | hand nA | hand / bisected |
|---|---|---|---|
| tt | 66.4 to 67.8 | 64.7 | 0.964 |
| ss_cold | 86.1 to 87.5 | 83.0 | 0.957 |
| ff_hot | 52.3 to 53.8 | 50.4 | 0.950 |
| ff_hot_lowv | 52.3 to 53.8 | 50.4 | 0.950 |
| ff_cold | 62.2 to 63.6 | 58.5 | 0.930 |
| fs_hot | 77.7 to 79.1 | 76.9 | 0.982 |
| sf_cold | 59.4 to 60.8 | 56.7 | 0.944 |

- The rheobase at the fold, (VG_trig + k nUT) / rS + I_leak, reads 12 to 17 percent below the bisection from rest. The bisection from rest lands 2 to 8 percent below the onset from the operating point at every corner. So a start from rest carries vmem past the fold and back to the stable operating point unless the input is close to the onset.
- The onset condition L > 1 + g1 rS C_ng / C1 predicts the bisection from the operating point within 7 percent at all seven corners. I_leak (the input that takes neither rS nor M4 at the fold) is below 1 pA on the schematic.
- The plan's budget puts the onset at most 70 nA. On the schematic the bisected onset is 86 to 88 nA at ss_cold and 78 to 79 nA at fs_hot (83 and 77 nA by the equation), and below 70 nA at the other corners. The holding current (at least 130 nA) is met at every corner by both the equation and the sweep. So 100 nA lies inside the window at every corner on the schematic, with the onset edge the tight one at ss_cold and fs_hot.

## Spike interval

`nonfire spike lif --corner all` (commit e695193), the 100 nA spike bench from the operating point beside the hand interval:

| corner | VTH (V) | swing (V) | interval (us) | hand interval (us) | hand / bench |
|---|---|---|---|---|---|
| tt | 1.124 | 0.3691 | 1.624 | 1.48 | 0.911 |
| ss_cold | 1.21 | 0.2736 | 1.319 | 1.204 | 0.913 |
| ff_hot | 1.017 | 0.4028 | 1.95 | 1.737 | 0.891 |
| ff_hot_lowv | 1.017 | 0.4028 | 1.938 | 1.737 | 0.896 |
| ff_cold | 1.189 | 0.2914 | 1.572 | 1.414 | 0.899 |
| fs_hot | 1.017 | 0.4155 | 1.538 | 1.464 | 0.952 |
| sf_cold | 1.237 | 0.2752 | 1.545 | 1.38 | 0.893 |

The hand interval lies 5 to 11 percent below the bench at every corner, inside the 25 percent of the test at tt.

The hand interval is the ramp from VREST to VTH, C_vmem dV / (I_in - I_stage(V)) with the stage's own DC leak, plus one rS C_ng for the hold while ng falls back, at the bench's own VTH and VREST. With a constant leak the ramp reduces to the plan's C1 (VTH - VREST) / (I_in - I_leak). The plan's form with C1 alone and no leak stays a listed miss (about 2.2 times short at tt).

## Not run here

- Nothing here ran on the extracted netlist. The layout adds about 35 fF to vmem (run `runs/2026-12-25-lif-first`), which raises the onset gain through C_m.
- The crossings, the silicon rS range (ngspice drops the xhigh_po temperature coefficient) and the full grid were not run.
- The crowbar energy is compared with the tt spike bench only. The deck at ff_hot that integrates the first-stage supply is part of `nonfire bench`.

## CI time

`taskset -c 0,1 bash .ci/run` on a clean clone of commit 3962c86, with a copy of shared/ beside it and an empty HOME, took 1434 s and passed. pytest took 206 s of that (147 passed, 3 listed misses), and `signoff run signoff/lif.toml` ended `SIGNOFF OPEN`, with spec the only open group (1220 s). The new simulation tests (device decks, the three bisections, four ndr runs and the half-bound spike run) run in parallel in one module fixture. Commit ebe9b69 adds the rS probe to the threshold deck, one more op per bisection, and was not timed on two cores.
