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

## Run times

The whole `signoff run` in CI (clean clone of commit d2238eb, 8 cores, empty HOME) took 1803 s of wall time and 184 CPU minutes, and `.ci/run` took 30 min 3 s in all. That run stopped after sign-off, because linearity and supply at fast_hot were not yet on the pending list, so pytest did not run in it; the tests pass on their own (`make pytest`, 32 passed). The CPU time of each bench at tt, from `signoff sim` runs with reltol 1e-4 on this machine, was about 195 s for period, 80 s for vco, 5 s for stability, 3 s for noise, 4 s for startup and 2 s for mux. The other converter benches scale with their simulated time (period simulates 105 us), and the ladder bench runs ten mismatch samples at tt.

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

## Open problems

Two of the ten tt mismatch samples of the ladder bench read 6.4 and 6.7 %, because out gave one extra edge in the 100 kOhm window (4 MHz). The other samples read 0.22 to 0.29 %. The cause is not isolated yet. A double firing of the oscillator at its highest operating frequency is the first suspect, since the toggle latches cannot step twice on one ground phase.

At fast_hot the converter runs short by a share that grows with resistance, 4.7 % at 200 kOhm to 24 % at 1 MOhm, so linearity reads 16.9 % of reading and the supply row 2.50 % there. That is the signature of an extra current of about 0.2 uA into the pad or the summing node. The off array switches of the idle columns (pfet_01v8, W 40 um, at 85 C) and the lvt mux paths are the suspects, and neither has been measured alone yet.

The off leakage of the lvt outer halves at fast_hot is about 0.5 uA a path even at L 1, and 26 to 33 uA at L 0.35 drawn from a far end at vdd. During the self-test the taps that are not selected would therefore pull current from the ladder, which is estimated by hand and not simulated yet. A regular-threshold switch at the top of each idle path is one way out.

With one path on, the mux adds 3.6 pF to the summing node at tt, and 0.45 pF with all paths off. The stability bench carries the real mux, ladder, pad and column, so this load is in its figure.
