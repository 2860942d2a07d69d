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

## The full grid of the chosen sizes

```
nonfire grid lif --workers 6
```

This ran on commit f3fcc9e (the sizes of commit 31f01d5, unchanged since) on the 8-core machine, with six ngspice processes and two cores left to a CI run beside it. The 105 cells took 1080 s in 35 decks, one per process, sheet and temperature. Each deck runs, at each supply, the spike bench (2 ns step) from the operating point under 100 nA, and the onset and the holding current by six-step bisection from the operating point. The defaults are the specification's five processes, -40, 27 and 85 C, 1.62, 1.8 and 1.98 V, and the low and high sheets at -40 and 85 C.

The rS column is the kit model's, which ngspice keeps the same at every temperature (the plan's section on rS). The silicon temperature factor is not in this grid. The search's onset and hold points carry it (0.740 of nominal rS at 85 C on the low sheet, 1.359 at -40 C on the high sheet). The sign-off bench that the plan names for it, `spike_silicon_rs`, is not built in this project yet, so sign-off does not carry the factor either.

A figure in bold with "miss" misses its design target in `specs/lif.toml`. These are the design targets of the plan's budget table, not the sign-off rows (energy, for one, has 0.5 pJ here and 1 pJ in row 5): onset at most 70 nA, hold at least 130 nA, swing at least 0.18 V, at least 3 cycles, energy at most 0.5 pJ, interval at most 1.4 us, output peak at least 0.9 of vdd, and an I2 window of 2.5 to each side. An onset or hold figure is the middle of the last bisection bracket; the onset brackets are 1.25 nA wide (30 to 110 nA in 64 steps) and the hold brackets 5 nA wide (100 to 420 nA).

| process | temp C | vdd V | sheet | rS Mohm | onset nA | hold nA | swing V | cycles | energy pJ | interval us | out peak | I2 window |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.62 | low | 13.5 | **73.1 miss** | 258 | 0.215 | 5 | 0.221 | 0.84 | 1.008 | 5.12 |
| tt | -40 | 1.8 | low | 13.5 | **73.1 miss** | 258 | 0.215 | 5 | 0.266 | 0.84 | 1.007 | 4.87 |
| tt | -40 | 1.98 | low | 13.5 | **73.1 miss** | 258 | 0.215 | 6 | 0.317 | 0.84 | 1.007 | 4.58 |
| tt | -40 | 1.62 | nominal | 15.8 | 63.1 | 218 | 0.212 | 5 | 0.244 | 0.95 | 1.008 | 4.42 |
| tt | -40 | 1.8 | nominal | 15.8 | 63.1 | 218 | 0.212 | 5 | 0.291 | 0.95 | 1.009 | 4.20 |
| tt | -40 | 1.98 | nominal | 15.8 | 63.1 | 218 | 0.211 | 5 | 0.346 | 0.95 | 1.007 | 3.94 |
| tt | -40 | 1.62 | high | 18.2 | 56.9 | 188 | 0.207 | 5 | 0.270 | 1.07 | 1.008 | 3.87 |
| tt | -40 | 1.8 | high | 18.2 | 56.9 | 188 | 0.207 | 4 | 0.320 | 1.07 | 1.007 | 3.62 |
| tt | -40 | 1.98 | high | 18.2 | 56.9 | 188 | 0.207 | 5 | 0.376 | 1.07 | 1.007 | 3.47 |
| tt | 27 | 1.62 | nominal | 15.8 | 59.4 | 198 | 0.254 | 4 | 0.280 | 1.14 | 1.008 | 4.32 |
| tt | 27 | 1.8 | nominal | 15.8 | 59.4 | 198 | 0.254 | 4 | 0.339 | 1.14 | 1.008 | 4.11 |
| tt | 27 | 1.98 | nominal | 15.8 | 59.4 | 198 | 0.254 | 4 | 0.400 | 1.14 | 1.006 | 4.00 |
| tt | 85 | 1.62 | low | 13.5 | 64.4 | 218 | 0.278 | 4 | 0.270 | 1.06 | 1.008 | 4.46 |
| tt | 85 | 1.8 | low | 13.5 | 64.4 | 218 | 0.278 | 5 | 0.325 | 1.06 | 1.007 | 4.28 |
| tt | 85 | 1.98 | low | 13.5 | 64.4 | 218 | 0.277 | 4 | 0.435 | 1.06 | 1.006 | 4.13 |
| tt | 85 | 1.62 | nominal | 15.8 | 56.9 | 178 | 0.271 | 4 | 0.307 | 1.23 | 1.008 | 3.77 |
| tt | 85 | 1.8 | nominal | 15.8 | 56.9 | 178 | 0.271 | 4 | 0.364 | 1.23 | 1.007 | 3.62 |
| tt | 85 | 1.98 | nominal | 15.8 | 56.9 | 178 | 0.271 | 3 | 0.445 | 1.23 | 1.008 | 3.47 |
| tt | 85 | 1.62 | high | 18.2 | 50.6 | 152 | 0.264 | 3 | 0.354 | **1.42 miss** | 1.009 | 3.21 |
| tt | 85 | 1.8 | high | 18.2 | 50.6 | 152 | 0.264 | 4 | 0.420 | **1.42 miss** | 1.007 | 3.12 |
| tt | 85 | 1.98 | high | 18.2 | 50.6 | 152 | 0.264 | 3 | **0.519 miss** | **1.43 miss** | 1.006 | 3.00 |
| ss | -40 | 1.62 | low | 13.5 | **75.6 miss** | 268 | 0.210 | 6 | 0.219 | 0.84 | 1.008 | 5.62 |
| ss | -40 | 1.8 | low | 13.5 | **75.6 miss** | 268 | 0.210 | 6 | 0.260 | 0.84 | 1.007 | 5.34 |
| ss | -40 | 1.98 | low | 13.5 | **75.6 miss** | 268 | 0.210 | 6 | 0.310 | 0.84 | 1.007 | 5.11 |
| ss | -40 | 1.62 | nominal | 15.8 | 66.9 | 222 | 0.207 | 5 | 0.238 | 0.93 | 1.008 | 4.69 |
| ss | -40 | 1.8 | nominal | 15.8 | 66.9 | 222 | 0.207 | 6 | 0.283 | 0.93 | 1.007 | 4.49 |
| ss | -40 | 1.98 | nominal | 15.8 | 66.9 | 222 | 0.206 | 5 | 0.335 | 0.93 | 1.007 | 4.29 |
| ss | -40 | 1.62 | high | 18.2 | 59.4 | 192 | 0.202 | 4 | 0.262 | 1.04 | 1.009 | 4.18 |
| ss | -40 | 1.8 | high | 18.2 | 59.4 | 192 | 0.202 | 5 | 0.308 | 1.04 | 1.007 | 3.91 |
| ss | -40 | 1.98 | high | 18.2 | 59.4 | 192 | 0.202 | 5 | 0.362 | 1.04 | 1.007 | 3.72 |
| ss | 27 | 1.62 | nominal | 15.8 | 61.9 | 208 | 0.250 | 5 | 0.269 | 1.11 | 1.009 | 4.72 |
| ss | 27 | 1.8 | nominal | 15.8 | 61.9 | 208 | 0.250 | 4 | 0.322 | 1.11 | 1.007 | 4.45 |
| ss | 27 | 1.98 | nominal | 15.8 | 61.9 | 208 | 0.250 | 5 | 0.383 | 1.11 | 1.007 | 4.29 |
| ss | 85 | 1.62 | low | 13.5 | 66.9 | 228 | 0.273 | 5 | 0.263 | 1.04 | 1.008 | 4.86 |
| ss | 85 | 1.8 | low | 13.5 | 66.9 | 228 | 0.273 | 4 | 0.316 | 1.04 | 1.007 | 4.78 |
| ss | 85 | 1.98 | low | 13.5 | 66.9 | 228 | 0.273 | 5 | 0.385 | 1.04 | 1.007 | 4.56 |
| ss | 85 | 1.62 | nominal | 15.8 | 59.4 | 192 | 0.267 | 3 | 0.294 | 1.19 | 1.010 | 4.16 |
| ss | 85 | 1.8 | nominal | 15.8 | 59.4 | 192 | 0.267 | 3 | 0.349 | 1.19 | 1.007 | 3.96 |
| ss | 85 | 1.98 | nominal | 15.8 | 59.4 | 192 | 0.267 | 3 | 0.430 | 1.19 | 1.006 | 3.83 |
| ss | 85 | 1.62 | high | 18.2 | 54.4 | 162 | 0.260 | 4 | 0.333 | 1.37 | 1.008 | 3.48 |
| ss | 85 | 1.8 | high | 18.2 | 54.4 | 162 | 0.260 | 3 | 0.397 | 1.37 | 1.009 | 3.44 |
| ss | 85 | 1.98 | high | 18.2 | 54.4 | 162 | 0.260 | 4 | 0.470 | 1.37 | 1.007 | 3.25 |
| ff | -40 | 1.62 | low | 13.5 | 69.4 | 248 | 0.220 | 6 | 0.227 | 0.86 | 1.008 | 4.75 |
| ff | -40 | 1.8 | low | 13.5 | 69.4 | 248 | 0.220 | 6 | 0.271 | 0.86 | 1.008 | 4.47 |
| ff | -40 | 1.98 | low | 13.5 | 69.4 | 248 | 0.220 | 6 | 0.325 | 0.85 | 1.006 | 4.20 |
| ff | -40 | 1.62 | nominal | 15.8 | 60.6 | 208 | 0.216 | 5 | 0.251 | 0.97 | 1.007 | 4.11 |
| ff | -40 | 1.8 | nominal | 15.8 | 60.6 | 208 | 0.216 | 5 | 0.295 | 0.97 | 1.007 | 3.92 |
| ff | -40 | 1.98 | nominal | 15.8 | 60.6 | 208 | 0.216 | 5 | 0.359 | 0.97 | 1.006 | 3.67 |
| ff | -40 | 1.62 | high | 18.2 | 54.4 | 178 | 0.212 | 4 | 0.280 | 1.11 | 1.008 | 3.61 |
| ff | -40 | 1.8 | high | 18.2 | 54.4 | 178 | 0.212 | 4 | 0.331 | 1.11 | 1.008 | 3.41 |
| ff | -40 | 1.98 | high | 18.2 | 54.4 | 178 | 0.212 | 4 | 0.387 | 1.11 | 1.008 | 3.24 |
| ff | 27 | 1.62 | nominal | 15.8 | 56.9 | 188 | 0.258 | 4 | 0.291 | 1.17 | 1.008 | 4.01 |
| ff | 27 | 1.8 | nominal | 15.8 | 56.9 | 188 | 0.258 | 4 | 0.347 | 1.17 | 1.008 | 3.80 |
| ff | 27 | 1.98 | nominal | 15.8 | 56.9 | 188 | 0.258 | 4 | 0.427 | 1.17 | 1.006 | 3.62 |
| ff | 85 | 1.62 | low | 13.5 | 60.6 | 202 | 0.282 | 4 | 0.284 | 1.09 | 1.007 | 4.19 |
| ff | 85 | 1.8 | low | 13.5 | 60.6 | 202 | 0.282 | 5 | 0.344 | 1.08 | 1.007 | 3.92 |
| ff | 85 | 1.98 | low | 13.5 | 60.6 | 202 | 0.282 | 4 | 0.426 | 1.09 | 1.006 | 3.85 |
| ff | 85 | 1.62 | nominal | 15.8 | 53.1 | 168 | 0.275 | 4 | 0.324 | 1.27 | 1.008 | 3.45 |
| ff | 85 | 1.8 | nominal | 15.8 | 53.1 | 168 | 0.275 | 4 | 0.392 | 1.27 | 1.007 | 3.31 |
| ff | 85 | 1.98 | nominal | 15.8 | 53.1 | 168 | 0.275 | 4 | 0.496 | 1.27 | 1.007 | 3.16 |
| ff | 85 | 1.62 | high | 18.2 | 48.1 | 142 | 0.267 | 3 | 0.374 | **1.50 miss** | 1.008 | 3.02 |
| ff | 85 | 1.8 | high | 18.2 | 48.1 | 142 | 0.267 | 3 | 0.448 | **1.50 miss** | 1.007 | 2.84 |
| ff | 85 | 1.98 | high | 18.2 | 48.1 | 142 | 0.267 | 3 | **0.567 miss** | **1.50 miss** | 1.006 | 2.72 |
| sf | -40 | 1.62 | low | 13.5 | 66.9 | 232 | 0.204 | 6 | 0.225 | 0.82 | 1.007 | 4.46 |
| sf | -40 | 1.8 | low | 13.5 | 66.9 | 232 | 0.204 | 6 | 0.266 | 0.82 | 1.008 | 4.33 |
| sf | -40 | 1.98 | low | 13.5 | 66.9 | 232 | 0.204 | 6 | 0.321 | 0.82 | 1.007 | 4.14 |
| sf | -40 | 1.62 | nominal | 15.8 | 59.4 | 192 | 0.199 | 5 | 0.250 | 0.94 | 1.008 | 3.88 |
| sf | -40 | 1.8 | nominal | 15.8 | 59.4 | 192 | 0.199 | 5 | 0.296 | 0.94 | 1.007 | 3.70 |
| sf | -40 | 1.98 | nominal | 15.8 | 59.4 | 192 | 0.199 | 5 | 0.347 | 0.94 | 1.007 | 3.63 |
| sf | -40 | 1.62 | high | 18.2 | 53.1 | 168 | 0.194 | 4 | 0.284 | 1.09 | 1.008 | 3.32 |
| sf | -40 | 1.8 | high | 18.2 | 53.1 | 168 | 0.194 | 4 | 0.333 | 1.09 | 1.007 | 3.14 |
| sf | -40 | 1.98 | high | 18.2 | 53.1 | 168 | 0.194 | 4 | 0.396 | 1.09 | 1.007 | 3.00 |
| sf | 27 | 1.62 | nominal | 15.8 | 54.4 | 172 | 0.243 | 4 | 0.302 | 1.19 | 1.008 | 3.69 |
| sf | 27 | 1.8 | nominal | 15.8 | 54.4 | 172 | 0.243 | 3 | 0.364 | 1.19 | 1.007 | 3.48 |
| sf | 27 | 1.98 | nominal | 15.8 | 54.4 | 172 | 0.243 | 4 | 0.425 | 1.19 | 1.008 | 3.34 |
| sf | 85 | 1.62 | low | 13.5 | 58.1 | 188 | 0.271 | 4 | 0.294 | 1.12 | 1.008 | 3.83 |
| sf | 85 | 1.8 | low | 13.5 | 58.1 | 188 | 0.271 | 4 | 0.354 | 1.12 | 1.008 | 3.67 |
| sf | 85 | 1.98 | low | 13.5 | 58.1 | 188 | 0.271 | 4 | 0.423 | 1.12 | 1.007 | 3.56 |
| sf | 85 | 1.62 | nominal | 15.8 | 51.9 | 158 | 0.263 | 3 | 0.345 | 1.34 | 1.008 | 3.18 |
| sf | 85 | 1.8 | nominal | 15.8 | 51.9 | 158 | 0.263 | 3 | 0.411 | 1.34 | 1.008 | 3.08 |
| sf | 85 | 1.98 | nominal | 15.8 | 51.9 | 158 | 0.263 | 4 | 0.499 | 1.34 | 1.006 | 2.93 |
| sf | 85 | 1.62 | high | 18.2 | 45.6 | 132 | 0.253 | **2 miss** | 0.418 | **1.64 miss** | 1.009 | 2.75 |
| sf | 85 | 1.8 | high | 18.2 | 45.6 | 132 | 0.253 | 3 | 0.489 | **1.64 miss** | 1.007 | 2.60 |
| sf | 85 | 1.98 | high | 18.2 | 46.9 | 132 | 0.253 | 3 | **0.599 miss** | **1.64 miss** | 1.007 | 2.53 |
| fs | -40 | 1.62 | low | 13.5 | **78.1 miss** | 282 | 0.224 | 6 | 0.218 | 0.86 | 1.007 | 5.96 |
| fs | -40 | 1.8 | low | 13.5 | **78.1 miss** | 282 | 0.223 | 6 | 0.261 | 0.86 | 1.007 | 5.60 |
| fs | -40 | 1.98 | low | 13.5 | **78.1 miss** | 282 | 0.223 | 5 | 0.316 | 0.86 | 1.007 | 5.42 |
| fs | -40 | 1.62 | nominal | 15.8 | 68.1 | 238 | 0.220 | 5 | 0.234 | 0.94 | 1.007 | 4.85 |
| fs | -40 | 1.8 | nominal | 15.8 | 68.1 | 238 | 0.220 | 5 | 0.280 | 0.94 | 1.008 | 4.63 |
| fs | -40 | 1.98 | nominal | 15.8 | 68.1 | 238 | 0.220 | 5 | 0.335 | 0.94 | 1.007 | 4.40 |
| fs | -40 | 1.62 | high | 18.2 | 60.6 | 208 | 0.216 | 4 | 0.254 | 1.04 | 1.009 | 4.22 |
| fs | -40 | 1.8 | high | 18.2 | 60.6 | 208 | 0.216 | 4 | 0.301 | 1.04 | 1.008 | 4.04 |
| fs | -40 | 1.98 | high | 18.2 | 60.6 | 208 | 0.216 | 4 | 0.356 | 1.04 | 1.007 | 3.86 |
| fs | 27 | 1.62 | nominal | 15.8 | 64.4 | 218 | 0.256 | 4 | 0.260 | 1.07 | 1.007 | 4.80 |
| fs | 27 | 1.8 | nominal | 15.8 | 64.4 | 218 | 0.255 | 4 | 0.309 | 1.07 | 1.007 | 4.70 |
| fs | 27 | 1.98 | nominal | 15.8 | 64.4 | 218 | 0.255 | 4 | 0.376 | 1.07 | 1.006 | 4.49 |
| fs | 85 | 1.62 | low | 13.5 | **70.6 miss** | 248 | 0.262 | 5 | 0.251 | 0.98 | 1.007 | 5.05 |
| fs | 85 | 1.8 | low | 13.5 | **70.6 miss** | 248 | 0.262 | 5 | 0.311 | 0.98 | 1.006 | 4.83 |
| fs | 85 | 1.98 | low | 13.5 | **70.6 miss** | 248 | 0.262 | 5 | 0.411 | 0.97 | 1.006 | 4.62 |
| fs | 85 | 1.62 | nominal | 15.8 | 61.9 | 208 | 0.256 | 4 | 0.273 | 1.09 | 1.007 | 4.19 |
| fs | 85 | 1.8 | nominal | 15.8 | 61.9 | 208 | 0.256 | 5 | 0.340 | 1.09 | 1.006 | 4.05 |
| fs | 85 | 1.98 | nominal | 15.8 | 61.9 | 208 | 0.256 | 4 | 0.441 | 1.09 | 1.005 | 3.94 |
| fs | 85 | 1.62 | high | 18.2 | 55.6 | 178 | 0.250 | 4 | 0.302 | 1.22 | 1.009 | 3.58 |
| fs | 85 | 1.8 | high | 18.2 | 55.6 | 178 | 0.250 | 3 | 0.362 | 1.22 | 1.005 | 3.49 |
| fs | 85 | 1.98 | high | 18.2 | 55.6 | 178 | 0.250 | 3 | 0.464 | 1.22 | 1.005 | 3.31 |

105 cells, 1080 s
- onset misses its target in 12 cells: tt -40 C 1.62 V low, tt -40 C 1.8 V low, tt -40 C 1.98 V low, ss -40 C 1.62 V low, ss -40 C 1.8 V low, ss -40 C 1.98 V low, fs -40 C 1.62 V low, fs -40 C 1.8 V low, fs -40 C 1.98 V low, fs 85 C 1.62 V low, fs 85 C 1.8 V low, fs 85 C 1.98 V low
- interval misses its target in 9 cells: tt 85 C 1.62 V high, tt 85 C 1.8 V high, tt 85 C 1.98 V high, ff 85 C 1.62 V high, ff 85 C 1.8 V high, ff 85 C 1.98 V high, sf 85 C 1.62 V high, sf 85 C 1.8 V high, sf 85 C 1.98 V high
- energy misses its target in 3 cells: tt 85 C 1.98 V high, ff 85 C 1.98 V high, sf 85 C 1.98 V high
- cycles misses its target in 1 cells: sf 85 C 1.62 V high

In short:

- The onset binds on the low sheet, which has the smallest rS. The worst cell is fs at -40 C with 78.1 nA, 8.1 nA over the target. The cold low-sheet cells of tt, ss and fs miss, and so do the hot low-sheet cells of fs. ff and sf meet the target everywhere. The onset hardly moves with the supply.
- The holding current meets 130 nA in every cell. The least is 132 nA at sf, 85 C on the high sheet.
- The hot high-sheet cells bind the interval (1.42 to 1.64 us against 1.4) and the energy at 1.98 V (0.519 to 0.599 pJ against 0.5). The one cell with 2 cycles is sf, 85 C, 1.62 V, high sheet, where the interval is 1.64 us.
- Swing (0.194 V least, sf -40 C, high sheet), output peak (1.005 of vdd least) and the I2 window (2.53 least, sf 85 C, 1.98 V, high sheet) meet their targets in every cell.

None of these cells is a sign-off row. Rows 1, 2, 5 and 6 are met after extraction at the seven sign-off corners (below). The window misses are the onset, binding at fs, -40 C, low sheet (-0.116 of the 70 nA target in this grid), and the interval and energy at the hot high sheet. What was tried is the attempts table above. The onset and the hot high-sheet interval pull rS in opposite directions: a smaller onset wants a larger rS, and a shorter interval and less energy at 85 C want a smaller one. The search's best worst margin was -0.206 (energy at ff, 85 C, 1.98 V, high sheet, with the silicon factor).

## Sign-off after extraction

```
make netlists gds
signoff run signoff/lif.toml
```

This ran on commit 31f01d5, the searched sizes with the schematic, bench and layout regenerated from them. DRC, LVS and extraction pass. The spec group took 1396 s on 8 cores, shared with other runs. Rows 1, 2, 5 and 6 are met at all seven sign-off corners:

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

## CI time

`taskset -c 0,1 bash .ci/run` on a clean clone of commit f3fcc9e, with a copy of shared/ beside it and an empty HOME, took 2910 s (48.5 min) and ended `SIGNOFF OPEN`. pytest took 683 s (223 passed, 7 listed misses) and the spec group 2217 s. The grid above and other simulations ran on the other six cores during the run. The open items are `reset_mismatch` and the supply and ripple rows, whose benches are not built yet.
