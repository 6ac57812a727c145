# lapperiod datasheet

lapperiod converts the resistance of one gas sensor into the period of a square wave, 0.5 us per 100 kOhm, and counts 64 periods of it against a 50 MHz reference. It is built for a carbon-black and polymer electronic-nose array on SKY130, one converter per row of the sensor chip, and runs from 1.62 to 1.98 V at -20 to 85 C.

A switched-capacitor charge-balance loop sets the period. The sensor current flows into the summing node of an integrator, a MIM capacitor Csw clocked by the oscillator takes a fixed charge out of that node every cycle, and the integrator tunes a Schmitt-trigger relaxation oscillator until both charges balance. Both loop voltages come from one divider, so the period depends on the sensor and Csw only:

    T_osc = Csw * (R + R0) * a / (1 - a)        T_out = 2 * T_osc        a = 2/3, Csw = 1.25 pF

## Features

- 5 ps per ohm (0.5 us per 100 kOhm) from 100 kOhm to 1 MOhm, within 0.5 % of reading from the best-fit line at every corner
- Period independent of the supply to 0.2 % from 1.62 to 1.98 V
- Phase margin and settling held with up to 50 pF of sensor and line capacitance at the pad, and the 100 kOhm period within 0.1 % with 50 pF (not yet with 5 to 20 pF, see Limitations)
- Rail-to-rail output with 50 % duty, divided by two from the oscillator
- 16-bit count of 50 MHz reference cycles over 64 output periods, 16 counts per kOhm
- On-chip self-test through a 100, 200, 400 and 800 kOhm res_high_po ladder, judged in logic
- Time-out at full scale, so an open sensor reads 65535 with overflow set
- Real-number SystemVerilog model for chip-level simulation

## Block diagram

    vdd - array switch - sensor - sens - pad gate - 5 kOhm ------------+
    vdd - tap switch sel[4:1] - ladder - ladder gate ------------ sum -+--- Ci ---+
                                                                   |              |
    vdd - divider - vcm --------------------------------- (+) integrator - vctl - VCO - /2 - out
    bias (constant gm, start-up) - integrator, VCO                 |          |                |
                                                    Csw switches <- phases ---+                |
    clk_ref, en, test_en ------------------------------------------------------------- lp_counter
                                                  sel[4:0] <- count, valid, tap, overflow, st_done, st_pass

The analog macro lapperiod holds the loop, the mux and the ladder. The counter lp_counter is synthesized on sky130_fd_sc_hd beside it and drives the macro's sel inputs.

## Ports

| Port | Direction | Block | Description |
|---|---|---|---|
| vdd, vss | supply | both | 1.62 to 1.98 V |
| sens | analog in | lapperiod | sensor pad, held at vcm = 2/3 vdd while the loop runs |
| en | in | both | high runs the converter; low powers it down, shorts Ci, holds out low, clears the output divider and resets the counter asynchronously |
| test_en | in | lp_counter | high runs the self-test through the ladder |
| clk_ref | in | lp_counter | 50 MHz reference |
| sel[4:0] | lp_counter to lapperiod | both | one-hot select: sel[0] closes the pad gate, sel[k] tap switch k and the ladder gate |
| out | out | lapperiod | rail-to-rail square wave, 5 ps per ohm |
| count[15:0] | out | lp_counter | reference cycles in 64 output periods |
| valid | out | lp_counter | one clk_ref cycle high when count is new |
| tap[1:0] | out | lp_counter | ladder tap of the reported count during the self-test (0 to 3 for 100 to 800 kOhm) |
| overflow | out | lp_counter | count reached 65535 before the window closed |
| st_done, st_pass | out | lp_counter | self-test finished, and all three tap ratios within 2.00 +- 1.5 % |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Sensor resistance | 100 kOhm to 1 MOhm (specified), up to 4.1 MOhm before the count overflows at typical |
| Sensor capacitance | up to 50 pF in all at the pad, from the pad to vss, across the sensor, or split between them |
| Pad capacitance | 1 pF with the kit's ESD diodes (bench fixture) |
| Reference clock | 50 MHz |
| en | low until vdd and clk_ref are valid |

### Sensor array switch

The array switch that selects a column belongs to the sensor chip. The converter's figures hold only with a switch that meets these conditions.

| Condition | Limit | Bench fixture switch |
|---|---|---|
| On-resistance at ss, 1.62 V and -20 C | under 150 ohm | 101 ohm |
| Change of on-resistance from 1.62 to 1.98 V | under 50 ohm | 36 ohm at worst |
| Off leakage of all idle columns of a row into the pad at ff, 1.98 V and 85 C, with VDD/3 across each switch | under 0.2 nA | 0.00503 nA for seven columns |

The fixture's figures come from the array_switch bench in the CI run of commit ed64b88, on the schematic. The fixture's switch is a pfet_01v8 of W 120 um (two fingers around one shared drain) and L 0.5 um. A pfet_01v8 of L 0.15 um leaks about 68 nA a column at fast_hot, which would make the error 16.9 % of reading there.

### Sensor capacitance

The sensor, the row line and the array switches of every column put capacitance on the pad. A 5 kOhm res_high_po between the pad gate and the summing node holds that capacitance off the integrator's loop, so the converter keeps its figures with up to 50 pF in all at the pad, from the pad to vss, across the sensor, or split between them. The rows stability_cap_pad, stability_cap_across and stability_cap_split hold the phase margin with 50 pF in each of those places, cap_period_move holds the period at 100 kOhm in a 50 pF column within 0.1 % of the period in a 2 pF column, and cap_settling holds the settling into a 50 pF column to the settling row's 200 us. The resistor is part of R0 on the pad path only, so the ladder and the self-test do not see it. With 5 to 20 pF on the pad the 100 kOhm period moves by up to 0.18 %, more than with 50 pF, and the row cap_period_move_light that holds those loads is open (see Limitations).

## Transfer function

The output period is a straight line in the sensor's resistance with an offset:

    T_out = k * (R + R0)

k and R0 are the slope and intercept of the best-fit line through 100 kOhm, 200 kOhm, 500 kOhm and 1 MOhm (rows linearity_slope, linearity_slope_corners and linearity_intercept). R0 holds the pad's 5 kOhm series resistor, the pad gate and the fixture's array switch, and the integrator's tracking error at the end of each transfer phase, less the mean dip of the summing node. k follows Csw and so carries the kit's MIM corners.

| Corner | k (ps per ohm) | R0 (ohm) | Period at 300 kOhm (us) |
|---|---|---|---|
| tt | 4.912 | 5465 | 1.5000 |
| slow_cold | 5.503 | 6189 | 1.6846 |
| fast_hot | 4.353 | 4826 | 1.3265 |

At tt process and 1.8 V, R0 reads 5350 ohm at -20 C, 5464 ohm at 27 C and 5668 ohm at 85 C, a drift of +318 ohm over the range, about 3 ohm per K, most of it the series resistor's temperature coefficient, while k moves by 0.08 % (runs/drift.md, `make drift`, extracted cells). The kit's MIM capacitor carries no temperature coefficient in ngspice, so the drift of k holds only the other terms. The figures in the table come from the CI run named under Electrical characteristics.

Csw is trimmed so that 300 kOhm reads 1.5 us at tt. The slope at tt is therefore 1.8 % under 5 ps per ohm and R0 is over the 4 kOhm that a trim for the slope needs (both rows are open, see Limitations), so a sensor chip that needs absolute resistance should calibrate k and R0, for example against two known resistors on the sensor row. The ladder's self-test does not replace that calibration (see Self-test).

## Electrical characteristics

Every figure below comes from the CI run named here, `signoff run` on both configurations (`.ci/run` in a clean clone of commit ed64b88 with an empty HOME on 8 cores, 21 min 57 s and 162.0 CPU-minutes, SIGNOFF OPEN on the converter with only the three rows of the pending list failing, and SIGNOFF PASS on the drawn cells). Rows whose status reads fail are the three on the pending list, described under Limitations. The converter benches simulate all seven analog cells (lp_bias, lp_divider, lp_ladder, lp_mux, lp_integrator, lp_sc and lp_vco) from their extracted layouts, capacitance only, with the top-level wires between the cells as estimated wire loads, because the cells are not yet assembled into one drawn macro. The Source column says "extracted cells" for those benches. The model row compares lp_model in Icarus, with parameters from block simulations at the same corner, with the converter on transistors. The counter's rows come from its RTL in Icarus (logic, reset) and from the stock flow (flow). In that run the supply current added the current of the counter's synthesized netlist on the kit's cells to the converter's. The bench now simulates the routed counter extracted from its layout, and supply_current reads 77.47 uA at tt, 23.04 uA of it the counter's, in its wait (`signoff sim` at commit e608bae, see Counter current as routed in [the design notes](design_notes.md)). The noise figure is an estimate from .noise of the frozen transfer phase, because ngspice has no periodic noise analysis. The oscillator's rows, biased by the extracted lp_bias, and the phase margin with sensor capacitance run only in the drawn cells' configuration, on the same extracted cells as the converter benches. Margin is the distance of the worst figure from its limit, as a share of the limit. The mismatch column gives the range of the samples, or for the ladder ratio the 3-sigma band about the mean that the row judges.

<!-- made by scripts/results_table.py signoff/lapperiod.toml build/signoff/lapperiod -->
| Row | Limit | tt | slow_cold | fast_hot | Mismatch | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| period_typical | at most 2 % | 0.001167 |  |  |  | 100 % | extracted cells | pass |
| period_corners | at most 15 % | 0.001167 | 12.3 | 11.57 |  | 18 % | extracted cells | pass |
| output_swing | at least 90 % of supply | 100 | 100 | 100 |  | 11 % | extracted cells | pass |
| linearity | at most 0.5 % of reading | 0.0679 | 0.08195 | 0.08537 |  | 83 % | extracted cells | pass |
| ladder_ratio | at most 1.5 % |  |  |  | tt, 3sigma of 10 samples, 0.01289 to 0.3373 | 78 % | extracted cells | pass |
| noise | at most 0.02 % rms | 0.002294 | 0.002431 |  |  | 88 % | extracted cells | pass |
| settling | at most 200 us | 25.86 | 31.13 | 25.96 |  | 84 % | extracted cells | pass |
| supply | at most 0.2 % | 0.0205 | 0.02107 | 0.04051 |  | 80 % | extracted cells | pass |
| stability | at least 60 deg | 81.5 | 86.45 | 76.18 |  | 27 % | extracted cells | pass |
| startup | at most 20 us | 0.2041 | 0.3218 | 0.1407 |  | 98 % | extracted cells | pass |
| startup_current | at least 0.5 uA | 0.9779 | 0.7287 | 1.381 |  | 46 % | extracted cells | pass |
| supply_current | at most 90 uA | 73.36 |  |  |  | 18 % | extracted cells and counter cells | pass |
| model | at most 0.5 % | 0.02763 | 0.01312 | 0.03061 |  | 94 % | model against extracted cells | pass |
| linearity_wide (stretch) | at most 0.5 % of reading | 0.08909 |  |  |  |  | extracted cells | printed, gates nothing |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL around the model | pass |
| reset_test | at most 0 | 0 |  |  |  |  | RTL | pass |
| flow_setup | at least 0 ns | 10.58 |  |  |  |  | routed counter | pass |
| flow_hold | at least 0 ns | 0.1076 |  |  |  |  | routed counter | pass |
| flow_violations | at most 0 | 0 |  |  |  |  | routed counter | pass |
| cap_period_move | at most 0.1 % | 0.04196 | 0.00342 | 0.03942 |  | 58 % | extracted cells | pass |
| cap_period_move_light | at most 0.1 % | 0.1669 | 0.1779 | 0.161 |  | -78 % | extracted cells | fail |
| cap_period_deviation | at most 1 % | 0.004821 | 0.02134 | 0.003833 |  | 98 % | extracted cells | pass |
| cap_settling | at most 200 us | 29.65 | 29.79 | 24.85 |  | 85 % | extracted cells | pass |
| cap_settling_deviation | at most 1 % | 0.0007896 | 0.01548 | 0.001006 |  | 98 % | extracted cells | pass |
| ladder_corners | at most 1.5 % | 0.1838 | 0.1759 | 0.2582 |  | 83 % | extracted cells | pass |
| supply_mismatch | at most 0.2 % | 0.08627 |  |  | 10 samples, 0.003007 to 0.08627 | 57 % | extracted cells | pass |
| open_sensor_static | at least 1311 us | 2998 | 2998 | 1837 |  | 40 % | extracted cells | pass |
| pad_short_static | at least 1311 us | 2997 | 2997 | 2998 |  | 129 % | extracted cells | pass |
| period_deviation | at most 1 % | 0.003833 | 0.006827 | 0.002262 |  | 99 % | extracted cells | pass |
| first_edge_delay | at least 1 | 10.68 | 16.79 | 5.528 |  | 453 % | extracted cells | pass |
| linearity_slope | at least 4.975 ps/ohm and at most 5.025 ps/ohm | 4.912 |  |  |  | -1 % | extracted cells | fail |
| linearity_slope_corners | at least 4.25 ps/ohm and at most 5.75 ps/ohm | 4.912 | 5.503 | 4.353 |  | 2 % | extracted cells | pass |
| linearity_intercept | at most 4000 ohm | 5464 | 6189 | 4826 |  | -55 % | extracted cells | fail |
| linearity_deviation | at most 1 % | 0.002411 | 0.008549 | 0.002737 |  | 99 % | extracted cells | pass |
| ladder_deviation | at most 1 % | 0.004565 | 0.01555 | 0.002153 |  | 98 % | extracted cells | pass |
| ladder_deviation_mismatch | at most 1 % | 0.009132 |  |  | 10 samples, 0.00203 to 0.009132 | 99 % | extracted cells | pass |
| settling_deviation | at most 1 % | 0.001822 | 0.008506 | 0.0009374 |  | 99 % | extracted cells | pass |
| supply_deviation | at most 1 % | 0.005499 | 0.003563 | 0.001319 |  | 99 % | extracted cells | pass |
| supply_deviation_mismatch | at most 1 % | 0.004812 |  |  | 10 samples, 0.0008334 to 0.004812 | 100 % | extracted cells | pass |
| isupply_deviation | at most 1 % | 0.004823 |  |  |  | 100 % | extracted cells and counter cells | pass |
| linearity_wide_deviation | at most 1 % | 0.004667 |  |  |  | 100 % | extracted cells | pass |
| array_switch_resistance | at most 150 ohm | 98.61 | 101.2 | 95.92 |  | 33 % | schematic | pass |
| array_switch_resistance_change | at most 50 ohm | 30.97 | 36.12 | 25.98 |  | 28 % | schematic | pass |
| array_switch_idle_leakage | at most 0.2 nA | 1.415e-05 | 4.634e-06 | 0.005031 |  | 97 % | schematic | pass |
| divider_ratio | at most 0.2 % | 1.302e-11 | 5.318e-11 | 7.594e-12 |  | 100 % | extracted cells | pass |

### Drawn cells on their own (signoff/lapperiod_core.toml)

This configuration holds DRC, LVS and extraction of every drawn cell, and the rows of the cells on their own extractions.

<!-- made by scripts/results_table.py signoff/lapperiod_core.toml build/signoff/lapperiod_core -->
| Row | Limit | tt | slow_cold | fast_hot | Mismatch | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| stability | at least 60 deg | 81.5 | 86.45 | 76.18 |  | 27 % | extracted cells | pass |
| stability_cap_pad | at least 60 deg | 93.6 | 95.16 | 91.14 |  | 52 % | extracted cells | pass |
| stability_cap_across | at least 60 deg | 94.34 | 98.51 | 91.54 |  | 53 % | extracted cells | pass |
| stability_cap_split | at least 60 deg | 93.8 | 96.02 | 91.25 |  | 52 % | extracted cells | pass |
| mux_resistance | at most 150 ohm | 86.66 | 103.3 | 79.97 |  | 31 % | extracted cells | pass |
| mux_resistance_change | at most 50 ohm | 26.73 | 38.39 | 19.91 |  | 23 % | extracted cells | pass |
| mux_tap_resistance | at most 150 ohm | 118.3 | 121.7 | 115 |  | 19 % | extracted cells | pass |
| mux_leakage | at most 20 pA | 0.07283 | 0.06454 | 8.871 |  | 56 % | extracted cells | pass |
| mux_leakage_sum | at most 20 pA | 0.07283 | 0.06354 | 8.871 |  | 56 % | extracted cells | pass |
| mux_leakage_ladder | at most 20 pA | 0.05092 | 0.0466 | 1.984 |  | 90 % | extracted cells | pass |
| mux_leakage_pad | at most 20 pA | 0.02695 | 0.06454 | 0.9253 |  | 95 % | extracted cells | pass |
| bias_startup | at most 20 us | 0.2018 | 0.3196 | 0.1395 |  | 98 % | extracted cells | pass |
| bias_startup_current | at least 0.5 uA | 0.9779 | 0.7287 | 1.381 |  | 46 % | extracted cells | pass |
| bias_enable_time | at most 20 us | 0.425 | 0.4855 | 0.3682 |  | 98 % | extracted cells | pass |
| vco_top | at least 6.5 MHz | 18.97 | 7.936 | 28.56 |  | 22 % | extracted cells | pass |
| vco_floor | at most 60 kHz | 0 | 0 | 0 |  | 100 % | extracted cells | pass |
| loop_alpha | at least 0.3 and at most 1 | 0.6104 | 0.6273 | 0.5937 |  | 37 % | extracted cells | pass |
| ground_phase | at least 10 ns and at most 25 ns | 12.48 | 13.45 | 13.7 |  | 25 % | extracted cells | pass |
| phase_gap | at least 2 ns | 2.822 | 3.771 | 2.5 |  | 25 % | extracted cells | pass |
| transfer_phase | at least 130 ns | 134.7 | 131.8 | 134.8 |  | 1 % | extracted cells | pass |
| ground_phase_mismatch | at least 10 ns and at most 25 ns | 13.3 |  |  | 10 samples, 11.42 to 13.3 | 14 % | extracted cells | pass |
| phase_gap_mismatch | at least 2 ns | 2.539 |  |  | 10 samples, 2.539 to 3.119 | 27 % | extracted cells | pass |
| transfer_phase_mismatch | at least 130 ns | 132.8 |  |  | 10 samples, 132.8 to 136.2 | 2 % | extracted cells | pass |
| transfer_settling | at most 0.5 mV | 0.099 | 0.161 | 0.062 |  | 68 % | extracted cells | pass |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The noise figure is an estimate from .noise of the frozen transfer phase, because ngspice has no periodic noise analysis. Margin is the distance of the worst figure from its limit, as a share of the limit.

The plots are made by scripts/plots.py (`make plots`) from the same run, with the converter on transistors and every cell extracted, and the model's curves from runs/model_sweep.csv, the model sweep named under Model.

![Output period against sensor resistance](period_vs_resistance.png)

![Error from the best-fit line](linearity_error.png)

![Period after a step from 100 kOhm to 1 MOhm](settling.png)

## Limitations

These figures miss their rows in the CI run named under Electrical characteristics and stand on the project's pending list.

| Row | Limit | Worst figure | What it means for the sensor chip |
|---|---|---|---|
| cap_period_move_light | at most 0.1 % | 0.178 % at slow_cold | With 5 to 20 pF on the pad the 100 kOhm period moves by up to that share from its value with the 2 pF column, against 0.04 % with 50 pF. Keep a row's capacitance constant between calibration and use, or hold it at 50 pF. |
| linearity_intercept | at most 4000 ohm | 6189 ohm at slow_cold | R0 is larger than planned, so the 300 kOhm period is longer than k times 300 kOhm by that share. |
| linearity_slope | within 0.5 % of 5 ps per ohm at tt | 4.912 ps per ohm | The gain is trimmed for 1.5 us at 300 kOhm instead of for the slope. |

## Counter

lp_counter synchronizes out, en and test_en with two flip-flops each and counts clk_ref cycles between rising edges of the synchronized out. Only seven flip-flops are clocked on every clk_ref edge. The running count is split in three parts, and each part above the lowest is clocked only on the carry out of the parts below it or when the count is loaded, so the count stays exact to one cycle. The register groups that load on events sit behind five sky130_fd_sc_hd__dlclkp gates, which hang behind one event gate that opens only in a cycle in which one of the groups loads. None of these groups is clocked while the counter waits.

| Registers | Clocked |
|---|---|
| out and test_en synchronizers, out's edge detector, running count bits 1:0 (in Gray code) | every clk_ref cycle |
| running count bits 4:2 | once in 4 cycles |
| running count bits 15:5, en synchronizer | once in 32 cycles, and on every cycle while en is low and until its release is synchronized |
| count, overflow and tap | on a report |
| time-out limit | at the end of a wait, on the opening edge, on a report and in the 19 cycles of the ratio check |
| window edge count | on each rising edge of out in a window |
| ratio check | in the 19 cycles of the ratio check |
| phase, self-test state, valid, st_done and st_pass | on a change of test_en, at the end of a wait, on the opening edge, on a report, in the cycle after it and at the end of the ratio check |

| Step | What the counter does |
|---|---|
| Wait | After en rises, and after every tap change, it waits 16384 clk_ref cycles (328 us) while the loop settles. |
| Window | A window opens on the next rising edge of out and closes on the 64th rising edge after it. The next window opens on the next rising edge. |
| Report | count takes the reference cycles of the window and valid is high for one clk_ref cycle. count reads 16 per kOhm, for example 4800 at 300 kOhm. |
| Time-out | A window that has not closed 65535 cycles after the start of its wait for the opening edge reports 65535 with overflow and valid set. |

The time-out starts with the wait for the opening edge, because an open sensor or a pad shorted to vss stops the oscillator and gives no edge at all. The count overflows above about 4.1 MOhm at typical.

en low resets the counter at once, and its release is synchronized to clk_ref. Hold en low until vdd and clk_ref are valid, because a counter that powers up with en high is never reset. sel is decoded from a test flag and a Gray-coded tap register, so it is one-hot for every register value.

## Self-test

Raise test_en to run the self-test. The counter selects the 100, 200, 400 and 800 kOhm taps in turn, waits 16384 cycles after each change, and reports each count with its tap on tap[1:0] (0 for 100 kOhm to 3 for 800 kOhm) and a valid pulse. It judges each count against the one before it without a divider, bit by bit during the first 19 cycles of the next wait: the ratio must be 2.00 within 1.5 %. After the fourth tap it sets st_done, and st_pass if all three ratios passed and no window timed out. A tap that times out still leads to st_done, with st_pass low.

The result stays until test_en falls. The counter then clears st_done and st_pass, returns to the pad and waits 16384 cycles before its next window. Raising or dropping test_en in the middle of a window discards that window.

The ladder's units and the tap switches are on the chip, so the self-test checks the loop, Csw, the divider, the mux and the counter without a sensor. The ratio depends on R0 (about R0 / 200 kOhm) and on the ladder's matching, not on the absolute value of the resistors or of Csw.

What the self-test cannot see: the pad path. The pad gate, the pad's 5 kOhm series resistor, the sensor chip's array switch and any leakage or capacitance at the pad are outside the ladder path, so R0 of the pad path, its drift and the period's move with sensor capacitance are not checked. Because the self-test judges ratios, it does not see k either: a Csw or a divider ratio that is off by a few percent passes, as long as the loop stays linear. A tap ratio of 2.00 within 1.5 % bounds the ladder path's R0 to about 3 kOhm and the loop's own non-linearity between 100 and 800 kOhm.

## Operation

Hold en low until vdd and clk_ref are valid, then raise it. The bias starts, the integrator starts from vcm, and the loop settles within about 15 us at 100 kOhm and 30 us at 300 kOhm. out stays low until the oscillator's first cycle ends, so its first rising edge is a real toggle (row first_edge_delay), but the first periods are still those of the settling loop. The counter's first window opens 328 us after en rises.

Pulse en low at every change of the array column. The counter then waits 16384 cycles before it counts again, so no window is taken while the loop slews to the new sensor. Without that pulse, the first window after the change is cut by the slewing loop and is still flagged valid. Around the model, the first count after an unpulsed change from 1 MOhm to 100 kOhm reads 1659 against 1603 (logic bench). The period after a step from 100 kOhm to 1 MOhm is within 0.1 % of its final value 31.1 us after the step at worst (slow_cold, row settling).

An open sensor or a pad shorted to vss leaves no current to balance the packets. The loop drives vctl to its upper rail, where the oscillator stops or gives edges milliseconds apart, and out stays static for longer than the counter's time-out. The counter then reports 65535 with overflow set. A pad shorted to vdd runs the loop at its top frequency and gives a small count.

A sensor above about 4.1 MOhm at typical overflows the count. The converter still runs up to at least 3 MOhm within 0.5 % of reading from the best-fit line at typical (the stretch row linearity_wide).

## Model

rtl/lp_model.sv is a real-number SystemVerilog model of the analog macro, with the same ports except that sens carries the sensor's resistance in ohm and vdd and vss are real. It computes the balance period from the equation above, with R0 = R_array + R_series + R_gate + R_loop for the pad and R_tap + R_gate + R_loop for a tap, where R_series is the pad path's 5 kOhm resistor, and the integrator's offset Vos as its own term:

    T_osc = Csw * (vcm + Vos) * (R + R0) / (vdd - vcm - Vos)        vcm = a * vdd

After a step it approaches the new period by the share alpha at each oscillator cycle. It stops the oscillator below 60 kHz, so an open sensor keeps out static, and en low stops it at once with out low.

Its parameters come from block simulations at each corner (the model bench). R_loop is the integrator's tracking error at the end of the transfer phase, 1 / (4 pi GBW Ci), less a smaller mean deviation of the summing node, both read from a simulation of the summing node at the loop's frequency. runs/model_sweep.md lists the parameters at each corner and the model's period from 100 kOhm to 3 MOhm, from a run of commit 0de40a8 with the pad path's 5 kOhm resistor and the present trim of Csw (R0 of 5359 ohm and Csw of 1.2278 pF at tt). The model row of the table compares the model with the converter on transistors at 300 kOhm.

The model has no noise and no slewing, so it shows neither the converter's resolution nor its settling time after a large step.

## Layout

Every analog cell is drawn: the core (lp_integrator, lp_sc, lp_mux, lp_divider and lp_ladder), the oscillator lp_vco and the bias lp_bias, each a cell with its ports labelled on metal. layout/lapperiod.py draws them with klayout.db (the core cells and the shape helpers in layout/core.py, lp_vco in layout/vco.py and lp_bias in layout/bias.py), and every cell passes Magic DRC with zero errors and netgen LVS. Csw and Ci are arrays of equal cap_mim_m3_1 units, the ladder and divider units are interleaved with dummy units at both ends, and the integrator's input pair is common centroid. In lp_bias the one-to-four pair is drawn in common centroid with the single unit in the middle, the mirror copies around their diode, and the set resistor as four units with dummies. In lp_vco the starved-delay and one-shot mirrors lie in one row beside the bias diode that they copy, and each latch is drawn as a mirrored pair. The wires between the cells are not drawn yet, and the benches carry them as estimated wire loads.

| Cell | Bounding box (um2) |
|---|---|
| lp_integrator | 66258 |
| lp_divider | 11035 |
| lp_mux | 11071 |
| lp_ladder | 9894 |
| lp_sc | 2030 |
| lp_vco | 25713 |
| lp_bias | 5885 |
| Core, sum of the five core cells | 100288 |
| All seven cells | 131886 |
| lp_counter, placed by the stock flow without fill and taps | 5242.5 |

The areas are the cells' bounding boxes in the GDS that `make layout` draws at commit ed64b88, the layout of the CI run named above.

![Drawn cells](cells_layout.png)
