# runs/2026-12-25-lif-size: nonfire size, the full grid and sign-off of the searched lif

The sizes of `designs/lif.sizes.toml` now come from `nonfire size`. This report gives the search and its attempts, the seeded and unseeded runs side by side, the full grid of the specification for the chosen sizes, and sign-off after extraction. Every run here used the kit models under `$PDK_ROOT` on an 8-core machine, one ngspice thread per process.

## The search

```
nonfire size --spec specs/lif.toml --corners tt,ss,ff,sf,fs --temps -40,27,85 --budget 48 --seed 1 --compare-unseeded
```

This ran on commit 8b2b17a and took 5877 s. Each evaluation runs five decks side by side, one per process, with 45 points in all:

- per process, the short spike bench at -40 and 85 C (1.62 V on the low sheet and 1.98 V on the high sheet) and at 27 C (1.62 V, nominal sheet);
- the onset at -40 and 85 C, 1.62 V, on the smallest rS (0.850 of nominal cold, 0.740 hot with the silicon factor);
- the holding current at -40 and 85 C, 1.98 V, on the largest rS (1.359 of nominal cold with the silicon factor, 1.150 hot).

The seeded and the unseeded run shared the 8 cores, so ten decks were running at once for most of the time. An evaluation took 52 to 173 s.

### The equation seed

The hand equations picked k = 6, rS = 48 segments (20.0 Mohm), M4 0.74/0.77, M1 0.42/18 and I2 = 2 units. Their worst hand figures were an onset of 60.1 nA and a holding current of 146.6 nA. The grid of the seed stops at M1 L = 18 um, because the ss pfet card fails its parameter check (Pclm negative) from L = 19 um. That was found by a first try of the search, whose seed candidate failed in the ss deck. The bound in `specs/lif.toml` is now 18 um.

Measured at evaluation 1, the seed meets both edges of the window at every point: onset 55 to 67.5 nA, hold 140 to 200 nA. It misses in three places, all at 85 C, 1.98 V on the high sheet:

- the interval is 1.79 to 2.24 us (2.0 us at most processes), against a target of 1.4 us;
- the neuron gives 2 cycles in the last 5 us;
- energy is 0.53 to 0.73 pJ.

In the seed's waveform at sf, 85 C, 1.98 V on the high sheet (attempt 1, with M4 at 0.775 um), vmem takes about 450 ns to fall to VREST after out rises, and out stays high for about 0.8 us.

### Attempts

| Attempt | What ran | Evaluations | Best worst margin | Where |
|---|---|---|---|---|
| 1 | optuna TPE (seed 1) from the equation seed, scored on onset, hold, swing, cycles, energy, output peak and I2 window | 21 seeded, 24 unseeded, then stopped (2095 s) | -0.333 seeded, -1.000 unseeded | cycles 2 at a hot high-sheet point |
| 2 | CMA-ES (optuna, with margin for k and I2, 6 per generation, seed 1) centred on the equation seed, with the interval target of 1.4 us added | 48 seeded, 48 unseeded | -0.206 seeded (evaluation 40), -0.302 unseeded (evaluation 35) | energy 0.603 pJ at ff, 85 C, 1.98 V, high sheet |

The cycles count moves in steps of a third of the target, so in attempt 1 most candidates that fired scored exactly -0.333 and the sampler saw no slope. Attempt 2 therefore added a target on the interval. Nothing of attempt 1 was kept but its progress log.

Six candidates of attempt 2 failed in the ff deck: five seeded (evaluations 9, 12, 15, 16, 24) and one unseeded (evaluation 11). Each time the ff pfet card of the bin W 0.50 to 0.55 um, L 8 to 20 um failed its parameter check (Pclm negative) for an M1 of about 0.52 x 10 to 15 um. They count as failed candidates.

### Seeded against unseeded

Neither run found a candidate that meets every target within 48 evaluations. So the ratio asked for, evaluations and time to the first such candidate, has no value in this run. Both counts lie beyond 48.

The same log gives the first candidate that reaches a given worst margin. Time is the sum of the evaluation times of that run.

| Worst margin at least | Seeded: evaluation, time | Unseeded: evaluation, time | Unseeded over seeded |
|---|---|---|---|
| -0.9 (every spike point fires) | 1, 150 s | 35, 3593 s | 35 in evaluations, 24 in time |
| -0.5 | 14, 1709 s | 35, 3593 s | 2.5, 2.1 |
| -0.35 | 26, 3046 s | 35, 3593 s | 1.35, 1.18 |
| -0.25 | 38, 4587 s | none | more than 1.26 |

Before evaluation 35, every unseeded candidate that ran (33; evaluation 11 failed) had a worst margin of -1 or below, mostly a spike point where the neuron stayed silent.

## The chosen sizes (evaluation 40)

| Device | Size (um) |
|---|---|
| C1 | 10 x 10 (pinned, 206 fF at tt) |
| M3 | k = 4 units of 1.63/0.52 |
| M2 | 1.63/0.52 |
| M1 | 0.76/6.38 |
| M4, M5 | 0.58/0.41 |
| rS | 38 segments of 0.35 x 56.5 (15.8 Mohm nominal) |
| MI2 | 2 units of 2/3 (I2 about 100 nA) |

Bias, buffer and hysteresis are the spec's fixed parts, unchanged from the plan's seed.

At the search's own 45 points, the candidate has:

- onset 65 to 80 nA, which misses 70 nA at 7 of 10 onset points (worst 77.5 to 80 nA at fs on the low sheet, cold and hot);
- hold 130 to 180 nA (130 to 140 at sf hot and sf cold with the silicon factor);
- swing 0.194 to 0.282 V and output peaks of at least 1.0 of vdd;
- at least 3 cycles at every spike point, with intervals of 0.82 to 1.62 us;
- energy of 0.21 to 0.60 pJ, which misses 0.5 pJ at 85 C, 1.98 V on the high sheet for ff (0.603), sf (0.583) and tt (0.506);
- an I2 window of 2.38 to 5.53, which misses 2.5 at ff (2.49) and sf (2.38) at 85 C, 1.98 V on the high sheet.

## Sign-off after extraction

```
make netlists gds
signoff run signoff/lif.toml
```

This ran on commit 31f01d5, the searched sizes with the schematic, bench and layout regenerated from them. DRC, LVS and extraction pass. The spec group took 1396 s on 8 cores, shared with the grid below. Rows 1, 2, 5 and 6 are met at all seven sign-off corners:

| Corner | Swing V | Cycles | Energy pJ | Output peak (of vdd) |
|---|---|---|---|---|
| tt | 0.258 | 3 | 0.501 | 1.009 |
| ss_cold | 0.212 | 5 | 0.322 | 1.008 |
| ff_hot | 0.268 | 3 | 0.806 | 1.006 |
| ff_hot_lowv | 0.268 | 3 | 0.532 | 1.008 |
| ff_cold | 0.213 | 3 | 0.579 | 1.007 |
| fs_hot | 0.268 | 4 | 0.385 | 1.007 |
| sf_cold | 0.194 | 3 | 0.391 | 1.007 |

Their four rows left `signoff/pending`. Several margins are thin:

- Five corners give exactly 3 cycles, the least the row allows.
- The energy at ff_hot (0.806 pJ) is within the 1 pJ row but above the 0.5 pJ design target.
- The swing at sf_cold (0.194 V) is 14 mV over the 180 mV design target.

The project row `reset_mismatch` is still missed. 33 of its 80 mismatch samples give fewer than 3 cycles:

- at ss_cold, 9 of 40 samples stay silent (0 cycles);
- at ff_hot, 24 of 40 give 2 cycles.

The seed sizes had 78 of 80 samples below 3. The mismatch of the subthreshold mirror and of M4 (0.58/0.41) moves the onset and the interval by more than the margins left at the nominal corners. The search does not simulate mismatch, so this row stays in `signoff/pending`. The stretch row vth_sigma is met (3.8 mV). The area stretch row is missed (3503 um2 against 500), as the plan expected.
