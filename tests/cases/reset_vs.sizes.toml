# The plan's seed sizes with the reset of ng and rS returned to a source level (kind reset_vs). Widths and lengths in um.
block = "lif"

[c1]                # membrane, cap_mim_m3_1
w = 10.0
l = 10.0

[mirror]            # M3 is k units of M2, side by side in the membrane well
k = 3
w = 6.67
l = 0.5

[m1]                # trigger and leak, gate at vss
w = 0.42
l = 12.0

[m4]                # thyristor nfet; M5 is drawn identical
w = 2.0
l = 0.5

[rs]                # res_xhigh_po_0p35 segments in series, ng to vss
segments = 24
l = 56.5

[bias]              # MB is one unit; MI2, MI3 and MIS are made of such units
w = 2.0
l = 3.0
i2_units = 4
hysteresis_units = 1
starve_units = 4
ibias_na = 50.0

[buffer]            # ndet -> n1 -> n2 -> out, with the hysteresis switch gated by n1
l = 0.5
n1_wn = 0.42
n1_wp = 0.42
n2_wn = 0.42
n2_wp = 0.84
out_wn = 1.0
out_wp = 2.0
switch_w = 0.42

[stage]             # the reset of ng and its sense leg
kind = "reset_vs"
sense_w = 6.67
sense_l = 0.5
diode_w = 1.0
diode_l = 1.0
hold_w = 1.0
hold_l = 1.0
charge_units = 2
switch_w = 0.42
switch_l = 0.5
clear_w = 0.42
clear_l = 0.5
reset_w = 0.42
reset_l = 0.5
i2_stack = 1
vs_units = 4
vs_w = 2.0
vs_l = 0.5
