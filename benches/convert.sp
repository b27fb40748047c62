* field-ear conversion of a DC input

.param period={1/fclk}
.param cycles=128

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
* The bench reference drives each line through 10 Ohm, an output stage of a reference buffer.
vrefp refp 0 {vcm+vref/2}
vrefn refn 0 {vcm-vref/2}
vcm cm 0 {vcm}
rrefp refp vrefp 10
rrefn refn vrefn 10
rcm cm vcm 10
ibias ibias 0 2u

* INPUT
* Microphone preamplifier behind 1 kOhm differential
vinp sourcep 0 {vcm+dcin*vref/2}
vinn sourcen 0 {vcm-dcin*vref/2}
rinp sourcep inp 500
rinn sourcen inn 500

* CLOCK AND RESET
vck ck 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rck ck clk 50
vrst rst 0 pwl(0 0 {period} 0 {period+1n} {vdd})
rrst rst rst_n 50

xdut inp inn vrefp vrefn vcm ibias clk rst_n dout2 dout1 dout0 vdd vss field_ear

.include $ROOT/cells/int2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/field_ear.spice

* Trapezoidal steps with the KLU solver, and the time-step tolerance of the XSPICE circuit at 2
* (ngspice sets it to 1 where there are XSPICE devices, against 7 without them): half the CPU of
* gear at 1, the mean code within one step and X1 within 0.7 mV up to the first code that differs
* (CPU time notes). reltol, abstol and vntol stay the kit's.
.options method=trap klu xtrtol=2

.save v(dout2) v(dout1) v(dout0) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.tran 5n {10n+(cycles+1.5)*period}

* CODES
* One sample of dout a cycle, 200 ns after each clk rising edge, in tools/codes.py
.control
set wr_singlescale
set wr_vecnames
run
linearize v(dout2) v(dout1) v(dout0) v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
wrdata codes.txt v(dout2) v(dout1) v(dout0)
wrdata states.txt v(xdut.xcore.x1p) v(xdut.xcore.x1n) v(xdut.xcore.x2p) v(xdut.xcore.x2n)
.endc

.end
