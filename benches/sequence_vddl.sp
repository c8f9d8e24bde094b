* VDDL ramp of the shifters with the input following it

* VDD comes up first, as in the power-up with VDDL off, and the input domain follows once the
* shifters have settled: VDDL and A ramp up, hold and ramp down together.
.param start=100n ramp=1u rise=3u hold=1u stop=8u tmax=2n
* loads of the shifter bench
.param cload=20f cload4=80f

* settings read back by the control block
Vstop stop 0 {stop}
Vtmax tmax 0 {tmax}

* one VDD source per shifter, so that each current is its own
Vrsc vdd_rsc 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
Vrsc4 vdd_rsc4 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
Vbm vdd_bm 0 pwl(0 0 {start} 0 {start+ramp} {vdd})

* VDDL of ls_bm_x1, and every input at the level of VDDL
Vbml vddl_bm 0 pwl(0 0 {rise} 0 {rise+ramp} {vddl} {rise+ramp+hold} {vddl} {rise+2*ramp+hold} 0)
Varsc a_rsc 0 pwl(0 0 {rise} 0 {rise+ramp} {vddl} {rise+ramp+hold} {vddl} {rise+2*ramp+hold} 0)
Varsc4 a_rsc4 0 pwl(0 0 {rise} 0 {rise+ramp} {vddl} {rise+ramp+hold} {vddl} {rise+2*ramp+hold} 0)
Vabm a_bm 0 pwl(0 0 {rise} 0 {rise+ramp} {vddl} {rise+ramp+hold} {vddl} {rise+2*ramp+hold} 0)

Xrsc a_rsc y_rsc vdd_rsc 0 ls_rsc_x1
Xrsc4 a_rsc4 y_rsc4 vdd_rsc4 0 ls_rsc_x4
Xbm a_bm y_bm vdd_bm vddl_bm 0 ls_bm_x1
Crsc y_rsc 0 {cload}
Crsc4 y_rsc4 0 {cload4}
Cbm y_bm 0 {cload}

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
