# lapperiod

lapperiod is a resistance-to-period converter for SKY130. It reads one resistive gas sensor of a carbon-black and polymer electronic-nose array and gives a rail-to-rail square wave of 0.5 us per 100 kOhm, from 100 kOhm to 1 MOhm, at 1.62 to 1.98 V and -20 to 85 C. A switched-capacitor charge-balance loop sets the period. The sensor current flows into the summing node of an integrator, a 1.25 pF MIM capacitor clocked by the oscillator draws a fixed charge out of that node every cycle, and the integrator tunes a Schmitt-trigger relaxation oscillator until both charges balance:

    T_out = 2 * T_osc = 4 * Csw * (R + R0) * a / (1 - a)        a = 2/3, Csw = 1.25 pF

Both loop voltages come from one divider, so the supply and the oscillator's curve cancel and only Csw and the divider ratio set the gain.

    vdd - array switch - sensor - pad --+
    vdd - ladder 100k/200k/400k/800k - mux -- sum --+-- Ci --+
                              sel[4:0] -+           |        |
    vdd - divider - vcm ------------------------ (+) integrator -- vctl -- VCO -- /2 -- out
    bias (constant gm, start-up) -- integrator, VCO |                      |
                                                   Csw switches <- phases -+

## Set-up

On a fresh machine with the tools below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make demo` | Runs the whole converter on transistors at 300 kOhm at the typical corner and prints its period |
| `make test` | Runs what CI runs: `signoff run` on each configuration in signoff/, the pending list, and the tests of the measurement code |

The project needs these tools on PATH. Python packages are installed by `make` when they are missing.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, signoff/pending. |
| ngspice 45 | Every bench |
| SKY130 PDK under `$PDK_ROOT` (sky130A) | Device models |
| Python 3 with pytest | Measurement code in scripts/ and its tests |

## Results

Every figure below comes from the schematic, simulated with estimated wire loads and junction areas, in the run named in the last column. The drawn core is not built yet, so no figure comes from an extracted layout, and the model is not built yet either. The noise figure is an estimate from .noise of the frozen transfer phase, because ngspice has no periodic noise analysis.

The run is the `signoff run` of CI in a clean clone of commit d2238eb (2026-12-23, `.ci/run`). Rows in bold are not met and stand in signoff/pending.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Period at 300 kOhm against 1.5 us (period_typical, tt only) | at most 2 % | 0.71 % (1.5106 us) | | |
| Linearity to 3 MOhm (stretch, tt only) | at most 0.5 % of reading | 0.25 % | | |
| Period at 300 kOhm against 1.5 us (period_corners) | at most 15 % | 0.71 % | 13.0 % | 8.7 % |
| Output swing | at least 90 % | 100 % | 100 % | 100 % |
| **Linearity, 100 k to 1 MOhm** | at most 0.5 % of reading | 0.29 % | 0.47 % | **16.9 %** |
| Best-fit intercept (measured R0) | | +836 ohm | +1052 ohm | +57.8 kOhm |
| **Ladder ratio, 10 mismatch samples** | 2.00 within 1.5 % (3 sigma) | **9.50 % at 3 sigma (eight samples 0.22 to 0.29 %, two 6.4 and 6.7 %)** | | |
| Noise over 64 periods at 300 kOhm (.noise estimate) | at most 0.02 % rms | 0.0019 % | 0.0020 % | |
| Settling, 100 kOhm to 1 MOhm, to 0.1 % | at most 200 us | 26 us | 30 us | 159 us |
| **Period change from 1.62 to 1.98 V** | at most 0.2 % | 0.023 % | 0.029 % | **2.50 %** |
| Integrator phase margin, real load | at least 60 deg | 69.2 deg | 74.5 deg | 63.5 deg |
| Bias start-up | at most 20 us | 0.11 us | 0.25 us | 0.10 us |
| Bias reference current | at least 0.5 uA | 0.97 uA | 0.72 uA | 1.37 uA |
| Supply current at 100 kOhm, analog part only | at most 90 uA | 34.4 uA | | |
| Mux on-resistance (project row) | at most 150 ohm | 87 ohm | 103 ohm | 80 ohm |
| Mux resistance change over the supply (project row) | at most 50 ohm | 27 ohm | 38 ohm | 20 ohm |
| Mux off leakage into sum (project row) | at most 20 pA | 0.07 pA | 0.001 pA | 9.8 pA |
| Oscillator at vctl = 0.25 V (project row) | at least 6.5 MHz | 23.4 MHz | 10.1 MHz | 33.9 MHz |
| Oscillator at vctl = vdd - 0.25 V (project row) | at most 60 kHz | stopped | stopped | stopped |
| Loop alpha near 1 MOhm (project row) | 0.3 to 1.0 | 0.62 | 0.64 | 0.61 |
| Ground phase (project row) | 10 to 25 ns | 13.8 ns | 13.7 ns | 14.6 ns |
| Non-overlap gap (project row) | at least 2 ns | 3.16 ns | 3.22 ns | 3.39 ns |
| Transfer phase at 6.5 MHz (project row) | at least 130 ns | 133.4 ns | 132.8 ns | 132.1 ns |
| Transfer settling at 6.5 MHz (project row) | at most 0.5 mV | 0.098 mV | 0.187 mV | 0.068 mV |

The supply current row stays open until the counter's synthesized netlist runs in its bench. The model, the counter's bench, reset test and flow rows are open because those parts are not built yet. The stretch row gates nothing.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| sens | analog in | sensor pad, at vcm = 2/3 vdd while the loop runs |
| en | in | high runs the converter, low powers it down, resets the integrator and holds out low |
| sel0 to sel4 | in | one-hot select: sel0 is the pad, sel1 to sel4 the 100, 200, 400 and 800 kOhm ladder taps |
| out | out | rail-to-rail square wave, 5 ps per ohm, 50 % duty |

The counter ports of the plan (clk_ref, test_en, count, valid, tap, overflow, st_done, st_pass) belong to lp_counter, which is not built yet.

## Operation

Hold en low until vdd is valid. When en rises, the bias starts, the integrator starts from vcm, and the loop settles in about 10 us at 300 kOhm. The period then follows the selected sensor.

Pulse en low at every change of the array column. The counter waits 16384 reference cycles after en rises, so a window is never counted while the loop is still slewing to the new sensor. Without that pulse, a window that opens just after a step from 100 kOhm to 1 MOhm is estimated to read about 7 % low, because the loop is still slewing toward the new sensor.

An open sensor or a pad shorted to vss drives vctl to its upper rail, where the oscillator stops. The counter, once built, must then report full scale with overflow set from a time-out that starts while it waits for the opening edge, because a stopped oscillator gives no edge at all.

## Cells

| Cell | Contents |
|---|---|
| lp_bias | constant-gm reference with res_high_po, latch start-up, power-down by en, two 1 uA outputs |
| lp_divider | three legs of six 50 kOhm res_high_po units, vcm = 2/3 vdd |
| lp_ladder | sixteen 50 kOhm res_high_po units, taps after 2, 4, 8 and 16 units |
| lp_mux | T-switches of pfet_01v8_lvt and nfet_01v8 for the pad and four taps |
| lp_integrator | two-stage Miller amplifier, NMOS input pair, Ci = 40 pF of MIM units with a reset switch |
| lp_sc | Csw = 1.25 pF cap_mim_m3_1 with transmission gates to sum and to vss |
| lp_vco | PMOS V-to-I, timing capacitor, Schmitt trigger, one-shot, non-overlapping phases, toggle, output buffer |
| lapperiod | top level with estimated wire loads, included by the benches |

## Project layout

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice decks, the sensor fixture and the window measurement |
| scripts/ | measurement code (best-fit line, ladder ratio, settling, window noise) and the CI helpers |
| tests/ | pytest tests of the measurement code |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
