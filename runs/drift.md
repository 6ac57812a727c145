# Transfer function over temperature

The linearity bench at tt process and 1.8 V at -20, 27 and 85 C, every cell extracted (`make drift`, commit 89dee45).
k is the slope of the best-fit line of the output period against the sensor, and R0 its intercept, so that T_out = k (R + R0).
The kit's cap_mim_m3_1 carries no temperature coefficient in ngspice, so the drift of k holds only the other terms.

| Temperature (C) | k (ps per ohm) | R0 (ohm) | R0 drift from 27 C (ohm) | Linearity (% of reading) | CPU s |
|---|---|---|---|---|---|
| -20 | 4.9100 | 5350 | -114 | 0.0620 | 187 |
| 27 | 4.9117 | 5464 | +0 | 0.0679 | 186 |
| 85 | 4.9138 | 5668 | +204 | 0.0708 | 179 |
