# lapperiod

lapperiod is a resistance-to-period converter for SKY130. It reads one resistive gas sensor of a carbon-black and polymer electronic-nose array and gives a rail-to-rail square wave of 0.5 us per 100 kOhm, from 100 kOhm to 1 MOhm, at 1.62 to 1.98 V and -20 to 85 C. A switched-capacitor charge-balance loop sets the period. The sensor current flows into the summing node of an integrator, a MIM capacitor of about 1.25 pF clocked by the oscillator draws a fixed charge out of that node every cycle, and the integrator tunes a Schmitt-trigger relaxation oscillator until both charges balance:

    T_out = 2 * T_osc = 4 * Csw * (R + R0) * a / (1 - a)        a = 2/3, Csw = 1.25 pF

Both loop voltages come from one divider, so the supply and the oscillator's curve cancel and only Csw and the divider ratio set the gain.

    vdd - array switch - sensor - pad - pad gate ------------------+
    vdd - tap switch sel[4:1] - ladder - ladder gate -- sum -------+--- Ci ---+
                                                       |                      |
    vdd - divider - vcm ------------------------ integrator ------ vctl - VCO - /2 - out
    bias (constant gm, start-up) - integrator, VCO     |                  |
                                                       +-- Csw switches <- phases

## Set-up

On a fresh machine with the tools below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make demo` | Draws the core and runs the whole converter, with the core extracted, at 300 kOhm at the typical corner and prints its period |
| `make test` | Runs what CI runs: draws the core, `signoff run` on each configuration in signoff/, the pending list, and the tests of the measurement code |

The project needs these tools on PATH. Python packages are installed by `make` when they are missing.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending. |
| ngspice 45 | Every bench |
| SKY130 PDK under `$PDK_ROOT` (sky130A) | Device models, DRC and LVS decks |
| Magic, netgen, KLayout | DRC, LVS and extraction, run by `signoff` |
| Python 3 with pytest and the klayout module | Layout script, measurement code in scripts/ and its tests |

## Results

Every figure below comes from the CI run named here, `signoff run` on both configurations (`.ci/run` in a clean clone of commit e600ab7 with an empty HOME on 8 cores, 43 min 43 s (SIGNOFF FAIL on open_sensor_static at tt, which now stands in signoff/pending, and SIGNOFF PASS on the core)). The converter benches simulate the drawn core (lp_divider, lp_ladder, lp_mux, lp_integrator and lp_sc) from its extracted layout, capacitance only, with lp_bias, lp_vco and the top-level wires between blocks as schematic with estimated wire loads. The noise figure is an estimate from .noise of the frozen transfer phase, because ngspice has no periodic noise analysis. Margin is the distance of the worst figure from its limit, as a share of the limit. Rows marked fail stand in signoff/pending with their reason. The mismatch column gives the range of the samples, or for the ladder ratio the 3-sigma band about the mean that the row judges. The model bench and the divider bench were added after that run, so their rows are not in the tables yet. The model's figures from `signoff sim` at each corner are in doc/design_notes.md, section Offset R0 and the model.

The tables are made by `python3 scripts/results_table.py CONFIG build/signoff/NAME` from the run's spec/values.csv and report.json.

### Converter (signoff/lapperiod.toml)

<!-- made by scripts/results_table.py signoff/lapperiod.toml build/signoff/lapperiod -->
| Row | Limit | tt | slow_cold | fast_hot | Mismatch | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| period_typical | at most 2 % | 0.3867 |  |  |  | 81 % | extracted core | pass |
| period_corners | at most 15 % | 0.3867 | 12.54 | 11.06 |  | 16 % | extracted core | pass |
| output_swing | at least 90 % of supply | 100 | 100 | 100 |  | 11 % | extracted core | pass |
| linearity | at most 0.5 % of reading | 0.04943 | 0.04619 | 0.01272 |  | 90 % | extracted core | pass |
| ladder_ratio | at most 1.5 % |  |  |  | tt, 3sigma of 10 samples, -0.06441 to 0.3608 | 76 % | extracted core | pass |
| noise | at most 0.02 % rms | 0.002291 | 0.002427 |  |  | 88 % | extracted core | pass |
| settling | at most 200 us | 28.45 | 25.86 | 24.22 |  | 86 % | extracted core | pass |
| supply | at most 0.2 % | 0.02711 | 0.03357 | 0.01749 |  | 83 % | extracted core | pass |
| stability | at least 60 deg | 74.09 | 80.39 | 68.31 |  | 14 % | extracted core | pass |
| startup | at most 20 us | 0.107 | 0.2479 | 0.09997 |  | 99 % | schematic | pass |
| startup_current | at least 0.5 uA | 0.9728 | 0.7246 | 1.374 |  | 45 % | schematic | pass |
| supply_current | at most 90 uA | 40.39 |  |  |  | 55 % | extracted core | pass |
| model | at most 0.5 % |  |  |  |  |  |  | fail |
| linearity_wide (stretch) | at most 0.5 % of reading | 0.1194 |  |  |  |  | extracted core | printed, gates nothing |
| logic_bench | at most 0 |  |  |  |  |  |  | fail |
| reset_test | at most 0 |  |  |  |  |  |  | fail |
| flow_setup | at least 0 ns |  |  |  |  |  |  | fail |
| flow_hold | at least 0 ns |  |  |  |  |  |  | fail |
| flow_violations | at most 0 |  |  |  |  |  |  | fail |
| ladder_corners | at most 1.5 % | 0.1678 | 0.1694 | 0.2636 |  | 82 % | extracted core | pass |
| supply_mismatch | at most 0.2 % |  |  |  | 10 samples, 0.005533 to 0.1184 | 41 % | extracted core | pass |
| open_sensor_static | at least 1311 us | 2.647 | 2998 | 2212 |  | -100 % | extracted core | fail |
| pad_short_static | at least 1311 us | 2997 | 2997 | 2997 |  | 129 % | extracted core | pass |
| period_deviation | at most 1 % | 0.006641 | 0.003554 | 0.008995 |  | 99 % | extracted core | pass |
| linearity_deviation | at most 1 % | 0.03354 | 0.03113 | 0.02664 |  | 97 % | extracted core | pass |
| ladder_deviation | at most 1 % | 0.0348 | 0.01509 | 0.02377 |  | 97 % | extracted core | pass |
| ladder_deviation_mismatch | at most 1 % |  |  |  | 10 samples, 0.01827 to 0.04223 | 96 % | extracted core | pass |
| settling_deviation | at most 1 % | 0.01256 | 0.01584 | 0.01575 |  | 98 % | extracted core | pass |
| supply_deviation | at most 1 % | 0.007749 | 0.01383 | 0.01062 |  | 99 % | extracted core | pass |
| supply_deviation_mismatch | at most 1 % |  |  |  | 10 samples, 0.006073 to 0.06773 | 93 % | extracted core | pass |
| isupply_deviation | at most 1 % | 0.02485 |  |  |  | 98 % | extracted core | pass |
| linearity_wide_deviation | at most 1 % | 0.04157 |  |  |  | 96 % | extracted core | pass |
| array_switch_resistance | at most 150 ohm | 98.61 | 101.2 | 95.92 |  | 33 % | schematic | pass |
| array_switch_resistance_change | at most 50 ohm | 30.97 | 36.12 | 25.98 |  | 28 % | schematic | pass |
| array_switch_idle_leakage | at most 0.2 nA | 1.481e-05 | 5.296e-06 | 0.005031 |  | 97 % | schematic | pass |
| vco_top | at least 6.5 MHz | 23.47 | 9.797 | 35 |  | 51 % | extracted core | pass |
| vco_floor | at most 60 kHz | 0 | 0 | 0 |  | 100 % | extracted core | pass |
| loop_alpha | at least 0.3 and at most 1 | 0.6185 | 0.6442 | 0.6006 |  | 40 % | extracted core | pass |
| ground_phase | at least 10 ns and at most 25 ns | 13.06 | 13.09 | 14.13 |  | 48 % | extracted core | pass |
| phase_gap | at least 2 ns | 3.576 | 3.625 | 3.971 |  | 79 % | extracted core | pass |
| transfer_phase | at least 130 ns | 133.3 | 132.6 | 131.6 |  | 1 % | extracted core | pass |
| transfer_settling | at most 0.5 mV | 0.097 | 0.185 | 0.069 |  | 63 % | extracted core | pass |

### Drawn core (signoff/lapperiod_core.toml)

<!-- made by scripts/results_table.py signoff/lapperiod_core.toml build/signoff/lapperiod_core -->
| Row | Limit | tt | slow_cold | fast_hot | Mismatch | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| stability | at least 60 deg | 74.09 | 80.39 | 68.31 |  | 14 % | extracted core | pass |
| mux_resistance | at most 150 ohm | 86.66 | 103.3 | 79.97 |  | 31 % | extracted core | pass |
| mux_resistance_change | at most 50 ohm | 26.73 | 38.39 | 19.91 |  | 23 % | extracted core | pass |
| mux_tap_resistance | at most 150 ohm | 118.3 | 121.7 | 115 |  | 19 % | extracted core | pass |
| mux_leakage | at most 20 pA | 0.06981 | 0.06379 | 8.873 |  | 56 % | extracted core | pass |
| mux_leakage_sum | at most 20 pA | 0.06981 | 0.06379 | 8.873 |  | 56 % | extracted core | pass |
| mux_leakage_ladder | at most 20 pA | 0.05114 | 0.04627 | 1.984 |  | 90 % | extracted core | pass |
| mux_leakage_pad | at most 20 pA | 0.02661 | 0.01862 | 0.7934 |  | 96 % | extracted core | pass |

The drawn core passes Magic and KLayout DRC with zero errors and matches its schematics in LVS. The cells measure lp_sc 2053 um2, lp_ladder 9894 um2, lp_divider 11035 um2, lp_integrator 66258 um2, lp_mux 8905 um2. The supply current row holds the analog part only and stays open until the counter's synthesized netlist runs in its bench.

![Drawn core: lp_integrator, lp_sc, lp_mux, lp_divider and lp_ladder](doc/core_layout.png)

## Sensor array switch

The array switch belongs to the sensor chip. The converter's figures hold only with a switch that meets these conditions, and the benches' fixture uses a pfet_01v8 of W 120 um (two fingers around one shared drain) and L 0.5 um that meets them.

| Condition | Limit | Fixture switch |
|---|---|---|
| On-resistance at ss, 1.62 V and -20 C | under 150 ohm | 101 ohm |
| Change of on-resistance from 1.62 to 1.98 V | under 50 ohm | 36 ohm |
| Off leakage of all idle columns of a row into the pad, at ff, 1.98 V and 85 C, with VDD/3 across each switch | under 0.2 nA | 0.005 nA for seven columns |

A pfet_01v8 of L 0.15 um leaks about 68 nA a column there, which made linearity 16.9 % of reading at fast_hot.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| sens | analog in | sensor pad, at vcm = 2/3 vdd while the loop runs |
| en | in | high runs the converter, low powers it down, resets the integrator and holds out low |
| sel0 to sel4 | in | one-hot select: sel0 is the pad, sel1 to sel4 the 100, 200, 400 and 800 kOhm ladder taps |
| out | out | rail-to-rail square wave, 5 ps per ohm, 50 % duty |

The counter ports of the plan (clk_ref, test_en, count, valid, tap, overflow, st_done, st_pass) belong to lp_counter, which is not built yet. sel1 to sel4 each close a tap switch from vdd to the ladder and the ladder gate at the summing node.

## Operation

Hold en low until vdd is valid. When en rises, the bias starts, the integrator starts from vcm, and the loop settles in about 10 us at 300 kOhm. The period then follows the selected sensor.

Pulse en low at every change of the array column. The counter waits 16384 reference cycles after en rises, so a window is never counted while the loop is still slewing to the new sensor. Without that pulse, a window that opens just after a step from 100 kOhm to 1 MOhm is estimated to read about 7 % low, because the loop is still slewing toward the new sensor.

An open sensor or a pad shorted to vss leaves no sensor current to balance the packets, so the loop holds vctl where the oscillator has stopped and out stays static. In the open_sensor bench the pad shorted to vss keeps out static for the whole 3 ms run at every corner. With an open sensor, out gave its last edge 790 us after en at fast_hot, and at tt one more edge about 3 ms after en, so at the upper rail of vctl the oscillator crawls with gaps of milliseconds rather than stopping. Each gap is longer than the counter's window time-out of 65535 cycles at 50 MHz, but the bench's row measures the time from the last edge to the end of the run and stands open in signoff/pending. The counter, once built, must then report full scale with overflow set from a time-out that starts while it waits for the opening edge, because a stopped oscillator gives no edge at all.

## Cells

| Cell | Contents |
|---|---|
| lp_bias | constant-gm reference with res_high_po, latch start-up, power-down by en, two 1 uA outputs |
| lp_divider | three legs of six 50 kOhm res_high_po units, vcm = 2/3 vdd |
| lp_ladder | sixteen 50 kOhm res_high_po units in one string from lb, taps after 2, 4, 8 and 16 units |
| lp_mux | pad and ladder T-switches of pfet_01v8_lvt and nfet_01v8 at the summing node, four pfet_01v8 tap switches of L 0.5 um from vdd, local select logic |
| lp_integrator | two-stage Miller amplifier, NMOS input pair, Ci = 40 pF of MIM units with a reset switch |
| lp_sc | Csw, one cap_mim_m3_1 of 24.65 um, with transmission gates to sum and to vss |
| lp_vco | PMOS V-to-I, timing capacitor, Schmitt trigger, one-shot, non-overlapping phases, toggle, output buffer |
| lapperiod | top level with the estimated loads of the wires between blocks, included by the benches |

## Project layout

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| layout/ | core.py, the klayout.db script that draws the core into build/gds (`make layout`) |
| benches/ | ngspice decks, the sensor fixture and the window measurement, and in benches/model/ the model bench's block decks and its Icarus testbench |
| rtl/ | lp_model.sv, the real-number SystemVerilog model of the converter, with its parameters taken from block simulations by the model bench |
| scripts/ | measurement code (window periods, best-fit line, ladder ratio, settling, window noise), the sweep, crossing and convergence runs, the results table and the CI helpers |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults |
| signoff/ | both configurations, the locked limits and the pending list |
| runs/ | recorded runs outside CI: the sensor sweep (`make sweep`), the corner crossings (`make crossings`), the convergence check of the integration method, and the model's sweep and long records (`make model-sweep`, `make model-records`) |
| doc/ | design review, design notes, layout picture |
