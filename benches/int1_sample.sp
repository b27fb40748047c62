* INT1 sampling in p1, unit plates arriving from either reference

.param period={1/fclk}
.param half={vdd/2}
.param k={floor(3.5+3.5*uin+0.5)}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
* The bench reference drives each line through 10 Ohm.
vrefp refp 0 {vcm+vref/2}
vrefn refn 0 {vcm-vref/2}
rrefp refp vrefp 10
rrefn refn vrefn 10
ibiasa ibiasa 0 2u
ibiasb ibiasb 0 2u

* INPUT
* One source, each copy behind its own 500 Ohm a side
vinp sourcep 0 {vcm+uin*vref/2}
vinn sourcen 0 {vcm-uin*vref/2}
rinpa sourcep inpa 500
rinna sourcen inna 500
rinpb sourcep inpb 500
rinnb sourcen innb 500

* CLOCK
vck ck 0 pulse(0 {vdd} 10n 1n 1n {period/2-1n} {period})
rck ck clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat latb vdd vss clkgen

* SELECTS
* Both copies feed back the same k, from opposite ends of the array, so units 0
* and 6 reach p1 from vrefp in one copy and from vrefn in the other.
vsa0 sa0 0 {0 < k ? vdd : 0}
vsa1 sa1 0 {1 < k ? vdd : 0}
vsa2 sa2 0 {2 < k ? vdd : 0}
vsa3 sa3 0 {3 < k ? vdd : 0}
vsa4 sa4 0 {4 < k ? vdd : 0}
vsa5 sa5 0 {5 < k ? vdd : 0}
vsa6 sa6 0 {6 < k ? vdd : 0}
vsb0 sb0 0 {0 >= 7-k ? vdd : 0}
vsb1 sb1 0 {1 >= 7-k ? vdd : 0}
vsb2 sb2 0 {2 >= 7-k ? vdd : 0}
vsb3 sb3 0 {3 >= 7-k ? vdd : 0}
vsb4 sb4 0 {4 >= 7-k ? vdd : 0}
vsb5 sb5 0 {5 >= 7-k ? vdd : 0}
vsb6 sb6 0 {6 >= 7-k ? vdd : 0}

* RESET
* Held for the first period, as rst_n holds it in the modulator. It ties each output to its
* summing node, so the operating point has no floating island to solve.
vrst rsts 0 pwl(0 {vdd} {period} {vdd} {period+1n} 0)
vrstb rstbs 0 pwl(0 0 {period} 0 {period+1n} {vdd})
rrst rsts rst 50
rrstb rstbs rstb 50

* INTEGRATORS
xa inpa inna vrefp vrefn sa0 sa1 sa2 sa3 sa4 sa5 sa6 x1pa x1na ibiasa vcmia vcmoa iota2a
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss int1
xb inpb innb vrefp vrefn sb0 sb1 sb2 sb3 sb4 sb5 sb6 x1pb x1nb ibiasb vcmib vcmob iota2b
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss int1

* NEXT-STAGE LOADS
* OTA2 bias input and the 0.5 pF sampling plus 0.2 pF adder capacitors on X1
xmoa iota2a iota2a vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmob iota2b iota2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cxpa x1pa 0 0.7p
cxna x1na 0 0.7p
cxpb x1pb 0 0.7p
cxnb x1nb 0 0.7p


.save v(p1e) v(xa.bp0) v(xa.bn0) v(xa.bp6) v(xa.bn6) v(xb.bp0) v(xb.bn0) v(xb.bp6) v(xb.bn6)
+ v(xa.tpp) v(xa.tpn) v(xb.tpp) v(xb.tpn)
* Time steps of at most 0.5 ns: against 0.1 ns, memory_uv moved by at most 0.07 uV over the
* nine runs and each run took about a third of the time (CPU time notes).
.tran 0.5n {10n+2.5*period}

* SECOND SAMPLE
* The top plates open on p1e falling, which freezes the sampled charge.
.meas tran ap0 find v(xa.bp0) when v(p1e)=half fall=2
.meas tran an0 find v(xa.bn0) when v(p1e)=half fall=2
.meas tran ap6 find v(xa.bp6) when v(p1e)=half fall=2
.meas tran an6 find v(xa.bn6) when v(p1e)=half fall=2
.meas tran bp0 find v(xb.bp0) when v(p1e)=half fall=2
.meas tran bn0 find v(xb.bn0) when v(p1e)=half fall=2
.meas tran bp6 find v(xb.bp6) when v(p1e)=half fall=2
.meas tran bn6 find v(xb.bn6) when v(p1e)=half fall=2
.meas tran atop find par('v(xa.tpp)-v(xa.tpn)') when v(p1e)=half fall=2
.meas tran btop find par('v(xb.tpp)-v(xb.tpn)') when v(p1e)=half fall=2

* FIGURES
* The sample is the voltage across a unit pair, bottom plates less top plates.
* memory_uv compares a unit pair arriving from vrefp with one arriving from vrefn,
* track_uv the worst unit pair of either copy with the source.
.meas tran memory_uv param='1e6*max(abs((ap0-an0-atop)-(bp0-bn0-btop)),abs((ap6-an6-atop)-(bp6-bn6-btop)))'
.meas tran track_uv param='1e6*max(max(abs(ap0-an0-atop-uin*vref),abs(bp0-bn0-btop-uin*vref)),max(abs(ap6-an6-atop-uin*vref),abs(bp6-bn6-btop-uin*vref)))'

.end
