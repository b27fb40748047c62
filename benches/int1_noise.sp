* first integrator in-band input-referred noise, an estimate from .noise plus kT/C

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
ibias ibias 0 2u

* INPUT
* One source between the two sides' bottom-plate nodes. Every unit's bottom plate takes its
* p2 path, both switch types to the one node, so the DAC switches make their own noise.
vin rp rn dc 0 ac 1
rcm vcm rn 10

* INTEGRATION PHASE
xota sumn sump xop xon vbp vcmfb vcasp vcasn vdd vss ota1
xbias ibias vbp vcasp vcasn vcmi vcmo vtail iota2 vdd vss ota1_bias
xcmfb xop xon vcmfb vcmo vtail vss vdd vdd vss vdd vss ota1_cmfb

xcfp xop sump sky130_fd_pr__cap_mim_m3_1 w=43.72 l=43.72
xnsp tpp vdd sump vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpsp tpp vss sump vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xchp bhp tpp sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02
xclp blp tpp sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xphp bhp vss rp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnlp blp vdd rp vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

xcfn xon sumn sky130_fd_pr__cap_mim_m3_1 w=43.72 l=43.72
xnsn tpn vdd sumn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpsn tpn vss sumn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xchn bhn tpn sky130_fd_pr__cap_mim_m3_1 w=28.57 l=28.57
xcln bln tpn sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02
xphn bhn vss rn vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnln bln vdd rn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NEXT STAGE
* The second integrator in its sampling phase (p2 and p2e on), and the adder with its X1
* plates off, as they stand while the first integrator integrates. The flash's input is its
* comparator gates and wiring, about 0.14 pF a side.
xint2 xop xon x2p x2n iota2 vcm vss vdd vss vdd vdd vss vdd vss vdd vss int2
xadd vcm vcm xop xon x2p x2n yp yn vcm vss vdd vdd vss vdd vss vdd vss adder
cyp yp 0 0.14p
cyn yn 0 0.14p

.include $ROOT/cells/int2.spice

* Operating-point servos, noiseless, opened by the inductors above a fraction of a hertz
bdp dsp vss v=v(vcmi)+(v(xop)-v(xon))
bdn dsn vss v=v(vcmi)-(v(xop)-v(xon))
bcm dcm vss v=v(vtail)+((v(xop)+v(xon))/2-v(vcmo))
lsp dsp sump 1e12
lsn dsn sumn 1e12
lcm dcm vcmfb 1e12

* CHARGE ON THE SAMPLING CAPACITORS
* What the integration phase leaves on Cs when p2e opens is what the integrator keeps: the voltage
* across Cs, top plate less the area-weighted bottom plates (four and three units), differential.
* A noiseless source reads it, so its noise is input-referred as it stands.
bqp qp 0 v=v(tpp) - (4*v(bhp) + 3*v(blp))/7
bqn qn 0 v=v(tpn) - (3*v(bhn) + 4*v(bln))/7

* CAPACITANCE AND TEMPERATURE
* One unit capacitor of the corner, measured by its current, and the simulator's temperature
xcu cu 0 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
vcu cu 0 dc 0 ac 1
btemp celsius 0 v=temper


* FIGURES
* The integrator keeps Cs times the voltage across Cs, so OTA and switch noise is input-referred
* by that voltage and not by the output over the closed-loop gain: the OTA's noise at the output
* is mostly held on Cf and given back the next cycle, and referring it through the continuous-time
* gain would count it (Cs + Cf + Cp)/Cs times too high. Low-frequency noise (flicker) counts in band
* as it is, 20 Hz to 24 kHz. The wideband part is sampled once a cycle and folds, so its total up
* to 10 GHz is divided by OSR = 64; it holds the p2 switches' kT/C. Sampling in p1 adds
* 2kT/(Cs OSR) differential. All parts add in power. The in-band white part is counted twice, which
* puts the estimate a few tenths of a uV high. The deck saves every vector, because ngspice runs
* no noise analysis on a reduced save list.
.control
op
let kelvin = v(celsius) + 273.15
set op_plot = $curplot
ac lin 1 1meg 1meg
let cs = 7*mag(i(vcu))/(2*pi*1e6)
set cap_plot = $curplot
ac lin 1 100 100
let gain = mag(v(qp) - v(qn))
set gain_plot = $curplot
noise v(qp, qn) vin dec 20 20 24k
let inband = onoise_total
set band_plot = $curplot
noise v(qp, qn) vin dec 20 20 10g
let wide = onoise_total
let inband = {$band_plot}.inband
let ktc = sqrt(2*1.380649e-23*{$op_plot}.kelvin/({$cap_plot}.cs*64))
let vn_uv = 1e6*sqrt(ktc^2 + inband^2 + wide^2/64)
let ktc_p1_uv = 1e6*ktc
let inband_uv = 1e6*inband
let folded_uv = 1e6*wide/8
let q_gain = {$gain_plot}.gain
let cs_pf = {$cap_plot}.cs*1e12
let temp_c = {$op_plot}.kelvin - 273.15
print vn_uv ktc_p1_uv inband_uv folded_uv q_gain cs_pf temp_c
.endc

.end
