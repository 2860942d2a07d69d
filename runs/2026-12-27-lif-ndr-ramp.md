# lif: the NDR check on a ramp of VA (2026-12-27)

Run on a worktree of commit 81f4613, on one core (`taskset -c 2`) while other cores ran CI and the stage study:

```
python3 runs/2026-12-27-lif-ndr-ramp.py FOLDER
```

## Why a ramp

In the kit's compatibility mode, which every run uses since commit 250d6da, ngspice solves each point of a DC sweep from its own operating point, so the down sweep of `nonfire ndr` repeated its up sweep and no row could print `switches` (run `runs/2026-12-26-lif-startup`, and four tests listed as misses). From commit 81f4613 the bench ramps VA from 0 to vdd in 20 ms and back in a transient run, samples it twice per 5 mV, and reads IA on the 5 mV grid. A transient run steps on from its last point, so the stage stays on its branch until that branch ends.

## Output

```
device deck at tt: 68.8 s

corner tt, rS 15.83 Mohm, M1 in, predicted critical VS 0.419 V

| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |
|---|---|---|---|---|---|---|
| 0.150 | 0.960 | 0.962 | 0.810 | 22.48 | 1715 | switches |
| 0.160 | 0.960 | 0.959 | 0.810 | 26.74 | 1714 | switches |
| 0.170 | 0.955 | 0.957 | 0.810 | 21.03 | 1175 | switches |
| 0.180 | 0.955 | 0.954 | 0.810 | 26.15 | 1604 | switches |
| 0.190 | 0.950 | 0.952 | 0.805 | 20.05 | 1099 | switches |
| 0.200 | 0.945 | 0.949 | 0.805 | 17.36 | 1025 | switches |
| 0.210 | 0.945 | 0.946 | 0.805 | 19.58 | 1401 | switches |
| 0.220 | 0.940 | 0.943 | 0.800 | 16.95 | 957.1 | switches |
| 0.230 | 0.940 | 0.940 | 0.805 | 19.91 | 1308 | switches |
| 0.240 | 0.935 | 0.937 | 0.800 | 17.08 | 893.3 | switches |
| 0.250 | 0.930 | 0.933 | 0.795 | 15.24 | 832 | switches |
| 0.260 | 0.930 | 0.930 | 0.795 | 18.38 | 1136 | switches |
| 0.270 | 0.925 | 0.926 | 0.795 | 16.27 | 1058 | switches |
| 0.280 | 0.920 | 0.922 | 0.790 | 14.87 | 690.5 | switches |
| 0.290 | 0.915 | 0.917 | 0.790 | 13.88 | 671.4 | switches |
| 0.300 | 0.915 | 0.912 | 0.785 | 19.96 | 915.4 | switches |
| 0.310 | 0.910 | 0.907 | 0.785 | 18.48 | 850.9 | switches |
| 0.320 | 0.900 | 0.902 | 0.780 | 12.59 | 538.9 | switches |
| 0.330 | 0.895 | 0.895 | 0.780 | 12.76 | 479.1 | switches |
| 0.340 | 0.890 | 0.888 | 0.775 | 13.44 | 465.3 | switches |
| 0.350 | 0.885 | 0.880 | 0.775 | 15.41 | 586.1 | switches |

21 of 21 rows switch; switching vmem falls with VS: True; 69.9 s
largest distance of the switching vmem from the prediction: 4.6 mV

corner tt, rS 15.83 Mohm, M1 removed, predicted critical VS 0.419 V

| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |
|---|---|---|---|---|---|---|
| 0.150 | - | - | - | - | - | no switching |
| 0.160 | - | - | - | - | - | no switching |
| 0.170 | - | - | - | - | - | no switching |
| 0.180 | - | - | - | - | - | no switching |
| 0.190 | - | - | - | - | - | no switching |
| 0.200 | - | - | - | - | - | no switching |
| 0.210 | - | - | - | - | - | no switching |
| 0.220 | - | - | - | - | - | no switching |
| 0.230 | - | - | - | - | - | no switching |
| 0.240 | - | - | - | - | - | no switching |
| 0.250 | - | - | - | - | - | no switching |
| 0.260 | - | - | - | - | - | no switching |
| 0.270 | - | - | - | - | - | no switching |
| 0.280 | - | - | - | - | - | no switching |
| 0.290 | - | - | - | - | - | no switching |
| 0.300 | - | - | - | - | - | no switching |
| 0.310 | - | - | - | - | - | no switching |
| 0.320 | - | - | - | - | - | no switching |
| 0.330 | - | - | - | - | - | no switching |
| 0.340 | - | - | - | - | - | no switching |
| 0.350 | - | - | - | - | - | no switching |

0 of 21 rows switch; switching vmem falls with VS: False; 62.3 s

corner tt, rS 15.83 Mohm, M1 in, predicted critical VS 0.419 V

| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |
|---|---|---|---|---|---|---|
| 0.300 | 0.915 | 0.912 | 0.785 | 19.96 | 915.4 | switches |
| 0.350 | 0.885 | 0.880 | 0.775 | 15.41 | 586.1 | switches |
| 0.400 | 0.825 | 0.804 | 0.755 | 13.19 | 235.2 | switches |
| 0.450 | - | - | - | - | - | no off state |
| 0.500 | - | - | - | - | - | no off state |

3 of 5 rows switch; switching vmem falls with VS: True; 16.1 s
largest distance of the switching vmem from the prediction: 20.8 mV

ramp 2 ms each way, VS 0.25 V: switching 0.935 V, return 0.795 V, switches, 4.1 s
ramp 20 ms each way, VS 0.25 V: switching 0.930 V, return 0.795 V, switches, 3.4 s
ramp 200 ms each way, VS 0.25 V: switching 0.930 V, return 0.795 V, switches, 3.4 s
```

## Reading

- With M1 every row from VS = 0.15 to 0.35 V switches, the switching vmem falls with VS, and it lies within 4.6 mV of the switching condition. Without M1 no row switches. Above the critical VS of 0.419 V the rows read `no off state`, below it `switches`. The four tests listed as misses in commit 7630b18 ask for exactly this.
- The up ramp jumps where the DC sweep in the kit's mode jumped (0.960, 0.950 and 0.935 V at VS = 0.15, 0.20 and 0.25 V in run `runs/2026-12-26-lif-startup`, against 0.960, 0.945 and 0.930 V here), within one 5 mV step.
- The return lies 0 to 5 mV below the return of the DC sweep in ngspice's default mode, which stepped on from its last point (0.815 to 0.790 V at VS = 0.15 to 0.30 V, recorded in tests/misses.md at commit 7630b18, against 0.810 to 0.785 V here).
- The row at VS = 0.25 V is the same on ramps of 20 and 200 ms, and the 2 ms ramp switches one step later. The bench takes 20 ms, and a test holds the row against the 200 ms ramp.
- A row takes about 3.3 s, against about 9 s for the up and down DC sweep at 5 mV in the kit's mode (one row of commit e828dbf timed on the same machine).
