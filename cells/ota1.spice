.subckt ota1 vip vin vop von vbp vcmfb vcasp vcasn vdd vss

* TAILS
* 30 uA a side. At 25 uA int1_settle read 123.1 ns (0.1 %) and 156.5 ns (0.01 %) at ss_cold with
* the second integrator as load; 20 % wider at the same current density it reads 107.1 ns and 136.7 ns.
* Built of the replica's own unit devices, because the kit's current density falls by a fifth
* from a 5 um to a 130 um device.
xmpt0 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ mirror unit, 2 uA
xmpt1 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt3 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt4 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt5 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt6 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt7 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt8 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt9 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt10 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt11 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt12 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt13 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt14 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt15 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt16 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt17 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt18 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt19 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt20 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt21 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt22 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt23 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt24 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt25 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt26 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt27 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt28 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt29 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnt0 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ shallow triode, so the ss_cold stack keeps its headroom
xmnt1 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt2 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt3 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt4 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt5 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt6 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt7 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt8 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt9 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt10 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt11 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt12 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnt13 sn vcmfb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* HALF A, GATES ON VIN
xmp1a0 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98  $ 142 um in all, gm/ID 14 at ss_cold, L = 2 um for gain and flicker
xmp1a1 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1a2 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1a3 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1a4 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1a5 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1a6 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1a7 dpa vin sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp2a0 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98  $ 202 um in all, gm/ID 18 at ss_cold, L = 1 um for the PMOS-side output resistance
xmp2a1 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2a2 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2a3 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2a4 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2a5 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2a6 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2a7 vop vcasp dpa vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmn2a0 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 24 um in all, gm/ID 22 at ss_cold, low saturation voltage at ff_hot
xmn2a1 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2a2 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2a3 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2a4 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2a5 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2a6 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2a7 vop vcasn dna vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1a0 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68  $ 20 um in all, gm/ID 14 at ss_cold, area for flicker
xmn1a1 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1a2 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1a3 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1a4 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1a5 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1a6 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1a7 dna vin sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68

* HALF B, GATES ON VIP
xmp1b0 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1b1 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1b2 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1b3 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1b4 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1b5 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1b6 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp1b7 dpb vip sp vdd sky130_fd_pr__pfet_01v8_lvt w=17.7 l=2 ad=5.133 as=5.133 pd=35.98 ps=35.98
xmp2b0 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2b1 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2b2 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2b3 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2b4 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2b5 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2b6 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmp2b7 von vcasp dpb vdd sky130_fd_pr__pfet_01v8_lvt w=25.2 l=1 ad=7.308 as=7.308 pd=50.98 ps=50.98
xmn2b0 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b1 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b2 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b3 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b4 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b5 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b6 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2b7 von vcasn dnb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn1b0 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1b1 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1b2 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1b3 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1b4 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1b5 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1b6 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
xmn1b7 dnb vip sn vss sky130_fd_pr__nfet_01v8_lvt w=2.55 l=2 ad=0.7395 as=0.7395 pd=5.68 ps=5.68

.ends ota1
