* lapperiod top level
* Included by the decks, never listed as a cell. The plain capacitors are
* estimated loads of the top-level wires between blocks, which are not drawn.
* The wiring inside the drawn cells comes from their extraction, so sum keeps
* only 30 fF for its short top-level joint, down from the 100 fF that stood
* for the whole net before the core was drawn.

.subckt lapperiod vdd vss sens en sel0 sel1 sel2 sel3 sel4 out

* blocks
xbias    vdd vss en ib_int ib_vco lp_bias
xdivider vdd vss vcm lp_divider
xladder  vss lb t1 t2 t3 t4 lp_ladder
xmux     vdd vss sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux
xint     vdd vss en vcm sum vctl ib_int lp_integrator
xsc      vdd vss sum phg phg_b pht pht_b lp_sc
xvco     vdd vss en vctl ib_vco phg phg_b pht pht_b out lp_vco

* wire loads
cw_sum   sum    vss 30f
cw_vcm   vcm    vss 20f
cw_vctl  vctl   vss 20f
cw_en    en     vss 20f
cw_ibi   ib_int vss 20f
cw_ibv   ib_vco vss 20f
cw_t1    t1     vss 20f
cw_t2    t2     vss 20f
cw_t3    t3     vss 20f
cw_t4    t4     vss 20f
cw_lb    lb     vss 20f
cw_phg   phg    vss 20f
cw_phgb  phg_b  vss 20f
cw_pht   pht    vss 20f
cw_phtb  pht_b  vss 20f

.ends lapperiod
