# Transfer term at 100 kOhm

Commit 89dee45, all seven analog cells extracted (capacitance only), `make transfer-term`, which runs `signoff sim runs/transfer_term.toml transfer_term --corner CORNER --samples 0 -j 1` on the linearity bench's columns and windows.

Each term is turned into the period error it predicts through T_osc = Csw (vcm + epsilon - g) (R + R0) / (VDD - vcm - delta), with epsilon the top plate of Csw against vcm in the gap after each transfer phase, g the top plate in the gap after each ground phase, and delta the mean of sum against vcm over whole cycles, all over the counted periods. A term's error times R + R0 is its share of R0 in ohm. The bench column is the same figure from the counted periods themselves.

## Deviation of the 100 kOhm point

From the line through the other columns, and in brackets as the linearity row sees it, from the best-fit line through all four columns (the budget's 0.10 % for incomplete transfer at 100 kOhm stands against the bracketed figure).

| Corner | Bench (periods) | All terms | End of transfer | End of ground | Mean of sum | vcm | Unexplained | Linearity row | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.1358 (+0.0679) | +0.1410 (+0.0702) | +0.1473 (+0.0732) | +0.0004 (+0.0002) | -0.0054 (-0.0027) | -0.0006 (-0.0003) | -0.0052 (-0.0023) | 0.0679 | 203 |
| slow_cold | +0.1639 (+0.0820) | +0.1673 (+0.0834) | +0.1924 (+0.0957) | +0.0006 (+0.0003) | -0.0241 (-0.0121) | -0.0005 (-0.0003) | -0.0034 (-0.0014) | 0.0820 | 190 |
| fast_hot | +0.1707 (+0.0854) | +0.1616 (+0.0804) | +0.1611 (+0.0800) | +0.0002 (+0.0001) | +0.0015 (+0.0007) | -0.0006 (-0.0003) | +0.0091 (+0.0050) | 0.0854 | 204 |

Figures in % of reading, positive for a longer period at 100 kOhm.

## Terms by column

epsilon is split into the part that follows the sensor current (a constant share of R0), the part that is constant (a gain error) and the rest, which bends the line. Voltages in mV.

| Corner | R | f_osc MHz | Transfer phase ns | epsilon | follows current | constant | rest | epsilon spread | g | delta | vcm V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100k | 3.858 | 240.2 | +10.206 | +6.078 | +2.355 | +1.772 | 0.001 | -0.714 | -1.486 | 1.2000 |
| tt | 200k | 1.982 | 485.2 | +5.555 | +3.116 | +2.415 | +0.024 | 0.001 | -0.716 | -0.657 | 1.2000 |
| tt | 500k | 0.806 | 1221.9 | +3.702 | +1.266 | +2.452 | -0.016 | 0.000 | -0.719 | -0.152 | 1.2000 |
| tt | 1000k | 0.405 | 2449.9 | +3.104 | +0.636 | +2.465 | +0.003 | 0.000 | -0.721 | +0.015 | 1.2000 |
| slow_cold | 100k | 3.420 | 269.9 | +9.973 | +6.972 | +0.916 | +2.086 | 0.004 | -0.404 | -1.604 | 1.0800 |
| slow_cold | 200k | 1.763 | 544.4 | +4.626 | +3.585 | +0.942 | +0.100 | 0.001 | -0.421 | -0.686 | 1.0800 |
| slow_cold | 500k | 0.718 | 1369.7 | +2.352 | +1.459 | +0.958 | -0.065 | 0.001 | -0.433 | -0.174 | 1.0800 |
| slow_cold | 1000k | 0.361 | 2745.6 | +1.709 | +0.734 | +0.964 | +0.012 | 0.001 | -0.439 | -0.010 | 1.0800 |
| fast_hot | 100k | 4.380 | 209.1 | +11.976 | +5.514 | +4.331 | +2.131 | 0.002 | -0.955 | -1.210 | 1.3201 |
| fast_hot | 200k | 2.244 | 426.1 | +7.233 | +2.819 | +4.428 | -0.014 | 0.001 | -0.954 | -0.506 | 1.3200 |
| fast_hot | 500k | 0.910 | 1078.9 | +5.641 | +1.143 | +4.489 | +0.009 | 0.001 | -0.954 | -0.057 | 1.3200 |
| fast_hot | 1000k | 0.457 | 2167.1 | +5.081 | +0.574 | +4.509 | -0.002 | 0.001 | -0.954 | +0.093 | 1.3200 |

## Recovery into the transfer phase

Top plate against vcm at a fixed time after the transfer phase starts, mean over the counted cycles, in mV, where every cycle lasts that long.

| Corner | R | 50 ns | 100 ns | 150 ns | 200 ns | 300 ns | 400 ns |
|---|---|---|---|---|---|---|---|
| tt | 100k | +9.997 | +12.531 | +9.184 | +7.823 |  |  |
| tt | 200k | +6.787 | +8.618 | +5.177 | +4.200 | +3.666 | +3.422 |
| tt | 500k | +4.905 | +6.437 | +2.957 | +2.149 | +1.766 | +1.589 |
| tt | 1000k | +4.245 | +5.710 | +2.219 | +1.463 | +1.121 | +0.964 |
| slow_cold | 100k | +6.552 | +12.011 | +9.653 | +8.332 |  |  |
| slow_cold | 200k | +6.381 | +7.837 | +5.162 | +4.109 | +3.813 | +3.684 |
| slow_cold | 500k | +5.960 | +5.394 | +2.689 | +1.808 | +1.697 | +1.663 |
| slow_cold | 1000k | +5.796 | +4.585 | +1.888 | +1.060 | +0.995 | +0.984 |
| fast_hot | 100k | +9.638 | +12.474 | +8.823 | +7.414 |  |  |
| fast_hot | 200k | +5.702 | +8.796 | +5.293 | +4.251 | +3.499 | +3.220 |
| fast_hot | 500k | +3.586 | +6.753 | +3.301 | +2.393 | +1.753 | +1.511 |
| fast_hot | 1000k | +2.853 | +6.062 | +2.630 | +1.763 | +1.158 | +0.928 |

## Shares of R0

Intercept of each term's line through 200 kOhm to 1 MOhm, in ohm, beside the bench's own best-fit intercept over all four points.

| Corner | End of transfer | End of ground | Mean of sum | vcm | All terms | Bench intercept |
|---|---|---|---|---|---|---|
| tt | +533 | +2 | -286 | +12 | +259 | +5464 |
| slow_cold | +683 | -2 | -319 | +6 | +367 | +6189 |
| fast_hot | +437 | +3 | -231 | +16 | +224 | +4826 |
