# Block currents at 100 kOhm

Commit fdeac02, `make block-currents`, which runs `signoff sim runs/block_currents.toml block_currents --corner tt --samples 0 -j 1` with every analog cell extracted (capacitance only), and the same with lp_vco simulated from its schematic. The bench is the supply current bench's converter deck with each block of the top level and each other load on the supply through a 0 V source of its own. Each current is averaged over the even number of whole oscillator cycles within the bench's four counted output periods from 14 us at tt, which is a whole number of output periods unless out toggles wrongly.

| Block | Extracted cells (uA) | lp_vco from its schematic (uA) | Plan's budget (uA) |
|---|---|---|---|
| lp_bias | 3.911 | 3.911 | 4 (bias) |
| lp_divider | 2.000 | 2.000 | 2 (divider) |
| lp_mux | -0.005 | -0.007 |  |
| lp_integrator | 23.521 | 23.525 | 20 (integrator) |
| lp_sc | 0.000 | -0.001 | in the oscillator's 12 |
| lp_vco | 14.224 | 5.388 | 12 (VCO 8, phases and output 4) |
| pad's ESD diodes | -0.000 | -0.000 |  |
| sensor column (100 kOhm and array switch) | 5.713 | 5.714 | 6 (sensor) |
| select drivers (kit cells) | -0.000 | -0.000 |  |
| Sum of the rows | 49.364 | 40.531 | 44 (macro with its sensor) |
| Supply over the same cycles | 49.364 | 40.531 |  |
| Supply over the counted output periods (the isupply bench's converter figure) | 49.333 | 40.761 |  |
| Whole oscillator cycles averaged | 6 | 4 |  |
| Oscillator frequency (MHz) | 3.8587 | 4.2166 |  |
| Output period (us) | 0.51830 | 0.35564 |  |
| Largest single-period deviation (%) | 0.004341 | 33.37 |  |
| CPU s | 54 | 53 |  |

With lp_vco from its schematic, out toggles wrongly (largest single-period deviation 33.4 %) and the oscillator runs at 4.217 MHz against 3.859 MHz, so that column is not a working converter and its oscillator's current is taken at another frequency.
