* Static current of the shifters in 1 mV steps before a flip

* Each shifter's input starts from the DC state with A low (rising, dir=1) or with A at VDDL
* (falling, dir=-1), ramps to its own first level and then steps by fine towards the flip that
* the 10 mV staircase found, each level held for hold as there. The ramp runs at the rate of the
* fine steps' own edges, because a fast edge over several hundred mV couples into n2 and flips a
* cold shifter early. Every shifter holds its first level from the end of its ramp to lead, the
* longest ramp of the three, plus one hold.
.param hold=1u step_edge=10n fine=1m count=31 dir=1 tmax=2n lead=5u
.param first_rsc=0.5 first_rsc4=0.5 first_bm=0.4
.param start={dir > 0 ? 0 : vddl}
.param rate={fine/step_edge}
.param stop={lead + count*hold}
* loads of the shifter bench
.param cload=20f cload4=80f

* settings read back by the control block
Vstop stop 0 {stop}
Vtmax tmax 0 {tmax}

* one supply source per shifter, so that each current is its own
Vrsc vdd_rsc 0 {vdd}
Vrsc4 vdd_rsc4 0 {vdd}
Vbm vdd_bm 0 {vdd}
Vbml vddl_bm 0 {vddl}

* inputs: the ramp from the DC level, then one step at the end of every hold but the last
.func steps(t) {min(count - 1, floor(t/hold) + max(0, (t - floor(t/hold)*hold - hold + step_edge)/step_edge))}
.func ramp(t, first) {min(1, rate*t/max(abs(first - start), 1e-6))}
.func staircase(t, first) {start + (first - start)*ramp(t, first) + dir*fine*steps(max(0, t - lead))}
Brsc a_rsc 0 V = staircase(time, first_rsc)
Brsc4 a_rsc4 0 V = staircase(time, first_rsc4)
Bbm a_bm 0 V = staircase(time, first_bm)

Xrsc a_rsc y_rsc vdd_rsc 0 ls_rsc_x1
Xrsc4 a_rsc4 y_rsc4 vdd_rsc4 0 ls_rsc_x4
Xbm a_bm y_bm vdd_bm vddl_bm 0 ls_bm_x1
Crsc y_rsc 0 {cload}
Crsc4 y_rsc4 0 {cload4}
Cbm y_bm 0 {cload}

* A bare operating point can land on a false state of the n2, n3, MP0 loop or of the bm-ls latch,
* so the state of the starting input is set.
.param high={dir > 0 ? vdd : 0}
.param low={dir > 0 ? 0 : vdd}
.nodeset v(xrsc.n2)={high} v(xrsc.n3)={low} v(xrsc.n4)={high} v(y_rsc)={high}
.nodeset v(xrsc4.n2)={high} v(xrsc4.n3)={low} v(xrsc4.n4)={high} v(y_rsc4)={high}
.nodeset v(xbm.l)={high} v(xbm.r)={low} v(y_bm)={high}

.control
set num_threads=1
* Gear integration: trapezoidal ringing in the supply currents swamps nanoampere figures. At the
* default reltol of 1e-3 the n2, n3 loop of the rsc cells stops the run with a timestep too small
* where a slow input flips it, at slow 125 C and fast -40 C.
option method=gear reltol=1e-4
let tstop = @vstop[dc]
let tmax = @vtmax[dc]
tran $&tmax $&tstop 0 $&tmax

* waveforms, with each supply current as drawn by its shifter
let i_rsc = -i(vrsc)
let i_rsc4 = -i(vrsc4)
let i_bm = -i(vbm)
let il_bm = -i(vbml)
let n1_rsc = v(xrsc.n1)
let n1_rsc4 = v(xrsc4.n1)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata waves.txt vdd_rsc a_rsc y_rsc i_rsc n1_rsc vdd_rsc4 a_rsc4 y_rsc4 i_rsc4 n1_rsc4 vdd_bm vddl_bm a_bm y_bm i_bm il_bm
let sequence_stop = tstop
print sequence_stop
.endc

.end
