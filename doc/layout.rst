First integrator layout
=======================

The first integrator, int1, is drawn in Magic by layout/int1.tcl with the
PDK's own generators for sg13_hv_nmos, sg13_hv_pmos and cap_cmim. Every
device is a generated cell placed by the script, and the wiring is painted
with box and paint commands on one grid. ``make layout`` writes
build/layout/int1.gds, and ``make layout-png`` draws doc/int1_layout.png from
it with KLayout.

.. image:: int1_layout.png

Floorplan
---------

The block is built in rows, from the switches at the bottom to the capacitor
array at the top. Each row stands above a wiring channel of horizontal Metal3
tracks, and every net of the block has one vertical Metal4 spine on the left
edge that joins its tracks. Sources and drains leave their devices upwards on
Metal2 to the channel above, while gates and guard rings leave downwards to
the channel below. Capacitor units reach the channel below them on Metal5
(bottom plate) and TopMetal1 (top plate), through stacked vias. Every signal
track runs between two avss tracks, and every spine between two avss shield
spines, which keeps the coupling between nets, and between the two sides of
the integrator, out of its gain and its common mode.

Every transistor piece has its own guard ring. The NMOS rings tie the
substrate to avss, and the PMOS rings tie each n-well to avdd, the input pair
included, as in the schematic. The ports are labelled
on their Metal4 spines in the top cell. p2d and p2db have no device in int1,
so their labels sit on short stubs of their own.

.. list-table:: Rows and arrays
   :header-rows: 1

   * - Row (bottom to top)
     - Contents
     - Pieces
     - Dummies
     - Extent (um)
   * - switches, NMOS halves
     - int1_tg x3 to x12, int1_tgs x13 to x15 and the eight CMFB switches
     - 21
     - none
     - 106 x 9
   * - switches, PMOS halves
     - the same switches, in the same order
     - 21
     - none
     - 136 x 10
   * - CMFB sinks and cascodes
     - MSB1/MSB2 (5 fingers each piece) and MC1/MC2 (5 fingers), ABBA each
     - 8
     - none
     - 135 x 7
   * - sinks
     - MSA1/MSA2 in two rows of 10-finger pieces, ABBA over BAAB
     - 8
     - none
     - 349 x 24
   * - loads and tail
     - MP1/MP2 and MP3/MP4 (5-finger pieces, ABBA each) and MT (20 fingers)
     - 9
     - none
     - 192 x 15
   * - input pair
     - M1/M2 in two rows of 8-finger pieces, ABBA over BAAB
     - 8
     - 4 pieces of 2 fingers, all terminals on avdd
     - 111 x 46
   * - CMFB capacitors
     - C3, C4, C1, C2, C9, C8 of int1_cmfb in one row
     - 6
     - 2 units, both plates on avss
     - 100 x 11
   * - Cs1 and Cf1 array
     - 80 units of 9.95 um x 9.95 um
     - 80
     - ring of 40 units, both plates on avss
     - 150 x 241

The array has 12 columns and 10 rows at a pitch of 12.65 um across. Inside
the ring of dummies, a 4 x 4 checkerboard of Cs1 units (8 of each side) fills
the middle, and Cf1 units of both sides fill the remaining 64 places as a
checkerboard. Both patterns are symmetric about the centre of the array under
a half turn, so Cs1 and Cf1 of both sides share one centroid.

.. list-table:: Capacitor units
   :header-rows: 1

   * - Capacitor
     - Top plate
     - Bottom plate
     - Units
   * - Cs1, positive side
     - topp
     - botp
     - 8
   * - Cs1, negative side
     - topn
     - botn
     - 8
   * - Cf1, positive side
     - sump
     - x1p
     - 32
   * - Cf1, negative side
     - sumn
     - x1n
     - 32
   * - dummies
     - avss
     - avss
     - 42

The drawn block measures 425.1 um x 555.5 um (0.236 mm²).

Verification
------------

The figures below come from ``signoff run signoff/int1.toml``, which ends
SIGNOFF PASS, on the layout with the input pair dummies. The report of that
run is build/signoff/int1/report.json.

.. list-table:: Sign-off results
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the PDK's KLayout deck
     - no violation (density rules are not run on a block, nor antenna rules)
   * - LVS, Magic extraction against build/netlist/int1.spice
     - 141 devices and 29 ports match, after parallel devices are merged and
       shorted dummies are dropped
   * - extraction
     - 6930 fF of wiring capacitance (int1.wiring_fF), no resistance
   * - area
     - 236,128 um² (int1.area_um2)
   * - fault int1_cs1_block_short
     - caught by LVS (Cs1 of each side reads 594 um² of MIM against 792 um²)

``signoff extract signoff/int1.toml int1`` writes the same extracted netlist
to build/extracted/int1.spice.

The row int1_step runs bench/int1_alone.sp on the extracted netlist. The
testbench drives int1 from ideal sources only: the supply, ideal clock phases
of 1 us with 30 ns non-overlap, and bias voltages equal to those that bias_op
reads from the bias block at each corner. After eight clocks of reset, one
clock at u - v = 2 V must step the differential output by a1 x 2 V = 0.5 V.

.. list-table:: int1_step on the extracted layout (same run)
   :header-rows: 1

   * - Corner
     - step_v (V)
   * - tt_3v3_27c
     - 0.49964
   * - ss_3v0_105c
     - 0.49971
   * - ff_3v6_m40c
     - 0.49964

The limits are 0.49 V and 0.51 V. The schematic gives 0.49966 V at
tt_3v3_27c in the same testbench (``signoff sim signoff/int1.toml
int1_alone --corner tt_3v3_27c --schematic``).

The operating point of the testbench is found by ngspice's transient
fallback, because the CMFB node cmc and the CMFB capacitor plates have no DC
path. The eight reset clocks let them settle, and the output common mode
reads 1.509 V at the measured clock at tt_3v3_27c, against 1.515 V on the
schematic. Mismatch is not simulated on the layout.

Not checked here: antenna rules, metal density and wire resistance. The
models configuration names this layout, so every modulator bench that holds
int1 simulates the extracted netlist, and the results table of the README
says which figures come from it. Those benches use ``make extracted``, which
takes the netlist of ``signoff extract`` and merges the transistor pieces
that share model, length and nets (334 pieces into 55 devices), drops the
shorted dummies, and keeps every wiring capacitor.
