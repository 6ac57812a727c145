# Transfer term at 100 kOhm

Commit fdeac02, all seven analog cells extracted (capacitance only), `make transfer-term`, which runs `signoff sim runs/transfer_term.toml transfer_term --corner CORNER --samples 0 -j 1` on the linearity bench's columns and windows.

Each term is turned into the period error it predicts through T_osc = Csw (vcm + epsilon - g) (R + R0) / (VDD - vcm - delta), with epsilon the top plate of Csw against vcm in the gap after each transfer phase, g the top plate in the gap after each ground phase, and delta the mean of sum against vcm over whole cycles, all over the counted periods. A term's error times R + R0 is its share of R0 in ohm. The bench column is the same figure from the counted periods themselves.

## Deviation of the 100 kOhm point

From the line through the other columns, and in brackets as the linearity row sees it, from the best-fit line through all four columns (the budget's 0.10 % for incomplete transfer at 100 kOhm stands against the bracketed figure).

| Corner | Bench (periods) | All terms | End of transfer | End of ground | Mean of sum | vcm | Unexplained | Linearity row | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.1314 (+0.0657) | +0.1376 (+0.0685) | +0.1434 (+0.0713) | +0.0005 (+0.0002) | -0.0055 (-0.0028) | -0.0001 (-0.0001) | -0.0062 (-0.0028) | 0.0657 | 165 |
| slow_cold | +0.1635 (+0.0817) | +0.1693 (+0.0844) | +0.1943 (+0.0966) | -0.0000 (-0.0000) | -0.0238 (-0.0120) | -0.0000 (-0.0000) | -0.0058 (-0.0026) | 0.0817 | 156 |
| fast_hot | +0.1539 (+0.0769) | +0.1471 (+0.0731) | +0.1459 (+0.0725) | +0.0009 (+0.0004) | +0.0014 (+0.0007) | -0.0006 (-0.0003) | +0.0068 (+0.0038) | 0.0769 | 180 |

Figures in % of reading, positive for a longer period at 100 kOhm.

## Terms by column

epsilon is split into the part that follows the sensor current (a constant share of R0), the part that is constant (a gain error) and the rest, which bends the line. Voltages in mV.

| Corner | R | f_osc MHz | Transfer phase ns | epsilon | follows current | constant | rest | epsilon spread | g | delta | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100k | 3.858 | 241.1 | +10.148 | +6.058 | +2.365 | +1.725 | 0.001 | -0.666 | -1.474 | 1.2000 |
| tt | 200k | 1.982 | 486.0 | +5.552 | +3.106 | +2.425 | +0.021 | 0.000 | -0.683 | -0.651 | 1.2000 |
| tt | 500k | 0.806 | 1222.5 | +3.710 | +1.262 | +2.462 | -0.014 | 0.001 | -0.694 | -0.149 | 1.2000 |
| tt | 1000k | 0.405 | 2450.3 | +3.112 | +0.634 | +2.475 | +0.003 | 0.000 | -0.699 | +0.017 | 1.2000 |
| slow_cold | 100k | 3.419 | 267.0 | +9.995 | +6.975 | +0.914 | +2.105 | 0.001 | -0.527 | -1.597 | 1.0800 |
| slow_cold | 200k | 1.763 | 541.3 | +4.627 | +3.586 | +0.940 | +0.100 | 0.001 | -0.534 | -0.683 | 1.0800 |
| slow_cold | 500k | 0.718 | 1366.4 | +2.351 | +1.459 | +0.957 | -0.065 | 0.001 | -0.539 | -0.173 | 1.0800 |
| slow_cold | 1000k | 0.361 | 2742.3 | +1.708 | +0.734 | +0.962 | +0.012 | 0.000 | -0.541 | -0.009 | 1.0800 |
| fast_hot | 100k | 4.380 | 214.5 | +11.765 | +5.484 | +4.351 | +1.930 | 0.001 | -0.838 | -1.193 | 1.3201 |
| fast_hot | 200k | 2.244 | 431.5 | +7.235 | +2.804 | +4.449 | -0.018 | 0.002 | -0.867 | -0.497 | 1.3200 |
| fast_hot | 500k | 0.910 | 1084.2 | +5.659 | +1.137 | +4.510 | +0.012 | 0.001 | -0.888 | -0.053 | 1.3200 |
| fast_hot | 1000k | 0.457 | 2172.3 | +5.099 | +0.571 | +4.531 | -0.002 | 0.001 | -0.897 | +0.095 | 1.3200 |

## Recovery into the transfer phase

Top plate against vcm at a fixed time after the transfer phase starts, mean over the counted cycles, in mV, where every cycle lasts that long.

| Corner | R | 50 ns | 100 ns | 150 ns | 200 ns | 300 ns | 400 ns |
|---|---|---|---|---|---|---|---|
| tt | 100k | +9.996 | +12.534 | +9.173 | +7.807 |  |  |
| tt | 200k | +6.779 | +8.635 | +5.175 | +4.190 | +3.657 | +3.416 |
| tt | 500k | +4.891 | +6.460 | +2.957 | +2.141 | +1.757 | +1.582 |
| tt | 1000k | +4.222 | +5.735 | +2.220 | +1.455 | +1.113 | +0.957 |
| slow_cold | 100k | +6.632 | +12.000 | +9.648 | +8.322 |  |  |
| slow_cold | 200k | +6.517 | +7.830 | +5.158 | +4.101 | +3.806 | +3.679 |
| slow_cold | 500k | +6.097 | +5.387 | +2.687 | +1.800 | +1.690 | +1.658 |
| slow_cold | 1000k | +5.926 | +4.577 | +1.887 | +1.052 | +0.987 | +0.978 |
| fast_hot | 100k | +9.584 | +12.485 | +8.812 | +7.411 |  |  |
| fast_hot | 200k | +5.641 | +8.819 | +5.289 | +4.241 | +3.490 | +3.216 |
| fast_hot | 500k | +3.520 | +6.783 | +3.299 | +2.385 | +1.746 | +1.507 |
| fast_hot | 1000k | +2.783 | +6.092 | +2.628 | +1.755 | +1.151 | +0.923 |

## Shares of R0

Intercept of each term's line through 200 kOhm to 1 MOhm, in ohm, beside the bench's own best-fit intercept over all four points.

| Corner | End of transfer | End of ground | Mean of sum | vcm | All terms | Bench intercept |
|---|---|---|---|---|---|---|
| tt | +531 | -1 | -284 | +9 | +254 | +5465 |
| slow_cold | +683 | +1 | -318 | +5 | +371 | +6195 |
| fast_hot | +435 | -3 | -228 | +15 | +218 | +4820 |
