integrator loop gain, Tian probe

* drive supplies and enable
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_drive 0 dc {vdd} pulse(0 {vdd} 1u 2n 2n 1 2)
ren en_drive en 500

* add bias, divider and the VCO's bias input
.include $ROOT/cells/lp_bias.spice
.include $ROOT/cells/lp_vco.spice
xbias vdd vss en ib_bias ib_vco lp_bias
vbias_sense ib_bias ib_int 0
xdivider vdd vss vcm lp_divider

* place the integrator
vsupply_sense vdd vdd_dut 0
xdut vdd_dut vss en vcm sum vctl ib_int lp_integrator

* The bias also has a state with no current, so guide the operating point toward the
* running one. The transient below shows that this state is the one reached from en.
.nodeset v(ib_int)=0.6

* load the summing node as in the frozen transfer phase
* Csw hangs on sum through the closed transfer gate, the pad path of the mux is
* on with the ladder on its off paths, and the sensor column sits on the pad.
* The column's top is AC ground through 1 F and has no DC path, because in
* operation Csw balances the sensor's DC current. cpad_extra (pad to vss) and
* cacross_extra (across the sensor) stand for an array's lines and columns.
.include $ROOT/benches/fixture.spice
.param cpad_extra=0 cacross_extra=0
ccolumn vsens vss 1
rcolumn vsens sum 1g
xsel vdd sel0 sel1 sel2 sel3 sel4 lp_pad_select
xladder vss lb t1 t2 t3 t4 lp_ladder
xmux vdd vss sens lb t1 t2 t3 t4 sel0 sel1 sel2 sel3 sel4 sum lp_mux
xpad sens vdd vss lp_pad
rcol col_b vss 500
xcol vsens sens col_b lp_column rsens=300k cacross={cacross_extra}
cpad_extra sens vss {cpad_extra}
rphg phg vss 500
rphgb vdd phg_b 500
rpht vdd pht 500
rphtb pht_b vss 500
xsc vdd vss sum phg phg_b pht pht_b lp_sc
cwire sum vss 0.1p

* load vctl with the VCO, held in reset
xvco vdd vss vss vctl ib_vco idle_phg idle_phg_b idle_pht idle_pht_b idle_out lp_vco
cwire_vctl vctl vss 20f

* close the loop at DC
* The 1 GOhm path closes the loop at DC only. vop sets vctl above sum by its
* value and vinj is the voltage injection in series with that path.
rdc vctl fb 1g
vop fb fy dc 0
vinj fy sum dc 0 ac 0

* inject across Ci
* Ci sits inside lp_integrator, so the loop cannot be opened in series with it.
* A voltage v in series with Ci equals a current Y*v driven into vctl and drawn
* out of sum, where Y is the admittance of Ci. The replica below carries the
* same 49 units of 20 um as Ci and must follow any change to them.
vreplica replica 0 dc 0 ac 0
vsense replica replica_plate 0
xreplica0 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica1 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica2 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica3 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica4 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica5 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica6 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica7 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica8 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica9 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica10 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica11 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica12 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica13 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica14 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica15 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica16 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica17 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica18 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica19 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica20 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica21 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica22 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica23 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica24 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica25 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica26 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica27 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica28 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica29 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica30 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica31 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica32 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica33 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica34 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica35 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica36 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica37 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica38 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica39 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica40 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica41 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica42 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica43 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica44 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica45 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica46 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica47 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xreplica48 replica_plate 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
fvctl 0 vctl vsense 1
fsum sum 0 vsense 1

* inject current into sum
iinj 0 sum dc 0 ac 0

.control
set num_threads=1
save vdd vcm sum vctl xdut.tail xdut.d1 xdut.d2 vinj#branch vsense#branch vbias_sense#branch vsupply_sense#branch

* start the bias from en
tran 20n 30u
let ib_started = -1
meas tran ib_started avg i(vbias_sense) from=25u to=30u
let ib_started_ua = ib_started * 1e6
echo "ib_started_ua = $&ib_started_ua"
set ib_started = "$&ib_started"

* check the operating point against it
op
let ib_ua = i(vbias_sense) * 1e6
let idd_ua = i(vsupply_sense) * 1e6
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
let bias_error = abs(i(vbias_sense) / $ib_started - 1)
if bias_error > 0.05
  echo "Error: the bias current of the operating point is not the started one"
end

* place vctl 0.5 V from either rail
let shift_lo = 0.5 - v(vcm)
let shift_hi = v(vdd) - 0.5 - v(vcm)
set shift_lo = "$&shift_lo"
set shift_hi = "$&shift_hi"
set index = 0
while $index < 2
  if $index = 0
    set end = lo
    set shift = $shift_lo
  else
    set end = hi
    set shift = $shift_hi
  end

  * print the operating point
  alter vop dc = $shift
  op
  let vtail = v(xdut.tail)
  let vd1 = v(xdut.d1)
  let vd2 = v(xdut.d2)
  let vctl_dc = v(vctl)
  let offset_mv = 1000 * (v(vcm) - v(sum))
  echo "vtail_{$end}_v = $&vtail"
  echo "vd1_{$end}_v = $&vd1"
  echo "vd2_{$end}_v = $&vd2"
  echo "vctl_{$end}_v = $&vctl_dc"
  echo "offset_{$end}_mv = $&offset_mv"
  if abs(offset_mv) > 10
    echo "Error: the loop does not hold sum at vcm at the $end end"
  end

  * inject the voltage
  alter vinj ac = 1
  alter vreplica ac = 1
  alter iinj ac = 0
  ac dec 20 1 1g
  set voltage_plot = $curplot
  let admittance = i(vsense)
  let tv = -(v(sum) + 1) / v(sum)

  * inject the current
  alter vinj ac = 0
  alter vreplica ac = 0
  alter iinj ac = 1
  ac dec 20 1 1g
  let admittance = {$voltage_plot}.admittance
  let tv = {$voltage_plot}.tv
  let returned = i(vinj) + admittance * (v(vctl) - v(sum))
  let ti = -returned / (1 + returned)

  * combine both into the loop gain
  let loop_gain = (tv * ti - 1) / (tv + ti + 2)
  let loop_magnitude = abs(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)
  let open_loop = abs(v(vctl) / (v(sum) - v(vcm)))

  * find the crossover and the margin
  let crossover = -1
  let crossover_phase = 1000
  let open_loop_100k = -1
  meas ac crossover when loop_magnitude=1 fall=1
  meas ac crossover_phase find loop_phase at=crossover
  meas ac open_loop_100k find open_loop at=1e5
  if crossover < 0
    echo "Error: the loop gain never falls through unity at the $end end"
  end
  if crossover_phase > 999
    echo "Error: no loop phase at the crossover at the $end end"
  end
  if open_loop_100k < 0
    echo "Error: no open-loop gain at 100 kHz at the $end end"
  end

  * print the margin and the amplifier
  let pm = 180 + crossover_phase
  let crossover_mhz = crossover / 1e6
  let gain = db(open_loop[0])
  let gbw = open_loop_100k * 0.1
  echo "pm_{$end}_deg = $&pm"
  echo "crossover_{$end}_mhz = $&crossover_mhz"
  echo "gain_{$end}_db = $&gain"
  echo "gbw_{$end}_mhz = $&gbw"
  set pm_{$end} = "$&pm"
  set gain_{$end} = "$&gain"
  set gbw_{$end} = "$&gbw"
  let next = $index + 1
  set index = "$&next"
end

* report the worse end
let pm_worst = min($pm_lo, $pm_hi)
let gain_worst = min($gain_lo, $gain_hi)
let gbw_worst = max($gbw_lo, $gbw_hi)
echo "pm_deg = $&pm_worst"
echo "gain_db = $&gain_worst"
echo "gbw_mhz = $&gbw_worst"
.endc
.end
