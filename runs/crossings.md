# Corner crossings of the block benches

Each block's shortest bench was run once at the crossings of process, supply, temperature and
passives below, which the specification's ranges allow beyond the three sign-off corners. These runs are
not part of CI. The crossings are defined in runs/crossing_corners.toml. runs/crossings.toml adds them
to the converter's configuration, and runs/crossings_core.toml to the drawn cells' configuration, which
holds the rows of the mux, the oscillator and the phase margin.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot_low | ss | 1.62 | 85 | high |
| fast_cold_high | ff | 1.98 | -20 | low |
| fast_hot_low | ff | 1.62 | 85 | low |
| typical_passives_high | tt | 1.8 | 27 | high |
| typical_passives_low | tt | 1.8 | 27 | low |

Every case was made by `signoff sim CONFIG BENCH --corner CROSSING --samples 0 -j 1`,
started by scripts/crossings.sh after `make layout`, two cases at a time. Rows that carry mismatch
samples are left out, because each case is one run without mismatch. A row that the specification
holds at fewer corners is printed with its value but not judged. Every cell that has a layout key
in signoff/lapperiod.toml is simulated from its extracted layout (capacitance only), and the bench
fixture from its schematic.

The cases started from commit 89dee45 without local changes.

These cases were run again after the others, from the commit named, and their figures below are those of the later run:

- vco at typical_passives_low, commit 154f7e9

## startup

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| time_us | 0.208757 | 0.191642 | 0.111467 | 0.24219 | 0.15912 |
| bias_ua | 0.96319 | 1.03947 | 1.31503 | 0.850327 | 1.16416 |
| itotal_ua | 3.85076 | 4.15871 | 5.21905 | 3.40118 | 4.65616 |
| ioff_na | 0.0713795 | 0.0588263 | 0.121071 | 0.0486818 | 0.0486823 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| startup | at most 20 us | 0.208757 met | 0.191642 met | 0.111467 met | 0.24219 met | 0.15912 met |
| startup_current | at least 0.5 uA | 0.96319 met | 1.03947 met | 1.31503 met | 0.850327 met | 1.16416 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 06:33:58 | 06:33:58 | 06:34:02 | 06:34:02 | 06:34:06 |
| CPU s | 4 | 4 | 5 | 4 | 5 |

Netlists: Configured netlists.

## stability

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| pm_deg | 87.0102 | 75.4328 | 75.6971 | 85.8355 | 76.2407 |
| gbw_mhz | 2.89758 | 5.28833 | 4.8347 | 3.01246 | 5.14891 |
| gain_db | 74.7724 | 76.8793 | 70.5913 | 76.4935 | 76.4295 |
| offset_lo_mv | -0.161834 | -0.27526 | -0.295525 | -0.236476 | -0.20958 |
| offset_hi_mv | -0.0810311 | -0.164878 | -0.188125 | -0.140535 | -0.117552 |
| vd1_lo_v | 1.06795 | 1.42901 | 1.20932 | 1.25673 | 1.22563 |
| idd_ua | 23.5865 | 25.8926 | 31.7609 | 21.0097 | 28.6493 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| stability | at least 60 deg | 87.0102 met | 75.4328 met | 75.6971 met | 85.8355 met | 76.2407 met |
| stability_cap_pad | at least 60 deg | 97.6583 met | 89.642 met | 90.4021 met | 96.1985 met | 90.6166 met |
| stability_cap_across | at least 60 deg | 98.5734 met | 90.2011 met | 91.2066 met | 96.9052 met | 91.3844 met |
| stability_cap_split | at least 60 deg | 97.8949 met | 89.7867 met | 90.6133 met | 96.3816 met | 90.815 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 06:34:07 | 06:34:11 | 06:34:51 | 06:35:41 | 06:35:44 |
| CPU s | 44 | 89 | 52 | 69 | 67 |

Netlists: Extracted netlists.

## mux

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| ron_ohm | 104.902 | 69.9295 | 79.9749 | 86.6561 | 86.6561 |
| ron_change_ohm | 29.8999 | 19.8669 | 19.9098 | 26.7345 | 26.7345 |
| tap_ron_ohm | 124.969 | 111.751 | 114.998 | 118.342 | 118.342 |
| leak_sum_pa | 1.60829 | 0.227095 | 8.87118 | 0.072507 | 0.0728262 |
| leak_ladder_pa | 1.07833 | 0.34372 | 1.98374 | 0.0509177 | 0.0509177 |
| leak_pad_pa | 0.903276 | 0.306261 | 0.92534 | 0.0269988 | 0.0263019 |
| leak_pa | 1.60829 | 0.34372 | 8.87118 | 0.072507 | 0.0728262 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| mux_resistance | at most 150 ohm | 104.902 met | 69.9295 met | 79.9749 met | 86.6561 met | 86.6561 met |
| mux_resistance_change | at most 50 ohm | 29.8999 met | 19.8669 met | 19.9098 met | 26.7345 met | 26.7345 met |
| mux_tap_resistance | at most 150 ohm | 124.969 met | 111.751 met | 114.998 met | 118.342 met | 118.342 met |
| mux_leakage | at most 20 pA | 1.60829 met | 0.34372 met | 8.87118 met | 0.072507 met | 0.0728262 met |
| mux_leakage_sum | at most 20 pA | 1.60829 met | 0.227095 met | 8.87118 met | 0.072507 met | 0.0728262 met |
| mux_leakage_ladder | at most 20 pA | 1.07833 met | 0.34372 met | 1.98374 met | 0.0509177 met | 0.0509177 met |
| mux_leakage_pad | at most 20 pA | 0.903276 met | 0.306261 met | 0.92534 met | 0.0269988 met | 0.0263019 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 06:36:50 | 06:36:51 | 06:36:53 | 06:36:56 | 06:36:56 |
| CPU s | 3 | 5 | 3 | 2 | 3 |

Netlists: Extracted netlists.

## array_switch

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| ron_ohm | 104.443 | 92.5078 | 95.9153 | 98.6095 | 98.6095 |
| ron_change_ohm | 29.4217 | 31.8096 | 25.9825 | 30.9701 | 30.9701 |
| idle_leak_na | 0.00441163 | 4.64961E-06 | 0.00503103 | 1.41452E-05 | 1.41452E-05 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| array_switch_resistance | at most 150 ohm | 104.443 met | 92.5078 met | 95.9153 met | 98.6095 met | 98.6095 met |
| array_switch_resistance_change | at most 50 ohm | 29.4217 met | 31.8096 met | 25.9825 met | 30.9701 met | 30.9701 met |
| array_switch_idle_leakage | at most 0.2 nA | 0.00441163 met | 4.64961e-06 met | 0.00503103 met | 1.41452e-05 met | 1.41452e-05 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 06:36:58 | 06:36:58 | 06:36:59 | 06:36:59 | 06:37:00 |
| CPU s | 1 | 1 | 1 | 1 | 1 |

Netlists: Configured netlists.

## vco

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| fmax_mhz | 11.9723 | 28.4202 | 17.1288 | 17.3737 | 20.8538 |
| fmin_khz | 0 | 0 | 0 | 0 | 0 |
| alpha_1meg | 0.472297 | 0.789077 | 0.487829 | 0.603372 | 0.616057 |
| tground_ns | 13.086 | 11.703 | 12.059 | 13.574 | 11.198 |
| gap_ns | 3.05 | 2.663 | 2.328 | 3.14 | 2.479 |
| ttransfer_ns | 133.279 | 136.346 | 136.398 | 133.077 | 136.61 |
| settle_mv | 0.09 | 0.048 | 0.076 | 0.128 | 0.076 |
| idd_ua | 16.9133 | 24.0699 | 19.0823 | 19.7209 | 19.3651 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| vco_top | at least 6.5 MHz | 11.9723 met | 28.4202 met | 17.1288 met | 17.3737 met | 20.8538 met |
| vco_floor | at most 60 kHz | 0 met | 0 met | 0 met | 0 met | 0 met |
| loop_alpha | at least 0.3 and at most 1.0 | 0.472297 met | 0.789077 met | 0.487829 met | 0.603372 met | 0.616057 met |
| ground_phase | at least 10 and at most 25 ns | 13.086 met | 11.703 met | 12.059 met | 13.574 met | 11.198 met |
| phase_gap | at least 2 ns | 3.05 met | 2.663 met | 2.328 met | 3.14 met | 2.479 met |
| transfer_phase | at least 130 ns | 133.279 met | 136.346 met | 136.398 met | 133.077 met | 136.61 met |
| transfer_settling | at most 0.5 mV | 0.09 met | 0.048 met | 0.076 met | 0.128 met | 0.076 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 06:37:00 | 06:37:00 | 06:39:42 | 06:40:43 | 07:08:34 |
| CPU s | 162 | 223 | 162 | 170 | 199 |

Netlists: Extracted netlists.

## period

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| period_us | 1.68444 | 1.32409 | 1.32699 | 1.68614 | 1.32451 |
| gain_error_pct | 12.296 | 11.7277 | 11.5342 | 12.4092 | 11.699 |
| swing_pct | 100 | 100 | 99.998 | 100 | 100 |
| period_dev_pct | 0.010686 | 0.00264333 | 0.00056519 | 0.00222402 | 0.00113249 |
| first_edge_cycles | 10.9932 | 9.81129 | 10.2742 | 10.9041 | 10.4251 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| period_typical | at most 2.0 % | 12.296, not held (tt only) | 11.7277, not held (tt only) | 11.5342, not held (tt only) | 12.4092, not held (tt only) | 11.699, not held (tt only) |
| period_corners | at most 15.0 % | 12.296 met | 11.7277 met | 11.5342 met | 12.4092 met | 11.699 met |
| output_swing | at least 90.0 % of supply | 100 met | 100 met | 99.998 met | 100 met | 100 met |
| period_deviation | at most 1.0 % | 0.010686 met | 0.00264333 met | 0.00056519 met | 0.00222402 met | 0.00113249 met |
| first_edge_delay | at least 1 | 10.9932 met | 9.81129 met | 10.2742 met | 10.9041 met | 10.4251 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 1 | 1 | 1 | 1 | 1 |
| Started (UTC) | 06:43:33 | 06:44:20 | 06:45:23 | 06:46:15 | 06:46:16 |
| CPU s | 47 | 63 | 53 | 50 | 59 |

Netlists: Configured netlists.

## ladder

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| ratio_error_pct | 0.102419 | 0.0326643 | 0.393276 | 0.0680038 | 0.197355 |
| period_dev_pct | 0.0267797 | 0.00819493 | 0.00192888 | 0.00291919 | 0.00336019 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| ladder_corners | at most 1.5 % | 0.102419 met | 0.0326643 met | 0.393276 met | 0.0680038 met | 0.197355 met |
| ladder_deviation | at most 1.0 % | 0.0267797 met | 0.00819493 met | 0.00192888 met | 0.00291919 met | 0.00336019 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 06:47:05 | 06:47:16 | 06:49:25 | 06:51:00 | 06:52:36 |
| CPU s | 140 | 225 | 192 | 152 | 212 |

Netlists: Configured netlists.

## Missed rows

Every row held at every crossing.
