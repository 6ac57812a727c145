lapperiod model integrator gain, Ci and summing-node load
.include $ROOT/benches/fixture.spice

* supply, bias and divider, enabled throughout
vsup vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ib_int ib_vco lp_bias
rib ib_vco 0 600k
xdivider vdd 0 vcm lp_divider

* integrator with the oscillator's input gate and the top-level wires
xint vdd 0 en vcm sum vctl ib_int lp_integrator
cvco vctl 0 25f
cw_sum sum 0 30f
cw_vcm vcm 0 20f
cw_vctl vctl 0 20f

* transfer phase held on, so Csw loads sum
vphg phg 0 0
vphgb phg_b 0 {vdd}
vpht pht 0 {vdd}
vphtb pht_b 0 0
xsc vdd 0 sum phg phg_b pht pht_b lp_sc

* pad selected, with the column fed from vcm so that no DC current reaches sum
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select
xladder 0 lb t1 t2 t3 t4 lp_ladder
xmux vdd 0 sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux
xpad sens vdd 0 lp_pad
vcolsup colsup 0 {vdd*ratio}
vcol colx 0 0
rcol colx col_b 500
xcol colsup sens col_b lp_column rsens={rsens}

* DC feedback, with a current that puts vctl at its operating point in the loop
rfb vctl sum 10meg
ibias sum 0 {(vctl_fixed - vdd*ratio)/10meg}
iac 0 sum dc 0 ac 1

.control
set num_threads=1
let vos_mv = 0
let vctl_op = 0
let ci_pf = 0
let gbw_mhz = 0
let ci = 0
let cs_pf = 0
let beta = 0

* offset at the operating point
op
let vos_mv = (v(sum) - v(vcm)) * 1e3
let vctl_op = v(vctl)

* Ci from the integrator's transfer at 20 kHz, where the amplifier's gain is large
ac lin 1 20k 20k
let w = 2 * pi * frequency
let ci_pf = real(imag(1 / (v(sum) - v(vctl))) / w * 1e12)
let ci = ci_pf * 1e-12
destroy $curplot

* gain-bandwidth from the -20 dB per decade region
ac lin 1 100k 100k
let gain = mag(v(vctl) / (v(vcm) - v(sum)))
let gbw_mhz = real(gain) * 0.1
destroy $curplot

* summing node's own capacitance, everything on sum but Ci
ac lin 1 1meg 1meg
let w = 2 * pi * frequency
let across = (v(sum) - v(vctl)) * (j(w * ci) + 1e-7)
let cs_pf = real(imag((1 - across) / v(sum)) / w * 1e12)
let beta = ci_pf / (ci_pf + cs_pf)

print vos_mv
print vctl_op
print ci_pf
print gbw_mhz
print cs_pf
print beta
.endc
.end
