* lp_sc switched capacitor

.subckt lp_sc vdd vss sum phg phg_b pht pht_b

* Csw
* One 24.4 um unit. With the plate fringe, the 12 fF that the top-plate strap adds in
* extraction and the pad's 5 kOhm series resistor in R0 it sets the period at 300 kOhm
* and tt to 1.5 us. Without that resistor 24.65 um read 0.39 % long.
xcsw top vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4

* Ground switch
* Ron*Csw 0.4 ns at slow_cold, kept small for its channel charge
xmgn top phg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, conducts only while the plate is above its threshold
xmgp top phg_b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Transfer switch
* No dummies are placed. Only the net charge that leaves sum in a whole cycle counts, and a dummy on sum returns all of its own.
* lvt for VSG = vcm at 1.62 V with body effect, settles to 0.2 mV in 130 ns at slow_cold
xmtp top pht_b sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* helps only near the low end of the plate swing
xmtn top pht sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lp_sc
