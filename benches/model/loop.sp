lapperiod model summing node at the loop frequency
.include $ROOT/benches/fixture.spice

* supply, enable at 2 us and the pad selected
vsup vdd 0 {vdd}
xen en lp_enable
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select

* sensor column on the pad
xpad sens vdd 0 lp_pad
vcol colx 0 0
rcol colx col_b 500
xcol vdd sens col_b lp_column rsens={rsens}

* converter blocks around sum
xbias vdd 0 en ib_int ib_vco lp_bias
xdivider vdd 0 vcm lp_divider
xladder 0 lb t1 t2 t3 t4 lp_ladder
xmux vdd 0 sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux
xint vdd 0 en vcm sum vctl ib_int lp_integrator
xsc vdd 0 sum phg phg_b pht pht_b lp_sc

* The oscillator runs open loop from a fixed control voltage at the loop's frequency, and a
* small gate stands for its input on the integrator's output.
vfixed fixed 0 {vctl_fixed}
rfixed fixed vctl_osc 1k
xvco vdd 0 en vctl_osc ib_vco phg phg_b pht pht_b out lp_vco
cvco vctl 0 25f
cout out 0 0.2p

* Charge Ci once after en, so that vctl starts near its operating point in the loop
ipre 0 sum pwl(0 0 3u 0 3.05u {40p*(vdd*ratio - vctl_fixed)/2u} 5u {40p*(vdd*ratio - vctl_fixed)/2u} 5.05u 0)

* top-level wires
cw_sum sum 0 30f
cw_vcm vcm 0 20f
cw_vctl vctl 0 20f
cw_ibi ib_int 0 20f
cw_ibv ib_vco 0 20f
cw_t1 t1 0 20f
cw_t2 t2 0 20f
cw_t3 t3 0 20f
cw_t4 t4 0 20f
cw_lb lb 0 20f
cw_phg phg 0 20f
cw_phgb phg_b 0 20f
cw_pht pht 0 20f
cw_phtb pht_b 0 20f

.control
set num_threads=1
save v(sum) v(vcm) v(vctl) v(phg) v(pht) v(sens) v(xcol.top)
tran 1n $&tstop

* The sensor current is taken from the voltages across the sensor later, because an
* average of a current with switching spikes depends on the time step.
wrdata loop.dat v(sum) v(vcm) v(vctl) v(phg) v(pht) v(sens) v(xcol.top)
.endc
.end
