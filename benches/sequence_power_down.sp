* Power-down of the shifters with A high

* A rises from its DC state shortly before VDD ramps down, so n1 of the rsc cells starts from
* its level in the cycle. The window then runs on while n1 discharges.
.param rise=100n edge=100p hold=400n ramp=1u stop=200u tmax=20n
* loads of the shifter bench
.param cload=20f cload4=80f

* settings read back by the control block
Vstop stop 0 {stop}
Vtmax tmax 0 {tmax}

* one VDD source per shifter, so that each current is its own; VDDL of ls_bm_x1 stays on
Vrsc vdd_rsc 0 pwl(0 {vdd} {rise+hold} {vdd} {rise+hold+ramp} 0)
Vrsc4 vdd_rsc4 0 pwl(0 {vdd} {rise+hold} {vdd} {rise+hold+ramp} 0)
Vbm vdd_bm 0 pwl(0 {vdd} {rise+hold} {vdd} {rise+hold+ramp} 0)
Vbml vddl_bm 0 {vddl}

* input
Va a 0 pwl(0 0 {rise} 0 {rise+edge} {vddl})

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
