* field-ear supply power at mid-scale input

.param period={1/fclk}
.param start={10n+16*period}
.param stop={10n+48*period}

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
vinp sourcep 0 {vcm}
vinn sourcen 0 {vcm}
rinp sourcep inp 500
rinn sourcen inn 500

* CLOCK AND RESET
vck ck 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rck ck clk 50
vrst rst 0 pwl(0 0 {period} 0 {period+1n} {vdd})
rrst rst rst_n 50

* The logic's supply pin, through 1 Ohm from the same supply, so that its current can be read.
* A 0 V source there left the operating point without a solution (gmin and source stepping
* failed, and the transient started from a transient operating point).
rlogic vdd vddl 1
xdut inp inn vrefp vrefn vcm ibias clk rst_n dout2 dout1 dout0 vdd vddl vss field_ear_gates

.include $ROOT/cells/int2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/field_ear.spice
.include $ROOT/cells/field_ear_gates.spice
.include $ROOT/build/rtl/sc_hd.spice
.include $ROOT/build/rtl/dwa_cells.spice

* Trapezoidal steps with the KLU solver. reltol, abstol and vntol stay the kit's.
.options method=trap klu

.save i(vdd) v(vdd) v(vddl) i(vrefp) i(vrefn) i(vcm) v(refp) v(refn) v(cm)
.tran 5n {stop}

* AVERAGE OVER 32 CYCLES
* A reference source that takes charge back on average is counted as zero.
* The bias sink carries current that vdd already delivers.
.meas tran pvdd avg par('-v(vdd)*i(vdd)') from={start} to={stop}
.meas tran pvrefp avg par('-v(refp)*i(vrefp)') from={start} to={stop}
.meas tran pvrefn avg par('-v(refn)*i(vrefn)') from={start} to={stop}
.meas tran pvcm avg par('-v(cm)*i(vcm)') from={start} to={stop}
.meas tran plogic avg par('v(vdd)*(v(vdd)-v(vddl))') from={start} to={stop}
.meas tran logic_uw param='plogic*1e6'
.meas tran references_uw param='(max(pvrefp,0)+max(pvrefn,0)+max(pvcm,0))*1e6'
.meas tran total_uw param='(max(pvdd,0)+max(pvrefp,0)+max(pvrefn,0)+max(pvcm,0))*1e6'

.end
