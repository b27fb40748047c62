First integrator floorplan
==========================

The drawn core is ``int1`` as one cell: the OTA (``ota1``), its replica bias (``ota1_bias``),
the SC common-mode feedback (``ota1_cmfb``), the seven select drivers (``dacdrv``), every
switch, and the sampling, integrating and DAC capacitors. The other blocks stay schematic.
The cell is drawn by ``layout/int1.tcl`` with Magic's own sky130 device generators and wired
by hand.

Plan
----

The capacitor array sits at the top, the switch and driver row under it, and the OTA with
its replica and CMFB at the bottom centre, with the summing nodes running straight up from
the OTA gates into the array between the two halves of the switch row. Supplies run as
horizontal metal-1 rails on every device row and as a metal-4/metal-5 grid at the edges.

::

    +----------------------------------------------------------+
    |  D  D  D  D  D  D  D  D  D          dummy ring           |
    |  D  Sp Sp Sn Sn Fp Fn Fn D          row 0                |
    |  D  Fp Fp Fp Fp Sp Sp Sn D          row 1                |
    |  D  Fn Fn Fn Fn Sn Sn Sp D          row 2                |
    |  D  Sn Sn Sp Sp Fn Fp Fp D          row 3                |
    |  D  D  D  D  D  D  D  D  D                               |
    |     k=0 1  2  3 || 4  5  6          one column a unit    |
    +-----------------||---------------------------------------+
    |  input TG, vrefp/vrefn switches, dacdrv, one a column    |
    +------------------+--------------------+------------------+
    |  p1e/p2e top-    |  OTA1: tails,      |  CMFB caps and   |
    |  plate switches  |  pairs, cascodes,  |  switches, rst   |
    |  (p side)        |  replica in middle |  switches (n)    |
    +------------------+--------------------+------------------+

The double bar is the summing-node channel, which no other wire enters.

Capacitor array
---------------

Every capacitor of the array is the same 16.43 um square ``cap_mim_m3_1`` unit (0.55 pF), so
Cs/Cf = 1 is set by unit count. Column k holds unit pair k (Sp = Cs_p[k], Sn = Cs_n[k]) and
one Cf unit of each side (Fp, Fn), one in each of the four rows:

.. list-table::
   :header-rows: 1

   * - Group
     - Row in columns 0 to 6
   * - Sp
     - 0, 0, 3, 3, 1, 1, 2
   * - Sn
     - 3, 3, 0, 0, 2, 2, 1
   * - Fp
     - 1, 1, 1, 1, 0, 3, 3
   * - Fn
     - 2, 2, 2, 2, 3, 0, 0

- Every group has one unit in each column, so all four share one centroid across the columns.
- Seven units cannot sit symmetrically in four rows. Sp and Fp average row 10/7 and Sn and Fn
  row 11/7, so the p groups sit 1/14 of a row pitch above the centre row (1.5) and the n groups
  1/14 below it. Each side's Cs and Cf still share one centroid, so a linear gradient in either
  direction leaves Cs/Cf unchanged on both sides. A vertical gradient of g per pitch leaves the
  p side g/7 away from the n side (14 ppm at 1e-4 a pitch).
- A quadratic gradient moves Cs against Cf by about 0.3 of its curvature.
- A DAC unit's two halves share a column and sit symmetric about the centre row, so a
  horizontal gradient moves the pair as one element, which is the error that DWA shapes.
- A ring of dummy units of the same size and pitch gives every active unit the same
  neighbours. Both plates of every dummy are tied to vss, so LVS drops them as shorted devices.

The summing-side plates are the MIM top plates (``capm``, reached by via3 from metal 4), so
the metal-3 bottom plate shields the summing nodes from the substrate and from every wire
below. The schematic was changed to match: Cs has its top plate on ``tpp``/``tpn`` and Cf on
``sump``/``sumn``, and the driven nets (``bp0`` to ``bp6``, ``bn0`` to ``bn6``, ``x1p``,
``x1n``) take the bottom plates. The kit's MIM model has no plate parasitic, so schematic
figures are unchanged by the swap. The top-plate nets (``tpp``, ``tpn``, ``sump``, ``sumn``)
run on metal 4 and leave the array through a channel of their own between columns 3 and 4,
down to the OTA. A metal-3 vss strip runs under them through the array and the switch row,
with vss guard wires beside them on metal 4, and no bottom-plate or driver wire enters the
channel. Otherwise unit 3 would carry a few fF to the summing nodes that no other unit has,
about 0.4 % of its weight from the bottom-plate wire and as much again from its driver's gate
lines. The bottom plates leave on metal 3 in the gap beside each column, on the same side in
every column. No wire of any other net crosses the array on metal 4 or metal 5, and no clock
or reference wire runs under it.

Switches and drivers
--------------------

Under each column are that unit pair's devices, p side left and n side right: the lvt input
transmission gate (4/8 um, p1), the reference PMOS to vrefp (4 um) and NMOS to vrefn (2 um),
and the column's ``dacdrv``. Each column is a copy of the same drawing, so every unit sees
the same switch parasitics (``int1_sample`` compares units 0 and 6). The clock lines p1, p1b,
p2, p2b run horizontally through the switch row on metal 2 and stop at the row's upper edge.
vrefp and vrefn run on metal 3 rails under the drivers, away from the summing-node wires.

The top-plate switches (p1e reset to vcmi, 4/8 um, and p2e to the summing node, 20/40 um)
sit beside the OTA inputs, p side on the left and n side on the right, so the summing-node
wires are short. The reset switches (rst) are next to them.

OTA and replica
---------------

The OTA is drawn as rows of equal fingers, NMOS in the substrate at the bottom and PMOS in
one n-well on vdd above:

- The input pairs MP1a/MP1b (8 fingers of 17.7/2 a side) and MN1a/MN1b (8 fingers of
  2.55/2 a side) are interdigitated as ABBA ABBA on the shared source, so the two halves
  share one centroid and see the same neighbours.
- The cascodes MP2 and MN2 share no net between the halves, so they are ordered
  AABBBBAAAABBBBAA, where only same-letter neighbours share diffusion and both halves keep
  one centroid with four diffusion breaks.
- Every row ends in dummy fingers on their own diffusion, with every terminal on the rail
  (vdd for PMOS, vss for NMOS), so LVS drops them as shorted devices. A dummy that shared
  diffusion with a real finger would be a device that the schematic lacks.
- The tail units (30 PMOS of 8/1, 14 NMOS of 1.2/1) fill the outer rows. The replica's own
  units (two PMOS tail units, one NMOS tail unit, one finger of each pair and cascode) stand
  in the middle of the same rows in the same orientation (ABBAABBA R ABBAABBA), with a
  diffusion break and a rail dummy on each side, because the tail currents and vcmi are set by
  their match to the OTA. The IBIAS diode and the second integrator's source share the PMOS
  tail row.
- The bias branches, the IBIAS diode, the resistors (``res_high_po_0p35``) and the
  decoupling devices sit beside the replica.
- The CMFB's four small MIM capacitors and its sixteen switches sit at the right of the OTA,
  between the outputs and vcmfb, so the output wires reach Cc directly.

Wells and ties
--------------

Every n-well has an n-tap to vdd along its length, every NMOS row a p-tap to vss, and the
OTA has a p-tap guard ring. The PMOS of the input pair and cascodes sit in one well on vdd,
as the schematic has them.

Ports
-----

Every port is labelled on metal in the top cell at the cell edge: inputs and references at
the top left, clock phases and selects at the bottom, bias and outputs at the right.

As drawn
--------

``layout/int1.tcl`` draws the cell in 75,320 um2 (``int1.area_um2``), with 5.03 pF of extracted
wiring capacitance (``int1.wiring_fF``), from ``signoff run signoff/int1.toml -j 2`` at commit
05d5de5. It departs from the plan above where the kit's generators or the wiring room asked for
it:

- The input pairs are two-finger units, each on its own diffusion, ordered A B B A R A B B A,
  because the generator cannot interleave two devices on one shared source. The cascodes are
  four-finger units ordered A B R B A, because MN2's 0.79 um finger pitch leaves no room for
  three metal-3 lanes over a two-finger unit. Both keep one centroid for the two halves.
- The replica has a diffusion break on each side and no rail dummy of its own. Rail dummies
  stand at the ends of every OTA row. The tails are two multi-finger devices either side of
  the replica. The other bias devices sit outside the dummies.
- The resistors (series bars of ``res_high_po_0p35``) form a block right of the OTA, and the
  three decoupling devices a row under the clock channel.
- The p-tap guard ring surrounds the NMOS rows only. The PMOS rows have an n-tap rail each.
  The three NMOS row rails run out to the ring's strips in p+, local interconnect and metal 1,
  so the ring reaches vss through metal. LVS cannot see this, because Magic merges the ring's
  taps into the substrate node, so ``tests/test_int1_gds.py`` traces the metal of the built GDS
  with the klayout module and finds the ring's strips and top rail on the vss port's net.
- Each top plate reaches a metal-5 stripe through via4 in the row gap, because the kit cell's
  via3 cannot be overlapped. Four stripes a column, one a net, run from the row gap above row 0
  down to metal-4 buses under the bottom dummy row, and the four summing-side nets drop to the OTA
  on metal 5 through a 12 um channel between columns 3 and 4. A vss metal-4 bus separates the
  p-side and n-side buses, and a vss metal-4 strip runs under all four. There are no metal-4
  guard wires beside the drops. The shields under them are described below.
- The bottom plates leave through a metal-3 tab on the right of each unit onto metal-2 wires in
  the gap. The Cs wires run the whole height of the gap, and the Cf wires run from their unit
  up to x1p and x1n buses above the array and down the right edge of the cell.
- vrefp and vrefn are metal-2 tracks in the switch channel. The clock and reference tracks
  cross the summing-node channel on metal 2, under the shields.
- The 20 um p2e NMOS is two single-finger 10 um devices, because the generator alternates gate
  contacts on multi-finger devices of L = 0.15 um. The 40 um PMOS is four 10 um fingers.
- Only the OTA rows carry MOS dummies.
- The replica's fingers keep the replica's own widths (14.75, 21, 2.5 and 2.125 um), narrower
  than the OTA fingers beside them, at the same current density and orientation.
- A second n-tap rail runs above the PMOS cascodes, because their 25.2 um diffusion would
  otherwise lie more than 15 um from a tap.
- The tails have odd finger counts (7 + 7 NMOS, 15 + 15 PMOS), so each has the tail node on one
  edge and the supply on the other, and the mirror symmetry about the replica is not exact.
- The select inputs are labelled at the lower edge of each column, the clock phases in the
  channel under the OTA, and the bias ports on their spines right of the OTA, not at the cell
  edge. Supplies are metal-1 rails tied by metal-5 straps to two metal-4 buses at the bottom.

The first drawing read 143.3 ns of extracted settling at ss_cold. Pulling the x1p and x1n
wires apart and putting a vss bus between the p-side and n-side top-plate buses cut the x1p to
x1n coupling from 89 fF to 38 fF and the sump to tpn coupling from 71 fF to 32 fF, and the
settling to 139.4 ns. With the OTA widened 20 % at the same current density it read
119.6 ns at ss_cold, and with the unit shields below it reads 123.4 ns.

Unit weights
------------

The weight of a unit pair is the differential charge that its two bottom plates put into the
summing nodes. ``int1_units`` holds every top-plate net, both outputs and every bottom plate of
the extracted ``int1`` at vcm, drives one pair at a time with 1 V differential at 1 MHz, and
takes the charge from the currents of the sources on ``tpp``, ``sump``, ``tpn`` and ``sumn``,
since in p2 each top plate and its summing node are one node. It prints the seven weights and
``int1_units.spread_ppm``, their largest deviation from the mean. The row ``int1_units`` allows
100 ppm, against a random sigma of about 200 ppm for a unit pair in the kit. It is judged at tt
only, because the wiring capacitances come from one extraction at every corner and the corners
scale the MIM units alike, so the spread moves only with the small ratio of wiring to MIM
capacitance.

The first drawing gave a unit's weight three terms that changed from column to column:

- Each unit's metal-4 bottom-plate strip faced the next column's metal-4 top plate 6 um away
  with nothing between them, so a weight depended on the net of its right neighbour.
- Each stripe ran only from its own unit down, so it crossed the row gaps of the units below
  it and not of those above.
- The tpp and tpn drops span x 96.2 to 107.4 um and the metal-3 shield under them spanned
  97.5 to 106.5 um, so a third of their metal 5 over the switch row saw the clock, reference and
  input tracks and the lines of columns 3 and 4.

The drawing now has these changes:

- A vss wire on metal 4 and on metal 5 (2 um each) runs down every column gap, between each
  unit's bottom-plate strip and the next top plate, and lands on the metal-3 links of the dummy
  rows. Columns 3 and 4 each have their own beside the summing-node channel, so every unit has
  a shield at the same place on both sides.
- Every stripe runs from the row gap above row 0 to its bus, with a via4 pad in every row gap
  next to a unit. A unit's own metal-4 lead meets its stripe's pad in the gap above it.
- The Cs bottom-plate wires run the whole height of their gap (above).
- The buses run from x 5 to 181.2 um, so the bottom-plate leads of column 6 lie under them as
  those of the other columns do. They ended at 175 um.
- Over the switch row, the metal-3 shield under the drops spans 95.4 to 107.7 um, as far as the
  nearest lanes of columns 3 and 4 allow. A vss metal-4 plate from 86 to 118 um lies between
  the drops and every wire below, and the vss strip under the buses keeps the gate and
  reference lines at the top of the switch row away from the tpp bus.
- The dummy units tie their two plates at mid-height, clear of the stripes' via pads.

``signoff sim signoff/field_ear.toml int1_units --corner tt -j 2`` gives these deviations from
the mean weight (1149.3 fF before, 1148.8 fF after):

.. list-table::
   :header-rows: 1

   * - Unit
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - spread_ppm
   * - commit 141b42e
     - +551
     - -259
     - +220
     - -224
     - +411
     - -598
     - -102
     - 597.9
   * - commit 05d5de5
     - +29
     - +29
     - -15
     - -6
     - +2
     - -50
     - +11
     - 49.7

The summing-node coupling of the lines that move in every cycle, from the extracted netlist
(``signoff extract signoff/int1.toml int1``), in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - tpp, 141b42e
     - tpn, 141b42e
     - tpp, 05d5de5
     - tpn, 05d5de5
   * - p1
     - 0.149
     - 0.042
     - 0.033
     - 0.000
   * - p2
     - 0.031
     - 0.054
     - 0.000
     - 0.019
   * - vrefn
     - 0.168
     - 0.026
     - 0.016
     - 0.000
   * - inp
     - 0.066
     - 0.162
     - 0.010
     - 0.008
   * - inn
     - 0.234
     - 0.015
     - 0.017
     - 0.000
   * - gnn3
     - 0.063
     - 0.000
     - 0.003
     - 0.000
   * - gpp4
     - 0.000
     - 0.034
     - 0.000
     - 0.000

The shields cost settling time. Every stripe now passes over all four units of its column, so
the p-side and n-side summing nets couple more (sump to tpn from 32.5 to 58.4 fF, sumn to tpp
from 34.7 to 61.9 fF), and the shields add capacitance to vss (tpp from 82 to 120 fF). The
extracted wiring grew from 4.55 to 5.03 pF. The table gives ``signoff run signoff/int1.toml``
in the CI run of commit 5fcda3a, whose layout script is that of 141b42e, and
``signoff run signoff/int1.toml -j 2`` at commit 05d5de5:

.. list-table::
   :header-rows: 1

   * - Row
     - tt, 141b42e
     - ss_cold, 141b42e
     - ff_hot, 141b42e
     - tt, 05d5de5
     - ss_cold, 05d5de5
     - ff_hot, 05d5de5
   * - int1_settle (ns)
     - 108.5
     - 119.6
     - 107.9
     - 113.3
     - 123.4
     - 113.4
   * - int1_settle_fine (ns)
     - 138.5
     - 155.6
     - 139.9
     - 145.3
     - 159.4
     - 145.4

MIM plates in the extraction
----------------------------

Magic's sky130A extraction counts the metal-4 top plate of every MIM unit again against the
unit's own metal-3 bottom plate, as 84.03 aF/um2 of metal 4 over metal 3 and its fringe. The
rules put the capm layer on a plane of its own (cap1), outside the metal-3 to metal-4 stack, so
it shields nothing, although in the device capm lies between the two and is tied to metal 4.
The kit's model of ``cap_mim_m3_1`` is already the whole area capacitance of the unit. In the
extracted netlist every 16.43 um unit carries 25.0 fF between its plate nets (``bp0`` to ``tpp``,
for example), and the seven Cf units give 175 fF from ``sump`` to ``x1p``. That is 4.5 % of a
unit and 0.73 pF in the cell, counting the CMFB capacitors. Cs and Cf grow alike, so Cs/Cf and
the unit weights keep their ratios, but the OTA drives the extra load.

With the capacitance between the two plate nets of every MIM taken out of the extracted netlist
of commit 05d5de5, ``int1_settle`` reads 109.1 ns at tt and 121.2 ns at ss_cold (141.1 and
157.2 ns to 0.01 %), against 113.3 and 123.4 ns (145.3 and 159.4 ns) with it. The signed-off
settling figures are therefore pessimistic by 2 to 4 ns. The run used a configuration of its
own with ``extracted`` set to the edited netlist, outside the project.
