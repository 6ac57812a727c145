lapperiod divider ratio

* supply, with the divider tap loaded by the integrator's input pair only
vsup vdd 0 {vdd}
xdivider vdd 0 vcm lp_divider

.control
set num_threads=1
op
let vcm_v = v(vcm)
let ratio = v(vcm) / v(vdd)
let ratio_error_pct = abs(ratio / (2 / 3) - 1) * 100
let current_ua = -i(vsup) * 1e6

* unit resistance, because all eighteen units carry the divider current
let r_unit_ohm = v(vdd) / (-i(vsup)) / 18
print vcm_v
print ratio
print ratio_error_pct
print current_ua
print r_unit_ohm
.endc
.end
