.subckt field_ear_gates inp inn vrefp vrefn vcm ibias clk rst_n dout2 dout1 dout0 vdd vddl vss

* ANALOG CORE
xcore inp inn vrefp vrefn vcm ibias clk rst_n p1e q1 q2 q3 q4 q5 q6 q7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 vdd vss field_ear_core

* DWA LOGIC
* The DWA as the kit's standard cells, synthesised from rtl/dwa.sv by Yosys at make time
* (build/rtl/dwa_cells.spice), so that its supply current is the modulator's own. Its supply
* has a pin of its own (vddl), so that a bench can read the logic's share.
xdwa p1e rst_n q1 q2 q3 q4 q5 q6 q7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 dout0 dout1 dout2
+ vddl vss dwa_cells

.ends field_ear_gates
