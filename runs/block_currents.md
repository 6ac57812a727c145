# Block currents at 100 kOhm

Commit 89dee45, `make block-currents`, which runs `signoff sim runs/block_currents.toml block_currents --corner tt --samples 0 -j 1` with every analog cell extracted (capacitance only), and the same with lp_vco simulated from its schematic. The bench is the supply current bench's converter deck with each block of the top level and each other load on the supply through a 0 V source of its own. Each current is averaged over the even number of whole oscillator cycles within the bench's four counted output periods from 14 us at tt, which is a whole number of output periods unless out toggles wrongly.

| Block | Extracted cells (uA) | lp_vco from its schematic (uA) | Plan's budget (uA) |
|---|---|---|---|
| lp_bias | 3.911 | 3.911 | 4 (bias) |
| lp_divider | 2.000 | 2.000 | 2 (divider) |
| lp_mux | -0.002 | -0.001 |  |
| lp_integrator | 23.515 | 23.537 | 20 (integrator) |
| lp_sc | 0.000 | -0.000 | in the oscillator's 12 |
| lp_vco | 19.338 | 9.279 | 12 (VCO 8, phases and output 4) |
| pad's ESD diodes | -0.000 | -0.000 |  |
| sensor column (100 kOhm and array switch) | 5.712 | 5.719 | 6 (sensor) |
| select drivers (kit cells) | 0.000 | 0.000 |  |
| Sum of the rows | 54.474 | 44.445 | 44 (macro with its sensor) |
| Supply over the same cycles | 54.474 | 44.446 |  |
| Supply over the counted output periods (the isupply bench's converter figure) | 54.408 | 44.433 |  |
| Whole oscillator cycles averaged | 6 | 6 |  |
| Oscillator frequency (MHz) | 3.8586 | 3.8590 |  |
| Output period (us) | 0.51831 | 0.51824 |  |
| Largest single-period deviation (%) | 0.003376 | 0.01447 |  |
| CPU s | 62 | 569 |  |
