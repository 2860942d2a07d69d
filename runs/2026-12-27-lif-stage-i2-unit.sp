* I2 unit ratios at ss_cold without mismatch: one bias unit (2/3), the same unit at W = 1,
* two units in series and one unit at L = 6, each beside the diode MB at 50 nA, drain at 0.9 V.
* Written for run runs/2026-12-27-lif-stage-i2. Run it with `ngspice -b` in a folder that holds
* nonfire's model header of ss_cold without mismatch as models.spice (MC_MM_SWITCH=0, no seed)
* and nonfire's .spiceinit, which the spike bench of any run folder has.
.include models.spice
.temp -40
Vdd vdd 0 1.62
Ib ib 0 50n
XMB ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3
XA a ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3
Va a 0 0.9
XH h ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=3
Vh h 0 0.9
XS1 m ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3
XS2 s ib m vdd sky130_fd_pr__pfet_01v8 w=2 l=3
Vs s 0 0.9
XL l ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6
Vl l 0 0.9
.control
op
print i(va) i(vh) i(vs) i(vl) v(ib)
.endc
.end
