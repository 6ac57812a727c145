# lapperiod

lapperiod is a resistance-to-period converter for SKY130. It reads one resistive gas sensor of a carbon-black and polymer electronic-nose array and gives a rail-to-rail square wave of 0.5 us per 100 kOhm, from 100 kOhm to 1 MOhm, at 1.62 to 1.98 V and -20 to 85 C. A switched-capacitor charge-balance loop sets the period. The sensor current flows into the summing node of an integrator, a MIM capacitor of about 1.25 pF clocked by the oscillator draws a fixed charge out of that node every cycle, and the integrator tunes a Schmitt-trigger relaxation oscillator until both charges balance:

    T_out = 2 * T_osc = 4 * Csw * (R + R0) * a / (1 - a)        a = 2/3, Csw = 1.25 pF

Both loop voltages come from one divider, so the supply and the oscillator's curve cancel and only Csw and the divider ratio set the gain. The offset R0 is the pad path's series resistance and the loop's own terms, and the datasheet gives k = 4 Csw a / (1 - a) and R0 at each corner as the slope and intercept of the best-fit line, T_out = k (R + R0).

    vdd - array switch - sensor - pad - pad gate - 5 kOhm ---------+
    vdd - tap switch sel[4:1] - ladder - ladder gate -- sum -------+--- Ci ---+
                                                       |                      |
    vdd - divider - vcm ------------------------ integrator ------ vctl - VCO - /2 - out
    bias (constant gm, start-up) - integrator, VCO     |                  |
                                                       +-- Csw switches <- phases

lp_counter, a synthesized period counter on sky130_fd_sc_hd, counts 50 MHz reference cycles over 64 output periods, steps the mux through an on-chip 100 to 800 kOhm ladder for the self-test, and drives the macro's sel inputs. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the ports, the operating conditions and what the converter needs of the sensor chip's array switch, every figure at every corner, the self-test, and operation with column changes, an open sensor and overflow.

## Results

Every figure below comes from the CI run named here, `signoff run` on both configurations (`.ci/run` in a clean clone of commit ed64b88 with an empty HOME on 8 cores, 21 min 57 s and 162.0 CPU-minutes, SIGNOFF OPEN on the converter with only the three rows of the pending list failing, and SIGNOFF PASS on the drawn cells). Rows whose status reads fail are the three on the pending list, described in the datasheet's Limitations. The converter benches simulate all seven analog cells (lp_bias, lp_divider, lp_ladder, lp_mux, lp_integrator, lp_sc and lp_vco) from their extracted layouts, capacitance only, with the top-level wires between the cells as estimated wire loads, because the cells are not yet assembled into one drawn macro. The Source column says "extracted cells" for those benches. The model row compares lp_model in Icarus, with parameters from block simulations at the same corner, with the converter on transistors. The counter's rows come from its RTL in Icarus (logic, reset) and from the stock flow (flow). In that run the supply current added the current of the counter's synthesized netlist on the kit's cells to the converter's. The bench now simulates the routed counter extracted from its layout, and supply_current reads 77.47 uA at tt, 23.04 uA of it the counter's, in its wait (`signoff sim` at commit e608bae, see Counter current as routed in [the design notes](doc/design_notes.md)). The noise figure is an estimate from .noise of the frozen transfer phase, because ngspice has no periodic noise analysis. The oscillator's rows, biased by the extracted lp_bias, and the phase margin with sensor capacitance run only in the drawn cells' configuration, on the same extracted cells as the converter benches. Margin is the distance of the worst figure from its limit, as a share of the limit. The mismatch column gives the range of the samples, or for the ladder ratio the 3-sigma band about the mean that the row judges.

### Converter (signoff/lapperiod.toml)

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

Every drawn cell passes Magic DRC with zero errors and matches its schematic in netgen LVS. The seven cells take 131886 um2 of bounding box (lp_integrator 66258, lp_vco 25713, lp_divider 11035, lp_mux 11071, lp_ladder 9894, lp_bias 5885 and lp_sc 2030 um2). The five core cells take 100288 um2, and lp_mux grew from 8905 um2 with the pad's series resistor. The counter takes 5242.5 um2 of placed cells in the stock flow.

![Drawn cells: lp_integrator, lp_sc, lp_mux, lp_divider, lp_ladder, lp_vco and lp_bias](doc/cells_layout.png)

## Sensor array switch

The array switch that selects a column belongs to the sensor chip. The converter's figures hold only with a switch that meets these conditions.

| Condition | Limit | Bench fixture switch |
|---|---|---|
| On-resistance at ss, 1.62 V and -20 C | under 150 ohm | 101 ohm |
| Change of on-resistance from 1.62 to 1.98 V | under 50 ohm | 36 ohm at worst |
| Off leakage of all idle columns of a row into the pad at ff, 1.98 V and 85 C, with VDD/3 across each switch | under 0.2 nA | 0.00503 nA for seven columns |

The fixture's figures come from the array_switch bench in the CI run of commit ed64b88, on the schematic. The fixture's switch is a pfet_01v8 of W 120 um (two fingers around one shared drain) and L 0.5 um. A pfet_01v8 of L 0.15 um leaks about 68 nA a column at fast_hot, which would make the error 16.9 % of reading there.

## Set-up

On a fresh machine with the tools below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make demo` | Draws every cell and runs the whole converter, with every cell extracted, at 300 kOhm at the typical corner and prints its period |
| `make test` | Runs what CI runs: the tests of the measurement code, then draws the core, routes the counter in the stock flow and extracts it, runs `signoff run` on each configuration in signoff/ and prints the pending list |

The project needs these tools on PATH. `make` installs the Python packages and Icarus Verilog when they are missing.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending. |
| ngspice 45 | Every analog bench |
| SKY130 PDK under `$PDK_ROOT` (sky130A, sky130_fd_sc_hd) | Device models, standard cells, DRC and LVS decks |
| Magic, netgen, KLayout | DRC, LVS and extraction, run by `signoff`, and the counter's extraction (`make counter-netlist`) |
| Yosys with read_slang, OpenROAD and the OpenROAD flow under `$FLOW_HOME` | The stock flow on the counter (flow/run.sh) |
| Icarus Verilog (run with 13.0) | Counter testbench, reset test and the model in the model bench |
| Python 3 with pytest, klayout and matplotlib | Layout script, measurement code in scripts/ and its tests, plots |

Longer runs are make targets outside CI, recorded in runs/:

| Command | What it does |
|---|---|
| `make sweep` | The converter at 20 sensor values from 100 kOhm to 1 MOhm at tt, with every period's deviation |
| `make crossings` | Each block's shortest bench at the corner crossings of the specification's ranges |
| `make drift` | The linearity bench at tt process at -20, 27 and 85 C, with the fit's slope k and intercept R0 |
| `make transfer-term` | The terms of the period at each linearity column from Csw's top plate and the summing node, at tt, slow_cold and fast_hot |
| `make block-currents` | Each block's supply current at 100 kOhm and tt, with a second run of lp_vco from its schematic |
| `make model-sweep` | The model from 100 kOhm to 3 MOhm at each corner, parameters from the model bench's block simulations |
| `make model-records` | Long model records: settling after a step and 1000-period records |
| `make logic` | The counter's testbench and reset test in Icarus |
| `make flow` | The stock flow on the counter, routed again and checked |
| `make plots` | The datasheet's plots from the last sign-off run |

## Cells

| Cell | Contents |
|---|---|
| lp_bias | constant-gm reference with a res_high_po of four units, latch start-up, power-down by en, two 1 uA outputs |
| lp_divider | three legs of six 50 kOhm res_high_po units, vcm = 2/3 vdd |
| lp_ladder | sixteen 50 kOhm res_high_po units in one string from lb, taps after 2, 4, 8 and 16 units |
| lp_mux | pad and ladder T-switches of pfet_01v8_lvt and nfet_01v8 at the summing node, a 5 kOhm res_high_po between the pad gate and sum that holds the sensor's capacitance off the loop, four pfet_01v8 tap switches of L 0.5 um from vdd, local select logic |
| lp_integrator | two-stage Miller amplifier, NMOS input pair, Ci = 40 pF of MIM units with a reset switch |
| lp_sc | Csw, one cap_mim_m3_1 of 24.4 um, with transmission gates to sum and to vss |
| lp_vco | PMOS V-to-I, timing capacitor, Schmitt trigger, one-shot and gap delays compensated against the bias current's corner spread, non-overlapping phases, toggle cleared by en, output buffer |
| lapperiod | top level with the estimated loads of the wires between blocks, included by the benches |
| lp_counter | SystemVerilog period counter with self-test, synthesized on sky130_fd_sc_hd |
| lp_model | real-number SystemVerilog model of lapperiod |


## Project layout

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| layout/ | lapperiod.py, the klayout.db script that draws every drawn cell into build/gds (`make layout`), with the shapes and the core cells in core.py |
| rtl/ | lp_counter.sv, the period counter with self-test, and lp_model.sv, the real-number model of the converter |
| tb/ | the counter's testbench around the model and its reset test |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the counter |
| benches/ | ngspice decks, the sensor fixture and the window measurement, and in benches/model/ the model bench's block decks and its Icarus testbench |
| scripts/ | measurement code, the model bench, the counter's extraction, the sweep, crossing and convergence runs, the results table, the plots and the CI helpers |
| tests/ | pytest tests of the scripts, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | both configurations, the locked limits and the pending list |
| runs/ | recorded runs outside CI |
| doc/ | datasheet, design review, design notes and plots |
