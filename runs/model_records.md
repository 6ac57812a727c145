# Model records

Run of commit 519644e. `make model-records` runs the block simulations of the model bench at each corner (`python3 scripts/model_bench.py --blocks-only` through `signoff sim`, on the extracted cells) and then lp_model in Icarus. Every figure here comes from the model, not from transistors.

## Settling after a step

The sensor steps from 100 kOhm to 1 MOhm 58 us after en rises. The settling time runs from the step until every output period stays within 0.1 % of the mean of the last ten.

| Corner | Settling time (us) | Final period (us) | Periods held |
|---|---|---|---|
| tt | 24.79 | 4.93999 | 63 |
| slow_cold | 25.17 | 5.53781 | 56 |
| fast_hot | 21.88 | 4.37453 | 72 |

The model approaches the new period by alpha at each oscillator cycle, with alpha taken at 300 kOhm. It has no slewing of the integrator, so its settling time is shorter than the transistors' and does not stand for the settling row.

## Period spread

Each record holds 1000 output periods after 40 periods of settling. The spread is the largest deviation of one period from the record's mean.

| Corner | Sensor (kOhm) | Mean period (us) | Largest deviation (%) |
|---|---|---|---|
| tt | 300 | 1.500432 | 1.5e-11 |
| tt | 1000 | 4.939994 | 2.1e-11 |
| slow_cold | 300 | 1.684776 | 1.3e-11 |
| slow_cold | 1000 | 5.537806 | 1.8e-11 |
| fast_hot | 300 | 1.326856 | 2.5e-11 |
| fast_hot | 1000 | 4.374530 | 2.4e-11 |

The model carries no noise, so every period after settling is the same to within the printed resolution.
