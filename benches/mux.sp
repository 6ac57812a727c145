lapperiod mux on-resistance and leakage

* Tight tolerances and a small gmin, because a 100 Ohm gate at 5.4 uA moves its far
* end by only 0.5 mV and the leakage is read in pA. A gmin of 1e-15 failed the operating
* point at ss and 85 C, and 1e-14 adds at most 20 fA to a node near 2 V.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-14

* rails, with sum held at two thirds of the supply
vsup vdd 0 {vdd}
vsum sum 0 {vdd*2/3}

* supply range
vlo lo 0 {vdd_lo}
vhi hi 0 {vdd_hi}

* select inputs through 500 Ohm
vs0 s0 0 0
rs0 s0 sel0 500
vs1 s1 0 0
rs1 s1 sel1 500
vs2 s2 0 0
rs2 s2 sel2 500
vs3 s3 0 0
rs3 s3 sel3 500
vs4 s4 0 0
rs4 s4 sel4 500

* pad, ladder bottom and taps, held through 1 Ohm or driven by their test current
* The small sources in series set the pad and lb just off vcm for the leakage runs.
vf0 f0 0 {vdd}
vd0 f0d f0 0
rf0 f0d sens 1
if0 0 sens 0
vfb fb 0 {vdd}
vdb fbd fb 0
rfb fbd lb 1
ifb 0 lb 0
vf1 f1 0 {vdd}
rf1 f1 t1 1
if1 0 t1 0
vf2 f2 0 {vdd}
rf2 f2 t2 1
if2 0 t2 0
vf3 f3 0 {vdd}
rf3 f3 t3 1
if3 0 t3 0
vf4 f4 0 {vdd}
rf4 f4 t4 1
if4 0 t4 0

xmux vdd 0 sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux

.control
set num_threads=1
set bad = 0
set worst_ron = 0
set worst_series = 0
set worst_change = 0
set worst_tap = 0
set worst_sum = 0
set worst_ladder = 0
set worst_pad = 0

* read the supply range
op
set vlo = "$&v(lo)"
set vhi = "$&v(hi)"
echo "mux: supply range $vlo to $vhi V"

* Measure each gate at vcm with two currents into its far end, so that leakage and
* offsets cancel. Gate 0 is the pad gate, gates 1 to 4 are the ladder gate closed
* through each select input in turn.
foreach k 0 1 2 3 4
  set ron_lo = 0
  foreach supply $vlo $vhi
    let vc = $supply*2/3
    set vcm_now = "$&vc"
    alter vsup dc = $supply
    alter vsum dc = $vcm_now
    foreach j 0 1 2 3 4
      alter vs$j dc = 0
      alter vf$j dc = $supply
      alter rf$j = 1
      alter if$j dc = 0
    end
    alter vfb dc = $vcm_now
    alter rfb = 1
    alter ifb dc = 0
    alter vs$k dc = $supply
    if $k = 0
      alter vf0 dc = $vcm_now
      alter rf0 = 1e12
      alter if0 dc = 6e-6
    else
      alter rfb = 1e12
      alter ifb dc = 6e-6
    end
    destroy all
    let far = -1e9
    let near = 0
    op
    if $k = 0
      let far = v(sens)
      let near = v(xmux.inner0)
    else
      let far = v(lb)
      let near = v(sum)
    end
    if far < -1e8
      echo "mux: operating point failed, gate $k at $supply V"
      set bad = 1
    end
    set high = "$&far"
    set near_high = "$&near"
    if $k = 0
      alter if0 dc = 0.6e-6
    else
      alter ifb dc = 0.6e-6
    end
    destroy all
    let far = -1e9
    let near = 0
    op
    if $k = 0
      let far = v(sens)
      let near = v(xmux.inner0)
    else
      let far = v(lb)
      let near = v(sum)
    end
    if far < -1e8
      echo "mux: operating point failed, gate $k at $supply V"
      set bad = 1
    end

    * The pad gate ends at inner0, ahead of its series resistor, so the gate is
    * judged alone and the resistor gets its own figure.
    let ron = ($high - $near_high - far + near)/5.4e-6
    echo "mux: gate $k at $supply V has $&ron Ohm"
    if $k = 0
      let series = ($near_high - near)/5.4e-6
      echo "mux: pad series resistor at $supply V has $&series Ohm"
      if series < 100
        echo "mux: no pad series resistor found"
        set bad = 1
      end
      if series > $worst_series
        set worst_series = "$&series"
      end
    end
    if ron > $worst_ron
      set worst_ron = "$&ron"
    end
    if $supply = $vlo
      set ron_lo = "$&ron"
    else
      let change = abs($ron_lo - ron)
      if change > $worst_change
        set worst_change = "$&change"
      end
    end
  end
end
alter if0 dc = 0
alter ifb dc = 0

* Measure each tap switch with full gate drive, drawing two currents out of its tap
* while lb sits at vcm.
foreach k 1 2 3 4
  foreach supply $vlo $vhi
    let vc = $supply*2/3
    set vcm_now = "$&vc"
    alter vsup dc = $supply
    alter vsum dc = $vcm_now
    foreach j 0 1 2 3 4
      alter vs$j dc = 0
      alter vf$j dc = $supply
      alter rf$j = 1
      alter if$j dc = 0
    end
    alter vfb dc = $vcm_now
    alter rfb = 1
    alter vs$k dc = $supply
    alter rf$k = 1e12
    alter if$k dc = -6e-6
    destroy all
    let tap = -1e9
    op
    let tap = v(t$k)
    if tap < -1e8
      echo "mux: operating point failed, tap switch $k at $supply V"
      set bad = 1
    end
    set low = "$&tap"
    alter if$k dc = -0.6e-6
    destroy all
    let tap = -1e9
    op
    let tap = v(t$k)
    if tap < -1e8
      echo "mux: operating point failed, tap switch $k at $supply V"
      set bad = 1
    end
    let ron = (tap - $low)/5.4e-6
    echo "mux: tap switch $k at $supply V has $&ron Ohm"
    if ron > $worst_tap
      set worst_tap = "$&ron"
    end
    alter if$k dc = 0
  end
end

* Read the leakage with the pad selected. sum and the pad sit at vcm, and the idle
* ladder floats, so its nodes are set to vcm and to the supply in turn. The closed
* gate fails to converge with exactly zero volts across it, so the pad is set 1 uV
* above and below vcm and the two source currents are averaged, which cancels the
* current through the gate. The residue of its curvature is some 0.01 pA.
foreach supply $vlo $vhi
  let vc = $supply*2/3
  set vcm_now = "$&vc"
  alter vsup dc = $supply
  alter vsum dc = $vcm_now
  foreach ladder_level $vcm_now $supply
    foreach j 0 1 2 3 4
      alter vs$j dc = 0
      alter vf$j dc = $ladder_level
      alter rf$j = 1
      alter if$j dc = 0
    end
    alter vfb dc = $ladder_level
    alter rfb = 1
    alter vs0 dc = $supply
    set sum_total = 0
    set pad_total = 0
    alter vf0 dc = $vcm_now
    foreach offset 1e-6 -1e-6
      alter vd0 dc = $offset
      destroy all
      let into_sum = -1e9
      op
      let into_sum = i(vsum)
      if into_sum < -1e8
        echo "mux: operating point failed, pad selected at $supply V"
        set bad = 1
      end
      let total = $sum_total + into_sum/2
      set sum_total = "$&total"
      let total = $pad_total + i(vf0)/2
      set pad_total = "$&total"
      let mid = v(xmux.midl)
      set ladder_mid = "$&mid"
    end
    let into_sum = abs($sum_total)*1e12
    let into_pad = abs($pad_total)*1e12
    echo "mux: pad selected at $supply V, ladder at $ladder_level V: $&into_sum pA into sum, $&into_pad pA into the pad, ladder gate middle at $ladder_mid V"
    if into_sum > $worst_sum
      set worst_sum = "$&into_sum"
    end
    if into_pad > $worst_pad
      set worst_pad = "$&into_pad"
    end
  end
end

* Read the leakage with each tap selected. The selected tap sits at the supply and lb
* at vcm, the taps below it on the string between the two, and the idle taps above it
* at the selected tap's level. lb is set 1 uV above and below vcm as the pad is above.
* The pad is not in use, so it is set to vcm and to the supply in turn.
foreach supply $vlo $vhi
  let vc = $supply*2/3
  set vcm_now = "$&vc"
  alter vsup dc = $supply
  alter vsum dc = $vcm_now
  foreach k 1 2 3 4
    foreach pad_level $vcm_now $supply
      foreach j 0 1 2 3 4
        alter vs$j dc = 0
        alter vf$j dc = $supply
        alter rf$j = 1
        alter if$j dc = 0
      end
      foreach j 1 2 3 4
        if $j < $k
          let fraction = 1
          foreach m 1 2 3 4
            if $m > $j
              if $m <= $k
                let fraction = fraction/2
              end
            end
          end
          let level = $vcm_now + $supply/3*fraction
          alter vf$j dc = $&level
        end
      end
      alter rfb = 1
      alter vf0 dc = $pad_level
      alter vs$k dc = $supply
      set sum_total = 0
      set bottom_total = 0
      alter vfb dc = $vcm_now
      foreach offset 1e-6 -1e-6
        alter vdb dc = $offset
        destroy all
        let into_sum = -1e9
        op
        let into_sum = i(vsum)
        if into_sum < -1e8
          echo "mux: operating point failed, tap $k selected at $supply V"
          set bad = 1
        end
        let total = $sum_total + into_sum/2
        set sum_total = "$&total"
        let total = $bottom_total + i(vfb)/2
        set bottom_total = "$&total"
        let taps = 0
        foreach j 1 2 3 4
          if $j <> $k
            let taps = taps + abs(i(vf$j))
          end
        end
        set taps_total = "$&taps"
        let mid = v(xmux.mid0)
        set pad_mid = "$&mid"
      end
      let into_sum = abs($sum_total)*1e12
      let into_ladder = (abs($bottom_total) + $taps_total)*1e12
      echo "mux: tap $k selected at $supply V, pad at $pad_level V: $&into_sum pA into sum, $&into_ladder pA into the ladder, pad gate middle at $pad_mid V"
      if into_sum > $worst_sum
        set worst_sum = "$&into_sum"
      end
      if into_ladder > $worst_ladder
        set worst_ladder = "$&into_ladder"
      end
    end
  end
end

* fail the run on any failed operating point
if $bad > 0
  echo "mux: an operating point failed, no figures printed"
  quit 1
end

let worst_leak = $worst_sum
if $worst_ladder > worst_leak
  let worst_leak = $worst_ladder
end
if $worst_pad > worst_leak
  let worst_leak = $worst_pad
end

echo "ron_ohm = $worst_ron"
echo "ron_change_ohm = $worst_change"
echo "series_ohm = $worst_series"
echo "tap_ron_ohm = $worst_tap"
echo "leak_sum_pa = $worst_sum"
echo "leak_ladder_pa = $worst_ladder"
echo "leak_pad_pa = $worst_pad"
echo "leak_pa = $&worst_leak"
.endc
.end
