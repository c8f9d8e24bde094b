* Kit level shifter bench: sg13g2_LevelUpInv of sg13g2_io

* input cycle and ramp, and the load
.param period=10n edge=100p cload=20f
* input sweep in volts, and the largest time step
.param sweep_from=0.45 sweep_to=1.2 coarse=0.05 fine=0.01 tstep=50p

* settings read back by the control block
Vperiod period 0 {period}
Vedge edge 0 {edge}
Vtstep tstep 0 {tstep}
Vsweepfrom sweep_from 0 {sweep_from}
Vsweepto sweep_to 0 {sweep_to}
Vcoarse coarse 0 {coarse}
Vfine fine 0 {fine}

* VDD of the condition on iovdd, VDDL on the core supply of the input inverter
Vio iovdd 0 {vdd}
Vcore core 0 {vddl}

* input: a unit pulse scaled to the input high level
Vlevel level 0 {vddl}
Vunit unit 0 pulse(1 0 1n {edge} {edge} {period/2-edge} {period})
Ba a 0 V = v(unit)*v(level)

Xkit core iovdd 0 a y sg13g2_LevelUpInv
Cload y 0 {cload}

* Every run starts from the DC state with A high. A bare operating point can land on
* either state of the cross-coupled pair, so it is set.
.nodeset v(xkit.i_n)=0 v(xkit.lvld)=0 v(xkit.lvld_n)={vdd} v(y)=0

.control
set num_threads=1
* Gear integration: trapezoidal ringing in the supply currents swamps nanoampere static figures.
option method=gear

* condition, timing and sweep
let vsupply = @vio[dc]
let vlow = @vcore[dc]
let tper = @vperiod[dc]
let tedge = @vedge[dc]
let tmax = @vtstep[dc]
let frommv = floor(@vsweepfrom[dc]*1000 + 0.5)
let tomv = floor(@vsweepto[dc]*1000 + 0.5)
let coarsemv = floor(@vcoarse[dc]*1000 + 0.5)
let finemv = floor(@vfine[dc]*1000 + 0.5)
let lowrail = 0.1*vsupply
let highrail = 0.9*vsupply
let midrail = 0.5*vsupply

* windows: the half period after the edge from the DC state, then the last of three cycles
let tfirst = 1e-9
let tbefore = tfirst - tedge
let tdcend = tfirst + 0.5*tper
let tcycrise = tfirst + 2.5*tper
let tcycfall = tfirst + 3*tper
let tend = tfirst + 3.5*tper

* static run: 2 us low, then 2 us high, each read over its last 10 ns
let tlow = 10n + tedge + 2u
let thigh = tlow + tedge + 2u
let lowfrom = tlow - 10n
let highfrom = thigh - 10n
let tstatic = thigh + 1n

* state kept across runs
let switched = 0
let found = 0
let vinmin = 0
let havedelay = 0
let havestatic = 0
let levels = vector(6)*0
let risedc = 0
let risecycle = 0
let fallcycle = 0
let delay = 0
let energy = 0
let static = 0
let vinlevel = vlow
let millivolts = frommv
let finemode = 0
let bracketmv = 0
let running = 1
let pass = 0

* the figures run at the condition's VDDL, then the input sweep with the core supply at the input level
while running > 0
  alter vlevel dc = $&vinlevel
  alter vcore dc = $&vinlevel
  tran $&tmax $&tend 0 $&tmax

  * judge both edges in both windows
  meas tran y_start find v(y) at=$&tbefore
  meas tran y_dchigh max v(y) from=$&tfirst to=$&tdcend
  meas tran y_cycrise find v(y) at=$&tcycrise
  meas tran y_cyclow min v(y) from=$&tcycrise to=$&tcycfall
  meas tran y_cycfall find v(y) at=$&tcycfall
  meas tran y_cychigh max v(y) from=$&tcycfall to=$&tend
  let switched = (y_start le lowrail) & (y_dchigh ge highrail)
  let switched = switched & (y_cycrise ge midrail) & (y_cyclow le lowrail)
  let switched = switched & (y_cycfall le midrail) & (y_cychigh ge highrail)

  if pass = 0
    if y_start gt lowrail
      echo "kit: rejected, Y starts at $&y_start V with A high"
    end
    let levels[0] = y_start
    let levels[1] = y_dchigh
    let levels[2] = y_cycrise
    let levels[3] = y_cyclow
    let levels[4] = y_cycfall
    let levels[5] = y_cychigh

    * delay and energy at the condition's VDDL, where the cell switches there
    if switched > 0
      meas tran t_dc when v(y)=$&midrail rise=1 from=$&tfirst to=$&tdcend
      meas tran t_fall when v(y)=$&midrail fall=1 from=$&tcycrise to=$&tcycfall
      meas tran t_rise when v(y)=$&midrail rise=1 from=$&tcycfall to=$&tend
      let risedc = t_dc - tfirst - tedge/2
      let fallcycle = t_fall - tcycrise - tedge/2
      let risecycle = t_rise - tcycfall - tedge/2
      let delay = risedc
      if fallcycle > delay
        let delay = fallcycle
      end
      if risecycle > delay
        let delay = risecycle
      end
      meas tran q_io integ i(vio) from=$&tcycrise to=$&tend
      meas tran q_core integ i(vcore) from=$&tcycrise to=$&tend
      let energy = -q_io*vsupply - q_core*vlow
      let havedelay = 1
    end
    let pass = 1
  else
    * coarse steps, then fine steps inside the bracketing step
    if finemode = 0
      if switched > 0
        if millivolts le frommv
          let vinmin = vinlevel
          let found = 1
        else
          let finemode = 1
          let bracketmv = millivolts
          let millivolts = millivolts - coarsemv + finemv
        end
      else
        let millivolts = millivolts + coarsemv
      end
    else
      if switched > 0
        let vinmin = vinlevel
        let found = 1
      else
        let millivolts = millivolts + finemv
        if millivolts ge bracketmv
          let vinmin = bracketmv/1000
          let found = 1
        end
      end
    end
  end
  if found > 0
    let running = 0
  end
  if millivolts > tomv
    let running = 0
  end
  let vinlevel = millivolts/1000
end

* static current after real edges, never from a bare operating point
alter vlevel dc = $&vlow
alter vcore dc = $&vlow
alter @vunit[pulse] = [ 1 0 10n $&tedge $&tedge 2u 10u ]
tran 1n $&tstatic 0 2n
meas tran y_low find v(y) at=$&tlow
meas tran y_high find v(y) at=$&thigh
meas tran i_low avg i(vio) from=$&lowfrom to=$&tlow
meas tran i_high avg i(vio) from=$&highfrom to=$&thigh
meas tran il_low avg i(vcore) from=$&lowfrom to=$&tlow
meas tran il_high avg i(vcore) from=$&highfrom to=$&thigh
let drawn_low = -i_low - il_low
let drawn_high = -i_high - il_high
if (y_low ge highrail) & (y_high le lowrail)
  let static = drawn_low
  if drawn_high > drawn_low
    let static = drawn_high
  end
  let havestatic = 1
else
  echo "kit: static run rejected, Y is $&y_low V with A low and $&y_high V with A high"
end

* figures, each printed only where it was measured
let kit_y_start_v = levels[0]
let kit_y_dc_high_v = levels[1]
let kit_y_cycle_rise_v = levels[2]
let kit_y_cycle_low_v = levels[3]
let kit_y_cycle_fall_v = levels[4]
let kit_y_cycle_high_v = levels[5]
print kit_y_start_v
print kit_y_dc_high_v
print kit_y_cycle_rise_v
print kit_y_cycle_low_v
print kit_y_cycle_fall_v
print kit_y_cycle_high_v
if found > 0
  let kit_vin_min_v = vinmin
  print kit_vin_min_v
end
if havedelay > 0
  let kit_delay_ps = delay*1e12
  let kit_energy_fj = energy*1e15
  let kit_rise_dc_ps = risedc*1e12
  let kit_rise_cycle_ps = risecycle*1e12
  let kit_fall_cycle_ps = fallcycle*1e12
  print kit_delay_ps
  print kit_energy_fj
  print kit_rise_dc_ps
  print kit_rise_cycle_ps
  print kit_fall_cycle_ps
end
if havestatic > 0
  let kit_static_na = static*1e9
  print kit_static_na
end
let kit_vddl_v = vlow
print kit_vddl_v
.endc

.end
