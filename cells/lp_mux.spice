* lp_mux
.subckt lp_mux vdd vss sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum

* The pad gate and the ladder gate are T-switches. Only the PMOS conducts at
* vcm, so each half is 200 um of pfet_01v8_lvt in five fingers, about 100 Ohm
* for the whole gate at slow_cold and 1.62 V. Every well stays on vdd, because
* a well on vcm would couple each charge packet on sum into the divider tap.
*
* An off gate holds its middle node at vss. Its outer half may face a far end
* near vdd (the pad during the self-test, a floating ladder) and then leaks
* microamperes at fast_hot, which the shunt takes to vss. The inner half keeps
* its source at vcm (on sum, or on inner0 behind the pad's series resistor) and
* its gate at vdd, so it stays 0.5 V or more beyond cut-off.
*
* Each gate is drawn as one row of ten fingers, outer and inner halves taking
* turns, so every diffusion strip but the two at the row's ends is shared by two
* fingers. The perimeters below count only the ends' free edges, because the
* long free edge of a lone strip at vcm would leak some 15 pA into sum at
* fast_hot.

* pad gate select
* drives about 1.2 pF of finger gates in some 20 ns
xinv0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pull-down at half the width
xinv0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pad gate, outer half
* minimum lvt length, five fingers of 40 um
xa0p1 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=40.58
* outer finger
xa0p2 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* outer finger
xa0p3 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* outer finger
xa0p4 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* outer finger
xa0p5 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* conducts little at vcm, kept small
xa0n sens sel0 mid0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pad gate, inner half
* minimum lvt length, five fingers of 40 um
xb0p1 mid0 sel0b inner0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xb0p2 mid0 sel0b inner0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xb0p3 mid0 sel0b inner0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xb0p4 mid0 sel0b inner0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xb0p5 mid0 sel0b inner0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=80.58
* small and long, it sees vcm across it when off
xb0n mid0 sel0 inner0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pad series resistor
* Holds the pad's capacitance off sum at the integrator's crossover. Through the
* gate alone, 50 pF on the pad took the feedback factor from 0.83 to 0.27 and
* the phase margin under 60 degrees. The ladder path does not pass it.
* 5 kOhm at typical (230.3 ohm/um and 279 ohm of heads), five times 1/(2 pi GBW Ci)
xrs inner0 sum vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* pad gate shunt
* holds mid0 far below vcm against the outer half, long for pA while the gate is on
xh0 mid0 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ladder gate select, NOR of sel1 to sel4 and its inverse
* minimum devices, the slow series pull-up only turns the ladder gate off
xnor4p1 nor1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* series pull-up
xnor4p2 nor2 sel2 nor1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* series pull-up
xnor4p3 nor3 sel3 nor2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* series pull-up
xnor4p4 ladb sel4 nor3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum pull-down, turns the ladder gate on in some 10 ns
xnor4n1 ladb sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* parallel pull-down
xnor4n2 ladb sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* parallel pull-down
xnor4n3 ladb sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* parallel pull-down
xnor4n4 ladb sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum, drives only the two small nfets of the ladder gate
xinvlp lad ladb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum pull-down
xinvln lad ladb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ladder gate, outer half
* minimum lvt length, five fingers of 40 um
xalp1 lb ladb midl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=40.58
* outer finger
xalp2 lb ladb midl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* outer finger
xalp3 lb ladb midl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* outer finger
xalp4 lb ladb midl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* outer finger
xalp5 lb ladb midl vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* conducts little at vcm, kept small
xaln lb lad midl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder gate, inner half
* minimum lvt length, five fingers of 40 um
xblp1 midl ladb sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xblp2 midl ladb sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xblp3 midl ladb sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xblp4 midl ladb sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=40.58
* inner finger
xblp5 midl ladb sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=40.58 ps=80.58
* small and long, it sees vcm across it when off
xbln midl lad sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ladder gate shunt
* holds midl far below vcm against the outer half, long for pA while the gate is on
xhl midl ladb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tap switches sit at the supply end and get the whole supply as gate drive,
* so a regular pfet_01v8 of L 0.5 um is enough. Each is two fingers of 50 um
* around one shared drain on the tap, with both sources outside, so that an
* idle switch's drain junction adds little leakage into the ladder.

* tap 1 switch
* drives about 0.5 pF of switch gate
xinv1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the switch on
xinv1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 um in all for about 120 Ohm at slow_cold, L 0.5 um for pA when idle
xt1a t1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58
* second finger on the shared drain
xt1b t1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58

* tap 2 switch
* drives about 0.5 pF of switch gate
xinv2p sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the switch on
xinv2n sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 um in all for about 120 Ohm at slow_cold, L 0.5 um for pA when idle
xt2a t2 sel2b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58
* second finger on the shared drain
xt2b t2 sel2b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58

* tap 3 switch
* drives about 0.5 pF of switch gate
xinv3p sel3b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the switch on
xinv3n sel3b sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 um in all for about 120 Ohm at slow_cold, L 0.5 um for pA when idle
xt3a t3 sel3b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58
* second finger on the shared drain
xt3b t3 sel3b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58

* tap 4 switch
* drives about 0.5 pF of switch gate
xinv4p sel4b sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, turns the switch on
xinv4n sel4b sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 100 um in all for about 120 Ohm at slow_cold, L 0.5 um for pA when idle
xt4a t4 sel4b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58
* second finger on the shared drain
xt4b t4 sel4b vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=50.58 ps=100.58

.ends lp_mux
