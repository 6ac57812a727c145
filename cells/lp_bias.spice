* lp_bias
.subckt lp_bias vdd vss en ib_int ib_vco

* make en_b
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic inverter

* mirror the core current to both outputs
xmp3 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 uA at Vsg near 1.2 V, L for output resistance and matching
xmp4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode of the mirror, same as xmp3
xmpint ib_int pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy, L for output resistance
xmpvco ib_vco pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 copy, L for output resistance

* set the current with the four-to-one pair and the resistor
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit, near weak inversion at 1 uA
xmn2a pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units against one
xmn2b pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units against one
xmn2c pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units against one
xmn2d pbias nbias nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four units against one
* The set resistor is drawn as four series units to keep the array short. Each unit is
* shortened so that the string with its extra heads keeps the 52.1 kOhm of one l 230 unit.
xrseta nsrc r1 vss sky130_fd_pr__res_high_po w=1.41 l=56.58
* about 52 kOhm in all sets 1 uA
xrsetb r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=56.58
* string unit
xrsetc r2 r3 vss sky130_fd_pr__res_high_po w=1.41 l=56.58
* string unit
xrsetd r3 vss vss sky130_fd_pr__res_high_po w=1.41 l=56.58
* string unit

* power down
xmoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls pbias to vdd while en is low
xmclr nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls nbias to vss while en is low

* Start-up latch. The kick pulls pbias down until the sense copy outruns the keeper, which
* happens only once the supply carries microamps, then the latch drops the kick and none
* of its branches conducts. en low clears the latch, and the two capacitors make the
* cleared state the power-up state on fast ramps.
xmsense x pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of the mirror diode, carries the kick current
xmholda x y hold1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper of about 2 uA in four pieces, because L = 20 fails the operating point at slow_cold
xmholdb hold1 y hold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper piece
xmholdc hold2 y hold3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper piece
xmholdd hold3 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper piece
xmarm x enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clears the latch while en is low
xlatp y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* logic inverter
xlatn y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* logic inverter
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* about 50 fF holds x low on a fast ramp
xcy vdd y sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* about 50 fF lifts y with the supply
xmkick pbias y kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pulls pbias down hard against xmp4
xmkicken kick en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* no kick while en is low

.ends lp_bias
