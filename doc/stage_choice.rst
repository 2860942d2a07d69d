Choice of the firing stage
==========================

No stage is chosen yet. The signed-off sizes (the thyristor stage, k = 4, 38
strips) stay in ``designs/lif.sizes.toml``, and CI runs sign-off on them unchanged.

The signed-off sizes
--------------------

Over the full grid on the schematic (run ``runs/2026-12-26-lif-full-grid``)
they miss a row of the specification at one cell only (2 cycles at sf, 85 C,
1.62 V, high sheet, high cap with the kit's rS), and fire at 0 nA nowhere.
Their weak points are the plan's margins rather than the rows. 73 cells with
the kit's rS and 86 with the silicon's leave the operating point later than
4 us, at most 7.88 and 10.8 us. The onset reaches 74.8 and 83.3 nA at fs,
85 C on the low sheet, and the holding current falls to 132 nA at sf, 85 C
on the high sheet. Their mismatch row stays open in ``signoff/pending``.

The candidates
--------------

Three stages with a reset of ng, triggered by the end of the discharge, were
run at eight binding cells with both rS, over 40 mismatch samples at ff_hot
and ss_cold, and over the fs and sf cells of the full grid (run
``runs/2026-12-26-lif-stage``).

* ``reset`` (k = 2, 50 strips) ends the high state 28 to 50 ns after vmem
  reaches VREST, keeps its nodes within 0.23 V of the rails, and holds
  40 of 40 samples at ss_cold. It keeps only 28 of 40 at ff_hot, its swing
  falls to 0.148 V at sf, -40 C on the high sheet, and its onset falls
  under 30 nA at sf, 85 C on the high sheet.
* ``reset_vs`` (k = 2, 14 strips returned to a diode-connected source level)
  keeps 34 of 40 at ff_hot and 31 of 40 at ss_cold, and leaves the operating
  point only at 8.7 us at sf, 85 C on the high sheet.
* ``reset-i2`` is ``reset`` with the detector at one bias unit and no
  hysteresis unit. It is the nearest to the plan's list, and no stage meets
  the list yet.

The first two share one fault that the rows at 100 nA do not show. The
reset is armed by the spike, so a DC latch whose M5 current stays below the
detector's threshold is never reset, and both stages sit silent in a band
of inputs near 105 to 110 nA. While out is low that threshold is I2 plus
the hysteresis unit, three bias units. Most of the ``reset`` samples that
miss at ff_hot are in that latch, and a tighter simulator tolerance does not
mend them.

``reset-i2`` puts the threshold at one unit in both states. No band is left
at the cells where the first two had one, and no cell of the full grid
latches or fires at 0 nA. Rows 1, 2, 5 and 6 hold at all 324 rows of the fs
and sf cells and at 480 of the 486 rows of the others. Of the six that miss,
four start from an operating point outside the rails at ngspice's default
tolerance and two have a partial first pulse at -40 C. The three of them run
again with reltol 1e-4 meet. With that tolerance all 80 mismatch samples
give at least 3 cycles and meet the rows too. At the default tolerance one
sample at ff_hot and one at ss_cold miss, each through a single time step
that no current in the circuit could cause. Against the plan's list it still
misses:

* the swing of 0.18 V at sf, -40 C (down to 0.161 V, 53 rows);
* the first spike within 4 us at fs, 85 C on the low sheet (up to 4.99 us,
  8 rows);
* the onset floor of 30 nA at sf, 85 C on the high sheet with the kit's rS
  (28.4 to 29.8 nA);
* the I2 window of 2.5 at sf, 85 C on the high sheet (2.19), and the
  regenerative ndet edge that the hysteresis unit gave;
* the 0.3 V rail limit at nine rows, by 2 to 7 mV.

The layout of ``reset-i2`` is drawn by ``nonfire layout --out`` and passes
signoff's drc, lvs and pex groups. Its first draft put the charge units of
the reset at the far end of the bias row, and the 17.8 fF of wiring on their
node kept the reset from firing after extraction. With the units beside the
reset's nfets (2.6 fF) the reset fires as on the schematic. The onset after
extraction stays under 70 nA at every binding cell (at most 66.4 nA), but
the energy reaches 0.822 pJ at ff_hot and 0.714 pJ at sf, 85 C, 1.98 V on
the high sheet, over the 0.7 pJ budget. ndet carries 21.5 fF of wiring, and
one bias unit with no hysteresis unit pulls it up about 450 ns after the
spike, while the first buffer stage conducts.

Three attempts are recorded with their figures and the analysis of what
blocks each. The detector's threshold while out is low has almost no room
above one bias unit. In scratch runs with a hysteresis device of half a
unit, which puts that threshold at 75 nA, the silent band came back at 70 to
80 nA at sf, 85 C on the high sheet and at 105 nA at ss, 85 C (run
``runs/2026-12-26-lif-stage``). The regenerative edge must therefore come
from a path with no effect at DC, for example a small capacitor from the
buffer back to ndet, and the layout should keep ndet short by placing the I2
unit beside M5 and the first stage. The benches need care as well. With a
reset, ngspice at its default tolerance can step to a state outside the
rails in one time step, so the spike deck of the chosen stage should carry a
tighter reltol.

The mirror ratio
----------------

The specification's description gives a mirror of about 10:1. The signed-off
sizes use k = 4 and all three candidates k = 2. Without a reset, a larger k
shortens the hold but raises the fold current k nUT / rS and with it the
onset. The plan's section 1.5 found k near 8 needed for the hold with rS
returned to VS, and the onset then at 75 to 82 nA. With the high state ended
by the reset, a small k lowers the onset without lengthening the hold, which
is why the candidates use 2.
