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

@RESULTS@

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

Pulse en low at every change of the array column. The counter waits 16384 reference cycles after en rises, so a window is never counted while the loop is still slewing to the new sensor. Without that pulse, a window that opens just after a step from 100 kOhm to 1 MOhm reads about 7 % low.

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
