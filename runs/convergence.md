# Convergence of the period in method and step

This file is written by scripts/convergence.sh, which ran on commit 686bdbb.
It runs the period bench at tt through `signoff sim signoff/lapperiod.toml period --corner tt`
with the drawn cells extracted (lp_vco among them) and [spice] options "reltol=3e-4 klu method=METHOD".
The change is taken against gear at 1 ns. A method is fit for use at 2 ns
when halving its step moves the period by less than 0.01 % and no period in the
window deviates by 1.0 % or more from the window's mean (an extra or missing edge).
The bench prints period_us to six significant digits, so a change under about 0.0007 % reads as zero.

| Method | Step | period_us | Change against gear at 1 ns (%) | period_dev_pct | CPU seconds |
|---|---|---|---|---|---|
| trap | 2 ns | 1.49997 | -0.0013 | 0.0018 | 48 |
| gear | 2 ns | 1.50003 | +0.0027 | 0.0012 | 48 |
| trap | 1 ns | 1.49999 | +0.0000 | 0.0005 | 69 |
| gear | 1 ns | 1.49999 | +0.0000 | 0.0010 | 66 |

| Method | Change when the step is halved from 2 ns to 1 ns (%) | Verdict |
|---|---|---|
| trap | 0.0013 | converged |
| gear | 0.0027 | converged |
