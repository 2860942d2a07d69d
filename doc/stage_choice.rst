Choice of the firing stage
==========================

``reset-k3s`` (``designs/candidates/lif-reset-k3s.sizes.toml``) is the
chosen firing stage: ``reset-k3t`` with the charge switch at 0.42/1.0 um,
a reset of ng triggered by the end of the discharge, k = 3, rS of 56
strips. It is the first candidate that meets the plan's list in every
spike and 0 nA run of the full grid on the schematic with both rS, with
its onset and holding current at the binding cells, over mismatch, and
after extraction at the binding cells (run
``runs/2026-12-27-lif-stage-k3s``; the last sections below give the
path to it). The signed-off sizes (the thyristor stage, k = 4,
38 strips) stay in ``designs/lif.sizes.toml`` until the chosen stage is
laid out and signed off (the next issue), and CI runs sign-off on them
unchanged.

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

Stages with a reset of ng, triggered by the end of the discharge, were run
at eight binding cells with both rS, over 40 mismatch samples at ff_hot and
ss_cold, and over the fs and sf cells of the full grid, ``reset-i2`` and
``reset-k3m`` over all of it (run ``runs/2026-12-26-lif-stage``). Six attempts are recorded there:
three stages, a layout of the third, and the third resized twice.

* ``reset`` (k = 2, 50 strips) ends the high state 28 to 50 ns after vmem
  reaches VREST, keeps its nodes within 0.23 V of the rails, and holds
  40 of 40 samples at ss_cold. It keeps only 28 of 40 at ff_hot, its swing
  falls to 0.148 V at sf, -40 C on the high sheet, and its onset falls
  under 30 nA at sf, 85 C on the high sheet.
* ``reset_vs`` (k = 2, 14 strips returned to a diode-connected source level)
  keeps 34 of 40 at ff_hot and 31 of 40 at ss_cold, and leaves the operating
  point only at 8.7 us at sf, 85 C on the high sheet.
* ``reset-i2`` is ``reset`` with the detector at one bias unit and no
  hysteresis unit.
* ``reset-k3`` is ``reset-i2`` with k = 3, rS of 63 strips and M1 at
  0.76/10.
* ``reset-k3m`` is ``reset-k3`` with M4 and M5 at 0.84/1.0, three charge
  units, M1 at 0.76/9 and rS of 56 strips. It is the nearest to the plan's
  list, and no stage meets the list yet.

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
reset's nfets (2.6 fF) the reset fires as on the schematic, but the energy
after extraction reached 0.822 pJ at ff_hot. ndet carried 21.5 fF of
wiring, 10.1 fF of it beside ns on the way down to the I2 unit in the bias
row, and one bias unit with no hysteresis unit pulled it past the first
stage's threshold only about 450 ns after the spike. A capacitor from n2
back to ndet, tried in the extracted netlist, loads ndet before the edge and
took the energy only to about 0.71 pJ.

The fourth attempt is a layout one. With no hysteresis unit the I2 units
now stand beside MP1 in the vdd pfet row, so ndet carries 2.65 fF. After
extraction ``reset-i2`` then draws at most 0.569 pJ at the binding cells
and 0.613 pJ over 40 samples at ff_hot, keeps its onset at 31.2 to 66.4 nA
and gives at least 3 cycles in all 80 samples (one at ss_cold misses row 6
at the default tolerance and meets at reltol 1e-4). Its first spike after
extraction comes at up to 8.49 us at fs, 85 C on the low sheet.

``nonfire size --candidate`` searches a candidate's sizes with the hard
cells of its full grid, the DC window, two mismatch samples per corner, the
first spike and the zero-input count in its objective. Twelve evaluations
from ``reset-i2`` (run ``runs/2026-12-26-lif-stage``) did not meet the onset
floor and the first spike together; the best, with one charge unit, left
the onset at 25.6 to 27.0 nA at sf, 85 C.

The fifth attempt, ``reset-k3``, came from a sweep of single changes beside
the search: k = 3 with rS grown to 63 strips brings the first spike at fs,
85 C under 1 us, and M1 at 0.76/10 widens the swing at sf, -40 C to about
0.20 V, while the onset's spread narrows. At the binding cells on the
schematic it meets every aim of the plan's list: 4 to 6 cycles, swing of at
least 0.221 V, first spike within 0.36 us, no spike at 0 nA or half the
onset, holding current above 418 nA, and an onset of 29.8 to 31.2 nA at
sf, 85 C on the high sheet (the bisection's step cannot place it on either
side of 30) up to 60.8 nA. Over the fs and sf cells of the full grid, with
both rS, every row meets rows 1, 2, 5 and 6 and the first spike, with a
swing of at least 0.201 V and nothing at 0 nA; 13 rows at 1.98 V with the
low cap pass the 0.3 V rail limit by up to 13 mV, and the tt, ss and ff
cells were not run. All 80 mismatch samples give at least 3 cycles,
but three miss row 1 (swing down to 0.021 V), the same at reltol 1e-4:
under mismatch the detector can trip on M5's copy of the pre-fold current,
which is the I2 window of the plan, narrower with k = 3. After extraction
its energy (at most 0.590 pJ at the binding cells), onset (34.1 to
66.4 nA) and first spike (within 0.76 us) hold, but its interval grows to
1.60 us at fs, 85 C on the low sheet, and one of 40 extracted samples at
ff_hot gives 2 cycles.

The sixth attempt, ``reset-k3m``, takes the next step that ``reset-k3``
named. M4 and M5 at four times the area narrow their mismatch, a third
charge unit and M1 at 0.76/9 win back the interval that the larger M4
costs, and 56 strips lift the onset at sf, 85 C on the high sheet to
31.2 to 32.7 nA, clear of the floor (``reset-k3`` lies at 30.02 to 30.20 nA
when bisected to 0.18 nA). At the sixteen binding rows on the schematic it
meets every aim of the plan's list, with 4 to 6 cycles, a swing of at least
0.212 V, a first spike within 0.41 us, nothing at 0 nA or half the onset,
an onset of up to 59.4 nA and a holding current of 540 nA or more. After
extraction it draws at most 0.623 pJ at the binding cells and 0.649 pJ over
40 samples at ff_hot, its onset stays at 65.0 nA or less and its first
spike within 0.57 us (R25, R26). Over the whole full grid on the
schematic, 810 rows with both rS, 794 rows meet every check and nothing
fires at 0 nA (run ``runs/2026-12-26-lif-stage``). It still misses the list in four places:

* The first spike at fs, -40 C on the low sheet with the kit's rS, 4.14 to
  5.61 us at six rows. Fewer strips of rS cause it. With 58 strips and M1
  at 0.76/9 a scratch run starts there within 0.42 us, with the onset at
  sf, 85 C at 30.55 to 30.72 nA, but that variant has run nowhere else.
* The rail limit at four rows of sf, 85 C, 1.62 V with the low cap, by 1 to
  5 mV.
* One extracted mismatch sample at ss_cold, which gives 2 cycles because
  out fires before the stage regenerates (the I2 window under mismatch),
  and one more whose pulse peaks at 0.513 of vdd.
* Three mismatch samples and six rows of the grid that ngspice stops at
  its default tolerance, with an operating point outside the rails or a
  single step to tens of volts. Each fires and meets the rows when run
  again with ``reltol=1e-4``, except one sample, which needs gmin stepping
  off. The same change breaks one grid row. The spike deck of the chosen
  stage needs both a tighter tolerance and a check that refuses an
  operating point outside the rails.

After extraction its interval grows to 1.58 us at fs, 85 C on the low
sheet. The largest part of the growth is the slow passage of vmem through
the fold, where 100 nA lies only 1.5 to 1.7 times over the onset, and the
reset's timing does not touch it. An interval under about 1.5 us gives 3 cycles in the last 5 us
at every phase. Sign-off of the chosen stage (the next issue) needs margin
there, which a lower onset at the fast-nfet corners would give.

No candidate meets the whole list, and the choice is not made. The next
step named at this point was ``reset-k3m`` with 58 strips over the grid,
the binding cells, mismatch and extraction, and the spike deck of the reset
stages with the tighter tolerance. The variant with 58 strips was not run
again in the kit's mode. The section below gives the step that follows from
that mode.

Under the kit's start-up settings
---------------------------------

Every figure above, and every figure of runs ``runs/2026-12-26-lif-full-grid``
and ``runs/2026-12-26-lif-stage``, was made by nonfire's runner before it
read the kit's start-up file, in ngspice's default mode. signoff runs
ngspice in the kit's compatibility mode, and the two modes draw different
mismatch samples from the same seed. The study's mismatch figures are
therefore not those of sign-off, and its other figures move by fractions
of a percent at the nominal corners. From commit 250d6da on, every run of
the project uses the kit's mode (run ``runs/2026-12-26-lif-startup``, which
also compares one sample with signoff's of the same seed and finds the same
draw).

``reset-k3m`` was judged again in that mode. A whole ``signoff run`` on a
scratch clone whose sizes were ``reset-k3m`` passes drc, lvs and pex
(85 devices, 5566 um2) and meets rows 1 to 6 at the seven corners after
extraction, with every silicon-rS and crossing row, but its mismatch row
fails 3 of 80 samples: ff_hot 1 and 29 start from operating points with
vmem at 19.3 and 41.9 V, and ss_cold 26 stays at vmem 1.133 V, ng 0.601 V
and out low for the whole run. nonfire's own run of the same 80 draws on
the same extraction (``nonfire candidate --netlist``) fires at least 3
cycles in all 40 samples at ff_hot, whose operating points come out inside
the rails from its decks, and in 39 of 40 at ss_cold. The one left is
sample 26, and sample 30 misses row 6 (output peak 0.821 of vdd, as in
signoff's run).

ss_cold 26 is the I2 window under mismatch. At its operating point ng
sits at 0.601 V, M4 carries 46.6 nA with its drain at 0.205 V, and M5 on
the same gate carries 52.5 nA, no more than the one I2 unit sources. So
ndet rests at 0.967 V, above the first buffer stage's threshold, out stays
low and the reset is never armed: the stage holds a partly switched state
below its VTH, the DC latch that the detector's threshold leaves open. With 2.5 nA more drawn from ndet by an added source it
still sits there, with 10 nA (about a fifth of I2) it fires 3 cycles with a
VTH of 1.224 V, and with 25 nA 4 cycles. The state is the circuit's, not
the tolerance's: nonfire's run at ``reltol=1e-4`` sits in the same state.

The other two sign-off misses are the simulator's. From nonfire's decks
ff_hot 1 and 29 start inside the rails and fire 3 and 4 cycles, and at
``reltol=1e-4`` every one of the 80 draws but ss_cold 26 gives at least 3
cycles and meets rows 1, 2, 5 and 6, with at most 0.659 pJ. Every binding
cell after extraction fires 3 to 5 cycles at both tolerances, within
0.621 pJ and 0.66 us to the first spike, with the onset at 34.1 to 65.0 nA.

So in the kit's mode ``reset-k3m`` misses the list in one more place: the
DC latch of ss_cold 26, which the detector's threshold of one I2 unit
leaves open. Its sign-off also needs the tighter tolerance in the spike
deck, as the default mode had shown. The next step is a wider I2 window
on its latch side, such as M5 wider than M4 or a weaker I2 unit, held at
both edges of the window over the 80 draws of the kit's mode. The earlier
attempts' mismatch figures do not carry over to it.

The seventh attempt: a weaker I2 unit
-------------------------------------

The step named above was taken in run ``runs/2026-12-27-lif-stage-i2``,
all in the kit's mode. A narrower bias unit does not carry less in the
kit's pfet model (a 1/3 um unit beside the 2/3 um diode carries 13 percent
more), so the weaker unit is bias units in series (``i2_stack`` in the
sizes file): two carry 0.54 of one. On ``reset-k3m``'s extraction, with
every other device's draw kept, half a unit or two thirds of one make
ss_cold sample 26 fire 4 cycles where one unit left it silent. So the DC
latch is the unit's, and a weaker unit closes it.

A weaker unit charges ndet more slowly after each pulse, and the second
and output inverters then conduct from rail to rail for longer: 0.11 pJ
more at ff_hot after extraction, past the 0.7 pJ of row 5. Those two
inverters with half their widths take it back. ``reset-k3h`` is
``reset-k3m`` with half a unit and those inverters. After extraction it
draws at most 0.662 pJ at the binding cells, its onset lies at 66.4 nA or
less, and 79 of 80 draws fire at least 3 cycles, the eightieth stopping on
ngspice's "out of range for ^" error at the default tolerance and firing
3 cycles at ``reltol=1e-4``. On the schematic its binding cells fire 4 to
6 cycles, with at most 0.448 pJ and an onset of 31.2 to 65.0 nA, and the
row that started 41.8 V beyond a rail for ``reset-k3m`` fires 5 cycles. It
misses the list in three places:

* Row 2 after extraction at fs, 85 C, 1.62 V, low sheet with the kit's rS:
  an interval of 1.570 us leaves 2 cycles in the last 5 us, where
  ``reset-k3m`` gave 1.548 us and 3 cycles. The margin that the interval
  needs there is still missing.
* One of 40 draws on the schematic at ff_hot (sample 17) trips the
  detector on M5's current before the fold (25.2 nA, against about 16 nA
  without mismatch) and fires cycles of 0.065 V. The window between that
  current at ff_hot and M5's current in the latch at ss_cold (47 to
  52 nA) is narrow against the detector's spread under mismatch, and half
  a unit sits at its low edge.
* On the schematic at sf, 85 C, 1.62 V, high sheet the nodes pass the
  rails by 0.318 V, past the 0.3 V limit (0.293 V for ``reset-k3m``).

``reset-k3t`` is ``reset-k3h`` with two thirds of a unit (two units of
three in series). After extraction its binding cells fire 3 to 4 cycles
with a swing of at least 0.241 V, at most 0.668 pJ, an onset of 34.1 to
65.0 nA, a holding current above 560 nA, nodes within 0.176 V of the rails
and nothing at 0 nA or half the onset, and at fs, 85 C, 1.62 V, low sheet
its interval is 1.511 us (3 cycles). All 80 of its draws on the schematic
meet rows 1, 2, 5 and 6. All 80 after extraction give at least 3 cycles
with a swing of at least 0.238 V, and two of them at ff_hot pass 0.7 pJ
(at most 0.745 pJ). It is the first candidate whose binding cells after
extraction all meet the aims and whose draws all fire in the kit's mode.
Its binding cells on the schematic and the full grid were not run, and its
interval at that fs cell keeps the thin margin of the earlier attempts.

The same run found where the operating points beyond the rails come from.
In the kit's mode ngspice's dynamic gmin stepping reports converged
operating points with vmem and ng tens of volts above vdd, or ng 1.18 V
below vss, and milliamperes through M4: the 41.8 V row of ``reset-k3m``'s
binding cells (the same at ``reltol=1e-4``) and two of its first eight
schematic draws at ss_cold are such points, and its sign-off misses at
ff_hot 1 and 29 started from points of the same kind. Four such decks run
again with ``.option gminsteps=0`` start inside the rails and fire. The
option was tried on those decks only.

The choice is not made yet. ``reset-k3t`` is the candidate to take on:
the next steps are its full grid on the schematic with both rS, a lower
onset at the fast-nfet cells for the interval's margin at fs, 85 C, and an
operating-point method for the spike deck, such as ``gminsteps=0``,
checked over every row of sign-off.

The operating point of the reset stages
---------------------------------------

Run ``runs/2026-12-27-lif-stage`` ran the full grid of ``reset-k3t`` on
the schematic. With the kit's settings, as sign-off has them, six of the
first 290 spike runs start from a point tens of volts above vdd and never
fire, all at ss with the silicon's rS at 1.98 V. With ``gminsteps=0`` those
six start inside the rails, but three others of the first 270 miss: two
start with ng at -0.93 V after source stepping stops on a singular matrix,
and one steps to about 20 V beyond vdd after its first spike. So neither
setting of the solver serves every cell, and ``gminsteps=0`` is not the
operating-point method that the plan asked for.

A nodeset near the stage's own point under 100 nA, ``.nodeset v(vmem)=1.1
v(xdut.ng)=0.5``, made each of the five decks of those misses start inside
the rails and fire 5 or 6 cycles, with either setting, and left eight decks
that had fired at the same point, cycles and swing. ngspice releases a
nodeset before it solves the point, so the point is still one of the
circuit's; it is only found from nearer. The spike deck of the reset stages
holds it from commit fafb2b1, and the signed-off stage's deck is unchanged.
A run at 0 nA whose vmem leaves the rails now fails as undecided, instead
of counting no spike.

With the nodeset, the full grid of ``reset-k3t`` on the schematic meets
rows 1, 2 and 6 and the plan's aims at 806 of its 810 spike runs: at least
4 cycles, a swing of at least 0.189 V, at most 0.443 pJ, the first spike
within 0.50 us with no kick, nodes within 0.292 V of the rails, and nothing
at 0 nA. The first spike at fs, -40 C on the low sheet, which ``reset-k3m``
missed, comes within 0.41 us. The four runs that miss are the solver's
again: three at ff, 85 C, 1.8 V, high sheet with the silicon's rS start
from vmem at 18.9 V despite the nodeset, and one at sf, -40 C, 1.98 V, low
sheet takes a single time step from inside the rails to 35 V beyond vdd.
In scratch reruns ``gminsteps=0`` with the nodeset mends the first kind at
every deck tried, and ``trtol=1`` (or ``reltol=1e-4``, or a 0.5 ns step)
mends the second; the three together fired both decks.

So the choice is still not made. ``reset-k3t`` meets every aim at every
cell where the simulator finds the circuit's own point and keeps to it.

Sign-off's options
------------------

Run ``runs/2026-12-27-lif-options`` settled the options on the decks that
had left the rails. ``gminsteps=0`` with ``trtol=1`` served the five decks
of the review and the grid, but over a whole sign-off it lost a mismatch
sample to an overflow in source stepping and left 30 operating points to
ngspice's transient fallback, which starts an oscillating neuron at some
phase of its cycle instead of at its DC point. Smaller steps of the
dynamic gmin stepping (``gminfactor=2``) with ``trtol=1`` found the sane
point at every deck tried, and they are sign-off's options from commit
49756ee, so every run of the project has them too. The nodeset stays in the
reset stage's deck.

Under them a whole sign-off of ``reset-k3t`` passes every row after
extraction: at least 3 cycles at every corner, over 80 mismatch samples,
with the silicon's rS and at the kept crossings, a swing of at least
0.224 V, at most 0.667 pJ, no run beyond a rail, and an area of
6721 um2 against the stretch row's 500. Today's thyristor design keeps its
verdict and every cycle count under the same options.

On the schematic under the same options (run ``runs/2026-12-27-lif-stage``,
last section) the binding cells with both rS give at least 4 cycles, a
swing of at least 0.198 V, an onset of 31.2 to 59.4 nA and a holding
current of at least 496 nA, the first spike within 0.36 us, and nothing at
0 nA or half the onset; all 80 mismatch samples at ff_hot and ss_cold give
at least 4 cycles. The reset's node dips to 0.297 V below vss at sf, 85 C,
1.62 V on the high sheet, 3 mV inside the rail limit.

The first 648 runs of the full grid under these options (the ff and sf
cells, run ``runs/2026-12-27-lif-options``) show two things. Nine spike
runs at ff still start from a false point, which the grid now reports as
failed, so the operating-point method is not settled for every cell; a
second solve by another method where the point lies beyond a rail is the
next step. And twelve runs at sf, 85 C, 1.62 and 1.8 V on the low and
nominal cap fire 6 or 7 cycles but take the reset's gate up to 0.305 V
below vss, past the 0.3 V limit. That is the circuit's undershoot, seen
more sharply with ``trtol=1``, and the stage needs margin there before it
can be chosen.


The charge switch and the start check
-------------------------------------

Run ``runs/2026-12-27-lif-stage-k3s`` took both steps.

The dip of the reset's gate below vss comes from the charge units. With
one part of ``reset-k3t``'s reset edited at a time, at sf, 85 C, 1.8 V,
high sheet, low cap with the silicon's rS (0.305 V as drawn), tying the
units' source to vdd leaves 0.066 V and gating the charge switch MCS by
ndet, so that the source rises before MCL lets nreset go, leaves
0.120 V; a shorter MCL (0.296 V) or a wider MR (0.295 V) barely move it,
and a wider MCS deepens it (0.364 V). The units draw nreset down as
their source rises at the start of a spike, once MCL has let it go.
Gating MCS by ndet would cost 0.07 pJ at ff_hot on the schematic
(0.423 to 0.493 pJ); by reasoning, not by a measured current, the units
then run against MCL while ndet rises after each spike. A longer MCS lets the source rise more slowly:
at 0.42/1.0 the dip is at most 0.253 V at the six cells of sf and fs,
85 C run for it, and at 0.42/1.5 at most 0.223 V, for about 1 and 2
percent more interval at fs, 85 C and 0.008 and 0.015 pJ more at
ff_hot. ``reset-k3s`` is ``reset-k3t`` with MCS at 0.42/1.0, the length
that keeps the interval at fs, 85 C nearest to ``reset-k3t``'s, whose
margin after extraction is the thinnest of the plan's list.

The spike and quiet decks of a reset stage now solve the operating point
once before the transient. Where vmem or ng lies more than 0.3 V beyond a
rail, the transient solves it again by source stepping
(``templates/benches/start.j2``); the reading still refuses a run that
starts or steps beyond the rails. Source stepping is the second solve,
not the first, because as the first it lost a mismatch sample of
sign-off to an overflow.

Over the whole full grid on the schematic, 810 spike runs with both rS
and 810 runs at 0 nA, every spike run of ``reset-k3s`` meets rows 1, 2,
5 and 6 and the plan's aims: at least 4 cycles, a swing of at least
0.191 V, at most 0.453 pJ, the first spike within 0.674 us with no kick,
no node further than 0.254 V beyond a rail, and nothing at 0 nA. 18 of
the spike runs needed the second solve, and each fired. A whole sign-off
of ``reset-k3s`` passes every row after extraction but ripple at sf_cold,
where the bench's reading stopped on two points at the same printed time
(a fault of the bench, left to the next issue): 3 to 4 cycles at every
corner, 80 of 80 mismatch samples with at least 3, at most 0.673 pJ, and
the silicon and crossing rows.

At the sixteen binding rows on the schematic (``nonfire candidate``,
same run) ``reset-k3s`` gives 4 to 6 cycles, a swing of at least
0.203 V, at most 0.433 pJ, the first spike within 0.44 us, an onset of
31.2 to 59.4 nA and a holding current of at least 496 nA, and nothing at 0 nA or
at half the onset, from the operating point or after a forced spike.
All 80 mismatch samples at ff_hot and ss_cold give at least 4 cycles and
meet rows 1, 2, 5 and 6. After extraction its binding cells give 3 or 4
cycles, at most 0.673 pJ and an onset of 34.1 to 65.0 nA, nothing at
0 nA or half the onset, and all 80 extracted samples at least 3 cycles
(R25, R26). The DC windows at tt and ss_cold stopped on ngspice's time
limit while the machine was full and were run again alone.

Against the plan's list ``reset-k3s`` meets every aim in every spike
and 0 nA run of the full grid on the schematic with both rS, with the
onset and holding current at the binding cells (the DC window at the
grid's own bounding cells stopped on a time limit and was not run
again), over 40 mismatch samples at ff_hot and at ss_cold, and after
extraction at the binding cells. Its
thin places are named in the run: the interval at fs, 85 C, 1.62 V, low
sheet, high cap after extraction (1.526 to 1.556 us, 3 cycles, where
about 1.5 us gives 3 cycles at every phase), five extracted mismatch
samples at ff_hot over the plan's 0.7 pJ (at most 0.722 pJ, against the
specification's 1 pJ), and an area of 6756 um2 against the stretch row's
500 um2.

The mirror ratio
----------------

The specification's description gives a mirror of about 10:1. The signed-off
sizes use k = 4, the first three candidates k = 2 and the last two k = 3.
Without a reset, a larger k shortens the hold but raises the fold current
k nUT / rS and with it the onset. The plan's section 1.5 found k near 8 needed for the hold with rS
returned to VS, and the onset then at 75 to 82 nA. With the high state ended
by the reset, a small k lowers the onset without lengthening the hold, which
is why the first candidates use 2. ``reset-k3`` goes to 3 with rS grown in
step, because at k = 2 the stage can rest at 100 nA with M5 under I2 for
microseconds at fs, 85 C before it fires (run ``runs/2026-12-26-lif-stage``).
