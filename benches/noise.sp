lapperiod analog noise at 300 kOhm, frozen transfer phase
.include $ROOT/benches/fixture.spice

* The transfer phase is held closed, so Csw hangs on sum. The sensor column's
* top is AC ground through 1 F with no DC path, which keeps its thermal noise
* and removes its DC current, and 1 GOhm across Ci sets the operating point.

vdd vdd 0 {vdd}
ccolumn vsens 0 1
rcolumn vsens sum 1g
ren vdd en 500
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* frozen phases
rphg phg 0 500
rphgb vdd phg_b 500
rpht vdd pht 500
rphtb pht_b 0 500

* sensor column on the pad
xpad sens vdd 0 lp_pad
rcol col_b 0 500
xcol vsens sens col_b lp_column rsens=300k

* converter blocks with the top level's wire loads, the VCO held in reset as load
xbias    vdd 0 en ib_int ib_vco lp_bias
xdivider vdd 0 vcm_div lp_divider
xladder  0 lb t1 t2 t3 t4 lp_ladder
xmux     vdd 0 sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux
xint     vdd 0 en vcm sum vctl ib_int lp_integrator
xsc      vdd 0 sum phg phg_b pht pht_b lp_sc
cw_sum   sum  0 100f
cw_vcm   vcm_div 0 20f
cw_vctl  vctl 0 20f
xvco     vdd 0 0 vctl ib_vco idle_phg idle_phg_b idle_pht idle_pht_b idle_out lp_vco
rdc      vctl sum 1g

* noise input at the + input of the integrator
vin vcm_div vcm dc 0 ac 1

.control
set num_threads=1

* KLU breaks .noise, so this deck goes back to the Sparse solver
option sparse
op
let vsum_v = v(sum)
let vctl_v = v(vctl)
echo "vsum_v = $&vsum_v"
echo "vctl_v = $&vctl_v"
noise v(vctl) vin dec 20 1 10meg
setplot noise1
wrdata spectrum.dat inoise_spectrum
.endc
.end
