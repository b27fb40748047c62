* quantizer transitions on slow ramps of U through the adder

.include $ROOT/cells/quantizer.spice

.param tper = {1/fclk}
.param span = 0.97                     ; ramp end, FS
.param pitch = {2*span/300}             ; FS a cycle, the grid of a 300-cycle ramp
.param half = 13                       ; decisions each side of the one nearest a transition
.param width = {2*half + 1}
.param lead = 2
.param tstop = {(lead + 7*width + 1)*tper}
.param vcmo = 0.85                     ; first integrator output common mode

* WINDOWS
* grid points nearest the ideal transitions (2j - 8)/7 FS, on u = -span + (g + 0.5) pitch
.param g1 = {floor((span - 6/7)/pitch)}
.param g2 = {floor((span - 4/7)/pitch)}
.param g3 = {floor((span - 2/7)/pitch)}
.param g4 = {floor(span/pitch)}
.param g5 = {floor((span + 2/7)/pitch)}
.param g6 = {floor((span + 4/7)/pitch)}
.param g7 = {floor((span + 6/7)/pitch)}
.param a1 = {-span + (g1 - half)*pitch}
.param a2 = {-span + (g2 - half)*pitch}
.param a3 = {-span + (g3 - half)*pitch}
.param a4 = {-span + (g4 - half)*pitch}
.param a5 = {-span + (g5 - half)*pitch}
.param a6 = {-span + (g6 - half)*pitch}
.param a7 = {-span + (g7 - half)*pitch}
.param tend1 = {(lead + width)*tper}
.param tend2 = {(lead + 2*width)*tper}
.param tend3 = {(lead + 3*width)*tper}
.param tend4 = {(lead + 4*width)*tper}
.param tend5 = {(lead + 5*width)*tper}
.param tend6 = {(lead + 6*width)*tper}
.param tend7 = {(lead + 7*width)*tper}
.param ramp = {width*pitch}
.param jump = 1n

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmsrc 0 {vcm}
rcm cmsrc cm 10
vrefp refpsrc 0 {vcm + vref/2}
rrefp refpsrc refp 10
vrefn refnsrc 0 {vcm - vref/2}
rrefn refnsrc refn 10
vcmo cmosrc 0 {vcmo}
rcmo cmosrc cmo 10

* INPUT RAMP
* U rises through a window of 27 cycles round each ideal transition, on the steps and
* decision points of a 300-cycle ramp from -span to +span FS, and jumps between windows at
* the clock edge, before p1. A transition more than 0.3 LSB from its place falls between two
* windows, and tools/transitions.py reports it. 500 Ohm a side.
vup upsrc cm pwl(0 {-span*vref/2} {lead*tper} {-span*vref/2}
+ {lead*tper + jump} {a1*vref/2} {tend1} {(a1 + ramp)*vref/2}
+ {tend1 + jump} {a2*vref/2} {tend2} {(a2 + ramp)*vref/2}
+ {tend2 + jump} {a3*vref/2} {tend3} {(a3 + ramp)*vref/2}
+ {tend3 + jump} {a4*vref/2} {tend4} {(a4 + ramp)*vref/2}
+ {tend4 + jump} {a5*vref/2} {tend5} {(a5 + ramp)*vref/2}
+ {tend5 + jump} {a6*vref/2} {tend6} {(a6 + ramp)*vref/2}
+ {tend6 + jump} {a7*vref/2} {tend7} {(a7 + ramp)*vref/2})
vun unsrc cm pwl(0 {span*vref/2} {lead*tper} {span*vref/2}
+ {lead*tper + jump} {-a1*vref/2} {tend1} {-(a1 + ramp)*vref/2}
+ {tend1 + jump} {-a2*vref/2} {tend2} {-(a2 + ramp)*vref/2}
+ {tend2 + jump} {-a3*vref/2} {tend3} {-(a3 + ramp)*vref/2}
+ {tend3 + jump} {-a4*vref/2} {tend4} {-(a4 + ramp)*vref/2}
+ {tend4 + jump} {-a5*vref/2} {tend5} {-(a5 + ramp)*vref/2}
+ {tend5 + jump} {-a6*vref/2} {tend6} {-(a6 + ramp)*vref/2}
+ {tend6 + jump} {-a7*vref/2} {tend7} {-(a7 + ramp)*vref/2})
rup upsrc up 500
run unsrc un 500

* INTEGRATOR OUTPUTS AT REST
* output resistance of the two OTAs
rx1p cmo x1p 200
rx1n cmo x1n 200
rx2p cm x2p 200
rx2n cm x2n 200

* PHASES
* From a clock rising at 0: p1e 25 ns to T/2, p1 3.5 ns later, p2e T/2 + 10 ns
* to T + 15 ns, p2 3.5 ns later, lat from p1 falling + 1 ns to p1e rising.
vp1 p1s 0 pulse(0 {vdd} 28n 1n 1n {tper/2 - 26n} {tper})
vp1b p1bs 0 pulse({vdd} 0 28n 1n 1n {tper/2 - 26n} {tper})
vp2e p2es 0 pulse(0 {vdd} {tper/2 + 9.5n} 1n 1n {tper/2 + 4n} {tper})
vp2eb p2ebs 0 pulse({vdd} 0 {tper/2 + 9.5n} 1n 1n {tper/2 + 4n} {tper})
vp2 p2s 0 pulse(0 {vdd} {tper/2 + 13n} 1n 1n {tper/2 + 4n} {tper})
vp2b p2bs 0 pulse({vdd} 0 {tper/2 + 13n} 1n 1n {tper/2 + 4n} {tper})
vlat lats 0 pulse(0 {vdd} {tper/2 + 4n} 1n 1n {tper/2 + 19.5n} {tper})
vlatb latbs 0 pulse({vdd} 0 {tper/2 + 4n} 1n 1n {tper/2 + 19.5n} {tper})
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rlat lats lat 50
rlatb latbs latb 50

xadder up un x1p x1n x2p x2n yp yn cm p1 p1b p2 p2b p2e p2eb vdd vss adder
xquantizer yp yn refp refn lat latb q1 q2 q3 q4 q5 q6 q7 vdd vss quantizer

* logic bridge inputs
cq1 q1 vss 5f
cq2 q2 vss 5f
cq3 q3 vss 5f
cq4 q4 vss 5f
cq5 q5 vss 5f
cq6 q6 vss 5f
cq7 q7 vss 5f

* Gear integration: trapezoidal steps of 0.3 ns through the latch regeneration
* flipped some decisions against a 30 mV input. With the KLU solver this bench's figures at tt,
* ss_cold and ff_hot stayed as they were, and the model bench's 70-cycle flash ramp ran in 74 s
* against 98 s with every decision the same.
.options method=gear klu

* the first decision meets plates that p2 has not yet reset
.tran {tper/16} {tstop} {tper}

.control
save v(upsrc) v(unsrc) v(yp) v(yn) v(lat) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(vdd) v(refpsrc) v(refnsrc) vdd#branch vrefp#branch vrefn#branch
run

* POWER
* supply and reference sources, averaged over the ramp
meas tran supply avg i(vdd)
meas tran upper avg i(vrefp)
meas tran lower avg i(vrefn)
let power_uw = -1e6*(supply*v(vdd)[0] + upper*v(refpsrc)[0] + lower*v(refnsrc)[0])
print power_uw

linearize
let u = v(upsrc) - v(unsrc)
let y = v(yp) - v(yn)
let lat = v(lat)
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
set wr_singlescale
set wr_vecnames
wrdata transitions.txt u y lat q1 q2 q3 q4 q5 q6 q7
.endc
.end
