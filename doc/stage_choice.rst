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

Two stages with a reset of ng, triggered by the end of the discharge, were
run at eight binding cells with both rS, over 40 mismatch samples at ff_hot
and ss_cold, and for ``reset`` over the fs and sf cells of the full grid
(run ``runs/2026-12-26-lif-stage``).

* ``reset`` (k = 2, 50 strips) ends the high state 28 to 50 ns after vmem
  reaches VREST, keeps its nodes within 0.23 V of the rails, and holds
  40 of 40 samples at ss_cold. It keeps only 28 of 40 at ff_hot, its swing
  falls to 0.158 V at sf, 85 C on the high sheet, and its onset falls
  under 30 nA there.
* ``reset_vs`` (k = 2, 14 strips returned to a diode-connected source level)
  keeps 34 of 40 at ff_hot and 31 of 40 at ss_cold, and leaves the operating
  point only at 8.7 us at sf, 85 C on the high sheet.

Both share one fault that the rows at 100 nA do not show. The reset is armed
by the spike, so a DC latch whose M5 current stays below I2 is never reset,
and both stages sit silent in a band of inputs near I2 (110 nA for
``reset`` at ss, 85 C, high sheet with the silicon's rS, 105 to 110 nA for
``reset_vs`` at sf, 85 C, high sheet). Most of the ``reset`` samples that
miss at ff_hot are in that latch. Neither is a finalist until the reset is
armed by the stage's own state or I2 lies below the smallest current at
which the stage can latch. Then the finalists get a layout, a quick
extraction and their energy and onset after extraction at the binding cells
(the plan's R25 and R26).

The mirror ratio
----------------

The specification's description gives a mirror of about 10:1. The signed-off
sizes use k = 4 and both candidates k = 2. Without a reset, a larger k
shortens the hold but raises the fold current k nUT / rS and with it the
onset. The plan's section 1.5 found k near 8 needed for the hold with rS
returned to VS, and the onset then at 75 to 82 nA. With the high state ended
by the reset, a small k lowers the onset without lengthening the hold, which
is why the candidates use 2.
