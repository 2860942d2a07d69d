# nonfire

nonfire sizes, draws and characterises a compact spiking neuron on SKY130 (1.8 V, the sky130_fd_sc_hd rail). The first block is `lif`, a leaky integrate-and-fire neuron whose firing stage is a three-MOS thyristor equivalent. A 4:1 transmission-gate probe multiplexer (`amux4`) follows later.

Sizes live in `designs/lif.sizes.toml`. From them nonfire renders the schematic `cells/lif.spice`, the sign-off benches under `benches/` and the Magic script `layout/lif.tcl` (all committed, each with a line naming its generator). Magic turns the script into `build/gds/lif.gds`.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with sympy, jinja2, numpy, matplotlib, optuna (pytest for the tests) | nonfire itself |
| ngspice | every simulation |
| Magic with the sky130A tech files under `$PDK_ROOT` | layout, extraction |
| netgen, KLayout | LVS and DRC inside sign-off |
| `signoff` | the project's sign-off |

`signoff run signoff/lif.toml` is the sign-off of the block. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds every unmet figure and every part not built yet.

## Commands

On a fresh machine each of these two commands does all its set-up (it installs the Python package with its test extra first):

```
make signoff     # main job: build the lif netlist, decks and GDS from source and sign them off
make test        # the test command: the same build, pytest, then signoff on lif
```

`.ci/run` calls `make test`, then prints `signoff/pending` and its own run time.

Other commands:

```
nonfire render lif                 # cells/lif.spice, benches/spike.sp and benches/supply.sp from the sizes
nonfire layout lif [--sizes FILE] [--out FILE]
                                   # layout/lif.tcl from the sizes, with the reset leg for a [stage] of kind
                                   # reset; --out writes the script elsewhere and Magic writes its GDS beside it
nonfire spike lif --corner tt      # the spike bench on the schematic at sign-off corners (or all)
nonfire equations lif --corner all # the hand equations per corner, beside the firing stage's DC sweep
nonfire threshold lif --start rest # bisected rheobase from vmem = 0 (--start op: onset) beside the equation
nonfire ndr --block lif --vs 0.15:0.35:0.01 [--corner tt] [--without-m1]
                                   # IA-VA curves of the firing stage with rS returned to VS
nonfire size --spec specs/lif.toml --corners tt,ss,ff,sf,fs --temps -40,27,85 [--budget 48] [--seed 1]
             [--compare-unseeded] [--out FILE]
                                   # search the sizes; writes build/size/lif.sizes.toml unless --out names a file
nonfire size --spec specs/lif.toml --candidate FILE [--stage-spec specs/lif-stage.toml] [--samples 2]
             [--workers 4] [--budget 40] [--seed 1] [--out FILE]
                                   # search a candidate stage with a reset from its own sizes
nonfire grid lif                   # onset, hold, swing, energy and output peak over the spec's full grid
nonfire bench lif --dc 65n,95n,130n --pulses 750n,1u,1.25u@500k --ripple 100m@10meg [--corner tt] [--extracted]
                                   # the neuron's workloads and its DC window at sign-off corners
python3 -m nonfire.lif.crowbar --corner ff_hot,tt
                                   # the first buffer stage's supply energy per spike beside the equation
nonfire crossings lif --full [--processes tt,ss,ff,sf,fs] [--sizes FILE] [--extracted] [--workers 4]
             [--options reltol=1e-4]
                                   # every cell of the ranges, each with the kit's rS and the silicon's
nonfire candidate lif --sizes FILE [--netlist FILE] [--samples 40] [--workers 4] [--options reltol=1e-4]
                                   # a firing stage at the binding cells, quiet and after a forced spike,
                                   # and over mismatch at ff_hot and ss_cold
nonfire crossings lif [--extracted] [--workers 4]
                                   # the spike bench at the crossings of process, sheet, cap, temperature and
                                   # supply, each with the kit's rS and with the silicon's
make gds                           # build/gds/lif.gds
```

`spike`, `threshold`, `bench`, `crossings` and `python3 -m nonfire.lif.crowbar` take `--sizes FILE` as well; the runs then simulate that file's own cell, which the command renders into `WORKDIR/cell/lif.spice` and leaves `cells/` alone (`tests/test_given_sizes.py`). Up to commit ad89c92 they simulated `cells/lif.spice` whatever the file said; no run in `runs/` used them with `--sizes`.

`nonfire spike` prints one row per corner: swing, VTH, cycles from the operating point and from vmem = 0, mean interval and the interval of the hand equation at the bench's VTH and VREST, energy per spike, lowest output peak, the detector current before the fold and its smallest discharge peak, and the rS that the corner gave.

### Sign-off benches

`signoff/lif.toml` runs four benches on the extracted netlist at each of the seven sign-off corners, and a fifth once. Each starts from the DC operating point under 100 nA into vmem with 20 fF on out, and lasts 15 us, the last 5 us of which are measured.

| Bench | Deck | Figures |
|---|---|---|
| spike | `benches/spike.sp`, measured by `python3 -m nonfire.measure spike` | swing, cycles, interval, energy per spike, lowest output peak |
| supply | `benches/supply.sp`, measured by `python3 -m nonfire.measure supply` | VTH at vdd = 1.62 V and at 1.98 V in one deck, and `dvth_dvdd_mv_per_v` |
| ripple | written by `python3 -m nonfire.lif.ripple` around signoff's netlist | the mean interval with the inverter bank idle and toggling, `interval_shift_pct`, `applied_mv` (peak to peak at the vdd pin) and `square_mv` (the droop between the quartiles) |
| spike_silicon_rs | written by `python3 -m nonfire.lif.silicon_rs` around a copy of signoff's netlist | the spike figures with every xhigh_po length times the silicon's temperature factor, and `rs_factor`, `sheet_ohm_sq`, `rs_ohm` (the scaled copy's rS), `rs_kit_ohm` (the netlist's own), `rs_hand_ohm` and `rs_hand_error_pct` |
| spike_crossings | written by `python3 -m nonfire.lif.crossings CASES`, once | the spike figures of each crossing case kept in sign-off, with the kit's rS and the silicon's, and the worst of each over the cases |

The spike deck writes ng beside vmem. A run that starts with either more than 0.3 V beyond a rail, or steps there later, decides nothing, because no circuit on the rail holds such a point: `python3 -m nonfire.measure spike` then prints no figure, names the node, its value, the time of a later step and the rail on stderr and exits 1, so sign-off fails the bench's rows there, and `nonfire spike`, `crossings`, `candidate` and the full grid report the run as failed instead of as a quiet neuron (`tests/test_measure.py`). The DC workload of `nonfire bench` and the spike points of `nonfire size` write ng too and are read the same way, so such a run fails its row or its candidate (`tests/test_workloads.py`, `tests/test_search.py`). The run at 0 nA of the full grid and of `candidate` is held to the same limit over its whole length, for vmem and ng.

ngspice drops the temperature coefficient of the kit's xhigh_po body, so every simulated rS is the same at -40, 27 and 85 C. `spike_silicon_rs` reads the sheet from the `parameters_res_*.spice` file that signoff's model header includes, takes tc1 and tc2 from the kit's model card, and scales the length of every xhigh_po instance of the netlist by 1 + tc1 (T - 25) + tc2 (T - 25)^2. The factor is 1.182 at -40 C on the high sheet, 0.871 at 85 C on the low sheet and 0.995 at 27 C on the nominal sheet; with the sheet corner that is 0.740 to 1.359 of nominal rS. Two chains of copies of the netlist's own strips, scaled and unscaled, each across 0.3 V, print `rs_ohm` and `rs_kit_ohm`; a project row holds `rs_ohm` to the factor times `rs_kit_ohm` within 2 %, so a dropped scale fails. A netlist with no xhigh_po instance, or one whose length is not a plain number, stops the bench with one line before anything runs. Scaling the length also scales the strips' own capacitance to the substrate, which silicon keeps; at a factor of 0.87 the bench carries 13 % less of it.

`spike_crossings` carries the crossing cases that missed a row in `nonfire crossings` (run `runs/2026-12-25-lif-crossings`). signoff's corners set the cap with the sheet, so this bench writes each case's model header itself, and its rows hold at one corner, with the reason in `signoff/lif.toml`.

In the ripple bench the supply reaches the neuron's vdd pin through a stated grid resistance of 50 ohm, about a 1 um met1 strap 400 um long. Twelve sky130_fd_sc_hd__inv_8 from the kit's own netlist share that pin, each driving 4.7 kohm to ground, and their inputs toggle at 10 MHz. The bank draws a square current while its outputs are high, so the pin sees a square droop. The inverters are instantiated in the bench only. The first run holds their inputs high (no load current) and the second toggles them. The ripple bench is a command bench because a plain deck cannot include the kit's cell netlist. `nonfire bench --ripple` runs the same deck with the bank scaled to the ripple asked.

The run from vmem = 0 is no longer part of the sign-off spike deck, which keeps CI inside its time. `nonfire spike` and `nonfire bench` still run it and print its cycles beside the run from the operating point.

### Workloads

`nonfire bench lif` runs the neuron's workloads at the sign-off corners (`--corner`, all seven by default), on the schematic or, with `--extracted`, on `build/extracted/lif.spice` (which `signoff extract signoff/lif.toml` writes; the command runs it once when the file is missing). It prints one table per workload, writes them to `build/bench/bench.md` and draws `build/bench/lif-rate.png`.

- DC inputs: 15 us from the DC operating point, as the spike bench, and from vmem = 0. The rate and interval, VTH, VREST, the cycles in the last 5 us from each start, and the hand interval C1 (VTH - VREST) / I_in with C1 measured on a copy of the capacitor at the corner.
- Pulse trains: 100 pulses of 20 ns at the `@` rate from the operating point with no DC input. The pulses to the first spike, the spikes per 100 pulses and the highest vmem.
- Ripple: the ripple bench of sign-off with the inverter bank scaled to the ripple asked (twelve inverters per 100 mV asked; twelve give 143 to 225 mV peak to peak at the pin over the seven sign-off corners, run `runs/2026-12-25-lif-bench`) at the `@` frequency.
- The DC window: the onset and the holding current, bisected from the operating point with a 2 nA kick to 1.4 and 2 nA. The plot sweeps the rate across the window at tt and at the corners with the highest onset and the lowest holding current.

The reference design's figures (8, 4 and 3 pulses to fire at 750 nA, 1 uA and 1.25 uA; 140, 260 and 330 kHz at 65, 95 and 130 nA) are printed beside ours. They come from another process node and are there for comparison only, never as limits. Values take the SPICE suffixes (n, u, m, k, meg). A garbled list, a value that is not positive, an unknown corner or block exits with status 2 and one line on stderr, and writes nothing.

### Hand equations and the NDR check

`nonfire/lif/equations.py` holds the neuron's hand equations in sympy: the fold current k nUT / rS, the rheobase at the fold (VG_trig + k nUT) / rS + I_leak, the onset condition L > 1 + g1 rS C_ng / C1, the holding current, the operating window, the M4 bound, the I2 window, the crowbar energy of the first buffer stage, the critical VS of the NDR check and the spike interval. The interval has three terms: the ramp from VREST to VTH against the stage's leak, the discharge back to VREST through the k units of M3 (each a diode to vss while M4 is fully on), and the hold after VREST, while ng falls through rS against M2's feed, from the gate voltage at which M4 carries the input down to the fold. The discharge and the hold read one M3 unit, M1 and M4 from the same deck. The device quantities come per corner from one short deck (`templates/benches/devices.sp.j2`), which sets the resistor sheet, prints rS and also sweeps the firing stage under a DC input current. `nonfire equations` prints each hand figure beside the figure that this sweep gives, where it gives one (hand / sweep). `nonfire threshold` bisects the DC input of the whole neuron to 1.4 nA, from vmem = 0 (`--start rest`, the rheobase) or from the operating point with a 0.5 mV kick (`--start op`, the onset), and prints it beside the equation.

`nonfire ndr` holds vmem with a source, with rS returned to VS instead of vss, and at each VS ramps the source from 0 to vdd and back in a transient run (20 ms each way), then reads IA on a 5 mV grid and prints a row per VS. A ramp follows the branch the stage is on. A DC sweep does not, since in the kit's compatibility mode, which every run uses since commit 250d6da, ngspice solves each point of a DC sweep from its own operating point, so its down sweep repeats the up sweep (run `runs/2026-12-26-lif-startup`). A jump is one grid step over which IA grows fourfold, counted from 1 nA where IA is lower. The predicted column is the switching condition rS I_M1(vmem) = VG_trig - nUT - VS. The stage `switches` when the up ramp jumps and the down ramp drops back at a lower vmem. Above the predicted critical VS (VG_trig - nUT) a stage that does not switch prints `no off state`, and elsewhere `no switching`. The curves go to `build/ndr/lif-ndr-CORNER.png` (`--out` moves them). The first rows at tt, from run `runs/2026-12-27-lif-ndr-ramp`:

```
$ nonfire ndr --block lif --vs 0.15:0.35:0.01
corner tt, rS 15.83 Mohm, M1 in, predicted critical VS 0.419 V

| VS (V) | switching vmem (V) | predicted (V) | return vmem (V) | IA before (nA) | IA after (nA) | verdict |
|---|---|---|---|---|---|---|
| 0.150 | 0.960 | 0.962 | 0.810 | 22.48 | 1715 | switches |
| 0.160 | 0.960 | 0.959 | 0.810 | 26.74 | 1714 | switches |
| 0.170 | 0.955 | 0.957 | 0.810 | 21.03 | 1175 | switches |
```

A garbled or empty `--vs` range, an unknown block or corner, or a failed simulation exits with status 2 and one line on stderr, and writes no picture.

### Sizing

`specs/lif.toml` holds the design targets of the plan's budget table (onset at most 70 nA, holding current at least 130 nA, VTH - VREST at least 180 mV, I2 at least 2.5 times away from the M5 current before the fold and from the smallest discharge peak, at most 0.5 pJ per spike at 100 nA, and rows 2 and 6 as they stand), C1 pinned at 200 fF, the search bounds, the supplies and sheets, and the parts the search leaves alone. The loader refuses an unknown key, a missing target, a garbled value and a bound that is upside down or outside what the kit can draw, each with one line.

`nonfire size` works in three steps:

1. The device deck of the hand equations runs once at every onset and hold point with the sizes in the middle of the bounds. The equations then cover a grid of k, rS, M1 length and M4 width, with currents scaled by W/L, and the candidate with the best worst hand margin of onset and hold is the seed. I2 goes to the middle of its window.
2. An optuna CMA-ES search (fixed seed, six candidates per generation, a budget counted in evaluations) starts from that seed and maximises the worst margin. Each margin is relative to its target, and one hundredth of the mean margin (each margin clipped to plus or minus 1) orders candidates that fail alike. A candidate whose deck fails counts as failed and is never chosen.
3. The best candidate goes to `build/size/lif.sizes.toml` (or the file that `--out` names) with the seed, budget, score and the point where its worst margin lies, so a search never replaces the signed-off sizes by itself, even when its margin is negative. Copied to `designs/lif.sizes.toml`, `make` renders the schematic, the benches and the layout from it.

Each evaluation runs one ngspice deck per process corner, side by side, one thread each, in its own folder under `build/size/`. The deck loads the process models once and steps through its points with `alterparam` and `reset`: the temperature, the supply, the sheet and the cap corner change between points. The sheet reaches rS through the length of every segment and the cap corner through the side of C1, with factors taken from the kit's own low, nominal and high files. The onset and holding points also carry the temperature factor of rS that ngspice drops (read from the kit's model card), where it makes the case worse. At each extreme temperature the short spike bench runs from the DC operating point at the lowest supply on the low sheet and at the highest supply on the high sheet, and at 27 C at the lowest supply on the nominal sheet. The onset is bisected from the operating point at the lowest supply on the smallest rS, and the holding current (the largest input at which out still rises twice in the last 5 us) at the highest supply on the largest. A progress line per evaluation gives the evaluations done, the best worst-corner margin and the time. `--compare-unseeded` runs the same search from a random start beside it, until its first candidate that meets every target, and prints both counts and times.

`nonfire size --candidate FILE` searches a candidate stage of kind `reset` instead of the thyristor, with the same CMA-ES search, seed and budget. It starts from the candidate's own sizes, so evaluation 1 is the candidate, and moves k, the mirror unit, M1, M4, rS (in whole strips of the candidate's length, from the ohms of one strip at tt), the sense device's length and the charge units within the bounds of `specs/lif-stage.toml`. The loader refuses an unknown or missing key, a garbled value, a bound that is upside down and a fraction where a whole number goes; a candidate value outside the bounds, or a stage of another kind, exits with status 2 before anything is written. Each evaluation runs, on `--workers` ngspice processes side by side (one folder per run under `build/size/candidate/`), the spike bench from the operating point and 10 us at 0 nA at the five hardest cells of the `reset-i2` full grid (run `runs/2026-12-26-lif-stage`: sf at -40 C, 1.98 V; sf at 85 C, 1.62 and 1.98 V, all on the high sheet; fs at 85 C, 1.62 V and ff at 85 C, 1.98 V, both on the low sheet; high cap throughout), each with the kit's rS and the silicon's; the DC window at sf, 85 C, 1.62 V, high sheet with the kit's rS and at fs, 85 C, 1.62 V, low sheet with the silicon's; and the spike bench over the kit's mismatch at ff_hot and ss_cold, `--samples` samples per corner (seeds 1 to N, 2 unless named). The margins are those of `specs/lif.toml` (cycles, swing, energy, output peak and interval at every cell, the onset at fs and the holding current at sf), the first spike within 4 us with no kick, an onset of at least 30 nA at sf, no spike at 0 nA, and at least 3 cycles and 180 mV of swing in every sample. A run that fails, or lacks a figure, counts as a margin of -1 for each target it measures. A quiet run at 0 nA has no graded margin and counts as +1, the top of the clipped range, so the worst margin comes from the other targets. A holding current above the top of the bisection's range (562 nA) reads as that top, open above, and meets its target. A spike run whose reset could not be timed, or whose reset node, ng or vmem goes more than 0.3 V beyond a rail, misses too. The trial table and the best evaluation's figures per cell, rS and sample go to `build/size/report.md`, and the best sizes, with their `[stage]` table, to `build/size/lif.sizes.toml` (or the file that `--out` names). The status is 0 when the best worst margin is not negative and 1 otherwise.

`nonfire crossings lif` runs the spike bench, from the operating point and from vmem = 0, at the crossings of the plan's section 4: the seven sign-off corners; ss at -40 C and ff at 85 C, both at 1.62 V, on both sheets; every process at -40 and 85 C and at 1.62 and 1.98 V with the sheet against the nfet (low sheet with ss and fs, high with ff and sf, both with tt); and each sign-off corner with the cap against its sheet. Every case runs again with the silicon's rS, as `spike_silicon_rs` does. Rows 1, 2, 5 and 6 are judged with the limits read from `signoff/lif.limits.toml`. For every case that misses a row it also bisects the onset from the operating point with the kit's and the silicon's rS, so that a slow start can be told from a stable silence. The tables go to `build/crossings/crossings.md`.

`nonfire crossings lif --full` runs the spike bench from the operating point at every cell that the specification's ranges allow: five processes, -40, 27 and 85 C, 1.62, 1.8 and 1.98 V, and the low, nominal and high resistor and cap files (405 cells), each with the kit's rS and with the silicon's. Every cell also runs 10 us at 0 nA from its operating point. A cell meets when rows 1, 2, 5 and 6 hold, the first spike comes within 4 us with no kick, nothing fires at 0 nA and, for a stage with a reset, neither its reset node nor ng nor vmem goes more than 0.3 V beyond a rail (vmem is there because ngspice at its default tolerance can start or step it tens of volts outside them). It prints one line per finished run, and at the end bisects the DC window at the bounding cells (per rS, the three whose first spike comes last, silent ones first, and the three with the longest interval). `--sizes` runs a candidate stage, whose cell it renders into the work folder. The report goes to `build/crossings/fullgrid.md`.

`nonfire candidate lif --sizes FILE` runs the rest of a candidate's checks on the schematic. At eight binding cells (tt, ss_cold, ff_hot, fs_hot, sf at 85 C and 1.62 and 1.98 V on the high sheet, ss at 85 C, 1.62 V on the high sheet, and fs at 85 C, 1.62 V, low sheet, high cap), each with both rS, it runs the spike bench, the DC window, and 10 us at 0 nA and at half the onset, each from the operating point and after one forced spike (2 uA for 400 ns). For a stage with a reset it prints the reset's arrival after vmem reaches VREST, M3's current at VREST and how far the reset's node, ng and vmem go beyond a rail, and for a replica VS its margin to the critical VS. At ff_hot and ss_cold it runs the spike bench over 40 mismatch samples (seeds 1 to 40, drawn as signoff draws them). `--netlist` runs all of it on a given netlist of the candidate, such as its extraction, in place of the rendered schematic. The netlist must hold `lif` with the ports vmem, out, ibias, vdd and vss (the port list may go on over `+` lines). The reset's timing reads M3's current from an instance named `XM3_1`. An extraction numbers its devices, so for a stage with a reset `--netlist` and `crossings --full --extracted` run a copy, written to the work folder, in which the first pfet with drain and gate on nd and source and body on vmem takes that name; a netlist with no such pfet stops the command with exit 2.

Every ngspice run of nonfire, inside sign-off and outside it, starts from a `.spiceinit` that the runner (`nonfire/spice.py`) writes into the run's folder: the command lines of the kit's own start-up file (`$PDK_ROOT/sky130A/libs.tech/ngspice/spinit`, which sets the compatibility mode `hsa`), one thread, and the options of `[spice]` in `signoff/lif.toml` (`method=gear trtol=1 gminfactor=2`), so the project simulates as sign-off does and no template carries an option of its own, except the start check of the reset stages' decks below. With `method=gear` alone the kit's mode reported operating points of the reset stage with ng near -1.2 V or vmem tens of volts above vdd, from its dynamic gmin stepping at the default factor of 10, and took single time steps there. Smaller gmin steps and `trtol=1` kept every deck of the study and of a whole sign-off of `reset-k3t` on the circuit's own points; source stepping (`gminsteps=0`) served the study's decks too, but lost a mismatch sample of sign-off to an overflow in the xhigh_po body, so it was left out. The first 648 runs of the full grid under these options still found nine spike runs that start from a false point (ff, -40 C, 1.98 V, high sheet with the silicon's rS and ff, 85 C, 1.8 V, low and nominal sheet), which the reading reports as undecided (run `runs/2026-12-27-lif-options`). So the spike and quiet decks of a `reset` or `reset_vs` stage solve the operating point once before the transient (the start check, `templates/benches/start.j2`): where vmem or ng lies more than 0.3 V beyond a rail, the deck sets `option gminsteps=0` and the transient solves the point again by source stepping, and a `let` line of the check stops the run with an error where the deck lacks one of its nodes. The reading still refuses a run that starts or steps beyond the rails. Over the full grid of `reset-k3s` the second solve served 18 spike runs and every one of them fired, and in a whole sign-off of `reset-k3s` it served two runs (run `runs/2026-12-27-lif-stage-k3s`). A run whose log does not name the kit's compatibility mode fails. The mode changes the mismatch draw of a seed, so runs made before this (commit 250d6da) outside sign-off judged other samples than sign-off's (run `runs/2026-12-26-lif-startup`). `--options` of `candidate` and `crossings --full` adds ngspice options after sign-off's for a study, such as `reltol=1e-4`, on an `option` line of their own, because where one line names an option twice ngspice keeps the first value; the report names them. The reset's own vectors (its node, ng and M3's current by instance name) are written only by the study's decks. The sign-off spike deck holds no vector of an instance name, because sign-off's extraction numbers its devices.

Candidate firing stages are `[stage]` kinds of the sizes file (`reset` and `reset_vs`, under `designs/candidates/`), which `nonfire render` and every bench draw unchanged. `lif-reset-i2` is the `reset` stage with the detector at one bias unit and no hysteresis unit, `lif-reset-k3` is `lif-reset-i2` with k = 3, rS of 63 strips and M1 at 0.76/10, and `lif-reset-k3m` is `lif-reset-k3` with M4 and M5 at 0.84/1.0 (four times the area, for their mismatch), three charge units, M1 at 0.76/9 and 56 strips. `lif-reset-k3h` is `lif-reset-k3m` with its I2 unit made of two bias units in series (`i2_stack = 2` in `[stage]`), about half a unit, and the second inverter's pfet at 0.42 um and the output inverter at 1.0/0.5 um, and `lif-reset-k3t` is `lif-reset-k3h` with two I2 units of three bias units in series, about two thirds of a unit. `lif-reset-k3s` is `lif-reset-k3t` with the charge switch MCS at 0.42/1.0 um (`switch_l` of `[stage]`) instead of 0.42/0.5, so that the charge units' source rises more slowly as a spike starts and draws the reset's gate less far below vss (0.254 V against 0.305 V at the deepest cell of the grid, run `runs/2026-12-27-lif-stage-k3s`). `nonfire layout lif --sizes FILE --out FILE` draws the `reset` stage as well; with no hysteresis unit it puts the I2 units beside the first buffer stage, so that ndet stays short, and draws a unit of bias units in series as one device of that many fingers whose inner diffusions join nothing else. The spike deck of a `reset` or `reset_vs` stage starts its operating point from a nodeset near the stage's own point under 100 nA (vmem 1.1 V, ng 0.5 V), because from zero the kit's solver reports points tens of volts beyond vdd at some cells of the full grid, and `gminsteps=0` others with ng below vss; the nodeset mended the first at the ss cells but not at ff, 85 C, 1.8 V on the high sheet, and one run stepped beyond the rails during its transient (run `runs/2026-12-27-lif-stage`). Sign-off's options `trtol=1 gminfactor=2` settle both at every deck of the study, and a whole sign-off of `reset-k3t` under them passes every row with no run beyond a rail, but nine cells of the full grid still started beyond a rail (run `runs/2026-12-27-lif-options`), which the start check above mends. The nodeset stays; under those options three decks tried without it started from the same point. The signed-off stage's deck has no nodeset. The first three use a mirror ratio of 2 and the last five a ratio of 3, not the 10:1 of the specification's description, because the reset ends the high state and a small k keeps the onset low. `doc/stage_choice.rst` chooses `lif-reset-k3s` and gives the reasons, from runs `runs/2026-12-26-lif-full-grid`, `runs/2026-12-26-lif-stage`, `runs/2026-12-27-lif-stage-i2`, `runs/2026-12-27-lif-stage`, `runs/2026-12-27-lif-options` and `runs/2026-12-27-lif-stage-k3s`. `designs/lif.sizes.toml` keeps the signed-off thyristor stage until the chosen stage is laid out and signed off.

`nonfire grid lif` runs the spike bench and both bisections at every cell of the specification's grid (five processes, three temperatures, three supplies, and the low and high sheet at -40 and 85 C), with the kit's own sheet and cap files in one deck per process and sheet. A figure that misses its target is bold and says `miss`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `nonfire/` | the package's shared modules, which serve every block: sizes, spec, units, corners, rendering, measurements, `spice.py` (the one ngspice runner and model-header writer, which imports no bench) and `layout/magic.py` (the Magic writer: grid, boxes, device calls) |
| `nonfire/lif/` | the neuron's own modules: benches, device decks, hand equations, the NDR check, the sizing space, seed and search, grid, workloads, crossings, the silicon's rS, ripple, crowbar and the placement |
| `templates/` | Jinja2 sources of the cells and benches; `cells/stage.j2` holds the firing stage, rS and the detector as macros, so the cell and every bench share one copy |
| `designs/` | sizes files |
| `cells/`, `benches/`, `layout/` | generated views, committed |
| `signoff/` | configurations, the locked limits (`*.limits.toml`, never edited) and `pending` |
| `runs/` | short reports, each named by its run id |
| `doc/` | the design-review table |
| `tests/` | pytest; `tests/cases` holds our own inputs, `tests/fixtures` files from elsewhere |
