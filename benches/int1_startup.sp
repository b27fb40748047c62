* first integrator start-up from a supply ramp

.param period={1/fclk}
.param ramp=10u
.param tstop={ramp+40*period}

* SUPPLY RAMP
vsup vsup 0 pwl(0 0 {ramp} {vdd})
rsup vsup vdd 1
vss vss 0 0
vrefp refp 0 {vcm+vref/2}
vrefn refn 0 {vcm-vref/2}
rrefp refp vrefp 10
rrefn refn vrefn 10
vin in 0 {vcm}
rinp in inp 500
rinn in inn 500

* BIAS CURRENT
* The bench sink follows the supply ramp and loses its current below about 0.1 V, as a real mirror does.
bibias ibias 0 i={2u*min(time/ramp, 1)*(1-exp(-max(v(ibias), 0)/0.04))}

* SECOND INTEGRATOR BIAS INPUT
xmo iota2 iota2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASES
* Unit pulses scaled by the ramping supply, each behind 50 Ohm
vu1e u1e 0 pulse(0 1 25n 1n 1n {period/2-26n} {period})
vu1 u1 0 pulse(0 1 28.5n 1n 1n {period/2-26n} {period})
vu2e u2e 0 pulse(0 1 {period/2+10n} 1n 1n {period/2+4n} {period})
vu2 u2 0 pulse(0 1 {period/2+13.5n} 1n 1n {period/2+4n} {period})
bp1e s1e 0 v={v(vsup)*v(u1e)}
bp1eb s1eb 0 v={v(vsup)*(1-v(u1e))}
bp1 s1 0 v={v(vsup)*v(u1)}
bp1b s1b 0 v={v(vsup)*(1-v(u1))}
bp2e s2e 0 v={v(vsup)*v(u2e)}
bp2eb s2eb 0 v={v(vsup)*(1-v(u2e))}
bp2 s2 0 v={v(vsup)*v(u2)}
bp2b s2b 0 v={v(vsup)*(1-v(u2))}
r1e s1e p1e 50
r1eb s1eb p1eb 50
r1 s1 p1 50
r1b s1b p1b 50
r2e s2e p2e 50
r2eb s2eb p2eb 50
r2 s2 p2 50
r2b s2b p2b 50

* SELECTS
* Three units high and one toggling each cycle, so the feedback averages to zero with no input.
vut ut 0 pulse(0 1 {30n} 1n 1n {period-1n} {2*period})
bsh sh 0 v={v(vsup)}
bst st 0 v={v(vsup)*v(ut)}
rs0 sh sel0 50
rs1 sh sel1 50
rs2 sh sel2 50
rs3 st sel3 50
rs4 0 sel4 50
rs5 0 sel5 50
rs6 0 sel6 50

* LOAD
* Sampling capacitors of the second integrator
clp x1p 0 0.5p
cln x1n 0 0.5p

* The reset of the first integrator is held off (rst on vss, rstb on vdd).
xdut inp inn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n ibias vcmi vcmo iota2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vss vdd vdd vss int1


.save i(vsup) v(x1p) v(x1n) v(vcmo)
.options klu
* Steps of up to 10 ns: the phases' edges are breakpoints of their sources, and the start-up
* takes microseconds. Against a 2 ns limit the run takes 30 % less CPU time, bias_ratio moves by
* 1.4e-4 (1.00314 to 1.00300) and cm_error_mv by 0.13 mV at tt (CPU time notes).
.tran 2n {tstop} 0 10n

* FIGURES
* The ratio takes the whole first integrator's supply current against its design value of 70 uA
* (tail 60 uA, replica tail 4 uA, cascode bias branches 2 uA, IBIAS 2 uA, second integrator bias 2 uA).
.meas tran supply avg i(vsup) from={tstop-4*period} to={tstop}
.meas tran x1cm avg par('(v(x1p)+v(x1n))/2') from={tstop-2*period} to={tstop}
.meas tran vcmo_end avg v(vcmo) from={tstop-2*period} to={tstop}
.meas tran supply_ua param='-supply*1e6'
.meas tran bias_ratio param='supply_ua/70'
.meas tran cm_error_mv param='abs(x1cm-vcmo_end)*1000'

.end
