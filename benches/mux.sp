lapperiod mux on-resistance and leakage

* Tight tolerances and a small gmin, because a 100 Ohm path at 0.6 uA moves its far end
* by only 60 uV and the leakage is read in pA.
.option reltol=1e-7 vntol=1e-10 abstol=1e-16 gmin=1e-15

* rails, with sum and vcm held at two thirds of the supply
vsup vdd 0 {vdd}
vcmx vcm 0 {vdd*2/3}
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

* far ends, held through 1 Ohm or driven by their test current
vf0 f0 0 {vdd}
rf0 f0 sens 1
if0 0 sens 0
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

xmux vdd 0 vcm sens t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux

.control
set num_threads=1
set bad = 0
set worst_ron = 0
set worst_change = 0
set worst_leak = 0
set worst_draw = 0

* read the supply range
op
set vlo = "$&v(lo)"
set vhi = "$&v(hi)"
echo "mux: supply range $vlo to $vhi V"

* measure every path at both ends of the supply
foreach k 0 1 2 3 4
  set ron_lo = 0
  foreach supply $vlo $vhi
    let vc = $supply*2/3
    set vcm_now = "$&vc"
    alter vsup dc = $supply
    alter vcmx dc = $vcm_now
    alter vsum dc = $vcm_now
    foreach j 0 1 2 3 4
      alter vs$j dc = 0
      alter vf$j dc = $supply
      alter rf$j = 1
    end
    alter vs$k dc = $supply
    alter rf$k = 1e12

    * drive the far end with two currents so that leakage and offsets cancel
    alter if$k dc = 6e-6
    destroy all
    let far = -1e9
    op
    if $k = 0
      let far = v(sens)
    else
      let far = v(t$k)
    end
    if far < -1e8
      echo "mux: operating point failed, path $k at $supply V"
      set bad = 1
    end
    set high = "$&far"
    alter if$k dc = 0.6e-6
    destroy all
    let far = -1e9
    op
    if $k = 0
      let far = v(sens)
    else
      let far = v(t$k)
    end
    if far < -1e8
      echo "mux: operating point failed, path $k at $supply V"
      set bad = 1
    end
    let ron = ($high - far)/5.4e-6
    alter if$k dc = 0
    echo "mux: path $k at $supply V has $&ron Ohm"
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

* Read the leakage with every path off and all far ends at one level, from vdd down to
* vcm in the steps that the ladder leaves on its taps. The five paths are identical, so
* each one carries a fifth of the current into sum.
foreach supply $vlo $vhi
  let vc = $supply*2/3
  set vcm_now = "$&vc"
  alter vsup dc = $supply
  alter vcmx dc = $vcm_now
  alter vsum dc = $vcm_now
  foreach step 0 1 2 4 8
    let level = $supply - $supply/3*$step/8
    set level_now = "$&level"
    foreach j 0 1 2 3 4
      alter vs$j dc = 0
      alter vf$j dc = $level_now
      alter rf$j = 1
      alter if$j dc = 0
    end
    destroy all
    let leak = -1
    op
    let leak = abs(i(vsum))*1e12/5
    if leak < 0
      echo "mux: operating point failed, leakage at $supply V"
      set bad = 1
    end
    let from_far = -i(vf0)*1e9
    echo "mux: at $supply V, far end $level_now V, each off path leaks $&leak pA into sum and draws $&from_far nA from its far end"
    if leak > $worst_leak
      set worst_leak = "$&leak"
    end
    if from_far > $worst_draw
      set worst_draw = "$&from_far"
    end
  end
end

* fail the run on any failed operating point
if $bad > 0
  echo "mux: an operating point failed, no figures printed"
  quit 1
end

echo "ron_ohm = $worst_ron"
echo "ron_change_ohm = $worst_change"
echo "leak_pa = $worst_leak"
echo "far_leak_na = $worst_draw"
.endc
.end
