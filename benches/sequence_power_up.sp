* Power-up of the shifters with VDDL off

* VDD ramp and window. The window runs 10 us past the ramp, so that a late output still settles
* within it. Each input goes to VSS through its own resistor: 1 ohm holds A at 0 V, 1 Gohm leaves
* it floating on nothing but the cell's own capacitance.
.param start=100n ramp=1u stop=11u tmax=2n input_resistance=1
* loads of the shifter bench
.param cload=20f cload4=80f

* settings read back by the control block
Vstop stop 0 {stop}
Vtmax tmax 0 {tmax}

* one VDD source per shifter, so that each current is its own
Vrsc vdd_rsc 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
Vrsc4 vdd_rsc4 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
Vbm vdd_bm 0 pwl(0 0 {start} 0 {start+ramp} {vdd})
* VDDL of ls_bm_x1 held off at 0 V
Vbml vddl_bm 0 0

* inputs
Rrsc a_rsc 0 {input_resistance}
Rrsc4 a_rsc4 0 {input_resistance}
Rbm a_bm 0 {input_resistance}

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
