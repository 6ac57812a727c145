# Convergence of the period in method and step

Period bench at tt on the schematic, run by scripts/convergence.sh through
`signoff sim ... period --corner tt`, with [spice] options "reltol=1e-4 method=METHOD".
The change is taken against gear at 1 ns. A method is fit for use at 2 ns
when halving its step moves the period by less than 0.01 %. The bench prints
period_us to six significant digits, so a change under about 0.0007 % reads as zero.

| Method | Step | period_us | Change against gear at 1 ns (%) | CPU seconds |
|---|---|---|---|---|
| trap | 2 ns | 1.51053 | +0.0000 | 130 |
| gear | 2 ns | 1.51053 | +0.0000 | 134 |
| trap | 1 ns | 1.51053 | +0.0000 | 192 |
| gear | 1 ns | 1.51053 | +0.0000 | 182 |

| Method | Change when the step is halved from 2 ns to 1 ns (%) | Verdict |
|---|---|---|
| trap | 0.0000 | converged |
| gear | 0.0000 | converged |
