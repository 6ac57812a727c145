lapperiod model oscillator slope and switched charge

.csparam supply = {vdd}

* supply, bias and enable with a 2 ns edge through 500 ohm
vsup vdd 0 {vdd}
ven en_src 0 pwl(0 0 50n 0 52n {vdd})
ren en_src en 500
xbias vdd 0 en ib_int ib_vco lp_bias
rib ib_int 0 600k

* control voltage behind the integrator's output resistance
vctlsrc vctl_src 0 0.25
rctl vctl_src vctl 1k

* oscillator and switched capacitor, sum held at vcm
xvco vdd 0 en vctl ib_vco phg phg_b pht pht_b out lp_vco
xsc vdd 0 sum phg phg_b pht pht_b lp_sc

* Sum sits on a large capacitor set to vcm through 1 TOhm. The charge of each cycle is read
* from its voltage, because integrating the switch's current spikes depends on the time step.
vsum hold 0 {vdd*ratio}
rhold hold sum 1e12
cbig sum 0 {cbig}
.ic v(sum)={vdd*ratio}

* loads and wires of the top level
cout out 0 0.2p
cw_sum sum 0 30f
cw_vctl vctl 0 20f
cw_phg phg 0 20f
cw_phgb phg_b 0 20f
cw_pht pht 0 20f
cw_phtb pht_b 0 20f

.control
set num_threads=1
save v(phg) v(sum)

* results in the constant plot, so that every run can update them
let half = supply / 2
let vrun = 0.25
let tstop = 1e-6
let tstep = 0.5e-9
let stage = 0
let run = 0
let freq = 0
let charge = 0
let level = 0
let f_top = 0
let vlo = 0.25
let flo = 0
let fhi = 0
let glo = 0
let vhi = 0
let hiknown = 0
let vstar = 0
let fstar = 0
let qstar = 0
let sumstar = 0
let fplus = 0
let fminus = 0
let delta = 0.01
let g = 0

* stage 0 is the lower rail, stage 1 the search for the target, stages 2 and 3 the slope pair
while run < 14
  if stage = 1
    let tstop = 0.5e-6 + 3.5 / ftarget
    let tstep = 2e-9
  end
  if stage = 2
    let vrun = vstar + delta
  end
  if stage = 3
    let vrun = vstar - delta
  end
  alter vctlsrc dc = vrun
  tran $&tstep $&tstop
  let run = run + 1

  * count ground pulses, then time whole cycles after the first
  let high = v(phg) gt half
  let n = length(high)
  let rises = high[1,n-1] gt high[0,n-2]
  let edges = floor(mean(rises) * length(rises) + 0.5)
  let freq = 0
  let charge = 0
  let level = 0
  if edges >= 3
    meas tran t_first when v(phg)=$&half rise=2
    meas tran t_last when v(phg)=$&half rise=$&edges
    meas tran sum_first find v(sum) at=$&t_first
    meas tran sum_last find v(sum) at=$&t_last
    let cycles = edges - 2
    let freq = cycles / (t_last - t_first)
    let charge = (sum_first - sum_last) * (cbig_value + 30e-15) / cycles
    let level = (sum_first + sum_last) / 2
  end
  echo "vco_sc: vctl $&vrun V, $&edges pulses, $&freq Hz, $&charge C a cycle at $&level V"

  if stage = 0
    let f_top = freq
    let flo = freq
    let vrun = vguess
    let stage = 1
    destroy $curplot
    continue
  end

  * Aim at the frequency where this charge balances the sensor current, then bracket
  * ln(f / target) and step by false position, or halve toward a stopped point
  if stage = 1
    if charge > 0
      let ftarget = current_target / charge
    end
    let g = -1
    if freq > 0
      let g = ln(freq / ftarget)
    end
    if freq > 0 and abs(g) < 0.005
      let vstar = vrun
      let fstar = freq
      let qstar = charge
      let sumstar = level
      let stage = 2
      destroy $curplot
      continue
    end
    if g > 0
      let vlo = vrun
      let flo = freq
    else
      let vhi = vrun
      let fhi = freq
      let hiknown = 1
    end
    let glo = ln(flo / ftarget)
    if hiknown = 1
      if fhi > 0
        let vrun = vlo + glo * (vhi - vlo) / (glo - ln(fhi / ftarget))
      else
        let vrun = (vlo + vhi) / 2
      end
    else
      let vrun = vlo + glo / 10
    end
    destroy $curplot
    continue
  end
  if stage = 2
    let fplus = freq
    let stage = 3
    destroy $curplot
    continue
  end
  let fminus = freq
  destroy $curplot
  break
end

if fstar <= 0 or fplus <= 0 or fminus <= 0 or qstar <= 0
  echo "vco_sc: the search or a slope point failed"
  quit 1
end
let dlnf_dv = ln(fminus / fplus) / (2 * delta)
let vctl_v = vstar
let f_osc_mhz = fstar / 1e6
let charge_pc = qstar * 1e12
let sum_v = sumstar
let csw_pf = qstar / sumstar * 1e12
let f_top_mhz = f_top / 1e6
print vctl_v
print f_osc_mhz
print charge_pc
print sum_v
print csw_pf
print dlnf_dv
print f_top_mhz
.endc
.end
