# lapperiod design notes

Each design failure met while building the converter is kept here with its cause and fix. Figures come from the schematic, run with `signoff sim signoff/lapperiod.toml BENCH --corner CORNER` unless a note says otherwise.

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

The off leakage of the lvt outer halves at fast_hot is about 0.5 uA a path even at L 1, and 26 to 33 uA at L 0.35 drawn from a far end at vdd. During the self-test the taps that are not selected would therefore pull current from the ladder, which is estimated by hand and not simulated yet. A regular-threshold switch at the top of each idle path is one way out.

With one path on, the mux adds 3.6 pF to the summing node at tt, and 0.45 pF with all paths off. The stability bench carries the real mux, ladder, pad and column, so this load is in its figure.
