# Model sweep

`make model-sweep` runs the block simulations of the model bench at each corner (`python3 scripts/model_bench.py --blocks-only` through `signoff sim`, on the extracted core) and then lp_model in Icarus at 21 sensor values from 100 kOhm to 3 MOhm. Each period is the mean of 64 output periods after 40 periods of settling. Every figure here comes from the model, not from transistors, and runs/model_sweep.csv holds each value.

| Corner | Period at 300 kOhm (us) | Slope 100 k to 1 MOhm (ps/ohm) | Intercept (ohm) | Line error 100 k to 1 MOhm (% of reading) | Line error 100 k to 3 MOhm (% of reading) |
|---|---|---|---|---|---|
| tt | 1.50584 | 5.01272 | 403 | 5.4e-05 | 7.1e-05 |
| slow_cold | 1.68804 | 5.61714 | 516 | 7.5e-05 | 7.5e-05 |
| fast_hot | 1.33416 | 4.44167 | 373 | 0.0002 | 0.00021 |

The model is linear in R by construction, so its line error shows only the rounding of its time steps. The parameters that the block simulations gave are below.

| Parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| Csw (pF) | 1.2526 | 1.4036 | 1.1098 |
| divider ratio a | 0.66667 | 0.66667 | 0.66667 |
| pad gate (ohm) | 71.135 | 103.43 | 59.405 |
| array switch (ohm) | 79.352 | 101.18 | 69.922 |
| loop term (ohm) | 252.79 | 310.93 | 243.9 |
| R0 (ohm) | 403.28 | 515.54 | 373.23 |
| offset (mV) | 0.19753 | 0.16732 | 0.26366 |
| alpha | 0.50953 | 0.51575 | 0.49926 |
