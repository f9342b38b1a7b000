Adder layout
============

The adder (``ota_add`` and one ``sc_cell``) is drawn by ``layout/adder.py``, a short
``klayout.db`` script, and ``make layout`` writes ``build/layout/adder.gds``. It is signed off on
its own in ``signoff/adder.toml``, which holds the locked settling row of the adder alone on the
extracted layout.

.. image:: adder_layout.png
   :alt: adder layout, capacitor array at the bottom and the OTA rows at the top

The picture is made by ``make picture`` (``layout/picture.py``).

Floorplan
---------

The cell is 318 um wide and 537 um tall (170,700 um2). Everything is placed in rows, and
under every row there is a channel of horizontal met2 tracks with one track for each net of the
row. Transistor terminals come down to their tracks on met1 stubs, and capacitor plates on met3
(bottom plate) and met4 (top plate) tabs. Nets that appear in more than one channel, and every
port, have a vertical met3 line in the spine on the left, and the ports are labelled on met3 at
the top of their spine lines. From the bottom up the rows are:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1 to 8
     - the 64-unit MIM array: 32 input units, the two feedback units, 30 dummies
   * - 9
     - the four park reservoir units, and the OTA's refresh, Miller, sense and divider caps
   * - 10
     - lvt sampling, join, park and feedback switches of ``sc_cell``
   * - 11
     - summing-node reset, feedback park, output short and the NMOS switch drivers
   * - 12
     - PMOS switch drivers
   * - 13
     - OTA NMOS side: first-stage loads, output stage, tail bias sink, CMFB devices and switches,
       phase buffers, the two Miller resistors
   * - 14
     - OTA PMOS side on VDD: tail mirror with the loads' source and the CMFB reference source,
       VBP output mirrors, steered tail, PMOS halves of the CMFB switches, phase buffers
   * - 15
     - the lvt input pair in its own n-well, tied to ``tail``

Each transistor row has a tap strip above and one below, so no diffusion is more than 15 um
from a tap. Device sizes are in a table at the top of the script (W and L of one schematic
instance, its copies, and the fingers drawn), so a change of W in ``circuits/ota_add.spice`` is
a one-line edit there. Parallel copies in the schematic are drawn as fingers of one device, and
LVS merges them.

Matching
--------

The array is a 6 x 6 core in a ring of 28 dummies. In the map below A and C are the plate 1
and plate 2 units on XN, B and D those on XP, F and G the feedback units of XN and XP, and E a
dummy with both plates on VSS. Each of A to D has eight units and the map is point-symmetric
about its centre, so every group has its centroid there.

.. code-block:: text

   A B C D A B
   C D A B C D
   A B F E C D
   D C E G B A
   D C B A D C
   B A D C B A

In the OTA the input pair is interdigitated A B B A around shared drains, in two halves with the
gate bars swapped, so XN and XP each have one bar above the fingers and one below. The
first-stage loads and the output devices are A B B A. The tail diode sits in the middle of the
28 tail fingers, and the two copies of it that feed the first-stage loads (``xm_ld_src``) and
the CMFB reference (``xm_cm_ref_src``) sit at both ends of the same strip, two fingers of each
on either side. The steered-tail mirror is in the middle of its 14 fingers, and the output
current sources alternate P N N P. Mirror fingers keep the width of the fingers they copy,
because the kit's models are not linear in W (doc/notes/adder-layout-mirror-fingers.md). The
tail diode is drawn as two 20 um fingers, so its copies are four 20 um fingers each. That also
keeps them within 15 um of a tap.

The summing nodes, the outputs and the bias lines (VBN, VBP, vbt, VCMI, VCMO) run between VSS
shields in every channel and in the spine, and both sides of XN and XP, and of OUTP and OUTN,
get the same track spans and spine heights. A neighbour that moves while the OTA amplifies
otherwise reaches one summing node only. The first extraction showed this as a 1.8 mV output
error and a slow tail (doc/notes/adder-summing-node-coupling.md). After the change the
couplings of XN and XP agree within 0.8 fF, net by net, with each net on one side
compared to its mirror on the other (b1n and b1p, frp and frn, and so on).

Checks
------

The figures are from ``signoff run signoff/adder.toml -j 2`` at commit eff99b0, on the extracted
layout (capacitance only). The schematic that LVS compares has no wire loads. The subtractor
keeps its estimated loads in its own file, on the plate nets that ``sc_cell`` now brings out.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout's deck on one thread and Magic's full rules
     - no errors
   * - LVS, Magic and netgen
     - match
   * - Extraction
     - 7482 fF of wiring capacitance in all
   * - Planted fault (``tests/faults/adder_array_map.patch``)
     - caught by LVS

The settling bench (``benches/adder_settling.sp``) is the method of the whole-pair
``settling`` bench on the adder alone: bias from ``bias``, clocks from ``clockgen``, plates
through 2 kOhm and 0.5 pF, one integrator tracking unit as the load, and the final value from
the same netlist with PH2 held for 5 us. It runs on KLU like the whole-pair bench, because the
default solver finds no operating point at ff_cold with the current OTA. The row asks for at
most 450 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_ns (extracted)
     - error at 450 ns (%)
     - held output drift over the last us (uV)
   * - tt
     - 243.0
     - 0.0003
     - 0.004
   * - ss_hot
     - not printed
     - 
     - 0.226
   * - ss_cold
     - 416.8
     - -0.0087
     - 0.007
   * - ff_cold
     - 173.1
     - -0.0002
     - 0.002

At ss_hot the held output drifts by 0.23 uV in the last microsecond, where the bench allows
0.054 uV, so the bench prints no figure and the row stands in ``signoff/pending``. Leakage at
125 C walks the common mode of the summing nodes and of the outputs, and the feedback plates
frp and frn couple to XN and XP with about 1.4 fF of difference, which turns that into a
differential drift. Against the 5 us value the output at 450 ns is off by -0.017%.

The extracted adder is slower than the schematic mainly because of its wiring. At ss_cold the
schematic settles in 210.6 ns, and the extracted netlist with every wiring capacitor removed in
211.8 ns. Before vbt was shielded, the extracted adder took 483.8 ns there, because ``trb``
ran beside vbt and every PH1 edge then also moved the loads and the CMFB reference
(doc/notes/adder-layout-vbt-shield.md).

One ``signoff run signoff/adder.toml -j 2`` at commit eff99b0 took 3.7 minutes on two cores
and 6.8 CPU-minutes (user plus system time of the command), nearly all of it in the four
settling runs. Its verdict is SIGNOFF OPEN, with the ss_hot item pending.
