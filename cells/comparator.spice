.subckt comparator inp inn refp refn lat latb q qb vdd vss

* PREAMPLIFIER
* Both pairs share one source, so the two sides carry equal currents exactly
* when inp - inn = refp - refn, whatever the device law or the swing. The
* preamplifier stays biased through lat, so the gates present a constant load
* to Y and the taps and the latch kickback stays off them.
xsp na inp cs vss sky130_fd_pr__nfet_01v8 w=9 l=0.8 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; 7.2 um2 a device, 2.7 mV sigma for four
xsn nb inn cs vss sky130_fd_pr__nfet_01v8 w=9 l=0.8 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrp nb refp cs vss sky130_fd_pr__nfet_01v8 w=9 l=0.8 ad=2.61 as=2.61 pd=18.58 ps=18.58
xrn na refn cs vss sky130_fd_pr__nfet_01v8 w=9 l=0.8 ad=2.61 as=2.61 pd=18.58 ps=18.58
xtail cs vss vss sky130_fd_pr__res_high_po_0p35 l=268.7 ; 251 kOhm, 1.5 uA

* CASCODES
* Gates on vdd hold the pair drains at vdd less a Vgs, so the load swing no longer
* reaches Y through the pairs' gate-drain capacitance. Without them the
* attenuation fell 1 % from 1.8 V to 1.62 V and each preamplifier swing pulled Y.
xca da vdd na vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.8 V Vgs with body effect
xcb db vdd nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOADS
xloada vdd da vss sky130_fd_pr__res_high_po_0p35 l=750.7 ; 700 kOhm, under 0.65 V drop keeps the cascodes saturated at ff_hot and 1.62 V
xloadb vdd db vss sky130_fd_pr__res_high_po_0p35 l=750.7

* LATCH
* db above da, that is inp - inn above refp - refn, sets q
xtl sl lat vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp dp db sl vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 mV sigma, under 1 mV behind a gain of 6
xln dn da sl vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlnp on op dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlnn op on dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpp on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
xrdp dp lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn dn lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrop on lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xron op lat vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT BUFFERS
* Equal loads on on and op whatever the latch holds. A NAND latch straight on
* these nodes gave 7.6 mV of state-dependent offset.
xip onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xjp opb op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xjn opb op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* onb rising sets q, opb rising clears it
xqp1 qm opb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 q qb qm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn1 q opb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xqn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbp1 bm onb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 qb q bm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 qb onb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbn2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load
cwq q vss 2f
cwb qb vss 2f
.ends comparator
