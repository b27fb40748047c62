* comparator offset, binary search on the signal pair

.param tper = 200n

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vcm cmsrc 0 {vcm}
rcm cmsrc cm 50

* INPUT
* The search moves vpos and vneg and reads the decision at 20 ns, where vcancel
* undoes vstart. The timed run drops vcancel, so that vstart holds inp 20 mV
* low for the first decision and q must rise on the second one.
vstart cm startp pwl(0 0.02 70n 0.02 71n 0)
vcancel cancelp startp dc 0
vpos inps cancelp dc 0
vneg inns cm dc 0
rinp inps inp 500
rinn inns inn 500
* adder plates seen by one comparator
cinp inp vss 0.6p
cinn inn vss 0.6p

* REFERENCE
* both taps at vcm, behind the middle tap impedance of the ladder
rrefp cm refp 40k
rrefn cm refn 40k
* gate of the other comparator on each tap
crefp refp vss 20f
crefn refn vss 20f

* CLOCK
* lat rises at 20 ns and 220 ns, 150 ns after the input step, so that the
* preamplifier settles before the timed decision
vlat latsrc 0 pulse(0 {vdd} 20n 1n 1n 39n {tper})
vlatb latbsrc 0 pulse({vdd} 0 20n 1n 1n 39n {tper})
rlat latsrc lat 50
rlatb latbsrc latb 50

xdut inp inn refp refn lat latb q qb vdd vss comparator
* logic bridge input
cq q vss 5f
cqb qb vss 5f

* regeneration needs Gear integration, see the quantizer testbench
.options method=gear klu

.control
save v(q) v(qb) v(lat) v(vdd)
let low = -0.05
let high = 0.05
alter vcancel dc = 0.02
repeat 12
  let middle = (low + high)/2
  let half = middle/2
  alter vpos dc = $&half
  alter vneg dc = -$&half
  tran 0.02n 40n
  meas tran qend find v(q) at=39n
  meas tran qbend find v(qb) at=39n
  if qend > qbend
    let high = middle
  else
    let low = middle
  end
  destroy all
end

* DECISION TIME
* 1 mV above the offset, from lat to q at half supply
let half = (high + 0.001)/2
alter vcancel dc = 0
alter vpos dc = $&half
alter vneg dc = -$&half
let offset_mv = 1000*(low + high)/2
print offset_mv
tran 0.02n 240n
let threshold = v(vdd)[0]/2
meas tran tlat when v(lat)=$&threshold rise=2
meas tran tq when v(q)=$&threshold rise=1 td=190n
let decision_ns = 1e9*(tq - tlat)
print decision_ns
.endc
.end
