* Level shifter bench: ls_rsc_x1, ls_rsc_x4 and ls_bm_x1 side by side

* input cycle and ramp, loads of the x1 cells and of ls_rsc_x4
.param period=10n edge=100p cload=20f cload4=80f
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

* one supply source per shifter, so that each current is its own
Vrsc vdd_rsc 0 {vdd}
Vrsc4 vdd_rsc4 0 {vdd}
Vbm vdd_bm 0 {vdd}
Vbml vddl_bm 0 {vddl}

* input: a unit pulse scaled to the input high level
Vlevel level 0 {vddl}
Vunit unit 0 pulse(1 0 1n {edge} {edge} {period/2-edge} {period})
Ba a 0 V = v(unit)*v(level)

Xrsc a y_rsc vdd_rsc 0 ls_rsc_x1
Xrsc4 a y_rsc4 vdd_rsc4 0 ls_rsc_x4
Xbm a y_bm vdd_bm vddl_bm 0 ls_bm_x1
Crsc y_rsc 0 {cload}
Crsc4 y_rsc4 0 {cload4}
Cbm y_bm 0 {cload}

* Every run starts from the DC state with A high. A bare operating point can land on a
* false state of the n2, n3, MP0 loop or of the bm-ls latch, so these are set.
.nodeset v(xrsc.n2)=0 v(xrsc.n3)={vdd} v(xrsc.n4)=0 v(y_rsc)=0
.nodeset v(xrsc4.n2)=0 v(xrsc4.n3)={vdd} v(xrsc4.n4)=0 v(y_rsc4)=0
.nodeset v(xbm.l)=0 v(xbm.r)={vdd} v(y_bm)=0

.control
set num_threads=1
* Gear integration: trapezoidal ringing in the supply currents swamps nanoampere static figures.
option method=gear

* corner, timing and sweep
let vsupply = @vrsc[dc]
let vlow = @vbml[dc]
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

* state kept across runs, index 0 rsc, 1 rsc4, 2 bm
let switched = vector(3)*0
let found = vector(3)*0
let vinmin = vector(3)*0
let bracket = vector(3)*0
let delay = vector(3)*0
let risedc = vector(3)*0
let risecycle = vector(3)*0
let fallcycle = vector(3)*0
let energy = vector(3)*0
let static = vector(3)*0
let havedelay = vector(3)*0
let havestatic = vector(3)*0
let n1edge = 0
let vinlevel = vlow
let millivolts = frommv
let finemode = 0
let bracketmv = 0
let running = 1
let pass = 0

* the figures run at the corner's VDDL, then the input sweep
while running > 0
  alter vlevel dc = $&vinlevel
  alter vbml dc = $&vinlevel
  tran $&tmax $&tend 0 $&tmax

  * judge each shifter on both edges, in both windows
  let index = 0
  foreach s rsc rsc4 bm
    meas tran y_start find v(y_$s) at=$&tbefore
    meas tran y_dchigh max v(y_$s) from=$&tfirst to=$&tdcend
    meas tran y_cycrise find v(y_$s) at=$&tcycrise
    meas tran y_cyclow min v(y_$s) from=$&tcycrise to=$&tcycfall
    meas tran y_cycfall find v(y_$s) at=$&tcycfall
    meas tran y_cychigh max v(y_$s) from=$&tcycfall to=$&tend
    if (pass = 0) & (y_start gt lowrail)
      echo "$s: rejected, Y starts at $&y_start V with A high"
    end
    let good = (y_start le lowrail) & (y_dchigh ge highrail)
    let good = good & (y_cycrise ge midrail) & (y_cyclow le lowrail)
    let good = good & (y_cycfall le midrail) & (y_cychigh ge highrail)
    let switched[index] = good
    let index = index + 1
  end

  if pass = 0
    * delay and energy at the corner's VDDL, for the shifters that switch there
    meas tran n1_edge find v(xrsc.n1) at=$&tbefore
    let n1edge = n1_edge
    let index = 0
    foreach s rsc rsc4 bm
      if switched[index] > 0
        meas tran t_dc when v(y_$s)=$&midrail rise=1 from=$&tfirst to=$&tdcend
        meas tran t_fall when v(y_$s)=$&midrail fall=1 from=$&tcycrise to=$&tcycfall
        meas tran t_rise when v(y_$s)=$&midrail rise=1 from=$&tcycfall to=$&tend
        let risedc[index] = t_dc - tfirst - tedge/2
        let fallcycle[index] = t_fall - tcycrise - tedge/2
        let risecycle[index] = t_rise - tcycfall - tedge/2
        let delay[index] = risedc[index]
        if fallcycle[index] > delay[index]
          let delay[index] = fallcycle[index]
        end
        if risecycle[index] > delay[index]
          let delay[index] = risecycle[index]
        end
        let havedelay[index] = 1
        meas tran q_vdd integ i(v$s) from=$&tcycrise to=$&tend
        let energy[index] = -q_vdd*vsupply
      end
      let index = index + 1
    end
    if havedelay[2] > 0
      meas tran q_vddl integ i(vbml) from=$&tcycrise to=$&tend
      let energy[2] = energy[2] - q_vddl*vlow
    end
    let pass = 1
  else
    * coarse steps, then fine steps inside each shifter's own bracketing step
    if finemode = 0
      let index = 0
      while index < 3
        if (found[index] = 0) & (switched[index] > 0)
          if millivolts le frommv
            let vinmin[index] = vinlevel
            let found[index] = 1
          else
            let bracket[index] = 1
          end
        end
        let index = index + 1
      end
      if vecmax(bracket) > 0
        let finemode = 1
        let bracketmv = millivolts
        let millivolts = millivolts - coarsemv + finemv
      else
        let millivolts = millivolts + coarsemv
      end
    else
      let index = 0
      while index < 3
        if (bracket[index] > 0) & (switched[index] > 0)
          let vinmin[index] = vinlevel
          let found[index] = 1
          let bracket[index] = 0
        end
        let index = index + 1
      end
      let millivolts = millivolts + finemv
    end
    if (finemode > 0) & (millivolts ge bracketmv)
      let index = 0
      while index < 3
        if bracket[index] > 0
          let vinmin[index] = bracketmv/1000
          let found[index] = 1
          let bracket[index] = 0
        end
        let index = index + 1
      end
      let finemode = 0
      let millivolts = bracketmv + coarsemv
    end
  end
  if vecmin(found) > 0
    let running = 0
  end
  if millivolts > tomv
    let running = 0
  end
  let vinlevel = millivolts/1000
end

* static current after real edges, never from a bare operating point
alter vlevel dc = $&vlow
alter vbml dc = $&vlow
alter @vunit[pulse] = [ 1 0 10n $&tedge $&tedge 2u 10u ]
tran 1n $&tstatic 0 2n
let index = 0
foreach s rsc rsc4 bm
  meas tran y_low find v(y_$s) at=$&tlow
  meas tran y_high find v(y_$s) at=$&thigh
  meas tran i_low avg i(v$s) from=$&lowfrom to=$&tlow
  meas tran i_high avg i(v$s) from=$&highfrom to=$&thigh
  let drawn_low = -i_low
  let drawn_high = -i_high
  if index = 2
    meas tran il_low avg i(vbml) from=$&lowfrom to=$&tlow
    meas tran il_high avg i(vbml) from=$&highfrom to=$&thigh
    let drawn_low = drawn_low - il_low
    let drawn_high = drawn_high - il_high
  end
  if (y_low ge highrail) & (y_high le lowrail)
    let static[index] = drawn_low
    if drawn_high > drawn_low
      let static[index] = drawn_high
    end
    let havestatic[index] = 1
  else
    echo "$s: static run rejected, Y is $&y_low V with A low and $&y_high V with A high"
  end
  let index = index + 1
end

* figures, each printed only where it was measured
let rsc_n1_edge_v = n1edge
print rsc_n1_edge_v
if found[0] > 0
  let rsc_vin_min_v = vinmin[0]
  print rsc_vin_min_v
end
if found[1] > 0
  let rsc4_vin_min_v = vinmin[1]
  print rsc4_vin_min_v
end
if found[2] > 0
  let bm_vin_min_v = vinmin[2]
  print bm_vin_min_v
end
if havedelay[0] > 0
  let rsc_delay_ps = delay[0]*1e12
  let rsc_energy_fj = energy[0]*1e15
  print rsc_delay_ps
  print rsc_energy_fj
  let rsc_rise_dc_ps = risedc[0]*1e12
  let rsc_rise_cycle_ps = risecycle[0]*1e12
  let rsc_fall_cycle_ps = fallcycle[0]*1e12
  print rsc_rise_dc_ps
  print rsc_rise_cycle_ps
  print rsc_fall_cycle_ps
end
if havedelay[1] > 0
  let rsc4_delay_ps = delay[1]*1e12
  let rsc4_energy_fj = energy[1]*1e15
  print rsc4_delay_ps
  print rsc4_energy_fj
  let rsc4_rise_dc_ps = risedc[1]*1e12
  let rsc4_rise_cycle_ps = risecycle[1]*1e12
  let rsc4_fall_cycle_ps = fallcycle[1]*1e12
  print rsc4_rise_dc_ps
  print rsc4_rise_cycle_ps
  print rsc4_fall_cycle_ps
end
if havedelay[2] > 0
  let bm_delay_ps = delay[2]*1e12
  let bm_energy_fj = energy[2]*1e15
  print bm_delay_ps
  print bm_energy_fj
  let bm_rise_dc_ps = risedc[2]*1e12
  let bm_rise_cycle_ps = risecycle[2]*1e12
  let bm_fall_cycle_ps = fallcycle[2]*1e12
  print bm_rise_dc_ps
  print bm_rise_cycle_ps
  print bm_fall_cycle_ps
end
if havestatic[0] > 0
  let rsc_static_na = static[0]*1e9
  print rsc_static_na
end
if havestatic[1] > 0
  let rsc4_static_na = static[1]*1e9
  print rsc4_static_na
end
if havestatic[2] > 0
  let bm_static_na = static[2]*1e9
  print bm_static_na
end

* the paper's ratios, from finite figures only
if (havedelay[0] > 0) & (havedelay[2] > 0)
  if delay[2] > 0
    let delay_ratio = delay[0]/delay[2]
    print delay_ratio
  end
  if energy[2] > 0
    let energy_ratio = energy[0]/energy[2]
    print energy_ratio
  end
end
if (havestatic[0] > 0) & (havestatic[2] > 0)
  if static[0] > 0
    let static_ratio = static[2]/static[0]
    print static_ratio
  end
end
.endc

.end
