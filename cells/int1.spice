.subckt int1 inp inn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n ibias vcmi vcmo iota2 p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss

* OTA, BIAS AND CMFB
* The p-side summing node drives the gate of the half that drives x1p, so x1p rises with inp.
xota sumn sump x1p x1n vbp vcmfb vcasp vcasn vdd vss ota1
xbias ibias vbp vcasp vcasn vcmi vcmo vtail iota2 vdd vss ota1_bias
xcmfb x1p x1n vcmfb vcmo vtail p1 p1b p2 p2b vdd vss ota1_cmfb

* INTEGRATING CAPACITORS
* Cf = 3.85 pF, seven units of the sampling array's 0.55 pF, so Cs/Cf = 1 matches to the unit.
* Every MIM has its top plate (first terminal) on the summing side, so the metal-3 bottom plate
* shields the summing nodes from the substrate and the wiring below.
xcfp0 sump x1p sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfp1 sump x1p sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfp2 sump x1p sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfp3 sump x1p sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfp4 sump x1p sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfp5 sump x1p sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfp6 sump x1p sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfn0 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfn1 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfn2 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfn3 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfn4 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfn5 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xcfn6 sumn x1n sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43

* RESET
* While rst is high each output is tied to its summing node, which empties Cf and puts the
* summing-node island at the inverters' trip point, near vcmi. The island's common-mode charge
* otherwise changes only by Cs (vcmi - trip point) a cycle, about 23 mV of X1 common mode a cycle
* at the CMFB's full range, so from an arbitrary start it took about 60 cycles at ff_hot.
* Minimum-size gates, so the off switches add about 2 fF to each summing node.
xnzp x1p rst sump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpzp x1p rstb sump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnzn x1n rst sumn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpzn x1n rstb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP PLATES
* Reset to vcmi in p1e and on the summing nodes in p2e, one switch pair a side. The reset pair is
* 4/8 um lvt, as the input switches. The p2e pair carries the charge of all seven units: at
* 20/40 um int1_settle reads 111.1 ns (0.1 %) and 137.9 ns (0.01 %) at ss_cold, at 10/20 um
* 114.1 ns and 142.1 ns.
xnrp tpp p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprp tpp p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsp tpp p2e sump vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpsp tpp p2eb sump vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnrn tpn p1e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprn tpn p1eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnsn tpn p2e sumn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpsn tpn p2eb sumn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* UNITS
* Each unit pair: one 0.55 pF cap_mim_m3_1 a side (16.43 um square), one select driver, an lvt
* transmission gate of 4/8 um to the input in p1 (int1_sample: the two ends of the array agree
* within 0.25 uV), and in p2 a PMOS of 4 um to vrefp and an NMOS of 2 um to vrefn. The reference
* switches are regular devices, because their gates swing the whole supply against 1.35 V and
* 0.45 V; their resistance sits in series with a single unit, inside the int1_settle figures.

* UNIT 0
xdac0 sel0 p2 p2b gpp0 gnp0 gpn0 gnn0 vdd vss dacdrv
xcsp0 tpp bp0 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnip0 bp0 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip0 bp0 p1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphp0 bp0 gpp0 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlp0 bp0 gnp0 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn0 tpn bn0 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnin0 bn0 p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin0 bn0 p1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphn0 bn0 gpn0 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnln0 bn0 gnn0 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT 1
xdac1 sel1 p2 p2b gpp1 gnp1 gpn1 gnn1 vdd vss dacdrv
xcsp1 tpp bp1 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnip1 bp1 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip1 bp1 p1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphp1 bp1 gpp1 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlp1 bp1 gnp1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn1 tpn bn1 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnin1 bn1 p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin1 bn1 p1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphn1 bn1 gpn1 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnln1 bn1 gnn1 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT 2
xdac2 sel2 p2 p2b gpp2 gnp2 gpn2 gnn2 vdd vss dacdrv
xcsp2 tpp bp2 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnip2 bp2 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip2 bp2 p1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphp2 bp2 gpp2 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlp2 bp2 gnp2 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn2 tpn bn2 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnin2 bn2 p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin2 bn2 p1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphn2 bn2 gpn2 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnln2 bn2 gnn2 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT 3
xdac3 sel3 p2 p2b gpp3 gnp3 gpn3 gnn3 vdd vss dacdrv
xcsp3 tpp bp3 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnip3 bp3 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip3 bp3 p1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphp3 bp3 gpp3 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlp3 bp3 gnp3 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn3 tpn bn3 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnin3 bn3 p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin3 bn3 p1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphn3 bn3 gpn3 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnln3 bn3 gnn3 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT 4
xdac4 sel4 p2 p2b gpp4 gnp4 gpn4 gnn4 vdd vss dacdrv
xcsp4 tpp bp4 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnip4 bp4 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip4 bp4 p1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphp4 bp4 gpp4 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlp4 bp4 gnp4 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn4 tpn bn4 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnin4 bn4 p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin4 bn4 p1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphn4 bn4 gpn4 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnln4 bn4 gnn4 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT 5
xdac5 sel5 p2 p2b gpp5 gnp5 gpn5 gnn5 vdd vss dacdrv
xcsp5 tpp bp5 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnip5 bp5 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip5 bp5 p1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphp5 bp5 gpp5 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlp5 bp5 gnp5 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn5 tpn bn5 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnin5 bn5 p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin5 bn5 p1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphn5 bn5 gpn5 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnln5 bn5 gnn5 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* UNIT 6
xdac6 sel6 p2 p2b gpp6 gnp6 gpn6 gnn6 vdd vss dacdrv
xcsp6 tpp bp6 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnip6 bp6 p1 inp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpip6 bp6 p1b inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphp6 bp6 gpp6 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnlp6 bp6 gnp6 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsn6 tpn bn6 sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
xnin6 bn6 p1 inn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpin6 bn6 p1b inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xphn6 bn6 gpn6 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnln6 bn6 gnn6 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends int1
