* Static current of the shifters at input levels between 0 and VDDL

* A climbs from 0 V to VDDL and back in steps, each level held for hold and reached by an edge at
* the end of the one before. The last level is VDDL itself. Near its trip point an rsc cell takes
* some 150 ns to flip at slow -40 C, so the hold is long.
.param hold=1u step_edge=10n step=10m tmax=2n
.param levels={ceil(vddl/step - 1e-6)}
.param top={(levels+1)*hold}
.param stop={2*top}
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

* input staircase, up to the middle of the run and mirrored down
.func climb(t) {min(vddl, step*(floor(t/hold) + max(0, (t - floor(t/hold)*hold - hold + step_edge)/step_edge)))}
Ba a 0 V = climb(time < top ? time : max(0, 2*top - time))

Xrsc a y_rsc vdd_rsc 0 ls_rsc_x1
Xrsc4 a y_rsc4 vdd_rsc4 0 ls_rsc_x4
Xbm a y_bm vdd_bm vddl_bm 0 ls_bm_x1
Crsc y_rsc 0 {cload}
Crsc4 y_rsc4 0 {cload4}
Cbm y_bm 0 {cload}

* The run starts from the DC state with A low. A bare operating point can land on a false
* state of the n2, n3, MP0 loop or of the bm-ls latch, so these are set.
.nodeset v(xrsc.n2)={vdd} v(xrsc.n3)=0 v(xrsc.n4)={vdd} v(y_rsc)={vdd}
.nodeset v(xrsc4.n2)={vdd} v(xrsc4.n3)=0 v(xrsc4.n4)={vdd} v(y_rsc4)={vdd}
.nodeset v(xbm.l)={vdd} v(xbm.r)=0 v(y_bm)={vdd}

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
let a_rsc = v(a)
let a_rsc4 = v(a)
let a_bm = v(a)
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
