Design review of the plan
=========================

The plan was read once before design work by three readers, each hunting one
kind of fault (normal operation; limits and mode changes; budgets). Findings
that could be checked quickly were rerun in scratch decks outside the
project; those scratch runs only decided which findings stood. The table
gives each finding that stood, what fixed it, and the test or run of this
project that covers it. Where the covering part belongs to a later issue,
its ``plan:`` row stays in ``signoff/pending``.

Run ``runs/2026-12-25-lif-first`` is the spike bench at the seven sign-off
corners, on the schematic (``nonfire spike lif --corner all``) and after
extraction (``signoff run signoff/lif.toml``).

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The rheobase left out the fold current that the M3/M4 stack takes
       from vmem, so it read about 25 percent low at the slow cold corner.
     - serious
     - The rheobase keeps both terms, and sizing aims at the onset rather
       than the fold.
     - ``tests/test_equations_sim.py``: the equation against a bisection
       of the DC input from vmem = 0 at tt and ss_cold within 20 percent
       (``test_rheobase_against_bisection_from_rest``), and against the
       fold of the stage's DC sweep within 5 percent. All seven corners
       are in run ``runs/2026-12-25-lif-ndr``.
   * - R2
     - The operating point stays stable past the fold, so a neuron started
       from it can sit silent under 100 nA although a start from vmem = 0
       fires.
     - serious
     - Row 2 starts from the DC operating point, and the cycles of a second
       run from vmem = 0 are printed beside it by ``nonfire spike`` and
       ``nonfire bench`` (the sign-off deck keeps the first run only, see
       R22).
     - The spike bench at every corner (``cycles``), run
       ``runs/2026-12-25-lif-first``; ``nonfire bench`` prints the cycles
       from both starts at 65, 95 and 130 nA on the schematic and after
       extraction (run ``runs/2026-12-25-lif-bench``). The onset
       condition against a bisection from the operating point at tt
       within 20 percent
       (``test_onset_against_bisection_from_the_operating_point``), and
       ``nonfire threshold --start op`` at all seven corners in run
       ``runs/2026-12-25-lif-ndr``. ``nonfire size`` holds the onset, bisected
       from the operating point at the lowest supply on the smallest rS, at
       70 nA at every process and extreme temperature, and ``nonfire grid``
       bisects it in every cell of the full grid (run
       ``runs/2026-12-25-lif-size``). The search's onset is held against
       ``nonfire threshold --start op`` at tt in
       ``tests/test_search_sim.py``. ``nonfire bench`` bisects the onset
       to 1.4 nA at the seven sign-off corners and sweeps the rate across
       the window (run ``runs/2026-12-25-lif-bench``).
   * - R3
     - Hot corners with a long rS or a small k lower the holding current
       until the neuron latches at 100 nA.
     - serious
     - The budgets bound both edges (onset at most 70 nA, holding current at
       least 130 nA) at every corner.
     - The spike bench at every corner shows a latch as 0 cycles (run
       ``runs/2026-12-25-lif-first``). ``nonfire size`` bisects the holding
       current (the largest input at which out still rises twice in the last
       5 us) at the highest supply on the largest rS, hot and cold, and holds
       it at 130 nA; ``nonfire grid`` gives it in every cell (run
       ``runs/2026-12-25-lif-size``). ``tests/test_search_sim.py`` runs the
       sign-off spike bench 20 nA below and above the bisected value at tt
       (at least 3 cycles below, none above). ``nonfire bench`` bisects it
       to 2 nA at the seven sign-off corners, on the schematic and after
       extraction (run ``runs/2026-12-25-lif-bench``). The lowest is
       140 to 142 nA at ff_hot after extraction.
   * - R4
     - The kit's process sections load nominal resistors, and the xhigh_po
       temperature coefficient cancels the sheet corner when the low sheet
       is cold.
     - serious
     - Seven sign-off corners include the slow nfet hot on the low sheet and
       the fast nfet cold on the high sheet. nonfire decks set the sheet
       explicitly and print the rS they used.
     - Every nonfire spike deck prints ``rs_ohm``; ``tests/test_spike_sim.py``
       checks rS against a hand calculation at tt and the sheet ratios. The
       case of 0.74 of nominal at 85 C on the low sheet does not reproduce
       in ngspice, which drops the temperature coefficient of the kit's
       bias-dependent xhigh_po body (0.85 is printed). That test is a listed
       miss in ``tests/misses.md``. The search covers the silicon range
       instead: its onset points take rS down by the temperature factor read
       from the kit's model card (0.740 of nominal at 85 C on the low sheet)
       and its holding points take it up (1.359 at -40 C on the high sheet),
       through the length of every segment. ``tests/test_search.py`` holds
       both factors to the plan's hand figures, and
       ``tests/test_search_sim.py`` checks that the scaled rS reaches the
       strip in ngspice. Sign-off now carries the silicon's factor too
       (R19): ``tests/test_silicon_rs_sim.py`` gives 0.740 of nominal at
       85 C on the low sheet through the bench ``spike_silicon_rs``. The
       hot low-sheet and cold high-sheet cases, with the kit's rS and with
       the silicon's, ran after extraction in run
       ``runs/2026-12-25-lif-crossings``.
   * - R5
     - The kit's sf and fs labels are the reverse of what their parameter
       files load.
     - minor
     - The corner table names what is loaded.
     - Nothing beyond the corner table.
   * - R6
     - Narrowing M4 raises the holding current and moves the onset by only a
       few nA, so the planned narrow_m4 fault could not fail row 2.
     - serious
     - The fault goes below the W/L bound from the equations, lengthening L
       at the minimum width. The minimum-width patch stays as a listed case.
     - The equations give the bound (``nonfire equations``, column
       ``M4 bound L um``). At tt the neuron is already silent at half the
       bound's length, so the bound is not conservative; that test is a
       listed miss in ``tests/misses.md``. The fault itself is
       ``plan:lif:fault-narrow-m4``.
   * - R7
     - The detector current I2 sat at the pre-fire M5 current when hot, so
       ndet could fall before firing.
     - serious
     - I2 is placed at least 2.5 times above the largest M5 current before
       the fold and 2.5 times below the smallest discharge peak, both
       measured at every corner.
     - The spike bench prints ``im5_before_fold_na`` and
       ``im5_discharge_peak_na`` at every corner (run
       ``runs/2026-12-25-lif-first``). The search scores the narrower side of
       the window against 2.5 at every spike point, with I2 read from one
       bias unit in the deck, and ``nonfire grid`` prints the window in every
       cell (run ``runs/2026-12-25-lif-size``). The i2_twenty fault is
       ``plan:lif:fault-i2-twenty``.
   * - R8
     - ndet rises slowly at the end of a spike, and the crowbar current of the
       first buffer stage alone exceeds its 0.2 pJ share at ff, 85 C.
     - moderate
     - The first stage is starved from the bias mirror, and a hysteresis
       source switched by its output makes ndet regenerative. Energy per
       spike is row 5 at every corner.
     - Row 5 in the spike bench (run ``runs/2026-12-25-lif-first``). The
       crowbar equation against the current that passes through both
       first-stage devices at once in the tt spike bench, within 30 percent
       (``test_crowbar_energy_against_the_spike_bench``). The deck at
       ff_hot that integrates the first-stage supply alone
       (``python3 -m nonfire.lif.crowbar``, ``templates/benches/crowbar.sp.j2``)
       gives 48.9 fJ per spike for the whole stage on the schematic, 26.7 fJ
       of it through both devices at once, against 28.2 fJ from the
       equation (run ``runs/2026-12-25-lif-bench``). That is well under the
       0.2 pJ share. ``tests/test_crowbar_sim.py`` holds the equation to the
       simulated crowbar part within a factor of 2.
   * - R9
     - Without M1 the NDR sweep cannot switch inside VS = 0.15 to 0.35 V at tt.
     - serious
     - The ndr bench is the firing stage as used in the neuron, M1 included.
     - ``nonfire ndr`` at tt with and without M1 in
       ``tests/test_equations_sim.py``: switching points with and without
       M1 (``test_m1_makes_the_stage_switch``), the switching vmem falling
       with VS, the switching condition within 10 mV, and the verdicts on
       either side of the critical VS. Tables in run
       ``runs/2026-12-25-lif-ndr``.
   * - R10
     - A pad held above vdd forward-biases the off pfet of the mux.
     - moderate
     - The pad range is 0 to vdd and benches tie the clamps to vdd; the 3.3 V
       case is an abuse case.
     - Not built yet (``amux4:*``).
   * - R11
     - A T-switch with its middle node at vss does not lower the worst
       leakage.
     - minor
     - The fallback is a longer membrane-side device.
     - Not built yet (``amux4:*``).
   * - R12
     - The 5 kohm on-resistance stretch row cannot be met at ss, -40 C,
       1.62 V.
     - minor
     - Measured and printed as out of reach.
     - Not built yet (``amux4:*``).
   * - R13
     - VTH - VREST is marginal at the slow cold corner.
     - serious
     - A swing budget of 180 mV at every corner.
     - The spike bench at every corner (``swing_v``, run
       ``runs/2026-12-25-lif-first``). The search holds 180 mV at every
       spike point, and ``nonfire grid`` prints the swing in every cell of the
       full grid (run ``runs/2026-12-25-lif-size``).
   * - R14
     - The 750 nA pulse train may not fire at all.
     - minor
     - The Verilog model is compared on the 1.25 uA train.
     - Not built yet (``plan:lif:views``).
   * - R15
     - rS alone needs about 1360 um of strip, so the 500 um2 area row is out
       of reach.
     - minor (stretch)
     - rS is drawn as straight segments and C1 may sit over it.
     - The area figure of signoff's LVS (``lif.area_um2``).
   * - R16
     - Seven corners, 40 mismatch samples and the faults may not fit the CI
       time on two cores.
     - moderate
     - Runs start from the operating point and last 15 us, one thread per
       run.
     - ``.ci/run`` prints its own time. The search and the grid run outside
       CI; CI runs their unit tests and one search deck at tt. The two-core
       time of each issue is in its run report (``runs/2026-12-25-lif-size``
       for the sizing).
   * - R19
     - The temperature-scaled rS could not be a sign-off row: signoff takes
       the strip length from the layout and supplies the models, and a
       ``.param`` override of the sheet leaves rS where it was.
     - serious
     - The command bench ``spike_silicon_rs`` scales the length of every
       xhigh_po instance of signoff's extracted netlist by the corner's
       factor, runs the spike bench and prints the rS it ran at. Project
       rows hold rows 1, 2, 5 and 6 on it, and a row holds that rS to the
       factor times the netlist's own rS within 2 percent, so a dropped
       scale fails. A netlist without a readable strip length stops the
       bench before it runs.
     - ``signoff run signoff/lif.toml`` in run
       ``runs/2026-12-25-lif-crossings``: the rS row is met at every
       corner (at most 0.01 percent off), and rows 2, 5 and 6 miss at
       fs_hot, where the silicon's rS is 0.871 of the kit's and the
       operating point is left only at 14.5 us (pending rows
       ``silicon_reset``, ``silicon_energy`` and ``silicon_output``).
       ``tests/test_silicon_rs.py`` holds the factor to a hand calculation
       at three corners and fails the bench on a netlist without a
       readable strip; ``tests/test_silicon_rs_sim.py`` holds the printed
       rS to the factor times rS from a second deck.
   * - R22
     - The CI budget is nearly used by what exists, with rows 3 and 4 and
       the faults still to come.
     - moderate
     - The run from vmem = 0 left the sign-off spike deck. It stays in
       ``nonfire spike`` and ``nonfire bench``, printed beside the run from
       the operating point. The supply and ripple benches run 15 us from the
       operating point, as the spike bench does.
     - The two-core and eight-core CI times with the supply and ripple
       benches are in run ``runs/2026-12-25-lif-bench``.
   * - R23
     - The temperature factors of rS had been rounded (0.72 and 1.33).
     - minor
     - The factor is computed per corner from the kit's own tc1 and tc2,
       read from the model card, with the sheet read from the parameter
       file that the corner's model header includes; the bench prints it
       beside rS.
     - ``spike_silicon_rs`` prints ``rs_factor`` and ``sheet_ohm_sq`` at
       every corner (run ``runs/2026-12-25-lif-crossings``: 0.853 to 1.182
       of the kit's rS, 0.740 to 1.359 of nominal with the sheet corner).
       ``tests/test_silicon_rs.py`` holds 1.1817075, 0.87052 and 0.9950708
       worked by hand.
   * - R24
     - A reset timed by a fixed delay after the spike cannot fit every cell,
       because vmem reaches VREST 316 ns after VTH at tt and 503 ns at sf,
       85 C, 1.62 V, high sheet.
     - serious
     - The candidate stages reset ng when the discharge ends. A sense pfet
       on nd copies part of M3's current, and while it is strong it holds
       the reset's gate node low. The node is cleared while the spike's
       inverted stage is high, so it starts every cycle low.
     - ``nonfire candidate`` and ``nonfire crossings --full`` print the
       reset's arrival after VREST and M3's current at VREST per cell (run
       ``runs/2026-12-26-lif-stage``). ``tests/test_stage.py`` times
       synthetic waveforms with the reset before and after VREST, in both
       orders. ``tests/test_stage_sim.py`` holds the reset of the ``reset``
       candidate at tt within 100 ns after VREST. Over the full grid of
       the chosen ``reset-k3s`` on the schematic the reset arrives at
       most 119 ns after VREST at every spike run (run
       ``runs/2026-12-27-lif-stage-k3s``).
   * - R25
     - The energy target of 0.7 pJ after extraction at the binding cells is
       nearly spent, and the schematic reads 1.4 to 1.5 times low.
     - serious
     - Finalists are judged after a quick extraction.
     - Run ``runs/2026-12-26-lif-stage`` extracts the ``reset-i2``
       candidate (``nonfire layout --out``, signoff's drc, lvs and pex
       groups, ``nonfire candidate --netlist``). After extraction it draws
       0.714 pJ at sf, 85 C, 1.98 V, high sheet and 0.822 pJ at ff_hot, 1.8
       to 1.9 times its schematic figures, so the budget is missed. The
       slow ndet edge of its one-unit detector is the cause: 10.1 of the
       21.5 fF on ndet lay beside ns. With the I2 unit beside MP1 (third
       layout, commit 0191fa3, 2.65 fF on ndet) the same run gives 0.504
       and 0.569 pJ, and at most 0.613 pJ over 40 mismatch samples at
       ff_hot, inside the budget. The sixth attempt, ``reset-k3m``, draws
       at most 0.623 pJ at the binding cells and 0.649 pJ over 40 samples
       at ff_hot after extraction (same run).
       The chosen ``reset-k3s`` after extraction draws at most 0.673 pJ
       at the binding cells; over 40 mismatch samples at ff_hot five pass
       the budget, at 0.710 to 0.722 pJ, and its whole sign-off
       at most 0.673 pJ against the specification's 1 pJ (run
       ``runs/2026-12-27-lif-stage-k3s``).
       ``tests/test_stage_sim.py`` holds the ``reset`` candidate's energy at
       tt to ngspice's own integral of the supply power within 5 percent.
       ``tests/test_layout_reset.py`` holds the reset leg's devices and the
       place of its charge units in the layout script.
   * - R26
     - A kicked onset on the schematic does not secure row 2. Extraction
       raises the onset and doubles the time to leave the operating point.
     - serious
     - Every table prints the first spike from the operating point with no
       kick, held to 4 us on the schematic, and the onset is aimed at about
       60 nA.
     - The first-spike column of run ``runs/2026-12-26-lif-full-grid`` (the
       signed-off sizes: 73 cells with the kit's rS and 86 with the
       silicon's leave the operating point later than 4 us) and of run
       ``runs/2026-12-26-lif-stage``. ``tests/test_fullgrid_sim.py`` holds
       the first spike to ngspice's own ``meas`` of the same run. For the
       extracted half, the same run gives the ``reset-i2`` candidate's onset
       after extraction at the binding cells (31.2 to 66.4 nA, under the
       70 nA budget) and its first spike (up to 7.38 us with the second
       layout and 8.49 us with the third, against 4.99 us on the
       schematic), and ``reset-k3m``'s (34.1 to 65.0 nA, first spike within
       0.57 us). Over its full grid on the schematic ``reset-k3m`` still
       leaves the operating point at 4.14 to 5.61 us at six rows of fs,
       -40 C, low sheet with the kit's rS. ``nonfire size --candidate``
       holds the first spike to 4 us and the onset to at least 30 nA at the
       hard cells of the candidate's full grid. After
       extraction ``reset-k3s``'s onset lies at 34.1 to 65.0 nA at the
       binding cells and its first spike within 1.48 us; on the schematic
       its full grid leaves the operating point within 0.674 us at every
       cell (run ``runs/2026-12-27-lif-stage-k3s``).
   * - R28
     - With a reset on ng, a stage with no off state fires without input,
       and no row at 100 nA sees it.
     - serious
     - Every cell of the full grid runs at 0 nA. At the binding cells each
       candidate also runs at half its onset, from the operating point and
       after one forced spike. The onset has a floor of 30 nA, and the
       replica VS prints its margin to the critical value.
     - Runs ``runs/2026-12-26-lif-full-grid`` (no cell of the signed-off
       sizes fires at 0 nA) and ``runs/2026-12-26-lif-stage``.
       ``tests/test_fullgrid.py`` fails a cell with one spike at 0 nA, and
       a run at 0 nA whose vmem goes more than 0.3 V beyond a rail, which
       shows no spike but decides nothing (from run
       ``runs/2026-12-27-lif-stage``).
       ``tests/test_fullgrid_sim.py`` counts the forced spike and what
       follows it against ngspice's own ``meas``. No run at 0 nA of the
       chosen ``reset-k3s``'s full grid fires or leaves the rails, and at
       its binding cells nothing fires at 0 nA or at half the onset,
       from the operating point or after a forced spike, on the
       schematic or after extraction
       (run ``runs/2026-12-27-lif-stage-k3s``). The sign-off row
       ``zero_input`` is not built yet. It comes with the layout of the
       chosen stage.
   * - R27
     - The kept crossing cases share one worst-case row, so one silent case
       hides the others; and moving the modules can leave
       ``signoff/lif.toml`` naming a module that no longer exists, which
       leaves a bench with no figures.
     - serious
     - Each kept case and each rS is to get its own rows, with pending
       rows that name the case (not built yet). Every ``python3 -m``
       target named in ``signoff/*.toml`` is imported by a test.
     - The second half: ``tests/test_imports.py``
       (``test_every_signoff_module_imports_and_runs_as_main`` imports each
       target and finds its ``__main__`` block;
       ``test_stale_module_name_fails`` runs the same check on a copy of
       ``signoff/lif.toml`` that names ``nonfire.ripple``, which no longer
       exists). The first half is not covered yet: ``spike_crossings``
       still prints the worst over its cases.
   * - R29
     - The project simulates in another mode than sign-off, so its
       mismatch study judges other samples than sign-off does. The
       sign-off spike deck of a reset stage also asks for a vector of an
       instance name that sign-off's extraction does not have.
     - serious
     - Every ngspice run of the project reads the kit's start-up file
       (compatibility mode ``hsa``) and the options of
       ``signoff/lif.toml`` from one place, and a run whose log does not
       name the kit's mode fails. The reset's vectors are written only by
       the study's own decks, on a copy of an extraction with one M3 unit
       named.
     - ``tests/test_startup.py`` (a run logs the mode, a run without it or
       in another mode fails, and the start-up options reach the simulation,
       against the same option written in the deck).
       ``tests/test_stage.py``
       (``test_signoff_deck_of_a_reset_stage_holds_no_instance_vector``
       for every candidate). Run ``runs/2026-12-26-lif-startup`` compares
       one mismatch sample of the project with signoff's of the same seed,
       corner and netlist, and judges ``reset-k3m`` again under the
       settings. In the kit's mode the operating-point solver reports, for
       the reset stages, points tens of volts beyond vdd at some cells of
       the full grid, and with ``gminsteps=0`` points with ng below vss at
       others; the spike deck of a reset stage therefore holds a nodeset
       near the stage's own point, which mends most such points but not
       those at ff, 85 C, 1.8 V on the high sheet, where ``gminsteps=0``
       with the nodeset did, and a single step beyond the rails in one
       transient needs ``trtol=1`` or a tighter tolerance (run
       ``runs/2026-12-27-lif-stage``; ``tests/test_stage_sim.py``,
       ``test_start_up_hint_only_in_a_reset_stage_deck``). The options
       that settle both are R30's.
   * - R30
     - The sign-off deck of the reset stage still accepts an operating
       point that the circuit cannot hold, and a transient can step to one.
       The nodeset alone does not prevent it.
     - serious
     - Sign-off's options, and so every run of the project, are
       ``method=gear trtol=1 gminfactor=2``: smaller steps of ngspice's
       dynamic gmin stepping find the circuit's own point, and the tighter
       truncation-error check keeps the transient off the single step.
       Source stepping (``gminsteps=0``) was tried first and lost a
       mismatch sample to an overflow in the xhigh_po body. A spike run
       whose vmem or ng starts, or steps, more than 0.3 V beyond a rail is
       read as undecided, with the node and its value, never as a count.
     - Run ``runs/2026-12-27-lif-options``: the faulty decks under
       twelve sets of options; a whole sign-off of ``reset-k3t`` under
       the chosen options (commit 49756ee), in which every row passes and
       no run starts or steps beyond a rail; and today's design signed off
       under the old and the new options, with the same verdict and the
       same cycles in every run. ``tests/test_measure.py`` holds a start
       and a step just past 0.3 V on each side of each node, one just
       inside, the node furthest out in both orders, and a file without
       ng. ``tests/test_fullgrid.py`` holds the run at 0 nA to the same
       limit for ng as for vmem. ``tests/test_stage_sim.py``
       (``test_signoff_options_fire_where_the_nodeset_alone_started_beyond_the_rails``)
       runs ``reset-k3t`` at ff, 85 C, 1.8 V, high sheet with the
       silicon's rS under sign-off's options; its former twin under
       ``method=gear`` alone gave way to R31's tests, which run a false
       point of sign-off's own options. ``tests/test_startup.py`` holds
       that the options reach the
       runs and that a study's option overrides sign-off's. Not settled
       yet: the first 648 runs of the full grid under the chosen options
       found nine spike runs that still start from a false point (ff,
       -40 C, 1.98 V, high sheet, silicon rS; ff, 85 C, 1.8 V, low and
       nominal sheet, kit rS), each read as undecided; gmin factors of
       1.5, 3 and 5 and source stepping served both decks rerun, so no
       single factor is shown to serve every cell (same run). That step is
       R31's.
   * - R31
     - Under sign-off's options some cells of the full grid still start
       from a false operating point, and the reset's own gate node dips
       up to 0.305 V below vss at sf, 85 C as a spike starts, past the
       plan's 0.3 V rail limit.
     - serious
     - The spike and quiet decks of a reset stage solve the operating
       point once before the transient; where vmem or ng lies more than
       0.3 V beyond a rail, the transient solves it again by source
       stepping, and the reading still refuses a run that starts or steps
       beyond the rails (``templates/benches/start.j2``). The dip is drawn
       by the charge units as their source rises at the start of a spike;
       ``reset-k3s`` is ``reset-k3t`` with the charge switch MCS at
       0.42/1.0 instead of 0.42/0.5, which lets the source rise more
       slowly and keeps the gate 0.254 V below vss at the deepest cell.
     - Run ``runs/2026-12-27-lif-stage-k3s``: the dip with one part of
       the reset edited at a time and with three lengths of MCS, the full
       grid of ``reset-k3s`` (all 810 spike runs meet the rows, 18 of them
       after the second solve, and no node goes further than 0.254 V
       beyond a rail), and a whole sign-off of
       ``reset-k3s`` in which two runs used the second solve and fired.
       ``tests/test_stage_sim.py`` holds the check's limit 10 mV inside and
       outside it on each side of each rail, a node the deck lacks, which
       stops the run, and ``reset-k3t`` at ff, 85 C, 1.8 V, low sheet with
       the kit's rS, where sign-off's options find ng at -1.414 V: the
       deck fires with the check, and without it the run is undecided.

Second review
-------------

A second reading of the plan raised three cases. None of them had been
simulated. Each was checked with the shortest run that could show it, where
its part exists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - Case
     - Failing case
     - Result
     - Where it stands
   * - S1
     - Selecting vmem connects the pad and probe capacitance to the membrane,
       so the probed neuron runs far slower than the real one. Selecting
       out loads the buffer with the pad.
     - Holds: with 5 pF on vmem the tt interval grows from 1.62 to 20.3 us
       (run ``runs/2026-12-25-lif-first``, second review section).
     - The mux is not built. Its pending row (``amux4:*``) carries the rule
       that each probed node gets its own high-impedance buffer, checked on
       a lif + buffer + amux4 + pad bench.
   * - S2
     - Row 2 is signed off without mismatch, although the holding current and
       the onset shift with the offsets of the subthreshold mirror.
     - Holds: 78 of 80 mismatch samples at ff_hot and ss_cold give fewer
       than 3 cycles (run ``runs/2026-12-25-lif-first``).
     - A binding project row ``reset_mismatch`` (40 samples at ff_hot and at
       ss_cold, every sample at least 3 cycles) is in ``signoff/lif.toml``.
       With the searched sizes, 33 of 80 samples still give fewer than 3
       cycles after extraction (9 silent at ss_cold, 24 with 2 cycles at
       ff_hot; run ``runs/2026-12-25-lif-size``), so the row stays open in
       ``signoff/pending``. The search holds no mismatch.
   * - S3
     - The event-level Verilog model has no leak, so it fires on sparse inputs
       that leave the circuit silent.
     - Holds by reading the plan; nothing to simulate yet.
     - The views are not built. Their pending row (``plan:lif:views``)
       carries the rule: a vmem-dependent leak between events, compared
       with ngspice on the 750 nA train as well as the 1.25 uA train.
