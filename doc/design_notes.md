# lapperiod design notes

Each design failure met while building the converter is kept here with its cause and fix. Figures come from the schematic, run with `signoff sim signoff/lapperiod.toml BENCH --corner CORNER` unless a note says otherwise.

## Operating point at typical

The loop starts from en and settles at tt in about 10 us at 300 kOhm. The figures below come from the schematic. The in-loop ones are from a 60 us converter run at 300 kOhm (`signoff sim` with a scratch deck that saved vctl, sum and vcm), the others from the block benches of the CI run of commit d2238eb.

| Quantity | 100 kOhm | 300 kOhm | 1 MOhm |
|---|---|---|---|
| Output period, converter | 0.5081 us (linearity) | 1.5106 us (period) | 5.0284 us (linearity) |
| vcm and sum, converter | | 1.200 V and 1.202 V | |
| vctl | 0.65 V (vco bench, 4 MHz) | 0.75 V (converter) | 0.83 V (vco bench, 400 kHz) |
| d ln f / d vctl (vco bench) | 9.1 per V | | 16.6 per V |
| alpha = 37.5 mV x d ln f / d vctl | 0.34 | | 0.62 |
| Supply current, converter with sensor (isupply) | 34.4 uA | | |

The block currents at tt are 0.97 uA for each bias output and 3.9 uA for lp_bias in all (startup bench), 18 uA for the integrator (stability bench), 4.0 uA for lp_vco with lp_sc at 4 MHz (vco bench), 2 uA for the divider, and 6 uA through the sensor at 100 kOhm. alpha at 100 kOhm is about twice the plan's 0.15, which is still well inside the stable range.

## Supply current by block

`make block-currents` runs the supply current bench's converter deck at 100 kOhm and tt with each block of the top level on a 0 V source of its own, and averages each current over whole oscillator cycles (runs/block_currents.md, commit 89dee45, every cell extracted, and a second run with lp_vco from its schematic). The deck is written from cells/lapperiod.spice by scripts/block_currents.py, so it follows the top level.

| Block | Extracted cells (uA) | Schematic figure of d2238eb (uA) | Plan's budget (uA) |
|---|---|---|---|
| lp_integrator | 23.5 | 18 | 20 |
| lp_vco with lp_sc | 19.3 | 4.0 | 12 |
| sensor column at 100 kOhm | 5.7 | 6 | 6 |
| lp_bias | 3.9 | 3.9 | 4 |
| lp_divider | 2.0 | 2 | 2 |
| lp_mux and the select drivers | 0.0 | | |
| Sum | 54.5 | 34.4 (isupply) | 44 |

The 15 uA between the 34.4 uA of d2238eb and the 49.4 uA of the drawn oscillator's first version came from two blocks. The integrator's second stage went from 14 to 20 units to hold vctl against the packet's charge step (see Summing node unsettled at the end of the transfer phase), which added 5.5 uA. The drawn oscillator drives 1.08 pF of extracted wiring over 528 capacitors (gph 87 fF, xfer 78 fF and tq 73 fF the largest), which took lp_vco from 4.0 to 14.2 uA at 3.86 MHz. The sensor current fell by 0.3 uA with the pad's series resistor. Holding the phases at the bias that lp_bias really gives then added 5.1 uA more to lp_vco (see Oscillator phases at the bias that lp_bias gives). With lp_vco from its schematic and every other cell extracted, the converter draws 44.4 uA, so about 10 uA of the oscillator's 19.3 uA is its wiring. The oscillator's wiring charge and its compensated delays are over its line in the plan's budget by 7.3 uA and the integrator by 3.5 uA. Neither was cut, because each fix that was run cost a row more than it saved (the integrator's recovery, the oscillator's transfer phase at slow_cold). With the counter included the supply_current row of 90 uA held at 73.4 uA while the bench took the counter from Yosys alone, and holds at 77.47 uA with the routed counter extracted from its layout (see Counter current as routed).

## Run times

`.ci/run` in a clean clone of commit ed64b88 (8 cores, empty HOME, nothing else running) took 21 min 57 s of wall time and 162.0 CPU-minutes (160 min 57 s user and 66 s system, as `time` prints them), with SIGNOFF OPEN on the converter, whose only failures are the three rows on the pending list, and SIGNOFF PASS on the drawn cells. `signoff run signoff/lapperiod.toml` took 1046 s of it and `signoff run signoff/lapperiod_core.toml` 267 s.

Since the run of a99ad6d (125 CPU-minutes) three things were added: the oscillator's bench biased by lp_bias, which waits 0.8 us for the bias in every point of its search, ten mismatch samples of the oscillator's phases, and three light loads in cap_period, each a restart from en. The clean-clone run of c85ba8e with them took 162.0 CPU-minutes (161 min 1 s user and 59 s system) and 22 min 0 s, over the 160 CPU-minute bar. Two cuts were made. The mismatch runs now take the ground phase and the gaps at 6.5 MHz, where they already search for the transfer phase, instead of in a second search at 4 MHz (88 CPU s a run at tt against about 117 s, ground phase 12.28 ns and gap 2.77 ns against 12.48 and 2.82 ns at 4 MHz), and the oscillator's search stops at 400 kHz, because the 133 kHz point of the 3 MOhm stretch range held no row. Dropping cap_period's 5 pF case was tried and undone, because it is the worst light load at slow_cold (0.178 % against 0.166 % for 10 and 20 pF). An earlier clean-clone run of 4b32a2a took 166.8 CPU-minutes and 25 min 17 s while other simulations shared the machine, which puts the cost of a busy machine at some 3 %.

The cuts saved about 300 CPU s in the oscillator's mismatch runs (85 to 91 s each against 111 to 123 s), but the run of ed64b88 still took 162.0 CPU-minutes, the same as the run of c85ba8e, because the other benches took 2 to 10 % longer than in that run with the same decks (the ladder's samples 176 to 197 s against 165 to 195 s, the supply's 97 to 105 s against 85 to 102 s). CI is therefore over its 160 CPU-minute bar by about 2 CPU-minutes, about the run-to-run spread of this machine. On two cores it would still land within 120 minutes of wall time (about 81 minutes of simulation at two at a time). The waits of the ladder, the supply and three other converter benches have since been counted in rising edges of out instead of fixed times (see Waits counted in output edges). Judged by single runs of each bench, that saves about 17 CPU-minutes a CI run, but a clean-clone CI run with those decks has not been made yet.

For the run of a99ad6d the cost had been cut in four ways, and no row, corner or mismatch sample was dropped.

- The converter configuration factors with KLU. The noise deck goes back to Sparse with `option sparse` in its control section, because KLU breaks .noise, and reads 0.0022941 % at tt as before.
- reltol went from 1e-4 to 3e-4, with gear kept. The period bench at tt took 80 CPU s against 99 s, and cap_period at fast_hot 277 s against 357 s, while cap_period_move there moved from 0.0474 % to 0.0493 % (`signoff sim`, extracted cells, old decks). The convergence check was rerun with it (runs/convergence.md): halving the step from 2 ns moves the period by 0.0027 % with gear.
- The oscillator's bench and the phase margin with 50 pF of sensor capacitance run in the drawn cells' configuration only, on the same extracted cells, where they ran twice before.
- Every converter bench's start, waits and windows were cut to the settling that probe decks showed. A probe is a copy of a deck that writes every rising edge of out after en, run at tt, slow_cold and fast_hot (and typical_passives_high for the ladder and period). Each window now opens where the period is within 0.01 to 0.02 % of its final value at the slowest of those corners, and holds one period more than it counts with every period 15 % long (30 % on the ladder, whose units follow the resistor corner). Because a transient simulation is noiseless, a window of two to four settled periods gives the same mean as a longer one, and an even count cancels the ±0.002 % alternation of consecutive periods at the 2 ns step.

The table gives each changed deck's simulated time and one figure before and after, at the corner where it lies nearest its limit or moved most. Before is the CI run of 2f30118 and after the CI run of a99ad6d, both on the extracted cells. In the rows of the later commits, before is `signoff sim` of 40c8f69, whose figures equal those of the CI run of ed64b88, and after is `signoff sim` of the commit named, both on the extracted cells. Their figures at every corner and in every sample are in Waits counted in output edges. Every figure of these benches at every corner moved by less than a tenth of its row's margin. The largest share is the wide linearity at tt, which moved 0.022 % against a tenth of 0.043 %, because its old 3 MOhm window still counted unsettled periods (see Linearity windows on unsettled periods).

| Bench | Simulated time, before and after | What changed | Figure | Before | After | Commit |
|---|---|---|---|---|---|---|
| ladder | 139.5 us, 107.2 us | windows of 4, 3, 2 and 2 periods after waits of 14, 10.5, 17.5 and 30.5 us | ladder_corners at fast_hot | 0.2738 % | 0.2764 % | a99ad6d |
| supply | 81.5 us, 64.2 us | windows of 4 periods, ramp of 4 us in place of 8 us, second window 12.5 us after the ramp | supply_mismatch, worst of 10 samples | 0.1103 % | 0.1101 % | a99ad6d |
| linearity | 152 us, 123.5 us | windows of 4, 4, 3 and 2 periods | linearity at slow_cold | 0.07541 % | 0.08173 % | a99ad6d |
| linearity_wide | 402 us, 340.5 us | windows of 4, 3, 2, 2 and 2 periods | linearity_wide at tt | 0.06656 % | 0.08864 % | a99ad6d |
| settling | 130 us, 107 us | step at 12 us in place of 18 us, edges written from 6 us | settling at slow_cold | 29.92 us | 31.09 us | a99ad6d |
| cap_settling | 130 us, 107 us | as settling | cap_settling at tt | 26.65 us | 29.53 us | a99ad6d |
| cap_period | 94 us, 71.2 us | windows of 4 periods from 14 us, 16 us for the 2 pF case | cap_period_move at fast_hot | 0.04929 % | 0.04874 % | a99ad6d |
| period | 59.5 us, 37 us | window of 4 periods from 28 us | period_corners at slow_cold | 12.31 % | 12.31 % | a99ad6d |
| model | converter 56 us, 37 us; loop record 18 us, 13 us | converter window as in the period bench | model at fast_hot | 0.0285 % | 0.02767 % | a99ad6d |
| isupply | converter 41.5 us, 17.3 us; counter 0.658 us, 0.618 us | current averaged over 4 settled periods from 14 us | supply_current at tt | 68.31 uA | 68.26 uA | a99ad6d |
| ladder | 107.2 us, 83.7 us at tt | taps stepped on the 19th, 13th, 11th and 10th rising edge of out, windows of 4, 2, 2 and 2 periods at the end of each hold, run stopped on the last | ladder_corners at fast_hot | 0.2582 % | 0.2648 % | 792a9d2 |
| supply | 64.2 us, 53.2 us at tt | ramp on the 14th rising edge, stop 15 edges later, windows of 2 periods at the end of each hold | supply_mismatch, worst of 10 samples | 0.08627 % | 0.08527 % | 47b1369 |
| cap_period | 123.1 us, 115.8 us at tt (seven cases) | each case stopped on its window's last edge | cap_period_move at tt | 0.04196 % | 0.04052 % | 6036c7e |
| settling | 107 us, 97.1 us at tt | stopped on the 21st rising edge after the step | settling at slow_cold | 31.13 us | 31.13 us | 0814b2c |
| cap_settling | 107 us, 96.0 us at tt | stopped on the 14th rising edge after 30 us | cap_settling at slow_cold | 29.79 us | 29.79 us | 0814b2c |

The settling figure moves in steps of about one 5 us period with the oscillator's phase at the step, which is why cap_settling at tt moved by 2.9 us. The settling runs end about 1.5 periods after the ten settled periods that the measure needs at slow_cold. The supply ramp of 4 us is faster than the loop follows, as the old 8 us ramp was too (the period ran 37 % and 20 % short during them), and both give the same period at vdd_hi at tt. Folding the 2 pF reference of cap_period into the across-sensor run as a column change was tried at tt and dropped, because a restart from en settles sooner: closing a 50 pF column pushes about 30 pC into the pad, and opening it leaves the idle column's top node to relax for 16 us. A start at 1 MOhm or 800 kOhm, with the columns or taps stepped down, settles more slowly than the ascending order (47 us from en at 800 kOhm and tt). open_sensor is unchanged, because its figure is the longest interval without an edge in its 3 ms run, so a shorter run would move the figure at tt by far more than a tenth of its margin.

The tables give each simulation's wall time in seconds in the CI run of ed64b88, from `python3 scripts/run_times.py build/signoff/NAME`. With at most eight simulations on eight cores, wall time is close to CPU time, except for the flow, which routes on two cores (about 317 CPU s in a run of `make flow`). The stability figure at tt in the drawn cells' configuration includes the wait for a free core.

Since commit 3b354d7 the route runs in the build ahead of `signoff run` (`make counter-netlist`, about 330 CPU s on two cores), and the flow bench only checks its results, in about 3 s. Since commit b50c1c9 the isupply bench simulates the routed, extracted counter, and its counter deck takes 410 CPU s at commit e608bae against 152 s for the Yosys netlist (see Counter current as routed). The clean-clone CI run of 761f3b8 is the first with both, and its time is under Open problems.

Converter, signoff/lapperiod.toml:

| Bench | tt | slow_cold | fast_hot | Mismatch samples at tt |
|---|---|---|---|---|
| array_switch | 0 | 0 | 0 |  |
| cap_period | 387 | 315 | 457 |  |
| cap_settling | 148 | 141 | 165 |  |
| divider | 0 | 0 | 0 |  |
| flow | 210 |  |  |  |
| isupply | 189 |  |  |  |
| ladder | 193 | 162 | 223 | 10 runs, 176 to 197 |
| linearity | 191 | 177 | 210 |  |
| linearity_wide | 334 |  |  |  |
| logic | 15 |  |  |  |
| model | 105 | 98 | 141 |  |
| noise | 1 | 2 |  |  |
| open_sensor | 84 | 91 | 87 |  |
| period | 55 | 51 | 61 |  |
| reset | 0 |  |  |  |
| settling | 121 | 113 | 129 |  |
| stability | 5 | 6 | 6 |  |
| startup | 3 | 3 | 3 |  |
| supply | 104 | 93 | 103 | 10 runs, 97 to 105 |

Drawn cells, signoff/lapperiod_core.toml:

| Bench | tt | slow_cold | fast_hot | Mismatch samples at tt |
|---|---|---|---|---|
| mux | 1 | 1 | 2 |  |
| stability | 74 | 7 | 10 |  |
| startup | 4 | 3 | 4 |  |
| vco | 198 | 160 | 236 | 10 runs, 85 to 91 |

The tables above come from the CI run of ed64b88, before the waits were counted in output edges.

### Waits counted in output edges

The fixed waits were sized for the slowest corner in time, slow_cold or high passives, and every window held a spare period 15 to 30 % long. Typical, where every mismatch sample runs, and fast_hot, whose periods are about 20 % and 35 % shorter than slow_cold's on the ladder, therefore simulated more than they needed, the ladder at fast_hot some 75 % more. The ladder and supply decks now count the rising edges of out with XSPICE counters (an adc_bridge on out and a d_fdiv for each hold, which stays high for a set number of input edges) and step their taps or their supply on a counted edge, as lp_counter does. Each run ends on the last edge that it needs with `stop when`, and the tran line keeps a limit past the slowest case, so a loop that stalls leaves edges missing and fails. benches/holds.ctl turns the holds into the windows that windows.ctl counts, each window taking the last periods of its hold, and it fails the run when the counter and meas disagree on the edges. cap_period, settling and cap_settling keep their fixed windows and steps, and lp_window_stop in the fixture stops them a counted number of edges after a given time. No row, corner or sample was dropped, and every converter bench keeps `tran 2n`.

ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is present. Every deck with a counter therefore sets `xtrtol=7`, which keeps the time-step control that the convergence check was run with.

| Deck | Holds, counted in rising edges of out | Windows |
|---|---|---|
| ladder | 19 from the start at 100 kOhm, then 13, 11 and 10 after each tap step | last 4, 2, 2 and 2 periods of each hold (the 200 kOhm window was 3) |
| supply | 14 from the start at vdd_lo, then 15 from the start of the 4 us ramp | last 2 periods of each hold (were 4) |
| cap_period | run stopped on the 5th rising edge after the window opens | unchanged, 4 periods from 14 us (16 us for 2 pF) |
| settling | run stopped on the 21st rising edge after the step at 12 us | unchanged, the measure takes the last 10 periods |
| cap_settling | run stopped on the 14th rising edge after 30 us, because the closing 50 pF column runs the oscillator fast for about a dozen cycles after the step | as settling |

The holds come from probes, copies of the ladder and supply decks with every hold lengthened by 8 to 10 edges that write every rising edge of out, run with `signoff sim` at each corner on the extracted cells (commit 792a9d2 for the ladder, the supply deck of 47b1369 with longer holds). The table gives the edge of each hold from which every later period stays within 0.01 % of the hold's final period (the mean of its last four), counted from the hold's first edge, and the first edge of the bench's window. Each window's mean lay within 0.0055 % of the final period at every corner. At slow_cold single periods at 100 kOhm scatter by about 0.01 % once settled.

| Hold | Window's edges | tt | slow_cold | fast_hot | High passives |
|---|---|---|---|---|---|
| ladder, 100 kOhm from the start | 15 to 19 | 13 | 12 | 13 | 11 |
| ladder, 200 kOhm | 11 to 13 | 10 | 10 | 11 | 10 |
| ladder, 400 kOhm | 9 to 11 | 8 | 8 | 9 | 8 |
| ladder, 800 kOhm | 8 to 10 | 7 | 7 | 8 | 7 |
| supply, vdd_lo from the start | 12 to 14 | 10 | 9 | 11 | |
| supply, vdd_hi from the ramp | 13 to 15 | 11 | 10 | 12 | |

The table compares every figure of the changed rows before (`signoff sim` of 40c8f69) and after (`signoff sim` of each deck as in its commit above), with a tenth of each row's margin, the margin taken from the CI run of ed64b88. The sample columns give the worst sample, and the largest move of any single sample. Every figure moved by less than a tenth of its row's margin. The largest share is cap_period_move_light at slow_cold, which moved 0.0030 % against 0.0078 %.

| Row | Tenth of margin | tt | slow_cold | fast_hot | Samples at tt |
|---|---|---|---|---|---|
| ladder_corners | 0.124 % | 0.1838 to 0.1841 | 0.1759 to 0.1727 | 0.2582 to 0.2648 | |
| ladder_deviation | 0.098 % | 0.0046 to 0.0041 | 0.0155 to 0.0086 | 0.0022 to 0.0032 | |
| ladder_ratio | 0.116 % | | | | 3 sigma 0.3373 to 0.3431, each sample within 0.0044 |
| ladder_deviation_mismatch | 0.099 % | | | | worst 0.0091 to 0.0081 |
| supply | 0.0160 % | 0.0205 to 0.0223 | 0.0211 to 0.0202 | 0.0405 to 0.0433 | |
| supply_deviation | 0.0995 % | 0.0055 to 0.0003 | 0.0036 to 0.0015 | 0.0013 to 0.0011 | |
| supply_mismatch | 0.0114 % | | | | worst 0.0863 to 0.0853, each sample within 0.0040 |
| supply_deviation_mismatch | 0.0995 % | | | | worst 0.0048 to 0.0037 |
| cap_period_move | 0.0058 % | 0.04196 to 0.04052 | 0.00342 to 0.00342 | 0.03942 to 0.03942 | |
| cap_period_move_light | 0.0078 % | 0.1669 to 0.1659 | 0.1779 to 0.1749 | 0.1610 to 0.1615 | |
| cap_period_deviation | 0.098 % | 0.0048 to 0.0053 | 0.0213 to 0.0154 | 0.0038 to 0.0109 | |
| settling | 16.9 us | 25.86 to 25.87 | 31.13 to 31.13 | 25.96 to 25.97 | |
| settling_deviation | 0.099 % | 0.0018 to 0.0054 | 0.0085 to 0.0087 | 0.0009 to 0.0027 | |
| cap_settling | 17.0 us | 29.65 to 29.65 | 29.79 to 29.79 | 24.85 to 24.85 | |
| cap_settling_deviation | 0.098 % | 0.0008 to 0.0100 | 0.0155 to 0.0168 | 0.0010 to 0.0043 | |

The figures are in %, except for the settling times. cap_period's windows open where they did, so its figures moved only through the numerics of the deck with its counter.

CPU time was measured on this 8-core machine while other simulations shared it, which moves a run's CPU time by 10 % or more. Each deck of one corner was therefore run again directly in ngspice with `rusage all` after its tran line, from its signoff run folder, and the table gives ngspice's Newton iterations, which the load does not move, beside its CPU seconds. Where no such rerun was made, the ratio comes from the CPU seconds of the `signoff sim` runs (`time`, user and system).

| Deck | tt | slow_cold | fast_hot | tt and ten samples (`time`) |
|---|---|---|---|---|
| ladder | 327712 to 245864 iterations (0.75), 263 to 197 s | 279774 to 273352 (0.98), 208 to 208 s | 388454 to 220345 (0.57), 290 to 167 s | 2947 to 2335 s (0.79) |
| supply | 172076 to 139200 (0.81), 133 to 107 s | 160999 to 155061 (0.96), 120 to 113 s | 184404 to 126062 (0.68), 130 to 94 s | 1484 to 1386 s (0.93) |
| cap_period | 717981 to 668175 (0.93), 454 to 427 s | `time` 450 to 399 s (0.89) | `time` 650 to 589 s (0.91) | |
| settling | 213481 to 197527 (0.93), 148 to 139 s | same 20 edges after the step | 233554 to 206019 (0.88), 169 to 151 s | |
| cap_settling | `time` 233 to 196 s (0.84) | `time` 185 to 181 s (0.98) | `time` 235 to 191 s (0.81) | |

The two samples runs shared the machine with different work, so their ratio is less sure than the iteration counts at tt. The samples follow the nominal run closely, because they stop on the same counts (the ladder's samples end between 83.3 and 84.1 us, the nominal run at 83.7 us). The wall times of the CI run of ed64b88 times one less the ratio of each corner give about 10.3 CPU-minutes from the ladder (7.8 of them from its samples), 4.2 from the supply, 1.8 from cap_period, 1.0 from cap_settling and 0.4 from settling, about 17.6 CPU-minutes in all, 11 % of the 162.0 of that run. A clean-clone CI run has not been made with these decks, so the figure is an estimate from single runs.

A current of 8 uA into the pad from en until the first edge of out was tried on the supply and cap_period decks. It brought the first edge at 300 kOhm and tt from 10.2 us to 2.1 us after en, because vctl then leaves its reset level near vdd five times faster, but the loop overshot and needed two more periods to settle (within 0.01 % from the 12th edge against the 10th). It was dropped, so every bench still starts from en as the converter does. Its CPU saving was not measured apart from the machine's load.

After the cut, the oscillator's ten mismatch runs (about 880 CPU s in CI) are the largest block not cut. Each point of its search starts again from en and waits 0.8 us for lp_bias, and a change to its search lands the frequency elsewhere within the 0.5 % tolerance, which moves the transfer phase by up to 0.8 ns against a tenth of transfer_phase_mismatch's margin of 0.28 ns, so it was left as it is.

## Corner crossings

Each block's shortest bench was run once outside CI at the five crossings that the specification's ranges allow (`make crossings`, results in runs/crossings.md), from commit 89dee45 with every cell extracted, the oscillator biased by lp_bias and the pad's 5 kOhm series resistor in place. Every row held at every crossing. The worst figure of each bench over the five crossings is below.

| Bench | Worst figure | Crossing |
|---|---|---|
| startup | 0.242 us, 0.85 uA | tt with res and cap high |
| stability | 75.4 degrees, 89.6 degrees with 50 pF on the pad | ff, 1.98 V, -20 C, low |
| mux | 125.0 ohm for a tap switch, 104.9 ohm for the pad gate | ss, 1.62 V, 85 C, high |
| mux | 8.9 pA into sum | ff, 1.62 V, 85 C, low |
| array_switch | 104.4 ohm, 31.8 ohm of change, 0.005 nA idle | ss, 1.62 V, 85 C; ff, 1.98 V, -20 C; ff, 1.62 V, 85 C |
| vco | transfer phase 133.1 ns | tt with res and cap high |
| vco | gap 2.33 ns, ground phase 12.1 ns | ff, 1.62 V, 85 C, low |
| period | 12.4 % gain error, 0.011 % deviation | tt with res and cap high; ss, 1.62 V, 85 C |
| ladder | 0.39 % ratio error, 0.027 % deviation | ff, 1.62 V, 85 C, low; ss, 1.62 V, 85 C |

The vco bench gave no figure at first at tt with res and cap low, where its count of pulses after the bias had settled ran one ahead of what meas found (see Oscillator count past the settling time). After the fix that case was run again with `scripts/crossings.sh --rerun vco typical_passives_low`, which names it and its commit in the table, and it reads 11.20 ns of ground phase, 2.48 ns of gap and 136.6 ns of transfer phase. Before the oscillator was compensated, its first version on lp_bias held the three sign-off corners but left 8.9 ns of ground phase at ff, 1.62 V and 85 C and 9.3 ns at tt with res and cap low, which is why the one-shot takes part of its current from the supply.

## Offset R0 and the model

The plan's offset R0 = R_array + R_gate - 1 / (2 pi GBW Ci) gives about -0.9 kOhm at tt with the measured switches, GBW and Ci, while the converter's best-fit intercept reads +419 ohm (linearity bench, extracted core). The plan's equation misses the integrator's tracking error at the end of the transfer phase.

The sensor current follows the mean of sum over a cycle, and the packet follows sum at the moment the transfer phase ends. With delta the mean deviation of sum from vcm, epsilon its deviation at the end of the transfer phase and Vos the integrator's offset, charge balance gives

    T_osc = Csw (vcm + epsilon) (R + R_array + R_gate) / (VDD - vcm - delta)

This is the plan's equation with R0 = R_array + R_gate + R_loop, where to first order

    R_loop = (R + R_array + R_gate) [ (epsilon - Vos) / vcm + (delta - Vos) / (VDD - vcm) ]

and Vos stays a separate term, as in lp_model. During the transfer phase the integrator ramps vctl at I / Ci, which takes an input error of I / (2 pi GBW Ci). Sum is still that far above vcm when the transfer phase ends, so Csw takes a little more charge. Because I = (VDD - vcm) / R, the extra charge scales with 1/R and adds a constant to R0:

    R_end = (1 - a) / a / (2 pi GBW Ci) = 1 / (4 pi GBW Ci)

The same tracking error also lifts the mean of sum. For a one-pole amplifier that lift cancels the recovery of the packet's dip (the plan's -1 / (2 pi GBW Ci)) exactly, because vctl ends each cycle where it began. The block simulation shows a small net mean deviation instead, so the mean term is taken from it and not from the formula.

The figures below come from the model bench (`signoff sim signoff/lapperiod.toml model --corner CORNER`, extracted core, lp_bias and lp_vco as schematic). Epsilon and delta are read from the loop record, in which lp_integrator, lp_sc, lp_mux, lp_ladder, lp_divider and lp_bias run with the bench's pad and column at 300 kOhm while lp_vco runs open loop from a fixed vctl at the loop's frequency. GBW and Ci come from an AC run of the integrator with its summing-node load, and Vos from its operating point.

| Term (ohm) | tt | slow_cold | fast_hot |
|---|---|---|---|
| R_array + R_gate | 150.5 | 204.6 | 129.3 |
| End of transfer phase, simulated | 522.8 | 618.1 | 447.4 |
| End of transfer phase, 1 / (4 pi GBW Ci) | 516.3 | 610.2 | 442.6 |
| Mean of sum, simulated | -269.8 | -306.9 | -203.3 |
| R0 | 403.3 | 515.5 | 373.2 |
| Converter's best-fit intercept (linearity bench) | +419 | +552 | +375 |

With the pad's 5 kOhm series resistor in the pad path and every cell extracted, the CI run of commit 2f30118 reads R0 as 5358, 6071 and 4762 ohm at tt, slow_cold and fast_hot against best-fit intercepts of +5467, +6205 and +4820 ohm (linearity bench), and the model row as 0.026, 0.015 and 0.028 %. The end-of-transfer term agrees with its formula within 1.3 %. The mean term is negative, so the dip's recovery outweighs the tracking part of the mean by about half a millivolt. R0 is never fitted to the converter. The intercepts are listed only as a check.

### Incomplete transfer at 100 kOhm

The 100 kOhm point lies above the best-fit line at every corner, so a term that grows with the oscillator's frequency lengthens the shortest periods. `make transfer-term` runs the linearity bench's columns with Csw's top plate, sum, vcm and the phases saved, and turns the top plate at the end of each transfer phase (epsilon) and of each ground phase, and the mean of sum over whole cycles (delta), into the period error that each predicts (runs/transfer_term.md, commit 89dee45, every cell extracted). Epsilon is split into the part that follows the sensor current, which only adds to R0, the part that is constant, which is a gain error, and the rest. Only the rest bends the line, and it is the integrator's recovery from each packet, not finished when the transfer phase ends. At 100 kOhm it is 1.77, 2.09 and 2.13 mV at tt, slow_cold and fast_hot, against 0.02, 0.10 and -0.01 mV at 200 kOhm, whose transfer phase is twice as long. The top plate still falls from 9.18 to 7.82 mV between 150 and 200 ns into the transfer phase at tt.

| Corner | Transfer phase at 100 kOhm (ns) | Rest of epsilon (mV) | 100 kOhm point from the best-fit line, end of transfer (%) | Same, whole bench (%) | Budget line (%) |
|---|---|---|---|---|---|
| tt | 240.2 | 1.77 | 0.073 | 0.068 | 0.10 |
| slow_cold | 269.9 | 2.09 | 0.096 | 0.082 | 0.10 |
| fast_hot | 209.1 | 2.13 | 0.080 | 0.085 | 0.10 |

The budget's 0.10 % for incomplete transfer at 100 kOhm is a share of the linearity row, so it stands against the deviation from the best-fit line through all four columns, as the row sees it. The term holds that line at every corner, with slow_cold at 96 % of it. Measured from the line through the other three columns, the same term is 0.15 to 0.19 %. The ground phase leaves a constant -0.4 to -1.0 mV (the ground switch's channel charge), and the mean of sum moves the 100 kOhm point by -0.012 % at worst. With lp_vco from its schematic, finding 33's all-schematic figure of 0.325 % could not be reproduced on the first drawn oscillator, because that schematic's ground pulse was about 4 ns and left up to 100 mV on Csw; no converter figure comes from a schematic oscillator.

### Model parameters

The model bench (scripts/model_bench.py, decks in benches/model/) takes each parameter of lp_model from a block simulation at the corner that it runs at, then runs lp_model in Icarus at 300 kOhm over 64 output periods after 40 of settling, and the converter on transistors over 16 periods from 26 us.

| Parameter | Source |
|---|---|
| RATIO, R_UNIT | operating point of lp_divider (benches/divider.sp, also the divider bench) |
| R_GATE, R_TAP, R_ARRAY | pad gate and tap switch of lp_mux at vcm with two test currents, array switch of the bench column at the sensor current |
| CSW | charge of one cycle in the loop record (sensor current times the cycle, plus Ci times the drift of vctl) over vcm + epsilon |
| R_LOOP | epsilon, delta and Vos as above |
| VOS, GBW, Ci, beta | AC run and operating point of lp_integrator with its summing-node load |
| ALPHA, F_TOP | lp_vco with lp_sc at the balance frequency, (Q / Ci) x d ln f / d vctl, and the frequency at vctl = 0.25 V |

Csw is taken from the loop record, where the integrator holds sum. Read with sum held by a 10 nF capacitor in the oscillator's short search runs, it came out between 0.02 % lower and 0.17 % higher, and it only serves there to find the balance frequency. The model read 1.50584, 1.68804 and 1.33416 us against 1.50581, 1.68806 and 1.33411 us on transistors at tt, slow_cold and fast_hot, an error of 0.0021 %, 0.0011 % and 0.0036 %.

## Design failures

### Divider tap at a third of the supply

The first divider took vcm after the middle leg counted from vdd, so the tap sat at vdd/3 (0.60 V at 1.8 V). The loop ran with sum near 0.5 V and the VCO stopped at the upper rail. The tap now follows the top leg, so vcm is 2/3 vdd (1.200 V at tt in the converter run).

### Rounding error on the pad from the plain diode models

The kit's plain diode subcircuits (sky130_fd_pr__diode_pd2nw_05v5, sky130_fd_pr__diode_pw2nd_05v5) carry an internal series resistance of 600 pOhm. With the 1 pF pad capacitor on the same node, the current into the pad read exactly -2^-15 A (about 31 uA) in a transient that was at rest, and in the converter the pad appeared to sink 4 to 9 uA. The loop balanced against that phantom current and the VCO stopped. The fixture now uses the kit's ESD variants (the _esd subcircuits), which take the series resistance as a 1.1 ohm resistor, and the same rest test reads 0.9 pA.

### Integrator phase margin, gain and offset

The first integrator cut had 48 degrees of phase margin, because the output pole sat at the crossover with a 14 kOhm nulling resistor and an L 2 second stage. A 47 kOhm resistor and an L 1, W 1.5 second stage, which loads d1 less, brought it over 60 degrees. The gain was 69.3 dB at fast_hot with L 2 mirror and bias units, and L 4 raised it to 73 dB or more. The systematic offset was -0.55 mV at fast_hot with a second-stage W of 2, because the L 1 devices ran at a lower Vsg than the mirror, and W 1.5 brought it to -0.34 mV.

The mismatch offset is set by the pfet_01v8_lvt mirror, not the input pair. The kit gives the lvt device a threshold mismatch coefficient about four times that of nfet_01v8, so the mirror contributes about 0.8 mV (1 sigma) against 0.3 mV from the pair. The 3-sigma offset is about 2.2 mV against the plan's 1 mV, and chopping is the planned fix.

### Bias operating point in the zero-current state

In the stability bench the operating point of lp_bias fell into its zero-current state at fast_hot, which left vctl at 1.97 V. The bench now sets a nodeset on the bias line, compares the operating point with a transient start from en, and fails when sum is not held at vcm.

### Bias start-up

A start-up detector on pbias - nbias released too early. At slow_cold on the 1 ms ramp the core sat at about 0.1 nA until the ramp ended, then took 110 us to settle. A latch that compares the kick current with an absolute keeper replaced it. The first latch was set at 0.5 V on the 1 us ramp by supply coupling through the sense device's drain, which left the core off. MIM capacitors on the latch nodes and a stronger keeper fixed that. An nfet of L 20 failed its operating point at slow_cold and became four L 5 devices in series.

### Trapezoidal ringing in current readings

Currents read through ideal sources alternated in sign from one time point to the next, which looked like a slow drift when sampled sparsely. The startup bench uses `.option method=gear`.

### Mux middle node held at vcm

The T-switch middle nodes were first held at vcm. At fast_hot each off outer half then dumped about 12 uA into the divider tap, 62 uA for four off paths, which a 200 kOhm tap cannot take. The middle nodes are held at vss, so that leakage costs only supply current. The inner nfet then leaked about 130 pA in all into sum and was cut to W 0.42, L 1. Four fingers a half gave 129 ohm with a 47 ohm change at slow_cold, and five fingers meet the budget.

### Toggle flipped back at the end of the ground phase

In the converter, out now and then rose with the ground phase and fell again when it ended, so a window held an extra edge and read 2 to 6 % short (linearity reached 12 % of reading at tt in the first runs). The toggle was a master-slave pair of transmission-gate latches clocked by the two phases. Feeding the slave from its own inverter, so that the slave node no longer loaded the master's feedback, made the flips rarer but did not stop them. The node traces showed the slave node jump from 0 to 1.5 V within one time step while both of its inputs sat at 0 V, at the moment its feedback gate closed. A tighter reltol (1e-4) removed the flips from one 100 us run at 200 kOhm but not from the 300 kOhm period run. An edge-triggered D flip-flop of six NAND gates on the rising ground phase was tried next and failed the other way. Its gate t2 rose as soon as the slow falling edge of gph passed the PMOS threshold, while the NMOS of t3 still conducted, so t3 dipped and the output toggled on the falling edge as well. A buffered clock did not remove the race. The toggle is now a pair of static gated latches of NAND gates, the master open during the transfer phase and the slave during the ground phase. The phases never overlap, so there is no edge race, and every node is driven at all times. A 80 us run at 300 kOhm and tt gave 46 output periods from 1.5097 to 1.5222 us with no short one. reltol 1e-4 stays on for every bench, because the phase timing was not repeatable at the default.

### Toggle clocked by overlapping gates

The first toggle double-stepped on a slow clock edge, because its master and slave transmission gates were both open for a moment. The master is now clocked by the transfer phase and the slave by the ground phase, which never overlap.

### Oscillator details

A node named gnd is node 0 in ngspice, so the ground-phase gate first drove ground. The Schmitt trigger first switched at 1.23 V, which cost headroom for the current source, and a weaker feedback device brought it to about 0.85 V. The transfer phase was under 130 ns at slow_cold with 5 to 7 ns gaps and a 17.5 ns ground pulse, and stronger gap mirrors with a smaller one-shot capacitor restored it. The transfer gate left 0.55 mV at slow_cold with a 2 um lvt PMOS and 0.19 mV with 4 um. The one-shot spread from 10.3 to 17.6 ns over the MIM corners, and an nfet gate capacitor brings it to 12.4 to 15.0 ns. With en low the latch and pulse nodes were undefined at the operating point, because the bias is off, and en_b now sets both.

### Idle array switches leaking into the pad

The bench fixture first used a pfet_01v8 of W 40 um and L 0.15 um as the array switch of each column. At fast_hot each idle switch leaked about 68 nA into the pad at vcm, and three idle columns put 204 nA into it, which shortened the period by a share that grows with R. Linearity read 16.9 % of reading at fast_hot. The array switch is now a pfet_01v8 of L 0.5 um, two fingers of 60 um around one shared drain with both sources on the well outside. Seven idle columns put 0.005 nA into the pad at fast_hot (array_switch bench), and linearity reads 0.36 % of reading there (linearity bench, fast_hot, extracted core).

### Lvt tap gates leaking out of the ladder

The first mux had five lvt T-switches at the summing node, one for the pad and one for each ladder tap. With the 800 kOhm tap selected, the idle tap paths above it sat within 0.1 V of vdd, and their outer halves (pfet_01v8_lvt, 8.2 uA per 100 um at fast_hot with Vgs = 0) drew microamperes out of a ladder that carries 0.8 uA. The mux now has only two T-switches at sum, the pad gate and the ladder gate, and four tap switches of pfet_01v8 with L 0.5 um that connect vdd to the selected tap with full gate drive. The ladder is one string from its bottom node lb. Every off path into a node in use reads 8.9 pA or less at fast_hot (mux bench, extracted mux).

### Drain edges of lone fingers

With each finger of the lvt gates drawn as a lone strip, the drain's free edge (pd = 2W + 0.58) dominated the junction leakage, and the gates put 18 to 29 pA into sum at fast_hot, over the 20 pA budget. Each gate is now one row of alternating fingers with shared strips, so only the row ends have a free edge, and the leakage into sum fell to 8.2 pA on the schematic. The leakage figures of the Leakage table in the architecture were taken without junction areas. A single pfet_01v8 finger of W 40 um and L 0.5 um with its junctions leaks 11 pA at fast_hot with VDD/3 across it, not 0.7 pA, so the tap and array switches put their drain between two gates.

### Tap switches drawn with their drains outside

The first layout of lp_mux drew each tap switch with the tap on both outer strips and vdd in the middle, the reverse of the netlist. Each outer drain strip then had a free edge of 50 um, and the extracted mux put 28 pA into the ladder for every off switch below the selected tap, 83.6 pA with the 800 kOhm tap selected at fast_hot. The layout now puts vdd on the outer strips and the tap on the shared middle strip, and the figure reads 2.0 pA.

### Top plates counted as wiring capacitance

Magic counts met4 over met3 as wiring capacitance even where capm lies between them. With full met4 plates over each MIM unit, Csw gained 64 fF (5.1 %) and Ci 1.74 pF in extraction. Each top plate is now contacted along one edge only, which leaves 11.6 fF on Csw and 156 fF from sum to vctl. Together with the rest of the extracted summing node, the period at 300 kOhm and tt read 1.5292 us, 1.95 % long against the 2 % row. Csw was trimmed from 24.85 um to 24.65 um, and the period reads 1.5053 us (0.35 %) at tt, 12.5 % long at slow_cold and 11.1 % short at fast_hot (period bench, extracted core).

### Stability probe blind to wiring across Ci

The stability bench opens the loop across Ci with a replica of its 49 units, so any capacitance from sum to vctl outside those units bypasses the probe. With full top plates the extracted core read 65.1 degrees at fast_hot, which was optimistic, because 1.7 pF of sum-to-vctl wiring lay outside the replica. With the plates contacted along one edge, the bypass is 156 fF, and the extracted core reads 61.2 degrees at fast_hot. The margin is thin. It comes from about 390 fF of Ci's bottom plates to the substrate on vctl, which the layout cannot remove.

### Extra output edge from the toggle

The divide-by-two's latch nodes carried only device capacitance. A 2 ns trapezoidal step landed the slave, then the master, in their other stable state as the Schmitt trigger switched, with no input of the toggle moving. Every internal net of lp_vco now carries an estimated wire load (5 fF on nets that cross the cell, 2 fF within a gate group and on the eight latch nodes, 0.5 fF between stacked devices), and ngspice integrates with gear at a 2 ns step. The convergence check in runs/convergence.md (period bench at tt, trap and gear at 2 ns and 1 ns) moved the period by less than the bench's print resolution of about 0.0007 % when the step was halved. Since lp_vco is drawn, its extraction supplies those loads, and the check was run again on the extracted oscillator (runs/convergence.md).

### Transfer phase short after the wire loads

The loads on the starved delay and pulse nodes widened the non-overlap gaps (gap_open from 3.16 to 4.66 ns at tt) and the ground phase (13.8 to 15.7 ns), which pulled the transfer phase at 6.5 MHz down to 128.1 ns at tt and 126.6 ns at fast_hot, under the 130 ns row. The gap-delay mirrors went from 1.8 and 1.5 uA to 5 and 4 uA, the one-shot mirror from 1 to 1.25 uA, and the pulse capacitor from L 1 to 0.75 um, which brings the transfer phase back to 131.6 to 133.3 ns. The bench's 0.5 % frequency tolerance at 6.5 MHz leaves about 0.8 ns of scatter in that figure, so the margin of 1.55 ns at fast_hot is thin. The extracted oscillator replaced those loads, see Oscillator wiring far above its estimates.

### Leakage bench numerics

A closed lvt gate with exactly 0 V across it gave NaN in the mux bench, so the bench sets the far end 1 uV above and then below vcm and averages the two currents. An offset written through `$&` was rounded to six digits and vanished, so the offsets are separate small sources in series. An offset of 10 uV left a false floor of about 1.3 pA from the gate's curvature, and 1 uV cuts it to about 0.01 pA.

### Noise window twice too long

The noise bench averaged the input noise over 192 us, while 64 output periods at 300 kOhm last 96 us and the sampled term already counted 128 oscillator cycles. A window twice too long reads white noise 1.41 times too low. The measurement now takes the window as 64 periods of the nominal 1.5 us, and a test holds the window and the white-noise figure to that.

### Settling read without evidence

The settling figure took its final period from the last four periods of the record, and at fast_hot the record ended 21 us after the settled point. The final period is now the mean of the last ten periods, and the measurement fails unless ten periods follow the settled point.

### Summing node unsettled at the end of the transfer phase

On the extracted core, linearity read 0.457 % of reading at tt, 0.363 % at fast_hot and 0.610 % at slow_cold, over the 0.5 % row. The period at 100 kOhm sat about 0.9 % long, and the excess fell by nine times from 100 kOhm to 200 kOhm. A probe of the converter at 100 kOhm and slow_cold showed the summing node 91 mV below vcm 18 ns into the transfer phase, 18.5 mV above it at 138 ns, and still 14.6 mV above it at the end of the 258.7 ns phase, while vctl swung from 0.41 V down to 0.25 V and back. Csw therefore took 1.35 % more charge than Csw x vcm at the highest frequency. About 9 mV of that error is the integrator's lag behind the sensor-current ramp, which scales with 1/R and only adds to R0. The rest is the packet's recovery, which does not scale with 1/R and bends the line. The second stage of the integrator was 14 units of 1 uA. It could not hold vctl against the packet's charge step, so vctl fell by 160 mV on the sink while d1 slewed on the 4 uA tail current, and the node took about 130 ns to recover. Twenty units (20 uA) bring linearity to 0.049 % at tt, 0.046 % at slow_cold and 0.013 % at fast_hot, and the phase margin on the extracted core rises to 74.1, 80.4 and 68.3 degrees, because the output pole moves up. The integrator now draws 24.0 uA at tt (stability bench), over the plan's 20 uA for the block, and the converter draws 40.4 uA at 100 kOhm and tt with the sensor (isupply bench, in a copy of the project with this change), well inside the 90 uA row.

The same probe, in a copy of the project with the core extracted, read the summing node 14.3 mV above vcm at the end of the transfer phase as built, 15.9 mV with the turn-on of the transfer gate starved from the bias mirror in lp_vco, 18.9 mV with the nulling resistor shortened from l 210 um to 148 um, and 6.2 mV with the twenty units that were taken.

### Integrator offset over its budget

With 30 mismatch samples at tt, the stability bench reads an integrator offset of 0.894 mV (1 sigma), 2.7 mV at 3 sigma, against the plan's budget of about 1 mV. The lvt mirror dominates it. The supply row with 10 mismatch samples still holds, with at most 0.109 % of period change against 0.2 % (supply bench at tt, extracted core), because the other supply terms are small in practice (0.030 % without mismatch at tt). The mirror was not resized. Four times its area at the same W/L halves its share, but its gate capacitance puts a pole-zero pair near 1 MHz, under the crossover, and the phase margin at fast_hot is only 61.2 degrees on the extracted core. Chopping in step with the toggle is not built either, because it adds switches at the amplifier's inputs and their charge injection to a loop that already meets its row.

### Open-sensor row read from the last edge

With an open sensor the oscillator does not stop at the upper rail of vctl. It slows down over its last cycles, giving edges at 38, 121 and 788 us after en at fast_hot, and at tt one more edge about 3 ms after en in the CI run of e600ab7. The open_sensor_static row measured the time from the last edge to the end of the run, so it depended on the run length and read 2.6 us at tt. The bench now prints the longest interval without an out edge from en to the end of its 3 ms run, which is what the counter's time-out of 1311 us sees. With the extracted core it read 2995 us at tt, 2998 us at slow_cold and 2213 us at fast_hot with an open sensor, and at least 2997 us with the pad shorted to vss (`signoff sim` at each corner).

### Counter over its cell budget

The plan budgets lp_counter at about 300 cells. The stock flow places 429 cells in 5243 um2 without fill and taps (flow bench), and Yosys alone maps it to 402 cells. About 340 of them are the counter without the self-test's ratio check. A ratio check in combinational logic took about 590 cells, so the check now runs bit by bit over the first 19 cycles of the wait after each tap, and st_done follows the last valid by those 19 cycles. The cell count was not cut further, because the counter's current, which the budget stands for, was 19.1 uA at tt against its 25 uA (isupply bench, `signoff sim` at tt, on the Yosys netlist). Routed and extracted, that counter drew far more (see Supply current of the routed counter and Counter current as routed).

### Supply current bench in two decks

The counter's netlist on the kit's cells holds about 25000 equations, and ngspice steps them at every edge of clk_ref. A deck with the counter alone took 184 s for 0.64 us of simulated time, so one deck with the converter and the counter for the 41.5 us that the converter needs would take hours. The isupply bench therefore runs two decks on the same corner and supply and adds their currents. The converter deck drives sel from the counter's own output cells (the kit's clkinv, nor3, and3 and nor2 with their inputs tied as with test_en low). The counter deck clocks the counter at 50 MHz through 50 ohm with 1 ns edges and drives out at the converter's period, and takes the current over one whole output period during the 16384-cycle wait. In that wait the synchronizers, the edge detector and the running count's low bits clock every cycle, which is the counter's normal load between reports.

The counter deck first took the Yosys netlist on the kit's cell netlists, and now takes the routed counter extracted from its layout (see Supply current of the routed counter).

### Phase margin lost to the sensor's capacitance

A chemiresistor array puts tens of pF on the pad, and it reached the summing node through only the array switch and the pad gate, some 200 ohm. At the integrator's crossover that capacitance sat in series with Ci as part of the load, so the feedback factor fell from about 0.83 to 0.27 with 50 pF. The stability bench read 58.9 degrees with 10 pF across the sensor at fast_hot and 48.1 degrees with 100 pF, and a column change into a 100 pF column rang for five periods at slow_cold. More GBW cannot restore the feedback factor within the current budget. A 5 kOhm res_high_po (w 1.41, l 20.5, one dummy at each end) now sits in lp_mux between the pad gate's inner half and sum, on the pad path only. Above about 30 kHz it holds the pad's capacitance off sum, and the gate's own junctions now sit behind it too, so the margin with the fixture's 2 pF rose from 74.1, 80.4 and 68.3 degrees to 81.4, 86.4 and 76.1 degrees at tt, slow_cold and fast_hot (stability bench in signoff/lapperiod_core.toml, extracted core, lp_vco and lp_bias still schematic). With 50 pF more on the pad in each of the three cases, the figures read 91 degrees or more.

The resistor adds about 5 kOhm to R0, 1.7 % of the period at 300 kOhm. Csw was trimmed from 24.65 um to 24.4 um, and the period at 300 kOhm and tt reads 1.5000 us on the extracted cells (`signoff sim signoff/lapperiod.toml period --corner tt`, all seven cells extracted). The mux bench now measures the pad gate from sens to the node between the gate and the resistor, so its resistance rows still judge the gate alone, and it prints the resistor on its own (5000 ohm at tt, 5530 ohm at slow_cold and 4437 ohm at fast_hot). lp_model carries the resistor as R_SERIES on the pad path only. Its R_GATE had first taken the whole path from sens to sum, which would have put the resistor into the ladder path as well.

With less capacitance on sum, linearity at fast_hot rose from 0.016 % to 0.081 % of reading, all of it at the 100 kOhm point (linearity bench at fast_hot, extracted core, lp_vco and lp_bias schematic). That is within the 0.10 % budget line for incomplete transfer at 100 kOhm, and the cause was not isolated.

### False out edge as en rises

With en low the ground phase is held high, so the toggle's slave latch was transparent and turned on as en rose, copying whatever its master held. The master had no en input. At fast_hot the master came out of power-down high, and out rose 0.5 ns after en, followed by a short and a long period (period bench on the schematic, `first_edge_cycles` 0.00074). At tt the master happened to power down low, so the edge did not show there. en now clears the master too, through a third input of its NAND mqb, and the first rising edge of out comes 10.7, 16.8 and 5.5 oscillator cycles after en at tt, slow_cold and fast_hot (period bench, all cells extracted). The first full period is still 41 to 51 % off the settled one, because the loop is still settling then, so it is printed as `first_period_dev_pct` and not judged.

### Oscillator wiring far above its estimates

Once drawn, lp_vco carried 63 fF on xd2, 48 fF on osn and 91 fF on xfer against the 2 to 5 fF of the estimated wire loads, which gave a 57 ns ground phase and 20 ns gaps at fast_hot. The risers and tracks were reordered so that each timing node runs nearest the device rows and between nets that are still while it moves, which cut xd2 to about 25 fF. The gap mirrors then ran near threshold, where W 24 and L 2 gave about 8 uA instead of 24 uA, and each one-shot pulled ib down by some 60 mV. The gap mirrors went to L 0.5 and the hold capacitor on ib from W 4 to W 14. A switch placed above its mirror shared 40 % of xd2's charge at once and made the phases race, so the mirror stays on the output side. At slow_cold above about 6 MHz the Schmitt trigger's L 1 pull-up released set only after clear had ended, and the reset latch set again, which doubled the ground pulse. Its PMOS are now L 0.5, and trig's riser lies nearest the rows.

The transfer phase at 6.5 MHz then read 124.9 ns at slow_cold against its 130 ns row (vco bench in signoff/lapperiod_core.toml, extracted lp_vco). A probe of one cycle showed that the gaps at slow_cold were set by gate delays on the wired nets (1.25 ns in the non-overlap NOR, 0.5 to 0.8 ns in each inverter, 1.5 ns in the minimum switch under the starved mirror), and not by the mirror, while at fast_hot the starved stage set them. Doubling the mirror width lengthened the gap at slow_cold from 6.3 to 7.2 ns, because the wider switch-side node took longer to pull down. The NOR PMOS went from 2 to 4 um, the gap inverters to twice the minimum, the starved switches to 1.5 um, and the inverters after each slow node (xd2, gd2 and the pulse node osn) got a 3 um PMOS, so they trip early on the falling edge. The ground request NOR's PMOS went to 1.68 um. The mirrors were then set for the fast corner (gap mirrors W 16, one-shot mirror W 9). The vco bench reads a transfer phase of 132.9, 135.8 and 136.9 ns, a ground phase of 13.0, 11.4 and 11.1 ns and a smallest gap of 3.16, 2.67 and 2.48 ns at slow_cold, tt and fast_hot on the extracted cell.

The oscillator with lp_sc draws 12.3, 14.3 and 19.9 uA at slow_cold, tt and fast_hot in the vco bench, over the plan's 8 uA for lp_vco and 4 uA for the phases and output, because every phase now drives the extracted wiring.

### Bias drawn as four resistor units

lp_bias's set resistor was one res_high_po of l 230 um, which would have made the cell some 240 um tall beside 65 um of device rows. It is now four units of l 56.58 um in series with a dummy at each end, sized so that the three extra heads keep the 52.1 kOhm of the single unit. The bias current moved by +0.03 % at tt on the schematic. On the extraction the start-up latch's node y carries 22.5 fF to vss against the 50 fF MIM that lifts it on a fast ramp. Start-up is clean on both ramps at every corner, 0.32 us at worst at slow_cold (startup bench in signoff/lapperiod_core.toml), but where that capacitance comes from was not traced.

### Edge times rounded to six digits

benches/windows.ctl wrote each counted edge with echo, which keeps six significant digits whatever numdgt says. Every edge was rounded to 0.1 ns from 10 us on and to 1 ns from 100 us on, so an 8-period mean at 100 kOhm could be off by 0.0024 %, enough to move cap_period_move (0.049 % against 0.1 %) by its whole tenth of margin from the choice of window alone. Most of every single-period deviation figure was this rounding (linearity_deviation at tt read 0.0145 % in the CI run of 2f30118 and 0.0014 % in that of a99ad6d, extracted cells). The decks now write whole microseconds and the picoseconds beyond them as two fields, which lapmeas.py adds up, and the settling decks do the same.

### Second supply window opened before fast_hot recovered

The supply bench's second window was first opened 9 us after the ramp to vdd_hi. At fast_hot the loop removes a period error more slowly after the ramp (about 2.8 times a period against 3.7 times at slow_cold), and the window opened on a residual of about 0.008 %, which moved the supply figure at fast_hot from 0.0113 % to 0.0170 %, more than a tenth of its margin (`signoff sim` at fast_hot, extracted cells, reltol 1e-4). The window now opens 12.5 us after the ramp, and fast_hot reads 0.0113 % again in the CI run of a99ad6d.

### Linearity windows on unsettled periods

Probes that wrote every edge of the linearity benches showed that the old 1 MOhm window and the 3 MOhm window of the wide bench still counted periods about 0.02 % short, and the rounded edge times biased the wide reading low as well. With every window opening on a settled loop, linearity at slow_cold reads 0.0817 % of reading in the CI run of a99ad6d against 0.0754 % in that of 2f30118, and the wide linearity at tt 0.0886 % against 0.0666 % (extracted cells). The earlier figures were optimistic by that much, and the new windows are the ones to trust.

### Oscillator phases at the bias that lp_bias gives

The vco bench fed lp_vco from an ideal 1 uA at every corner, while the extracted lp_bias gives 0.73 uA at slow_cold and 1.34 uA at fast_hot. Biased by lp_bias, the drawn oscillator read a transfer phase of 129.5 ns at slow_cold against its 130 ns row, and a ground phase of 9.0 ns and a gap of 1.95 ns at fast_hot against 10 and 2 ns, because every starved delay followed the bias current, which changes 1.84 times between those corners. The bench now instantiates lp_bias with en, as the converter does, and the starved delays are compensated instead of following the bias alone. The one-shot's pulse capacitor is an lvt PMOS gate (W 34, L 2) whose charge grows as the thresholds fall, its clear inverter trips low, and its current is shared between the bias mirror (W 24, L 1) and a long NMOS from the supply. A regular PMOS capacitor passed the three corners but left 8.9 ns at fast_hot_low and 9.3 ns at typical_passives_low, because its charge grew with the supply. The gap delays got PMOS gate loads, low-trip inverters, 6 um switches and W 64 mirrors, since the narrow switches had degenerated the near-threshold mirrors at slow_cold. The hold capacitor on ib went to W 40, because the larger mirrors dipped ib by 70 mV each cycle with 0.5 pF.

The price is current. lp_vco with lp_sc draws 19.5 uA at tt near 4 MHz against 14.4 uA before, and 12 uA in the plan's budget. By group (vco bench, supply split by group) the gap delays take 4.8 uA, the one-shot 3.3 uA, the toggle 1.9, the non-overlap gates 2.0, the phase buffers 1.7, the Schmitt trigger 1.4, the output buffer 1.0 and the V-to-I 0.9 uA. Most of the old 14.4 uA was the extracted wiring switching, and most of the 5 uA added is the gate loads and the crowbar of the low-trip inverters. Halving those inverters saved 1.9 uA at fast_hot but cost 1.75 ns of transfer phase at slow_cold.

### Period moved by light sensor capacitance

The sensor capacitance rows judged 50 pF only, but the move of the 100 kOhm period is largest with a few pF. With the cap_period bench's light cases (5, 10 and 20 pF more from the pad to vss), the 100 kOhm period moves by 0.166, 0.167 and 0.121 % at tt and 0.160, 0.161 and 0.115 % at fast_hot against 0.042 and 0.039 % with 50 pF (`signoff sim signoff/lapperiod.toml cap_period`, every cell extracted, commit 6677331), over the 0.1 % of cap_period_move. The row cap_period_move_light now holds those cases and is on the pending list. Probes of sum, and the transfer term's mean of sum of -1.2 to -1.6 mV at 100 kOhm against about 0 at 1 MOhm, point to the integrator slewing on every packet at 100 kOhm. Csw takes its charge from the few pF on sum in a few ns, so sum dips by up to 200 mV at fast_hot, which the input pair cannot follow linearly, and the slewing pulls the mean of sum below vcm. Capacitance on the pad refills part of the dip through the series resistor, the integrator slews less, and the period lengthens by up to the share of that mean in VDD - vcm. A few pF behind 5 kOhm already refill most of what they can, so the move saturates and then falls as the pad's time constant outgrows the cycle. Every change tried in the pad path and the integrator made it larger, as the next note shows, so the cure must keep the integrator out of slewing, for example a slower transfer or an input stage with a wider linear range. That was not built.

### Offset R0 over its budget

R0, the intercept of the linearity fit, is 5464, 6189 and 4826 ohm at tt, slow_cold and fast_hot, against the 4 kOhm that keeps 300 kOhm within about 1.4 % at tt once Csw is trimmed for the slope. The pad's 5 kOhm series resistor sets it, and everything else in R0 adds about 0.45 kOhm at tt and 0.85 kOhm at slow_cold, so the resistor must come down to about 2.8 kOhm. Every attempt to do so while the sensor capacitance rows held failed. The figures come from runs at fast_hot and 100 kOhm in scratch copies of the project, each with its changed cells drawn and every cell extracted, the first with the oscillator of that time; the 10 pF move of the first attempt comes from the cap_period bench's light case with today's oscillator:

| Attempt | R0 at slow_cold (ohm) | Move with 50 pF (%) | Move with 10 pF (%) | Other rows |
|---|---|---|---|---|
| 2.8 kOhm, 2 pF of MIM from sum to vss, Csw 24.63 um for the slope | 3949 | 0.086 | 0.33 | linearity 0.137 % at slow_cold, phase margin 69.3 degrees at fast_hot |
| 3 kOhm, Ci 56.7 pF | | 0.262 | | |
| 2.8 kOhm, GBW 1.5 times (Miller capacitor 1.2 pF) | | 0.57 | | |
| 2.8 kOhm and 2 pF as the first, 6 or 14 pF more on sum (ideal capacitors in the top level of a scratch copy) | | -0.39, -0.57 | -0.06, -0.25 | |
| 5 kOhm, as built | 6189 | 0.039 | 0.161 | |
| 5 kOhm, transfer slowed by 8 or 20 kOhm between lp_sc and sum (ideal resistors in the top level of a scratch copy, tt) | | -0.070, -0.232 | +0.128, -0.048 | light loads at 5 pF +0.128 and +0.019 % |

The first attempt was built and drawn in full and met both fit rows (R0 3434, 3949 and 3008 ohm, slope 5.0023 ps per ohm at tt), but it doubled the move with light capacitance and cost the linearity, phase margin and open-sensor rows much of their margin, so the 5 kOhm resistor was kept. A larger integrator conductance 2 pi GBW Ci was expected to shrink the move as the square of itself, because it shortens the dip that the pad refills and the tail that the pad returns, but it made the move larger: with 2 pF on the pad the error at the end of the transfer phase falls as 1/(GBW Ci), while with 50 pF it stays near 5.4 to 6.4 mV, so the term that offset the rise of the mean of sum went away. More capacitance on sum gave a shallower dip but turned the move negative and larger. A slower transfer, which shrinks the dip at its source, cut the light-load move at 5 pF from 0.166 % to 0.019 % with 20 kOhm, which fits the slewing, but a negative move that grows with the pad's capacitance took its place (-0.23 % with 50 pF), and the period at 100 kOhm rose by 0.8 % from the slower transfer. The linearity_intercept and linearity_slope rows are on the pending list, and Csw keeps its trim for 1.5 us at 300 kOhm, because a trim for the slope with R0 at 5.5 kOhm would put 300 kOhm 1.8 % long against period_typical's 2 %.

### Oscillator count past the settling time

At typical_passives_low the vco bench counted nine pulses after the bias had settled, while meas found only eight rising crossings after that time, because one crossing fell between the last sample before tcount and the first after it. The frequency search then failed and every row of that crossing was not measured. A rise now counts as late only when the sample before it is past tcount, so the count never exceeds what meas finds, and the crossing reads 11.20 ns of ground phase and 136.6 ns of transfer phase. The three sign-off corners read as before.

### Supply current of the routed counter

The supply current bench took the counter from Yosys alone (402 cells) on the kit's cell netlists. Those netlists carry no junction areas, so no drain or source had junction capacitance, and the counter had no wiring and none of the cells that the stock flow adds, 25 clkbuf_16 in its clock tree and 30 clkdlybuf4s15 hold buffers among them. The counter read 18.93 uA and the supply_current row 73.36 uA at tt in the CI run of ed64b88.

The build now routes the counter once (`flow/run.sh --route` into build/flow, from `make counter-netlist`) and extracts the routed layout 6_final.gds with Magic and the sky130A tech file, flat and capacitance only (scripts/extract_counter.tcl). scripts/counter_netlist.py writes build/lp_counter.spice in the deck's port order. It fails on a port that is missing, unexpected, unlabelled or connected to no device, on a transistor whose body is not on vdd (pfet) or vss (nfet), and on a node that touches capacitors only, such as a substrate node that no tap joins to vss. The netlist holds 6144 devices, as many as the 429 routed cells have in the kit's netlists, each with its junction areas, and 23042 capacitors of 4.08 pF in all, 0.78 pF of them between vdd and vss. The extraction takes 5 to 7 s (one CPU), against 227 s of wall time and about 330 CPU s for the route on two cores. The flow bench now runs `flow/run.sh --check` on those results and routes no more. It fails when they are missing or were routed from other versions of rtl/lp_counter.sv, flow/config.mk or flow/constraint.sdc.

With the counter of commit 5a7c49d routed, the row failed. The table gives `signoff sim signoff/lapperiod.toml isupply --corner tt` at each commit, every analog cell extracted. At b50c1c9 the counter netlist is the one that `make counter-netlist` built, which a second extraction with the committed scripts reproduced exactly. The CPU time of the Yosys netlist's deck comes from a scratch run of the same deck.

| Counter netlist | counter_ua | idd_ua | CPU s of the counter deck |
|---|---|---|---|
| Yosys on the kit's cell netlists (commit 5a7c49d) | 18.93 | 73.36 | 152 |
| Routed and extracted (commit b50c1c9) | 123.32 | 177.75 | 835 |

The converter deck reads 54.43 uA in both (78 CPU s). A scratch run of the counter deck on the flow's 6_final.v mapped onto the kit's cell netlists, as the removed scripts/verilog_to_spice.py did, read 72.47 uA. The cells that the flow added therefore took about 54 uA and the junctions and wiring about 51 uA more. The counter's clock tree and hold repair had to shrink before the row could hold (see Counter current as routed).

The counter deck costs 5.5 times what the Yosys netlist cost. At reltol 1e-3 its 32581 equations take about 6 Newton iterations at each of about 3800 time points, and device evaluation takes 72 % of the time. Scratch runs of the same deck with the period of the run above, one or two side by side on the shared 8-core machine, gave:

| Counter deck options | counter_ua | CPU s |
|---|---|---|
| reltol 3e-4 | 123.96 | 1274 |
| reltol 1e-3 (kept) | 123.32 | 839 |
| reltol 1e-3, abstol 1e-9 | 123.37 | 824 |
| reltol 1e-3, itl4 25 | 123.32 | 858 |
| reltol 2e-3 | 120.87 | 585 |
| reltol 3e-3 | 120.43 | 325 |
| reltol 1e-3, method=trap | 131.96 | 388 |

Every run used KLU and, but for the last, gear. No cheaper setting was found that reads as the tighter one does. The looser reltol values read 2 to 3 % low and trapezoidal integration 7 % high, and the window is already one output period. The rejected time points come from the truncation error, not from Newton, because a higher itl4 changed nothing. With the counter of 5a7c49d the bench cost about 700 CPU s more than in the CI run of ed64b88. With the counter that is clocked less (see Counter current as routed) the counter deck takes 410 CPU s, about 260 s more than the Yosys netlist's deck (see Run times).

### Counter current as routed

The supply current row held only because the isupply bench took the counter's Yosys netlist on the kit's cell netlists, at about 19 uA (see Counter over its cell budget). As the stock flow routed it and Magic extracted it, the counter drew 123.3 uA, which put the row at 177.8 uA against its 90 uA (table below). Two causes added up. The flow built every clock net from clkbuf_16 cells, a root and two leaves for each of the five gated clocks and for the gates on clk_ref, and a branch of its own for clk_ref's registers behind three clkbuf_16 delay buffers that balanced their latency against the gated clocks, so ten clkbuf_16 switched at 50 MHz. And 23 flip-flops and five gate cells took every clk_ref edge: the three synchronizers, the edge detector and all 16 bits of the running count.

The counter now clocks seven flip-flops on every edge (the out and test_en synchronizers, the edge detector and the two low bits of the running count). The running count's bits 4:2 are clocked on the carry of bits 1:0, bits 15:5 on the carry of both, and every part on a load, so the count stays exact to one cycle. The reset synchronizer runs on the clock of bits 15:5, which passes every edge while enable_sync is low. The five group gates hang behind one event gate, which opens only in a cycle in which one of them loads. In the flow, CTS_ARGS builds a tree for clk_ref alone from clkbuf_1, without latency balancing or dummy loads, and each gated clock is driven by its own dlclkp, sized in the RTL for the registers behind it.

The table gives the counter's current at tt in the wait after en rises. The report_power column is OpenROAD's report_power on the routed design (6_final.odb with its SPEF and the tt Liberty), with activity from an Icarus simulation of the routed netlist on the kit's cell models over 5 us of the wait (clk_ref at 50 MHz, out at a 0.518 us period, test_en low), divided by 1.8 V. The extracted column is the isupply bench (`signoff sim signoff/lapperiod.toml isupply --corner tt`) in a copy of the project with the bench that routes the counter and extracts its GDS with Magic (commit 3b354d7), with the commit's RTL and flow configuration.

| Counter | Commit | report_power (uA) | Extracted, isupply (uA) |
|---|---|---|---|
| As before | 5a7c49d | 112.1 | 123.3 |
| Split count, event gate, stock clock tree | a127400 | 134.1 | not run |
| Split count, event gate, clkbuf_1 and clkbuf_2 trees | 2fce8f9 | 35.1 | 39.0 |
| Gray low bits, three-level count, held loads, sized gates | 5667a5b | 23.1 | 24.0 |
| The same with the reset synchronizer on the upper bits' clock | 2d4ae6f | 22.5 | 23.0 |

With the merged bench and counter (`signoff sim signoff/lapperiod.toml isupply --corner tt` at commit e608bae, every analog cell and the counter extracted) the isupply bench reads 77.47 uA for the converter and the counter together, 54.43 uA for the converter and 23.04 uA for the counter, within the plan's 25 uA for it. The counter deck took 410 CPU s there, against 835 s with the counter of 5a7c49d and 152 s with the Yosys netlist. In a window the counter draws 23.7 uA by report_power, against 22.5 uA in the wait. The routed counter has 433 cells in 4704.5 um2 without fill and taps, and the flow bench reads 10.620 ns of setup slack, 0.096 ns of hold slack and no violations. Of the 22.5 uA by report_power, the seven flip-flops clocked every cycle take 9.6 uA, the clk_ref tree of three clkbuf_1 4.5 uA and the gates on clk_ref and the middle bits' clock 2.4 uA. The synchronizers' depth leaves little of that to take out.

### Gated clocks balanced with delay buffers

With the running count split and the group gates behind the event gate, the stock clock tree drew more than before, 134.1 uA by report_power at a127400. CTS balanced clk_ref's registers against the now deeper gated clocks with eleven clkbuf_16 delay buffers, all switching at 50 MHz. `-no_insertion_delay` turns the balancing off, and the hold repair covers the skew instead.

### Hold buffers on the running count's low bits

Without latency balancing, the registers behind the event gate and a group gate got their clock 0.61 ns after the every-cycle flip-flops at ff in 2fce8f9 (0.17 against 0.78 ns, routed), most of it in the root and two leaf buffers that CTS gives every gated net, even one of two sinks. The hold repair put 29 dlygate4sd3 cells on the paths, and they drew 3.3 uA by report_power, 2.6 uA of it on the running count's three low bits, which toggle at 25, 12.5 and 6.25 MHz. CTS now buffers clk_ref alone and each gate drives its registers directly, which cut the skew to 0.42 ns and the repair to 10 dlygate4sd3 drawing 1.4 uA in 2d4ae6f.

### Synthesis moved the hold gates

The ratio check's bit select was already ANDed with judging, to hold it still outside the check, but synthesis moved the AND behind the select's multiplexers, so their select inputs followed the running count every cycle. A keep attribute on the ANDed wires did not stop it. The AND gates now sit in lp_hold_low, a module that synthesis keeps apart, which also holds the count's path to count and limit still between out edges and the low bits of the time-out compare until the upper bits match. The running count's low bits count in Gray code, so that no flip-flop of the count toggles every cycle and their fanout switches half as often.

## Open problems

With 5 to 10 pF on the pad the 100 kOhm period moves by about 0.17 % against the 0.1 % of the sensor capacitance rows, and R0 is 5.5 to 6.2 kOhm against 4 kOhm, so the slope stays 1.8 % under 5 ps per ohm at tt. Both come from the integrator slewing on each packet at 100 kOhm, and the three rows cap_period_move_light, linearity_intercept and linearity_slope are on the pending list (see Period moved by light sensor capacitance and Offset R0 over its budget).

CI took 218.1 CPU-minutes (216 min 49 s user and 1 min 17 s system) and 31 min 42 s of wall time in the clean-clone run of 761f3b8 on 8 cores, against its 160 CPU-minute bar, and 162.0 CPU-minutes in the run of ed64b88. A second clean-clone run, of 1c557f8 with the specification's locked limits beside the clone, exited 0 in 34 min 57 s and 238.3 CPU-minutes (236 min 58 s user and 1 min 20 s system), with the same figures on every failing row. Counting the waits in output edges was estimated to save about 17 CPU-minutes from single runs of the changed benches, a saving that this run does not separate, and the routed counter's deck adds about 260 CPU s (410 CPU s at commit e608bae and 398 CPU s in the run of 761f3b8, against 152 s for the Yosys netlist). In the run of 761f3b8 the benches whose decks did not change since ed64b88 (period, open_sensor, model, linearity, linearity_wide and vco) took 1.3 to 1.7 times their wall time in the run of ed64b88. The tables under Run times still give the run of ed64b88.

The analog macro draws 54.5 uA at 100 kOhm and tt with its sensor, against the plan's 44 uA. lp_vco with lp_sc takes 19.3 uA against 12 uA, and lp_integrator 23.5 uA against 20 uA (see Supply current by block).

The transfer phase at 6.5 MHz is 131.8 ns at slow_cold on the extracted oscillator against its 130 ns row. The mismatch rows of the phases run at tt, as every mismatch row does, but a run of ten samples at slow_cold (`signoff sim signoff/lapperiod_core.toml vco --corner slow_cold`) read 129.76 ns in one of them and 130.5 to 133.5 ns in eight others, with no figure from the tenth. The small bias diode of lp_vco (W 1, L 2) is the likely source, and a W 4, L 8 diode moved the nominal transfer phase at slow_cold by -2.4 ns, so it needs the phases retuned.

The integrator's 3-sigma offset of 2.7 mV is over the plan's 1 mV budget (see Integrator offset over its budget), and the supply row with mismatch holds at 0.109 % against 0.2 %.

With one path on, the mux adds 3.6 pF to the summing node at tt, and 0.45 pF with all paths off. The stability bench carries the real mux, ladder, pad and column, so this load is in its figure.
