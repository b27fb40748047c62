* first integrator settling after a full-scale step

.param period={1/fclk}
.param tstep={31.5*period+10n}
.param tfreeze={tstep+40n}
.param tstop={tstep+3u}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vrefp refp 0 {vcm+vref/2}
vrefn refn 0 {vcm-vref/2}
rrefp refp vrefp 10
rrefn refn vrefn 10
ibias ibias 0 2u

* INPUT
* Zero for thirty cycles while the CMFB settles, then -vref/2 + vref/7 (cycle 30, four units high)
* takes X1 to -0.45 V, and 6/7 vref (cycle 31, three units high) steps it by 0.9 V to +0.45 V.
* Each level is set during the previous p2.
vu u 0 pwl(0 0 {29.5*period+60n} 0 {29.5*period+61n} {-vref/2+vref/7}
+ {30.5*period+60n} {-vref/2+vref/7} {30.5*period+61n} {6*vref/7})
binp sp 0 v={vcm+v(u)/2}
binn sn 0 v={vcm-v(u)/2}
rinp sp inp 500
rinn sn inn 500

* PHASES
* Regular cycles up to the step, then p2 held until the end so the final value can be read
vu1e u1e 0 pulse(0 1 25n 1n 1n {period/2-26n} {period})
vu1 u1 0 pulse(0 1 28.5n 1n 1n {period/2-26n} {period})
vu2e u2e 0 pulse(0 1 {period/2+10n} 1n 1n {period/2+4n} {period})
vu2 u2 0 pulse(0 1 {period/2+13.5n} 1n 1n {period/2+4n} {period})
bp1e s1e 0 v={vdd*(time < tfreeze ? v(u1e) : 0)}
bp1 s1 0 v={vdd*(time < tfreeze ? v(u1) : 0)}
bp2e s2e 0 v={vdd*(time < tfreeze ? v(u2e) : 1)}
bp2 s2 0 v={vdd*(time < tfreeze ? v(u2) : 1)}
bp1eb s1eb 0 v={vdd-v(s1e)}
bp1b s1b 0 v={vdd-v(s1)}
bp2eb s2eb 0 v={vdd-v(s2e)}
bp2b s2b 0 v={vdd-v(s2)}
r1e s1e p1e 50
r1eb s1eb p1eb 50
r1 s1 p1 50
r1b s1b p1b 50
r2e s2e p2e 50
r2eb s2eb p2eb 50
r2 s2 p2 50
r2b s2b p2b 50

* SELECTS
* Three units high and one toggling, four high in even cycles, frozen at three after the step
vut ut 0 pulse(0 1 30n 1n 1n {period-1n} {2*period})
bst st 0 v={vdd*(time < tfreeze ? v(ut) : 0)}
rs0 vdd sel0 50
rs1 vdd sel1 50
rs2 vdd sel2 50
rs3 st sel3 50
rs4 0 sel4 50
rs5 0 sel5 50
rs6 0 sel6 50

* NEXT STAGE
* The second integrator samples X1 in p2 and the adder's X1 plates take it in p1, so both load
* the first integrator as in the modulator. The flash's input is its 7 comparator gates and
* wiring, about 0.14 pF a side.
vcm vcm 0 {vcm}
xint2 x1p x1n x2p x2n iota2 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss int2
xadd inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p2 p2b p2e p2eb vdd vss adder
cyp yp 0 0.14p
cyn yn 0 0.14p

* RESET
* Held for the first two cycles, as rst_n holds it in the modulator. The reset leaves X1 at zero,
* and the toggling select then moves it one unit down in even cycles and back in odd ones, so
* the release must fall before an even cycle for X1 to stand at zero before cycle 30.
vrst rsts 0 pwl(0 {vdd} {2*period} {vdd} {2*period+1n} 0)
vrstb rstbs 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})
rrst rsts rst 50
rrstb rstbs rstb 50

xdut inp inn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n ibias vcmi vcmo iota2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss int1

.include $ROOT/cells/int2.spice
.include $ROOT/cells/ota2.spice
.include $ROOT/cells/ota2_cmfb.spice
.include $ROOT/cells/adder.spice

.save v(x1p) v(x1n) v(inp) v(inn) v(vrefp) v(vrefn) v(xdut.sump) v(xdut.sumn)
* Breakpoints every 0.1 ns for 200 ns from the step resolve its settling, and the rest of the run
* takes the simulator's own steps. Against a 0.2 ns step limit throughout, settle_ns moved from
* 94.38 ns to 93.03 ns at tt (a 0.05 ns grid also reads 93.03 ns) and the run from 908 s to 114 s.
vgrid grid 0 pulse(0 1 {tstep} 0.1n 0.1n 0 0.2n 1000)
.tran 0.1n {tstop} 0 2n
.csparam tstep={tstep}
.csparam tstop={tstop}

* FIGURES
* Settling is judged against a band of 0.1% (0.01%) of the step, from the p2e edge of the step cycle.
.control
run
let vd = v(x1p) - v(x1n)
let vu = v(inp) - v(inn)
let vr = v(vrefp) - v(vrefn)
let tfinal = tstop - 200n
let tsample = tstep - 150n
meas tran vbefore find vd at=$&tstep
meas tran vfinal avg vd from=$&tfinal to=$&tstop
meas tran usampled find vu at=$&tsample
meas tran vref_actual find vr at=$&tstep
let step = vfinal - vbefore
let after = time gt tstep
let outside = abs(vd - vfinal) gt 1e-3*abs(step)
let outside_fine = abs(vd - vfinal) gt 1e-4*abs(step)
let settle_ns = (vecmax(time*after*outside) - tstep)*1e9
let settle_fine_ns = (vecmax(time*after*outside_fine) - tstep)*1e9
let final_error_pct = 100*abs(step/(usampled + vref_actual/7) - 1)
let step_v = step
print settle_ns settle_fine_ns final_error_pct step_v

* waveform for the datasheet's plot
set wr_singlescale
wrdata settle.txt vd
.endc

.end
