# Corner crossings of the block benches

Each block's shortest bench was run once at the crossings of process, supply, temperature and
passives below, which the specification's ranges allow beyond the three sign-off corners. These runs are
not part of CI. The crossings are defined in runs/crossings.toml, which includes the project's
configuration and adds only the corners below.

| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| slow_hot_low | ss | 1.62 | 85 | high |
| fast_cold_high | ff | 1.98 | -20 | low |
| fast_hot_low | ff | 1.62 | 85 | low |
| typical_passives_high | tt | 1.8 | 27 | high |
| typical_passives_low | tt | 1.8 | 27 | low |

Every case was made by `signoff sim runs/crossings.toml BENCH --corner CROSSING --samples 0 -j 1`,
started by scripts/crossings.sh after `make layout`, two cases at a time. Rows that carry mismatch
samples are left out, because each case is one run without mismatch. A row that the specification
holds at fewer corners is printed with its value but not judged. lp_divider, lp_ladder, lp_mux,
lp_integrator and lp_sc are simulated from their extracted layouts (capacitance only), and lp_bias,
lp_vco and the bench fixture from their schematics.

The cases started from commit 63bc3d1 with local changes in layout/core.py, signoff/lapperiod.toml.

Note that these files changed while the cases ran, so a case that started before the change used the earlier file. Each case keeps its deck and netlists in its folder under build/crossings.

- benches/ladder.sp (now dated 03:50:29 UTC)
- benches/supply.sp (now dated 03:39:22 UTC)
- benches/sweep.sp (now dated 03:51:26 UTC)
- build/gds/lp_divider.gds (now dated 03:57:06 UTC)
- build/gds/lp_integrator.gds (now dated 03:57:06 UTC)
- build/gds/lp_ladder.gds (now dated 03:57:06 UTC)
- build/gds/lp_mux.gds (now dated 03:57:06 UTC)
- build/gds/lp_sc.gds (now dated 03:57:06 UTC)
- cells/lp_sc.spice (now dated 03:57:05 UTC)

## startup

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| time_us | 0.102978 | 0.104265 | 0 | 0.124951 | 0.100034 |
| bias_ua | 0.958479 | 1.03361 | 1.30894 | 0.845622 | 1.15873 |
| itotal_ua | 3.83181 | 4.13464 | 5.19447 | 3.38204 | 4.63418 |
| ioff_na | 0.0659274 | 0.0348211 | 0.115408 | 0.0276874 | 0.0276875 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| startup | at most 20 us | 0.102978 met | 0.104265 met | 0 met | 0.124951 met | 0.100034 met |
| startup_current | at least 0.5 uA | 0.958479 met | 1.03361 met | 1.30894 met | 0.845622 met | 1.15873 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 03:23:12 | 03:23:12 | 03:23:15 | 03:23:16 | 03:23:19 |
| CPU s | 3 | 4 | 4 | 4 | 4 |

Netlists: Schematic of lp_bias.

## stability

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| pm_deg | 73.1235 | 60.5302 | 61.0459 | 71.8164 | 61.3032 |
| gbw_mhz | 2.81999 | 5.16926 | 4.71306 | 2.92763 | 5.04039 |
| gain_db | 74.7773 | 76.8795 | 70.6026 | 76.492 | 76.4315 |
| offset_lo_mv | -0.162259 | -0.275759 | -0.296099 | -0.236972 | -0.209994 |
| offset_hi_mv | -0.0814206 | -0.16529 | -0.18867 | -0.140948 | -0.117915 |
| vd1_lo_v | 1.06847 | 1.42958 | 1.20991 | 1.25728 | 1.22613 |
| idd_ua | 17.571 | 19.2596 | 23.6715 | 15.6351 | 21.3435 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| stability | at least 60 deg | 73.1235 met | 60.5302 met | 61.0459 met | 71.8164 met | 61.3032 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 03:23:19 | 03:23:22 | 03:23:30 | 03:23:32 | 03:23:40 |
| CPU s | 11 | 11 | 10 | 11 | 11 |

Netlists: Schematic of lp_bias, lp_vco.

## mux

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| ron_ohm | none | 69.9295 | 79.9749 | 86.6561 | 86.6561 |
| ron_change_ohm | none | 19.8447 | 19.9098 | 26.7345 | 26.7345 |
| tap_ron_ohm | none | 111.751 | 114.998 | 118.342 | 118.342 |
| leak_sum_pa | none | 0.0136248 | 8.93395 | 0.13497 | 0.13497 |
| leak_ladder_pa | none | 0.0148599 | 1.9882 | 0.0505925 | 0.0505925 |
| leak_pad_pa | none | 0.0139718 | 0.847539 | 0.0690303 | 0.0690303 |
| leak_pa | none | 0.0148599 | 8.93395 | 0.13497 | 0.13497 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| mux_resistance | at most 150 ohm | **not measured** | 69.9295 met | 79.9749 met | 86.6561 met | 86.6561 met |
| mux_resistance_change | at most 50 ohm | **not measured** | 19.8447 met | 19.9098 met | 26.7345 met | 26.7345 met |
| mux_tap_resistance | at most 150 ohm | **not measured** | 111.751 met | 114.998 met | 118.342 met | 118.342 met |
| mux_leakage | at most 20 pA | **not measured** | 0.0148599 met | 8.93395 met | 0.13497 met | 0.13497 met |
| mux_leakage_sum | at most 20 pA | **not measured** | 0.0136248 met | 8.93395 met | 0.13497 met | 0.13497 met |
| mux_leakage_ladder | at most 20 pA | **not measured** | 0.0148599 met | 1.9882 met | 0.0505925 met | 0.0505925 met |
| mux_leakage_pad | at most 20 pA | **not measured** | 0.0139718 met | 0.847539 met | 0.0690303 met | 0.0690303 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 1 | 0 | 0 | 0 | 0 |
| Started (UTC) | 03:23:43 | 03:23:50 | 03:23:51 | 03:23:53 | 03:23:55 |
| CPU s | 8 | 3 | 3 | 5 | 5 |

Netlists: Configured netlists.

## array_switch

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| ron_ohm | 104.443 | 92.5078 | 95.9153 | 98.6095 | 98.6095 |
| ron_change_ohm | 29.4217 | 31.8096 | 25.9825 | 30.9701 | 30.9701 |
| idle_leak_na | 0.0044123 | 5.31151E-06 | 0.00503132 | 1.48072E-05 | 1.48072E-05 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| array_switch_resistance | at most 150 ohm | 104.443 met | 92.5078 met | 95.9153 met | 98.6095 met | 98.6095 met |
| array_switch_resistance_change | at most 50 ohm | 29.4217 met | 31.8096 met | 25.9825 met | 30.9701 met | 30.9701 met |
| array_switch_idle_leakage | at most 0.2 nA | 0.0044123 met | 5.31151e-06 met | 0.00503132 met | 1.48072e-05 met | 1.48072e-05 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 03:23:58 | 03:23:59 | 03:23:59 | 03:23:59 | 03:24:00 |
| CPU s | 1 | 1 | 1 | 1 | 1 |

Netlists: Configured netlists.

## vco

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| fmax_mhz | 15.0772 | 33.5393 | 21.2107 | 21.7109 | 25.4069 |
| fmin_khz | 0 | 0 | 0 | 0 | 0 |
| alpha_1meg | 0.481003 | 0.797647 | 0.494724 | 0.61502 | 0.619287 |
| tground_ns | 12.502 | 13.807 | 12.293 | 13.056 | 13.061 |
| gap_ns | 3.837 | 3.494 | 3.661 | 3.579 | 3.578 |
| ttransfer_ns | 133.255 | 132.774 | 133.611 | 133.293 | 132.752 |
| settle_mv | 0.189 | 0.057 | 0.078 | 0.13 | 0.078 |
| idd_ua | 4.02187 | 6.33446 | 4.93163 | 4.91196 | 4.71303 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| vco_top | at least 6.5 MHz | 15.0772 met | 33.5393 met | 21.2107 met | 21.7109 met | 25.4069 met |
| vco_floor | at most 60 kHz | 0 met | 0 met | 0 met | 0 met | 0 met |
| loop_alpha | at least 0.3 and at most 1.0 | 0.481003 met | 0.797647 met | 0.494724 met | 0.61502 met | 0.619287 met |
| ground_phase | at least 10 and at most 25 ns | 12.502 met | 13.807 met | 12.293 met | 13.056 met | 13.061 met |
| phase_gap | at least 2 ns | 3.837 met | 3.494 met | 3.661 met | 3.579 met | 3.578 met |
| transfer_phase | at least 130 ns | 133.255 met | 132.774 met | 133.611 met | 133.293 met | 132.752 met |
| transfer_settling | at most 0.5 mV | 0.189 met | 0.057 met | 0.078 met | 0.13 met | 0.078 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 0 | 0 |
| Started (UTC) | 03:24:00 | 03:24:01 | 03:25:39 | 03:26:27 | 03:27:11 |
| CPU s | 99 | 146 | 92 | 108 | 97 |

Netlists: Schematic of lp_vco.

## period

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| period_us | 1.71135 | 1.35339 | 1.35533 | 1.71475 | 1.35383 |
| gain_error_pct | 14.0901 | 9.77403 | 9.64497 | 14.3164 | 9.74483 |
| swing_pct | 100 | 100 | 99.998 | 100 | 100 |
| period_dev_pct | 0.00321383 | 0.0214277 | 0.00922288 | 0.00874763 | 0.0092331 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| period_typical | at most 2.0 % | 14.0901, not held (tt only) | 9.77403, not held (tt only) | 9.64497, not held (tt only) | 14.3164, not held (tt only) | 9.74483, not held (tt only) |
| period_corners | at most 15.0 % | 14.0901 met | 9.77403 met | 9.64497 met | 14.3164 met | 9.74483 met |
| output_swing | at least 90.0 % of supply | 100 met | 100 met | 99.998 met | 100 met | 100 met |
| period_deviation | at most 1.0 % | 0.00321383 met | 0.0214277 met | 0.00922288 met | 0.00874763 met | 0.0092331 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 1 | 1 | 1 | 1 | 1 |
| Started (UTC) | 03:28:15 | 03:28:47 | 03:30:36 | 03:31:51 | 03:33:17 |
| CPU s | 142 | 184 | 160 | 144 | 177 |

Netlists: Schematic of lp_bias, lp_vco.

## ladder

| Figure | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| ratio_error_pct | 0.164054 | 0.674923 | 0.355645 | none | 0.366087 |
| period_dev_pct | 0.0422912 | 0.120866 | 0.0166327 | none | 0.0195097 |

| Row | Limit | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|---|
| ladder_corners | at most 1.5 % | 0.164054 met | 0.674923 met | 0.355645 met | **not measured** | 0.366087 met |
| ladder_deviation | at most 1.0 % | 0.0422912 met | 0.120866 met | 0.0166327 met | **not measured** | 0.0195097 met |

| Run | slow_hot_low | fast_cold_high | fast_hot_low | typical_passives_high | typical_passives_low |
|---|---|---|---|---|---|
| signoff exit | 0 | 0 | 0 | 1 | 0 |
| Started (UTC) | 03:34:15 | 03:36:13 | 03:41:06 | 03:48:12 | 03:49:22 |
| CPU s | 411 | 721 | 497 | 378 | 543 |
| Deck's tran line | tran 2n 185u | tran 2n 185u | tran 2n 156u | tran 2n 156u | tran 2n 156u |

Netlists: Schematic of lp_bias, lp_vco.

## Missed rows

| Bench | Crossing | Row | Result |
|---|---|---|---|
| mux | slow_hot_low | mux_resistance | not measured |
| mux | slow_hot_low | mux_resistance_change | not measured |
| mux | slow_hot_low | mux_tap_resistance | not measured |
| mux | slow_hot_low | mux_leakage | not measured |
| mux | slow_hot_low | mux_leakage_sum | not measured |
| mux | slow_hot_low | mux_leakage_ladder | not measured |
| mux | slow_hot_low | mux_leakage_pad | not measured |
| ladder | typical_passives_high | ladder_corners | not measured |
| ladder | typical_passives_high | ladder_deviation | not measured |
