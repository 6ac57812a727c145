* lp_vco relaxation oscillator

.subckt lp_vco vdd vss en vctl ib phg phg_b pht pht_b out

* Enable inverter
* minimum inverter
xmenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Bias diode
* 1 uA at about 0.2 V of overdrive, long for mirror accuracy
xmbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hold the mirror gates with about 1.4 pF, because the starved stages kick the bias line as they switch and would move each other's delays.
* The wider mirrors for the extracted loads dipped ib by some 60 mV at each one-shot with the first 0.15 pF, and by 70 mV
* with 0.5 pF once the delays were compensated. The line recovers in some 30 ns at slow_cold, so the kicks of one stage reach the next.
xmbcap vss ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=2.9 as=5.8 pd=0.58 ps=41.16

* V-to-I
* power-down switch, 10 mV drop at the top current
xmpd vsrc en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long and narrow, so 400 kHz sits near threshold with a gain of 14 to 20 per volt
xmvi ramp vctl vsrc vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Timing capacitor
* 0.2 pF, about 0.8 uA takes it to the 0.85 V trigger level in 230 ns at 4 MHz
xct ramp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* discharges 0.2 pF in well under the ground phase
xmrst ramp rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Schmitt trigger
* Long PMOS hold trig high, so the slow ramp draws little crowbar current. L 0.5 rather than 1, because trig
* carries some 19 fF of extracted wiring and must release set within the ground phase at slow_cold.
xms4 sp ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms5 trig ramp sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* feedback for the falling threshold
xms6 sp trig vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* input pair sets the rising threshold near 0.85 V against the weak feedback device
xms1 sn ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 trig ramp sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak feedback, L = 4 um
xms3 sn trig vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Set inverter
* minimum inverter
xmsetp set trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmsetn set trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset latch, q = NOR(en_b, clear, qb) so that it starts cleared
* minimum NOR gates, en_b at the supply end so that clear and set sit alike in the drawn pair
* The pull-downs of q are 0.84 um and that of clear 2 um, so that clear ends the ground phase sooner at slow_cold.
xmq1 q1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmq2 q2 clear q1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmq3 q qb q2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmq4 q clear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq5 q en_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmq6 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* qb = NOR(set, q)
xmqb1 qb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqb2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmqb3 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmqb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ground request, low while q is set or en is low
* NOR gate, 3.36 um series PMOS, because its rise ends the ground phase
xmgr1 gr1 q vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmgr2 ground_b en_b gr1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmgr3 ground_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgr4 ground_b en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum inverter
xmgrp ground ground_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmgrn ground ground_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Non-overlap gates, xfer = NOR(ground, gph_late) and gph = NOR(ground_b, xfer_late)
* 6 um series PMOS, because each rise closes a gap through some 80 fF of extracted wiring
xmx1 x1 ground vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmx2 xfer gph_late x1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmx3 xfer ground vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmx4 xfer gph_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmg1 g1 ground_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmg2 gph xfer_late g1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1.68 um, because the fall of gph on ground_b ends the ground phase
xmg3 gph ground_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmg4 gph xfer_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Gap delay after xfer falls
* 2x inverter drives the wider switch below
xmxd1p xd1 xfer vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxd1n xd1 xfer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* Starve the pull-down from the bias mirror, so the gap follows the bias current and not the corner's gate delay.
* The mirror sits on the output side of its switch to keep charge sharing with the switch node out of the delay.
* The switch node is routed to the mirror row, and with the switch above the mirror it took 40 % of xd2 at once.
xmxd2p xd2 xd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 6 um switch, because a narrower one limits the mirror's current at slow_cold and sets the gap by its own gate drive
xmxd2n xd2s xd1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* About 25 fF of extracted wiring sits on xd2, and the mirror runs near threshold, where L 2 gave a third of its ratio.
* L 0.5 gives more current for its gate charge on ib, because the gap needs only its 2 ns floor, not an exact ratio.
* W 64 with the PMOS load below sets about 2.5 ns at fast_hot and keeps the starved part short at slow_cold.
xmxd2b xd2 ib xd2s vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=9.28 as=11.6 pd=2.32 ps=15.9
* clears the delay while en is low, when the bias is off
xmxd2e xd2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The bias falls from fast_hot to slow_cold by 1.9 times, so the starved node is made to swing further at fast_hot.
* A PMOS gate to vdd loads xd2 only below vdd - Vtp, and the next inverter trips low, near Vtn, so both the charge
* and the swing grow with the supply and shrink with the thresholds.
xcxd vdd xd2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=1 ad=2.175 as=4.35 pd=0.58 ps=16.16
* 4 um NMOS against a 2x PMOS trips near Vtn, then a 2x inverter.
xmxd3p xd3 xd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxd3n xd3 xd2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxd4p xfer_late xd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmxd4n xfer_late xd3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Gap delay after gph falls
* 2x inverter drives the wider switch below
xmgd1p gd1 gph vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmgd1n gd1 gph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* starved like the other gap delay, with the same switch
xmgd2p gd2 gd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgd2n gd2s gd1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* sized and drawn like the other gap mirror
xmgd2b gd2 ib gd2s vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=9.28 as=11.6 pd=2.32 ps=15.9
* PMOS load, low-trip and 2x inverters as in the other gap delay, the load smaller because this gap had 0.2 ns more
xcgd vdd gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=1 ad=1.305 as=2.61 pd=0.58 ps=10.16
xmgd3p gd3 gd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmgd3n gd3 gd2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgd4p gph_late gd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmgd4n gph_late gd3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* One-shot, clear rises a fixed time after gph
* starved pull-down discharges the pulse capacitor
xmos1p osn gph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* 6 um switch, because the minimum one degenerated the mirror by tens of mV at slow_cold
xmos1n oss gph vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Share the pulse current between a bias mirror, whose current falls at the cold and high-resistance corners,
* and a long NMOS on the supply, whose current rises at the cold and high-supply corners. The mirror alone left
* 8.9 ns of ground phase at ff, 1.62 V and 85 C, and a pulse fed mostly from the supply 7.7 ns at ff, 1.98 V and -20 C.
* L 1 for half the gate charge on ib that L 2 would take, W 24 for the mirror's share
xmos1b osn ib oss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=3.48 as=5.22 pd=1.16 ps=13.74
* minimum width, L 5 for its share of the pulse current
xmos1v osn vdd oss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the pulse node low while en is low, when the bias is off
xmos1e osn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Load the pulse with an lvt PMOS gate to vdd, which takes charge only once osn is below vdd - Vtp, and let clear
* trip low, near Vtn. The charge then grows as the thresholds fall, which offsets most of the current's rise at the
* fast corners. A regular PMOS inverts too late at 1.62 V and left the ground phase 28 % shorter at ff and 85 C than
* at slow_cold. A gate capacitor also misses the 11 % MIM corners that would widen the pulse range.
xcos vdd osn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=2 ad=4.93 as=7.395 pd=1.16 ps=19.9
* 4 um NMOS against 1.68 um trips low, near Vtn
xmos2p clear osn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmos2n clear osn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ramp reset driver
* minimum inverters
xmr1p rst1 gph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr1n rst1 gph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr2p rst rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr2n rst rst1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Phase buffers
* first stages, minimum
xmb1p gph_b gph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb1n gph_b gph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmb2p xfer_b xfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmb2n xfer_b xfer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output stages, 2x for the switch gates and wiring
xmphgp phg gph_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmphgn phg gph_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmphgbp phg_b gph vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmphgbn phg_b gph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmphtp pht xfer_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmphtn pht xfer_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmphtbp pht_b xfer vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmphtbn pht_b xfer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Toggle, two static NAND latches on the non-overlapping phases
* The master is open during the transfer phase and the slave during the ground
* phase, so no edge race is possible and every node is driven at all times.
* Transmission-gate latches flipped back now and then as the phases handed over.
* minimum NAND gates, en clears the master and the slave
* master set, ms = NAND(d, xfer), d = tsb
xtmsp1 ms tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmsp2 ms xfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmsn1 ms tsb tms_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmsn2 tms_s1 xfer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master reset, mr = NAND(ms, xfer)
xtmrp1 mr ms vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmrp2 mr xfer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmrn1 mr ms tmr_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmrn2 tmr_s1 xfer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* master output, mq = NAND(ms, mqb)
xtmqp1 mq ms vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmqp2 mq mqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmqn1 mq ms tmq_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmqn2 tmq_s1 mqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* mqb = NAND(mr, mq, en), so en low clears the master too and the slave copies a low mq as en rises
xtmqbp1 mqb mr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmqbp2 mqb mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmqbp3 mqb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* en in the middle of the stack, so the cross-coupled inputs sit alike in the drawn pair
xtmqbn1 mqb mr tmqb_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmqbn2 tmqb_s1 en tmqb_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtmqbn3 tmqb_s2 mq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slave set, ss = NAND(mq, gph, en)
xtssp1 ss mq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtssp2 ss gph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtssp3 ss en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* en at the output end, so gph sits beside the reset gate's gph in the drawn pair
xtssn1 ss en tss_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtssn2 tss_s1 mq tss_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtssn3 tss_s2 gph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slave reset, sr = NAND(ss, gph)
xtsrp1 sr ss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsrp2 sr gph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsrn1 sr ss tsr_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsrn2 tsr_s1 gph vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* slave output, tq = NAND(ss, tsb), low while en is low
xtsqp1 tq ss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsqp2 tq tsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsqn1 tq ss tsq_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsqn2 tsq_s1 tsb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* tsb = NAND(sr, tq, en)
xtsqbp1 tsb sr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsqbp2 tsb tq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsqbp3 tsb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* en in the middle of the stack, as in the master
xtsqbn1 tsb sr tsqb_s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsqbn2 tsqb_s1 en tsqb_s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtsqbn3 tsqb_s2 tq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Output buffer
* minimum first stage
xmo1p out1 tq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmo1n out1 tq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* under 1 ns edges into 0.2 pF
xmo2p out out1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2n out out1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lp_vco
