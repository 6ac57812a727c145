lp_vco oscillator with its lp_sc load

* Integrator capacitor, which sets the step of vctl for each packet
.param ci = 40p
.csparam vsupply = {vdd}
.csparam cint = {ci}

* Phases only, for the mismatch rows: skip the floor, the slopes and the low targets
.param phases_only = 0
.csparam phases = {phases_only}

* Tight tolerance and gear integration, as in the converter benches, keep the edge timing of the starved delays repeatable.
.option reltol=1e-4 method=gear

* Supplies, the bias on its own so that idd holds the oscillator alone
vsup vdd 0 {vdd}
vbias vbias 0 {vdd}

* Control voltage behind the integrator output resistance
vctlsrc vctl_src 0 0.25
rctl vctl_src vctl 1k

* Enable with a 2 ns edge
ven en_src 0 pwl(0 0 50n 0 52n {vdd})
ren en_src en 500

* Bias as in the converter, enabled with the oscillator
xbias vbias 0 en ib_int ib_vco lp_bias
vmvco ib_vco ib 0
* integrator's input diode as the other output's load
xlint ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Oscillator and switched capacitor
xvco vdd 0 en vctl ib phg phg_b pht pht_b out lp_vco
xsc vdd 0 sum phg phg_b pht pht_b lp_sc

* Summing node held at vcm, integrator output resistance and Ci as stand-in
vsum sum_src 0 {2*vdd/3}
rsum sum_src sum 1k
csum sum 0 {ci}

* Loads and estimated wiring
cout out 0 0.2p
cwphg phg 0 10f
cwphgb phg_b 0 10f
cwpht pht 0 10f
cwphtb pht_b 0 10f

.control
set num_threads=1
save v(phg) v(phg_b) v(pht) v(pht_b) v(out) v(xsc.top) v(sum) v(xvco.ramp) i(vsup) i(vmvco)

* Results, created in the constant plot so that every run can update them
let vh = vsupply/2
* The 133 kHz point of the 3 MOhm stretch range holds no row, so the search stops at 400 kHz.
let targets = vector(3)
let targets[0] = 6.5e6
let targets[1] = 4e6
let targets[2] = 4e5
let cycles = vector(3)
let cycles[0] = 8
let cycles[1] = 10
let cycles[2] = 4
let tolerance = vector(3)
let tolerance[0] = 0.005
let tolerance[1] = 0.005
let tolerance[2] = 0.02
let slope_guess = vector(3)
let slope_guess[0] = 4
let slope_guess[1] = 8
let slope_guess[2] = 12
let fmax = 0
let fmin = 0
let reset_ok = 0
let vtarget = vector(3)
let ftarget = vector(3)
let kvco = vector(3)
let settle = -1
let ttransfer = -1
let idd = -1
let ibias = -1
let duty = -1
let swing = -1
let tground = -1
let gap = -1
let gap_open_ns = -1
let gap_close_ns = -1
let freq = 0
let edges = 0
* lp_bias overshoots at en and settles within some 0.6 us, so frequencies are timed from the pulses after this
let tsettle = 0.8e-6
let stage = 0
let vrun = 0.25
let tstop = tsettle + 1.2e-6
let tstep = 0.5e-9
let delta = 0.01

* Run a fixed list of points: fmax, fmin, then a bounded search and a slope pair for each target
let run = 0
let target = 0
let iteration = 0
let vlo = 0.25
let glo = 0
let vhi = 0
let ghi = 0
let hiknown = 0
let side = 0
let fplus = 0
let previous = 0
while run < 40

  * Choose the point
  if stage = 0
    let vrun = 0.25
    let tstop = tsettle + 1.2e-6
    let tstep = 0.5e-9
  end
  * Take fmin as 0 when fewer than two pulses fall in 40 us, which bounds it below 25 kHz
  if stage = 1
    let vrun = vsupply - 0.25
    let tstop = 40e-6
    let tstep = 20e-9
    if phases = 1
      let tstop = 2e-9
      let tstep = 1e-9
    end
  end
  if stage = 2
    let tstop = tsettle + cycles[target]/targets[target]
    let tstep = 1/(500*targets[target])
  end
  if stage = 3
    let vrun = vtarget[target] + delta
  end
  if stage = 4
    let vrun = vtarget[target] - delta
  end

  * Simulate it
  alter vctlsrc dc = vrun
  tran $&tstep $&tstop

  * Count ground pulses after en rises, and time the frequency on those after the bias has settled
  let high = v(phg) gt vh
  let n = length(high)
  let rises = high[1,n-1] gt high[0,n-2]
  let edges = floor(mean(rises)*length(rises) + 0.5)
  let tcount = tsettle
  if stage = 1
    let tcount = 0
  end
  * Count a rise as late only from the sample before it, since a crossing just ahead of tcount
  * would be counted here but not by meas after td.
  let late = time[0,n-2] gt tcount
  let late_edges = floor(mean(rises*late)*length(rises) + 0.5)
  let freq = 0
  if late_edges >= 3
    meas tran t_first when v(phg)=$&vh rise=2 td=$&tcount
    meas tran t_last when v(phg)=$&vh rise=$&late_edges td=$&tcount
    let freq = (late_edges - 2)/(t_last - t_first)
  else
    if late_edges = 2
      meas tran t_first when v(phg)=$&vh rise=1 td=$&tcount
      meas tran t_last when v(phg)=$&vh rise=2 td=$&tcount
      let freq = 1/(t_last - t_first)
    end
  end
  echo "point: vctl $&vrun V, $&edges pulses, $&freq Hz"

  * Check the disabled state before en rises
  if stage = 0
    meas tran phg_off find v(phg) at=45n
    meas tran pht_off find v(pht) at=45n
    meas tran out_off find v(out) at=45n
    meas tran ramp_off find v(xvco.ramp) at=45n
    if phg_off > 0.9*vsupply
      if pht_off < 0.1*vsupply
        if out_off < 0.1*vsupply
          if ramp_off < 0.05
            let reset_ok = 1
          end
        end
      end
    end
    let fmax = freq
    let stage = 1
    let run = run + 1
    destroy $curplot
    continue
  end

  if stage = 1
    let fmin = freq
    let stage = 2
    let target = 0
    let iteration = 0
    let vlo = 0.25
    let glo = 1
    if fmax > 0
      let glo = ln(fmax/targets[0])
    end
    let hiknown = 0
    let vhi = vsupply - 0.25
    if fmin > 0
      let hiknown = 1
      let ghi = ln(fmin/targets[0])
    end
    let side = 0
    let vrun = 0.25 + glo/slope_guess[0]
    let run = run + 1
    destroy $curplot
    continue
  end

  * Measure the settling of Csw at the fastest target
  if stage = 2
    if target = 0
      let settle = -1
      let ttransfer = -1

      * Count transfer pulses on their own, because the first ramp can fire before the bias has opened a transfer phase
      let transfer_high = v(pht) gt vh
      let n = length(transfer_high)
      let transfer_falls = transfer_high[0,n-2] gt transfer_high[1,n-1]
      let pulses = floor(mean(transfer_falls)*length(transfer_falls) + 0.5)
      if pulses >= 3
        meas tran t_transfer_end when v(pht)=$&vh fall=$&pulses
        meas tran t_transfer_start when v(pht)=$&vh rise=$&pulses
        let t_probe = t_transfer_end - 1e-9
        meas tran v_plate find v(xsc.top) at=$&t_probe
        meas tran v_sum find v(sum) at=$&t_probe
        let settle = abs(v_plate - v_sum)*1e3
        let ttransfer = (t_transfer_end - t_transfer_start)*1e9
      end
    end
  end

  * Measure current, output and phases at 4 MHz
  if stage = 2
    * The phase-only runs take the ground phase and the gaps at 6.5 MHz, so they need no second search
    let at_phases = 0
    if target = 1
      let at_phases = 1
    end
    if phases = 1
      if target = 0
        let at_phases = 1
      end
    end
    if at_phases = 1
      let idd = -1
      let ibias = -1
      let duty = -1
      let swing = -1
      let tground = -1
      let gap = -1
      let gap_open_ns = -1
      let gap_close_ns = -1
      let out_high = v(out) gt vh
      let n = length(out_high)
      let out_rises = out_high[1,n-1] gt out_high[0,n-2]
      let out_edges = floor(mean(out_rises*late)*length(out_rises) + 0.5)
      if out_edges >= 3
        meas tran t_out_first when v(out)=$&vh rise=2 td=$&tsettle
        meas tran t_out_last when v(out)=$&vh rise=$&out_edges td=$&tsettle
        meas tran t_out_fall when v(out)=$&vh fall=1 td=$&t_out_first
        meas tran i_supply avg i(vsup) from=$&t_out_first to=$&t_out_last
        meas tran i_bias avg i(vmvco) from=$&t_out_first to=$&t_out_last
        let t_out = (t_out_last - t_out_first)/(out_edges - 2)
        let t_high_mid = (t_out_first + t_out_fall)/2
        let t_low_mid = (t_out_fall + t_out_first + t_out)/2
        meas tran v_out_high find v(out) at=$&t_high_mid
        meas tran v_out_low find v(out) at=$&t_low_mid
        let idd = -i_supply*1e6
        let ibias = i_bias*1e6
        let duty = (t_out_fall - t_out_first)/t_out*100
        let swing = (v_out_high - v_out_low)/vsupply*100
      end
      if edges >= 3
        let last_but_one = edges - 1
        meas tran t_ground_start when v(phg)=$&vh rise=$&last_but_one
        meas tran t_ground_end when v(phg)=$&vh fall=1 td=$&t_ground_start
        let tground = (t_ground_end - t_ground_start)*1e9
        let t_mid_ground = (t_ground_start + t_ground_end)/2
        meas tran t_gf when v(phg)=$&vh fall=1 td=$&t_mid_ground
        meas tran t_gbr when v(phg_b)=$&vh rise=1 td=$&t_mid_ground
        meas tran t_tr when v(pht)=$&vh rise=1 td=$&t_mid_ground
        meas tran t_tbf when v(pht_b)=$&vh fall=1 td=$&t_mid_ground
        let first_on = t_tr
        if t_tbf < first_on
          let first_on = t_tbf
        end
        let last_off = t_gf
        if t_gbr > last_off
          let last_off = t_gbr
        end
        let gap_open = first_on - last_off
        let t_mid_transfer = (t_tr + t_last)/2
        meas tran t_tf when v(pht)=$&vh fall=1 td=$&t_mid_transfer
        meas tran t_tbr when v(pht_b)=$&vh rise=1 td=$&t_mid_transfer
        meas tran t_gr when v(phg)=$&vh rise=1 td=$&t_mid_transfer
        meas tran t_gbf when v(phg_b)=$&vh fall=1 td=$&t_mid_transfer
        let first_on = t_gr
        if t_gbf < first_on
          let first_on = t_gbf
        end
        let last_off = t_tf
        if t_tbr > last_off
          let last_off = t_tbr
        end
        let gap_close = first_on - last_off
        let gap_open_ns = gap_open*1e9
        let gap_close_ns = gap_close*1e9
        let gap = gap_open*1e9
        if gap_close < gap_open
          let gap = gap_close*1e9
        end
      end
    end
  end

  * Step the bounded search on ln f, false position with the Illinois rule
  if stage = 2
    let iteration = iteration + 1
    let converged = 0
    if freq > 0
      let g = ln(freq/targets[target])
      if abs(g) < tolerance[target]
        let converged = 1
      end
    else
      let g = -1
    end
    let finished = converged
    if iteration >= 8
      let finished = 1
    end
    if finished = 1
      let vtarget[target] = vrun
      let ftarget[target] = freq
      if target = 0
        if phases = 1
          destroy $curplot
          break
        end
        let target = 1
        let iteration = 0
        let vlo = 0.25
        let glo = 1
        if fmax > 0
          let glo = ln(fmax/targets[1])
        end
        if freq > targets[1]
          let vlo = vrun
          let glo = ln(freq/targets[1])
        end
        let vhi = vsupply - 0.25
        let hiknown = 0
        if fmin > 0
          let hiknown = 1
          let ghi = ln(fmin/targets[1])
        end
        let side = 0
        let vrun = vlo + glo/slope_guess[1]
      else
        let stage = 3
        if phases = 1
          destroy $curplot
          break
        end
      end
    else
      if freq > targets[target]
        let vlo = vrun
        let glo = g
        if side = 1
          let ghi = ghi/2
        end
        let side = 1
      else
        let vhi = vrun
        let hiknown = 0
        if freq > 0
          let ghi = g
          let hiknown = 1
        end
        if side = -1
          let glo = glo/2
        end
        let side = -1
      end
      if hiknown = 1
        let vrun = vlo + glo*(vhi - vlo)/(glo - ghi)
      else
        let vrun = vlo + 1.5*glo/slope_guess[target]
        if vrun > (vlo + vhi)/2
          let vrun = (vlo + vhi)/2
        end
      end
    end
    let run = run + 1
    destroy $curplot
    continue
  end

  * Take the slope from a pair of points around the target
  if stage = 3
    let fplus = freq
    let stage = 4
    let run = run + 1
    destroy $curplot
    continue
  end
  if stage = 4
    let kvco[target] = -1
    if fplus > 0
      if freq > 0
        let kvco[target] = ln(freq/fplus)/(2*delta)
      end
    end
    if target < 2
      let previous = target
      let target = target + 1
      let stage = 2
      let iteration = 0
      let vlo = 0.25
      let glo = 1
      if fmax > 0
        let glo = ln(fmax/targets[target])
      end
      if ftarget[previous] > targets[target]
        let vlo = vtarget[previous]
        let glo = ln(ftarget[previous]/targets[target])
      end
      let vhi = vsupply - 0.25
      let hiknown = 0
      if fmin > 0
        let hiknown = 1
        let ghi = ln(fmin/targets[target])
      end
      let side = 0
      let vrun = vlo + glo/slope_guess[target]
      let run = run + 1
      destroy $curplot
      continue
    end
    destroy $curplot
    break
  end
end

* Report, with a packet of 1.5 pC at 1.8 V
let packet = 1.5e-12*vsupply/1.8
let fmax_mhz = fmax/1e6
let fmin_khz = fmin/1e3
let kvco_4mhz = kvco[1]
let kvco_400khz = kvco[2]
let alpha_1meg = packet/cint*kvco[2]
let vctl_6m5 = vtarget[0]
let vctl_4mhz = vtarget[1]
let vctl_400khz = vtarget[2]
let f_6m5_mhz = ftarget[0]/1e6
let f_4mhz_mhz = ftarget[1]/1e6
let f_400khz_khz = ftarget[2]/1e3
echo "fmax_mhz = $&fmax_mhz"
if phases = 0
  echo "fmin_khz = $&fmin_khz"
  echo "kvco_4mhz = $&kvco_4mhz"
  echo "kvco_400khz = $&kvco_400khz"
  echo "alpha_1meg = $&alpha_1meg"
end
echo "tground_ns = $&tground"
echo "gap_ns = $&gap"
echo "gap_open_ns = $&gap_open_ns"
echo "gap_close_ns = $&gap_close_ns"
echo "duty_pct = $&duty"
echo "swing_pct = $&swing"
echo "idd_ua = $&idd"
echo "ib_ua = $&ibias"
echo "settle_mv = $&settle"
echo "ttransfer_ns = $&ttransfer"
echo "reset_ok = $&reset_ok"
echo "vctl_6m5 = $&vctl_6m5"
echo "vctl_4mhz = $&vctl_4mhz"
echo "f_6m5_mhz = $&f_6m5_mhz"
echo "f_4mhz_mhz = $&f_4mhz_mhz"
if phases = 0
  echo "vctl_400khz = $&vctl_400khz"
  echo "f_400khz_khz = $&f_400khz_khz"
end
echo "runs = $&run"
.endc

.end
