# Model sweep

Run of commit 0de40a8. `make model-sweep` runs the block simulations of the model bench at each corner (`python3 scripts/model_bench.py --blocks-only` through `signoff sim`, on the extracted cells) and then lp_model in Icarus at 21 sensor values from 100 kOhm to 3 MOhm. Each period is the mean of 64 output periods after 40 periods of settling. Every figure here comes from the model, not from transistors, and runs/model_sweep.csv holds each value.

| Corner | Period at 300 kOhm (us) | Slope 100 k to 1 MOhm (ps/ohm) | Intercept (ohm) | Line error 100 k to 1 MOhm (% of reading) | Line error 100 k to 3 MOhm (% of reading) |
|---|---|---|---|---|---|
| tt | 1.50043 | 4.91366 | 5359 | 0.00014 | 0.00014 |
| slow_cold | 1.68478 | 5.50433 | 6082 | 0.00012 | 0.00013 |
| fast_hot | 1.32686 | 4.35382 | 4757 | 0.00014 | 0.00012 |

The model is linear in R by construction, so its line error shows only the rounding of its time steps. The parameters that the block simulations gave are below.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| Csw (pF) | 1.2278 | 1.3754 | 1.0878 |
| divider ratio a | 0.66667 | 0.66667 | 0.66667 |
| pad gate (ohm) | 5066.7 | 5624.7 | 4494.3 |
| array switch (ohm) | 79.352 | 101.18 | 69.922 |
| loop term (ohm) | 213.26 | 356.39 | 192.5 |
| R0 (ohm) | 5359.3 | 6082.3 | 4756.7 |
| offset (mV) | 0.19811 | 0.16803 | 0.26474 |
| alpha | 0.47823 | 0.47928 | 0.467 |
