* first integrator unit weights, charge of each unit pair into the summing nodes

* SUPPLIES, REFERENCES AND INPUT
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vcm}
vrefn vrefn 0 {vcm}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
ibias ibias 0 2u
* OTA2 bias input, the diode of the other benches
xmo iota2 iota2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHASES
* Held in p2 with the top plates on the summing nodes
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0

xdut inp inn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n ibias vcmi vcmo iota2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss int1

* OUTPUTS AND SUMMING NODES
* Every top-plate net is held at vcm, so each source's current is the charge that reaches that
* node from a driven plate, as the OTA's virtual ground takes it in p2.
vx1p x1p 0 {vcm}
vx1n x1n 0 {vcm}
vtpp xdut.tpp 0 {vcm}
vtpn xdut.tpn 0 {vcm}
vsump xdut.sump 0 {vcm}
vsumn xdut.sumn 0 {vcm}

* BOTTOM PLATES
* Every plate is held at vcm. The n-side sources are turned round, so one AC magnitude moves a
* unit pair differentially.
vbp0 xdut.bp0 0 dc {vcm} ac 0
vbp1 xdut.bp1 0 dc {vcm} ac 0
vbp2 xdut.bp2 0 dc {vcm} ac 0
vbp3 xdut.bp3 0 dc {vcm} ac 0
vbp4 xdut.bp4 0 dc {vcm} ac 0
vbp5 xdut.bp5 0 dc {vcm} ac 0
vbp6 xdut.bp6 0 dc {vcm} ac 0
vbn0 0 xdut.bn0 dc {-vcm} ac 0
vbn1 0 xdut.bn1 dc {-vcm} ac 0
vbn2 0 xdut.bn2 dc {-vcm} ac 0
vbn3 0 xdut.bn3 dc {-vcm} ac 0
vbn4 0 xdut.bn4 dc {-vcm} ac 0
vbn5 0 xdut.bn5 dc {-vcm} ac 0
vbn6 0 xdut.bn6 dc {-vcm} ac 0

* Nets that only capacitors and gates reach, such as vcmfb, need a path for the operating point.
.option rshunt=1e12

* WEIGHTS
* One unit pair at a time, 1 V differential at 1 MHz. A weight is the differential charge into
* the summing nodes in fF, and spread_ppm the largest deviation of the seven from their mean.
.control
foreach k 0 1 2 3 4 5 6
  alter vbp$k acmag = 1
  alter vbn$k acmag = 1
  ac lin 1 1e6 1e6
  let w = 1e15 * imag(i(vtpp) + i(vsump) - i(vtpn) - i(vsumn)) / (2 * pi * 1e6)
  set w$k = "$&w"
  echo "weight_ff_$k = $&w"
  alter vbp$k acmag = 0
  alter vbn$k acmag = 0
end
let mean = ($w0 + $w1 + $w2 + $w3 + $w4 + $w5 + $w6) / 7
let spread = 1e6 * max(max(max(abs($w0 - mean), abs($w1 - mean)), max(abs($w2 - mean), abs($w3 - mean))), max(max(abs($w4 - mean), abs($w5 - mean)), abs($w6 - mean))) / mean
echo "spread_ppm = $&spread"
.endc

.end
