* lp_mux
.subckt lp_mux vdd vss vcm sens t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum

* Every path is a T-switch of two transmission gates. Only the PMOS conducts at vcm, so
* each half is 200 um of pfet_01v8_lvt in five fingers, about 100 Ohm for the whole path
* at slow_cold and 1.62 V. Every well stays on vdd, because a well on vcm would couple
* each charge packet on sum into the divider tap.
*
* The middle node of an off path is held at vss, not at vcm. At fast_hot an off outer half
* leaks some 30 uA from a far end at vdd, which the 200 kOhm divider tap cannot absorb.
* Into vss it costs only current, and the inner half, whose source then sits at vcm with
* its gate at vdd, is held 0.5 V beyond cut-off.

* pad path
xinv0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives about 1.2 pF of finger gates in some 20 ns
xinv0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter pull-down
xa0p1 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger, minimum lvt length
xa0p2 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa0p3 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa0p4 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa0p5 sens sel0b mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa0n sens sel0 mid0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* conducts little at vcm, kept small
xb0p1 mid0 sel0b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger, minimum lvt length
xb0p2 mid0 sel0b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb0p3 mid0 sel0b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb0p4 mid0 sel0b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb0p5 mid0 sel0b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb0n mid0 sel0 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small and long, it sees vcm across it when off
xh0 mid0 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shunt, keeps mid far below vcm against the outer half, L for pA when the path is on

* 100 kOhm tap path
xinv1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives about 1.2 pF of finger gates in some 20 ns
xinv1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter pull-down
xa1p1 t1 sel1b mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger, minimum lvt length
xa1p2 t1 sel1b mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa1p3 t1 sel1b mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa1p4 t1 sel1b mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa1p5 t1 sel1b mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa1n t1 sel1 mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* conducts little at vcm, kept small
xb1p1 mid1 sel1b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger, minimum lvt length
xb1p2 mid1 sel1b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb1p3 mid1 sel1b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb1p4 mid1 sel1b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb1p5 mid1 sel1b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb1n mid1 sel1 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small and long, it sees vcm across it when off
xh1 mid1 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shunt, keeps mid far below vcm against the outer half, L for pA when the path is on

* 200 kOhm tap path
xinv2p sel2b sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives about 1.2 pF of finger gates in some 20 ns
xinv2n sel2b sel2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter pull-down
xa2p1 t2 sel2b mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger, minimum lvt length
xa2p2 t2 sel2b mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa2p3 t2 sel2b mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa2p4 t2 sel2b mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa2p5 t2 sel2b mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa2n t2 sel2 mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* conducts little at vcm, kept small
xb2p1 mid2 sel2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger, minimum lvt length
xb2p2 mid2 sel2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb2p3 mid2 sel2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb2p4 mid2 sel2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb2p5 mid2 sel2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb2n mid2 sel2 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small and long, it sees vcm across it when off
xh2 mid2 sel2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shunt, keeps mid far below vcm against the outer half, L for pA when the path is on

* 400 kOhm tap path
xinv3p sel3b sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives about 1.2 pF of finger gates in some 20 ns
xinv3n sel3b sel3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter pull-down
xa3p1 t3 sel3b mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger, minimum lvt length
xa3p2 t3 sel3b mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa3p3 t3 sel3b mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa3p4 t3 sel3b mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa3p5 t3 sel3b mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa3n t3 sel3 mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* conducts little at vcm, kept small
xb3p1 mid3 sel3b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger, minimum lvt length
xb3p2 mid3 sel3b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb3p3 mid3 sel3b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb3p4 mid3 sel3b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb3p5 mid3 sel3b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb3n mid3 sel3 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small and long, it sees vcm across it when off
xh3 mid3 sel3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shunt, keeps mid far below vcm against the outer half, L for pA when the path is on

* 800 kOhm tap path
xinv4p sel4b sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives about 1.2 pF of finger gates in some 20 ns
xinv4n sel4b sel4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter pull-down
xa4p1 t4 sel4b mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger, minimum lvt length
xa4p2 t4 sel4b mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa4p3 t4 sel4b mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa4p4 t4 sel4b mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa4p5 t4 sel4b mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* outer finger
xa4n t4 sel4 mid4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* conducts little at vcm, kept small
xb4p1 mid4 sel4b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger, minimum lvt length
xb4p2 mid4 sel4b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb4p3 mid4 sel4b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb4p4 mid4 sel4b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb4p5 mid4 sel4b sum vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
* inner finger
xb4n mid4 sel4 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small and long, it sees vcm across it when off
xh4 mid4 sel4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shunt, keeps mid far below vcm against the outer half, L for pA when the path is on

.ends lp_mux
