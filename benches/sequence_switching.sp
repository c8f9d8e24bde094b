* Switching peak of the shifters in the cycle of the shifter bench

* input cycle and ramp, loads of the x1 cells and of ls_rsc_x4, as in the shifter bench
.param period=10n edge=100p cload=20f cload4=80f
* Three cycles after the first edge at 1 ns. The fine step resolves the current peaks.
.param stop={1n + 3.5*period} tmax=5p

* settings read back by the control block
Vstop stop 0 {stop}
Vtmax tmax 0 {tmax}

* one supply source per shifter, so that each current is its own
Vrsc vdd_rsc 0 {vdd}
Vrsc4 vdd_rsc4 0 {vdd}
Vbm vdd_bm 0 {vdd}
Vbml vddl_bm 0 {vddl}

* input at the corner's VDDL
Va a 0 pulse({vddl} 0 1n {edge} {edge} {period/2-edge} {period})

Xrsc a y_rsc vdd_rsc 0 ls_rsc_x1
Xrsc4 a y_rsc4 vdd_rsc4 0 ls_rsc_x4
Xbm a y_bm vdd_bm vddl_bm 0 ls_bm_x1
Crsc y_rsc 0 {cload}
Crsc4 y_rsc4 0 {cload4}
Cbm y_bm 0 {cload}

* The run starts from the DC state with A high, set as in the shifter bench.
.nodeset v(xrsc.n2)=0 v(xrsc.n3)={vdd} v(xrsc.n4)=0 v(y_rsc)=0
.nodeset v(xrsc4.n2)=0 v(xrsc4.n3)={vdd} v(xrsc4.n4)=0 v(y_rsc4)=0
.nodeset v(xbm.l)=0 v(xbm.r)={vdd} v(y_bm)=0

.control
set num_threads=1
* Gear integration, as in the shifter bench
option method=gear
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
