* lp_integrator
.subckt lp_integrator vdd vss en vcm sum vctl ib

* make en_b
* minimum logic inverter, no static current
xinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* power down while en is low
* holds the bias gates at vss
xoff_bias ib en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the second stage off
xoff_drive d1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* take the bias current
* 1 uA unit, long for output resistance and for matching of its copies
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sink the tail current
* four bias units, 4 uA
xtail1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compare sum with vcm
* eight units of 50 um2 a side, 400 um2 for a 3 sigma pair offset near 1 mV, weak inversion for gm
xplus1 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplus2 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplus3 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplus4 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplus5 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplus6 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplus7 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplus8 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* same units on the summing node
xminus1 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminus2 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminus3 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminus4 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminus5 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminus6 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminus7 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xminus8 d2 sum tail vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load the pair with the mirror
* The diode sits on the summing-node side, so d1 feeds the inverting second stage with the
* sign that makes vctl fall as sum rises.
* lvt keeps Vsg near 0.75 V at slow_cold, which leaves the pair 0.45 V, and L of 4 for gain
xmirror1 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same units, first-stage output
xload1 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload2 d1 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* drive vctl
* Twenty 1 uA units, short for a small gate load on d1. W of 1.5 matches their Vsg to the
* mirror's per unit of current, which keeps the systematic offset under 0.5 mV. With fourteen
* units the summing node was still 14.6 mV off vcm at the end of the transfer phase at
* 100 kOhm and slow_cold, which bent the line by 0.6 % of reading.
xdrive1 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive2 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive3 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive4 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive5 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive6 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive7 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive8 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive9 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive10 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive11 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive12 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive13 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive14 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive15 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive16 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive17 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive18 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive19 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdrive20 vctl d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* twenty bias units, 20 uA
xsink1 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink5 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink6 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink7 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink8 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink9 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink10 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink11 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink12 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink13 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink14 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink15 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink16 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink17 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink18 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink19 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink20 vctl ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensate
* About 47 kOhm puts the zero near the output pole of the 4.6 pF load. Larger values lift
* the crossover and cost margin, smaller ones leave the pole standing and cost most at fast_hot.
xnull d1 comp vss sky130_fd_pr__res_high_po w=1.41 l=210
* 1.8 pF with the pair's 48 uS gives 4 MHz, bottom plate on the low-impedance vctl
xcomp1 comp vctl sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcomp2 comp vctl sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* integrate onto Ci
* 49 units of 0.81 pF make 40 pF. The top plate c0 faces sum, so the bottom plate's
* substrate capacitance loads the driven vctl and not the summing node.
xci1 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci2 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci3 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci4 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci5 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci6 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci7 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci8 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci9 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci10 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci11 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci12 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci13 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci14 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci15 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci16 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci17 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci18 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci19 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci20 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci21 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci22 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci23 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci24 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci25 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci26 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci27 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci28 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci29 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci30 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci31 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci32 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci33 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci34 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci35 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci36 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci37 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci38 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci39 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci40 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci41 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci42 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci43 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci44 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci45 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci46 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci47 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci48 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci49 sum vctl sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* reset Ci while en is low
* L of 0.5 keeps the open switch's leakage into sum low at fast_hot
xreset_n vctl en_b sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_p vctl en sum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lp_integrator
