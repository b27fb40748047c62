.subckt field_ear_core inp inn vrefp vrefn vcm ibias clk rst_n p1e q1 q2 q3 q4 q5 q6 q7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss

* CLOCK PHASES
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb lat latb vdd vss clkgen

* RESET OF THE FIRST INTEGRATOR
* rst_n low also empties the first integrator, through two inverters of minimum size.
xrin rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrip rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LOOP FILTER
xint1 inp inn vrefp vrefn sel0 sel1 sel2 sel3 sel4 sel5 sel6 x1p x1n ibias vcmi vcmo iota2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss int1
xint2 x1p x1n x2p x2n iota2 vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss int2

* QUANTIZER
xadd inp inn x1p x1n x2p x2n yp yn vcm p1 p1b p2 p2b p2e p2eb vdd vss adder
xflash yp yn vrefp vrefn lat latb q1 q2 q3 q4 q5 q6 q7 vdd vss quantizer

.ends field_ear_core

.subckt field_ear inp inn vrefp vrefn vcm ibias clk rst_n dout2 dout1 dout0 vdd vss

* ANALOG CORE
xcore inp inn vrefp vrefn vcm ibias clk rst_n p1e q1 q2 q3 q4 q5 q6 q7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss field_ear_core

* DWA LOGIC
* The bridges switch at half supply and drive full-supply levels. d_cosim's output delay of
* 6 ns is the logic's allowance in the clock budget (benches/clkgen.sp); it covers the routed
* DWA's slow-corner delay of 5.12 ns (dwa_flow), and the loop sees it at every corner. It is longer
* than the 5 ns longest time step of the decks that hold this cell, so an output never falls
* before the last accepted point.
abin [rst_n p1e q7 q6 q5 q4 q3 q2 q1] [drst dclk dq7 dq6 dq5 dq4 dq3 dq2 dq1] dwa_in
adwa [drst dclk dq7 dq6 dq5 dq4 dq3 dq2 dq1]
+ [dd2 dd1 dd0 ds6 ds5 ds4 ds3 ds2 ds1 ds0] dwa
about [dd2 dd1 dd0 ds6 ds5 ds4 ds3 ds2 ds1 ds0]
+ [dout2 dout1 dout0 sel6 sel5 sel4 sel3 sel2 sel1 sel0] dwa_out

.ends field_ear

.model dwa_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model dwa_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.model dwa d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa.vvp"] delay=6n
