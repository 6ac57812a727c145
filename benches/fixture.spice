* sensor array fixture

* pad with 1 pF and the kit's ESD diodes, 100 um2 each
* The _esd variants are used because the plain diodes carry a 600 pOhm series
* resistance that leaves tens of uA of rounding error on the pad node.
.subckt lp_pad pad vdd vss
cpad  pad vss 1p
xesdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=100 perim=40
xesdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=100 perim=40
.ends lp_pad

* one column, array switch in series with the sensor and its 2 pF, plus cacross
.subckt lp_column vdd pad sel_b rsens=300k cacross=0
* Array switch of L 0.5 um for pA when idle, two fingers of 60 um for about 100 ohm
* at slow_cold, around one shared drain with both sources on the well outside.
xsw  top sel_b vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=2 ad=34.8 as=34.8 pd=121.16 ps=241.16
rsens top pad {rsens}
csens top pad {2e-12 + cacross}
.ends lp_column

* enable rising at 2 us, 2 ns edge through 500 ohm
.subckt lp_enable en
ven drive 0 pulse(0 {vdd} 2u 2n 2n 1 2)
ren drive en 500
.ends lp_enable

* pad selected, ladder taps off, each through 500 ohm
.subckt lp_pad_select vdd sel0 sel1 sel2 sel3 sel4
rsel0 vdd sel0 500
rsel1 sel1 0 500
rsel2 sel2 0 500
rsel3 sel3 0 500
rsel4 sel4 0 500
.ends lp_pad_select

* stop flag, low after the given rising edges of out from the first one after from
* The flop opens the count on an edge of out, so an out that is already high at from is not
* counted as an edge.
.subckt lp_window_stop out done from=0 edges=1
varm arm 0 pwl(0 0 {from} 0 {from+1n} {vdd})
abridge [out arm] [out_d arm_d] stop_bridge
.model stop_bridge adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
aopen arm_d out_d null null opened opened_b open_flop
.model open_flop d_dff
agate [out_d opened] counted gate_and
.model gate_and d_and
acount counted left edge_count
.model edge_count d_fdiv(div_factor=100000 i_count=1 high_cycles={edges})
adrive [left] [done] done_drive
.model done_drive dac_bridge(out_low=0 out_high=1 t_rise=2n t_fall=2n)
.ends lp_window_stop
