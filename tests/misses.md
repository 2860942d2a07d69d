# Listed misses

Test cases that fail on the current design or kit and stay in the suite. Each is
marked `xfail(strict=True)` in its test file, so it fails CI the day it starts
to pass and must then leave this list.

| Test | What it checks | What happens | Why |
|---|---|---|---|
| `tests/test_spike_sim.py::test_rs_hot_low_sheet` | rS at 85 C on the low sheet is 0.74 of nominal | ngspice gives 0.85 | ngspice drops the temperature coefficient of a resistor whose value depends on its own voltage, which is how the kit writes the xhigh_po body; only the sheet corner reaches the simulation |
| `tests/test_equations_sim.py::test_m4_bound_half_length_still_fires` | at tt, M4 and M5 at the minimum width and half the length at which the equations put the onset at 100 nA still give at least 3 cycles | the spike bench gives 0 cycles from the operating point | the bound scales VG_trig with W/L and adds the gate area to C_ng, but a long M4 leaves weak inversion near the fold, so its gm falls below I/nUT and the loop needs more current than the equation allows; the bound is not conservative, and the narrow_m4 fault must not be placed from it alone |
| `tests/test_layout_bounds.py::test_kit_draws_the_sizes_given[middle]` and `[odd_grid]` | M1, M2/M3 and M4/M5 are drawn at exactly the W and L of the sizes file | Magic draws a 3.215 um mirror 3.22 um wide, and 0.425/0.155 um as 0.43/0.16 um; signoff's lvs, run by hand and not in CI, passes `middle` (0.2 percent) and fails `odd_grid` (L 0.155 against 0.16) | the kit's device generators centre each device and round half of W and L up to the 0.005 um grid, so only sizes on a 0.01 um grid are drawn as given; the search steps in 0.005 um |
| `tests/test_equations_sim.py::test_rheobase_against_bisection_from_rest` (tt and ss_cold) | the rheobase at the fold, (VG_trig + k nUT) / rS + I_leak, against a bisection of the DC input from vmem = 0, within 20 percent | with the searched sizes the bisection gives 49.5 to 50.9 nA at tt and 70.6 to 72.0 nA at ss_cold, against 39.6 and 52.1 nA from the equation; the same equation still lies within 5 percent of the fold of the stage's DC sweep | not isolated yet. The searched M1 (0.76/6.38) conducts far more than the seed's (0.42/12), so g1 is larger and the operating point stays stable further past the fold (the onset condition); a start from vmem = 0 then seems to settle near that point until the input comes closer to the onset. The seed met this test at both corners |
| `tests/test_stage.py::test_reset_that_acts_before_its_gate_peaks` | a reset whose gate pulls ng to vss 20 ns after VREST and then creeps on to vdd until out falls 400 ns later is timed at 20 ns | it is timed at 420 ns | the bench takes the peak of the reset's gate as its arrival, on the assumption that the gate is cleared soon after the reset has ended the spike; the extracted `reset-i2` keeps out high about 450 ns after the reset (run `runs/2026-12-26-lif-stage`), so its column reads the end of the pulse |
