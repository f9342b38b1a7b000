Ranzo datasheet
===============

Ranzo reads two Hall plates and turns the outside field B into a first-order sigma-delta
bitstream. Counting a one as +1 and a zero as -1, the bitstream's mean is B / 20 mT. The reference of the loop is the field of an on-chip coil,
so the code depends neither on the plates' sensitivity nor on their bias current. The same coil
lets a production tester check the whole chain with no magnet. Ranzo is an analog IP on SKY130
for a contactless current-sensor chip, with a SystemVerilog controller that runs the conversion.

Both plates see B in the same sense and the coil's 5 mT in opposite senses. The adder forms the
sum of the two Hall voltages, which carries B, and the subtractor their difference, which
carries the coil field. The integrator takes the adder output as its input and the subtractor
output, times 4 through its 1:4 capacitor ratio, as its DAC level. The loop therefore balances
B against 4 x 5 mT = 20 mT, and full scale is +-20 mT. The plates are spun in four phases and
every amplifier is chopped in the same +, -, -, + pattern, so their offsets cancel inside one
bit.

.. code-block:: text

    B, B_c        +----------+   +-------------+
    plate 1 ----->| spin     |-->| adder  (x8) |--> signal branch C_is --+
    (bench)       | matrix 1 | +>|             |                         v
                  +----------+ | +-------------+                   +------------+   +------------+
    plate 2 ----->| spin     |-+>| subtr. (x8) |--> ref branch ----->| integrator |-->| comparator |--> d
    (bench)       | matrix 2 |-->|             |    C_ir = 4 C_is  |  (chopped) |   | StrongARM  |
                  +----------+   +-------------+    sign d         +------------+   +------------+
      ^ 250 uA each (plate_source, bias)                                  ^  controls      |
    ICOIL 25 mA -> hbridge 1 -> hbridge 2 -> VSS    CLK -> clockgen -> phases, ranzo_ctrl <-+--> BS, COUNT

The plates and the coil are not part of the IP. In every testbench they are bench subcircuits:
each plate is a Wheatstone bridge of 2 kOhm arms with 1 kOhm contacts and a current-related
sensitivity of about 67 V/(A T), and each coil segment gives 0.2 mT/mA.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply VDD
     - 1.62 to 1.98 V, rising from 0 V in 0.01 to 30 us (the ramps for which the bias start-up
       has been simulated)
   * - Temperature
     - -40 to 125 C
   * - Clock CLK
     - 1 MHz
   * - Coil current into ICOIL
     - 25 mA, applied only with VDD in range and after reset
   * - Plate bias
     - about 250 uA per plate, from the IP
   * - Field range
     - +-20 mT (full scale)

Pins
----

These are the ports of the top subcircuit ``ranzo``.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - in
     - 1 MHz clock, high in phase 1 (PH1) and low in phase 2 (PH2)
   * - RST_N
     - in
     - active-low reset, released synchronously to each phase clock inside the IP
   * - TEST
     - in
     - test mode, taken at a bit boundary
   * - WSEL1, WSEL0
     - in
     - window length, see below
   * - P1A, P1B, P1C, P1D
     - analog
     - contacts of plate 1
   * - P2A, P2B, P2C, P2D
     - analog
     - contacts of plate 2
   * - ICOIL
     - analog in
     - 25 mA coil current, which flows through both H-bridges to VSS
   * - C1A, C1B
     - analog
     - terminals of the coil segment at plate 1
   * - C2A, C2B
     - analog
     - terminals of the coil segment at plate 2
   * - BS
     - out
     - bitstream, the decision that the present bit integrates with
   * - BS_VALID
     - out
     - one-clock pulse when BS takes a new decision
   * - COUNT13 to COUNT0
     - out
     - number of ones in the last window, COUNT13 the most significant bit
   * - DONE
     - out
     - one-clock pulse when COUNT and OVR take the result of a window
   * - OVR
     - out
     - every bit of the last window was equal (a saturated window)

Reading the output
------------------

One bit spans 8 clocks, that is two spinning cycles with the coil reversed between them. A
window of N bits gives COUNT ones, and the field is

    B = 20 mT x (2 COUNT / N - 1)

For example, at 10 mT three bits in four are ones, so a 16-bit window reads COUNT = 12 and a 1024-bit
window 768. One count is 40 mT / N. The benches judge count plus integrator residue over the
window, which resolves far below one count. The residue is internal, so a user of COUNT gets
the count alone.

.. list-table::
   :header-rows: 1

   * - WSEL1, WSEL0
     - Window (bits)
     - Window (clocks)
     - Time at 1 MHz
     - One count
   * - 0, 0
     - 16
     - 128
     - 128 us
     - 2.5 mT
   * - 0, 1
     - 128
     - 1024
     - 1.024 ms
     - 0.31 mT
   * - 1, 0
     - 1024
     - 8192
     - 8.192 ms
     - 39 uT
   * - 1, 1
     - 8192
     - 65536
     - 65.5 ms
     - 4.9 uT

Test mode
~~~~~~~~~

With TEST high the second plate's coil segment is bypassed, so both branches see only the first
plate's coil field and the code is 1/4. A window then reads COUNT = 5 N / 8 (640 of 1024). The
signal branch also takes the coil sign in test mode, so an outside field averages out of the
reading. The specification allows 3% of the quarter-scale code, which is about 4 counts in the
1024-bit window that production test uses.

Timing of a conversion
----------------------

The IP makes non-overlapping phases from CLK. During PH1 the plates are sampled and the
integrator integrates. During PH2 the adder and the subtractor amplify and the integrator tracks
their outputs. Controls used in PH1 change at the rising edge of PH2 and the reverse, so no
control moves while its phase is high. The comparator is strobed at the rising edge of PH2 after
every eighth integration, and the controller captures its decision at the next rising edge of
PH1.

After RST_N rises the sequence is fixed:

- The integrator stays shorted until the PH1 before the first strobe, so the first decision is
  taken on one live integration.
- The first strobe comes at the ninth rising edge of PH2 after the release. Its decision
  appears on BS at the next rising edge of PH1, with a BS_VALID pulse of one clock, and the first
  live bit integrates with it for the next 8 clocks.
- Every later strobe follows 8 clocks after the one before.
- A window's count includes each decision two clocks after its strobe. DONE rises at that rising
  edge of PH2 for the window's last decision and stays high for one clock, and COUNT and OVR
  change at the same edge and hold until the next DONE. The first DONE therefore comes at the
  (8 N + 3)-th rising edge of PH2 after the release, and then every 8 N clocks.

Note that DONE comes before the last bit of its window has been integrated, because a window
counts the decisions that its bits integrate with.

The whole-channel testbench and the model's testbench both give the first rising clock edge at
0.5 us and release RST_N at 2.7 us. With a 16-bit window the events are then:

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - RST_N released
     - 2.7 us
   * - First strobe
     - 11.0 us
   * - First decision on BS, BS_VALID pulse
     - 11.5 us
   * - Strobe of the window's 16th decision
     - 131.0 us
   * - First DONE, COUNT and OVR valid
     - 133.0 us
   * - Strobe that ends the 16th bit
     - 139.0 us
   * - Second DONE
     - 261.0 us

The benches read count plus residue over the 16 bits between the strobes at 11 and 139 us.

Changing TEST or WSEL
~~~~~~~~~~~~~~~~~~~~~

TEST and WSEL pass two flip-flops on the rising edge of PH2 and are taken at the next bit
boundary, 2 to 10 clocks after they change. A change shorts the integrator for one
clock, drops the decision of that boundary (BS takes it, but BS_VALID stays low) and restarts the
window with the next decision. A window therefore always counts the bits of one mode and one
length, and the first DONE after a change comes 8 N + 2 clocks after the boundary that took it.

Overload and recovery
---------------------

OVR is set for a window whose bits are all equal. It marks a saturated window rather than only
an overload, because a short window can saturate at a legal field. A 16-bit window can be all
ones at any field above 17.5 mT, since a zero comes only every 2 / (1 - B / 20 mT) bits, while a
128-bit window needs 19.7 mT. No run length can tell 19.9 mT from an overload, so nothing shorts
the integrator inside a window.

In windows of 128 bits and more, a saturated window shorts the integrator once, after its
residue has been read. The short erases the first integration of the next window, so that
window starts one clock later and counts from its second integration. The integrator therefore
winds up for at most one window. After 3 ms at 25 mT and a return to 10 mT, every 128-bit
window that started after the field returned read within one count of 10 mT.

A 16-bit window is never shorted, because dumping the integrator there would bias legal readings
near full scale by up to one count (-1.25% of full scale at 19 mT). Its wind-up is bounded by
the integrator's swing. After 3 ms at 25 mT and a return to 10 mT, 3 windows read wrong, and
the first window within one count of 10 mT started 429.8 us after the field returned. That is
the recovery time of a 16-bit window after an overload.

Both cases come from the controller's self-checking testbench around the model (the
controller's RTL with the real-number model of the channel in Icarus), run outside CI. The CI
run has not yet confirmed them.

Results
-------

Every figure names the run that gave it and whether it is model, schematic or extracted.
"Schematic" means every block as transistors with junction areas and estimated wire loads,
except inside the adder, whose schematic is the LVS reference and carries none. The runs are:

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Name
     - Run
   * - CI 3c2f702
     - ``.ci/run`` on a clean clone of commit 3c2f702 with an empty HOME, on 8 cores, which
       runs ``signoff run signoff/ranzo.toml`` (schematic, with the model inside ``channel``)
       and ``signoff run signoff/adder.toml`` (extracted adder). Both printed SIGNOFF OPEN:
       every row that failed stands in ``signoff/pending``, and all four planted faults were
       caught.
   * - sim ca0950c
     - ``signoff sim signoff/ranzo.toml channel --corner tt`` at +10 and -19 mT on commit
       ca0950c, schematic, outside CI.
   * - sweep ca0950c
     - ``signoff sim`` of ``channel`` at tt on commit ca0950c from -14.25 to +19 mT, schematic,
       outside CI.

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high R and C), ss_cold (1.62 V,
-40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C).

Rows of the channel
~~~~~~~~~~~~~~~~~~~

The table is written by ``doc/results_table.py`` from the values of CI 3c2f702
(``build/signoff/ranzo/spec/values.csv``). Where a row runs at two fields, the cell gives the
+10 mT figure first and the -10 mT one second. ``bias_startup`` gives the settling after supply
ramps of 10, 1 and 0.1 us, in that order. A dash is a corner at which the row is not judged:
``conversion_typical``, ``noise`` and ``power`` are stated at the typical corner, the
mismatch run of ``residual_offset`` is made at tt, and the controller's rows have no process
corner, because the flow times its own slow and fast corners (ss at -40 C and 1.60 V, ff at
-40 C and 1.95 V).

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 12 16

   * - Row (unit)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Run
   * - ``conversion_typical`` (% of full scale)
     - -1.5 to 1.5
     - -0.1238 / 0.1145
     - -
     - -
     - -
     - CI 3c2f702, schematic
   * - ``conversion`` (% of full scale)
     - -1.5 to 1.5
     - -0.1238 / 0.1145
     - -0.04496 / 0.05483
     - -0.09072 / 0.05655
     - -0.1195 / 0.09259
     - CI 3c2f702, schematic
   * - ``gain_ratio`` (%)
     - -0.3 to 0.3
     - 0
     - 0.0928
     - 0.0472
     - -0.0371
     - CI 3c2f702, schematic
   * - ``test_mode`` (% of the quarter-scale code)
     - -3 to 3
     - -0.01803
     - 0.1911
     - -0.05899
     - -0.07859
     - CI 3c2f702, schematic
   * - ``noise`` (uT rms)
     - at most 200
     - 190.3
     - -
     - -
     - -
     - CI 3c2f702, schematic
   * - ``adder_settling`` (ns)
     - at most 450
     - 208.5
     - 286
     - 211.2
     - 150.4
     - CI 3c2f702, schematic
   * - ``power`` (mW)
     - at most 6
     - 5.187 / 5.187
     - -
     - -
     - -
     - CI 3c2f702, schematic
   * - ``stability_differential`` (deg)
     - at least 45
     - 76.88
     - 74.61
     - 81.39
     - 76.81
     - CI 3c2f702, schematic
   * - ``stability_common_mode`` (deg)
     - at least 45
     - 72.77
     - 68.95
     - 78.91
     - 71.23
     - CI 3c2f702, schematic
   * - ``bias_startup`` (us)
     - at most 5
     - 0 / 0.7566 / 0.9359
     - 0 / 1.199 / 1.379
     - 0 / 1.095 / 1.229
     - 0 / 0.4755 / 0.6565
     - CI 3c2f702, schematic
   * - ``model_agreement`` (% of full scale)
     - -0.5 to 0.5
     - 0.1351 / -0.1501
     - 0.0779 / -0.1309
     - 0.1613 / -0.1339
     - 0.1002 / -0.1057
     - CI 3c2f702, schematic
   * - ``rh_sensitivity`` (% of the code)
     - -0.3 to 0.3
     - 0.06899 / -0.005211
     - 0.1232 / -0.009347
     - 0.004117 / -0.004117
     - 0.004448 / -0.004445
     - CI 3c2f702, schematic
   * - ``dynamic_range`` (dB)
     - at least 43
     - 36.93 / 36.93
     - 35.49 / 35.49
     - 36.66 / 36.66
     - 37.83 / 37.83
     - CI 3c2f702, schematic
   * - ``gain_drift`` (ppm/C)
     - -10 to 10
     - -2.54 / 0.6495
     - -0.5682 / 0.5677
     - 1.021 / 0.2125
     - -0.2295 / 0.2294
     - CI 3c2f702, schematic
   * - ``logic_bench`` (checks)
     - at most 0
     - 0
     - -
     - -
     - -
     - CI 3c2f702, configured
   * - ``logic_reset`` (outputs)
     - at most 0
     - 0
     - -
     - -
     - -
     - CI 3c2f702, configured
   * - ``flow_setup`` (ns)
     - at least 0
     - 447.9
     - -
     - -
     - -
     - CI 3c2f702, configured
   * - ``flow_hold`` (ns)
     - at least 0
     - 0.293
     - -
     - -
     - -
     - CI 3c2f702, configured
   * - ``flow_routing`` (violations)
     - at most 0
     - 0
     - -
     - -
     - -
     - CI 3c2f702, configured

``residual_offset`` has no entry in the table, because two of its twelve samples gave no
figure (see below). The other ten read from -206.6 to +267.3 uT, mean 50.8 uT and sigma
159.9 uT, which would be 531 uT at 3 sigma against the 300 uT limit (CI 3c2f702, schematic).

Notes on the rows:

- ``conversion`` is met at every corner. Both ff_cold runs took about 64 minutes each with
  eight runs side by side, inside the bench's 140-minute time-out.
  Every decision of every whole-channel run passed the checks below.
- ``residual_offset`` is unmet. Its bench now runs at xtrtol 3 on the comparator that holds its
  decision, and in two of the twelve samples both live bits took the same decision, because
  after the reworked start-up the first strobe decides on a live integration, so those samples
  give no figure. The best figure so far is 407.8 uT (mean 91.8, sigma 105.3, commit 5f0029e),
  after three recorded mends (the chopper reorder kept, a 2 pF integrating capacitor and a
  self-timed comparator strobe not kept), and the offset reopens on the new integrator chopper
  and the extracted adder (Offset budget, Budget by mechanism).
- ``model_agreement`` is met at every corner. The model reads 0.08 to 0.16% of full scale
  larger in magnitude than the transistors, and the term behind it is not found (Model: the code
  reads about 0.13% of full scale above the transistors).
- ``dynamic_range`` is a stretch row and gates nothing. Its noise is the noise bench's estimate
  from .noise plus kT/C, injected into the model, because ngspice has no periodic noise analysis.
  The reference branch's noise enters with 16 times the power weight of the adder's at zero
  field, and reaching 43 dB within 6 mW needs that noise cut rather than more capacitance.
- ``gain_drift`` at tt uses blocks characterised again at -40 C and 125 C. At the other corners
  only the plates move with temperature, which the ratiometric loop cancels almost exactly, so
  those figures are not a drift of the blocks.
- ``bias_startup`` reads the settling after supply ramps of 10, 1 and 0.1 us and is met at
  every corner from all three. The bias was also started outside CI on a grid of five device
  corners, both supply ends, three temperatures and three R and C corners, from ramps of 0.01 to
  30 us, and all 990 cases settled within 1.40 us of the ramp's end
  (doc/notes/bias-fast-ramp-ring.md).
- ``adder_settling`` on the schematic is met at every corner; its extracted row is below.
- The subtractor settles in 449 ns at ss_hot on its present estimated loads, inside the 450 ns
  that the adder's row sets, with no margin, and its loads are still far smaller than the drawn
  adder cell's (``subtractor_loads`` in ``signoff/pending``).

Transfer curve at tt
~~~~~~~~~~~~~~~~~~~~

Of these fields only +10 mT is one of the ``conversion`` rows, and the others show the whole
range. Every run is schematic, outside CI, on commit ca0950c.

.. list-table::
   :header-rows: 1

   * - Field (mT)
     - Code
     - Count of 16
     - DAC step (mV)
     - Error (% of full scale)
     - Run
   * - -19.00
     - -0.9466
     - 1
     - 42.636
     - +0.338
     - sim ca0950c
   * - -14.25
     - -0.7111
     - 3
     - 42.606
     - +0.143
     - sweep ca0950c
   * - -9.50
     - -0.4739
     - 5
     - 42.603
     - +0.111
     - sweep ca0950c
   * - -4.75
     - -0.2369
     - 6
     - 42.601
     - +0.061
     - sweep ca0950c
   * - 0.00
     - +0.0007
     - 8
     - 42.603
     - +0.074
     - sweep ca0950c
   * - +4.75
     - +0.2372
     - 10
     - 42.604
     - -0.035
     - sweep ca0950c
   * - +9.50
     - +0.4744
     - 12
     - 42.600
     - -0.064
     - sweep ca0950c
   * - +10.00
     - +0.4988
     - 12
     - 42.603
     - -0.125
     - sim ca0950c
   * - +14.25
     - +0.7116
     - 14
     - 42.594
     - -0.090
     - sweep ca0950c
   * - +19.00
     - +0.9486
     - 15
     - 42.592
     - -0.139
     - sweep ca0950c

The sweep of commit 7a739d7 read +2.21% at -19 mT and -0.97% at -4.75 mT, because the
comparator's decision could move after the integrator and the controller had taken it
(Comparator: the decision moved after the integrator and the controller had read it). With the
comparator that decides once per strobe the same fields read +0.338% and +0.061%, and every
point from -19 to +19 mT is within 0.34% of full scale.

Checks of every whole-channel run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every whole-channel run also fails on a control edge within 5 ns of the phase that uses it or of
the integrator's latch window, and on comparator decisions that are unresolved, later than
50 ns after their strobe, captured differently by the controller and the integrator, or against
a residue of more than 50 mV.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Figure (CI 3c2f702, schematic)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Least control-edge margin in ``channel`` (ns)
     - at least 5
     - 9.85
     - 12.7
     - 14.4
     - 7.51
   * - Least control-edge margin in ``selftest`` (ns)
     - at least 5
     - 9.91
     - 12.8
     - 14.6
     - 7.55
   * - Unresolved, late, wrongly captured or wrong decisions in ``channel``
     - none
     - none
     - none
     - none
     - none

Figures printed beside the rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These judge no row of their own. All are from CI 3c2f702, schematic. The coil margin is the
least over the start-up bench's three supply ramps.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Subtractor settling to 0.01% (ns)
     - 326
     - 449
     - 349
     - 237
   * - ``ota_int`` DC gain (dB), 80 needed at ss_hot
     - 99.2
     - 95.1
     - 100.6
     - 101.0
   * - Least VDD - V(ICOIL) in start-up (V)
     - 1.56
     - 1.29
     - 1.38
     - 1.81
   * - Supply power while converting (mW)
     - 5.19
     - 4.00
     - 4.21
     - 6.57

The drawn adder
~~~~~~~~~~~~~~~

The adder is signed off on its own on its extracted layout. On the clone of CI 3c2f702
(``signoff run signoff/adder.toml``, run after the channel's sign-off) it passed DRC in
KLayout's deck and Magic's, LVS and capacitance-only extraction (170,736 um2, 7.5 pF of wiring),
and its planted layout fault was caught.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Row and figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``adder_settling`` to 0.01%, extracted (ns)
     - at most 450
     - 243
     - **unmet, no figure**
     - 418
     - 173

At ss_hot the output held in PH2 still moves by 0.23 uV between 4 and 5 us, where the bench
allows 0.054 uV (a tenth of the 0.01% band), so no settling time is printed. Leakage at 125 C
walks the common mode of the summing nodes and outputs, and about 1.4 fF of difference between
the feedback plates' couplings turns it into a differential drift. The output at 450 ns is
-0.017% from its 5 us value. The floorplan and matching are in the layout notes (Adder layout,
Floorplan and Matching). The channel's own benches still simulate the adder's schematic.

.. image:: adder_layout.png
   :alt: adder layout, capacitor array at the bottom and the OTA rows at the top

Plots
-----

The plots are drawn by ``python3 doc/plots.py FOLDER [FOLDER ...]`` from the run folders of
``signoff sim`` or ``signoff run``. The transistor points come from the ``channel`` runs at tt in
those folders, and the model is run in Icarus beside them, with the design block parameters
unless ``--set NAME=VALUE`` gives others. The plot's title names the parameters.

.. image:: transfer_curve.png
   :alt: code and error against the field, transistor points and the model's curve

The transfer curve at tt. The points are the transistors (schematic) from sweep ca0950c at
-14.25, -9.5, -4.75, 0, +4.75, +9.5, +14.25 and +19 mT and from sim ca0950c at +10 and -19 mT.
The line is the model with the design block parameters and the whole-channel deck's plates
(2.5% apart in sensitivity, 10 and -7 mT of offset), which reads B / 20 mT with no visible
error.
At +-20 mT the 16-bit window saturates and gives no count plus residue, so the model's curve
stops at +-19.5 mT. The same sweep at -19 mT read +2.21% on commit 7a739d7, where the comparator's
decision could move after the integrator had taken it. On the comparator that decides once per
strobe it reads +0.338%.

.. image:: test_mode.png
   :alt: test-mode code error against the outside field, model

The test-mode reading of the model against an outside field from -20 to +20 mT, 16-bit window,
design block parameters and the whole-channel deck's plates. The outside field averages out
exactly in the model, because the signal branch takes the coil sign in test mode. On the
transistors the same case (``make review_field``, 10 mT outside) read +0.48% of the
quarter-scale code on the first cut, which has not been rerun on the present circuits.

Two plots are not drawn:

- The noise spectrum. The noise bench's ``.noise`` decks print only the integrated output noise
  of each amplifier, not its spectrum, so its run folder holds no spectrum to plot.
- The adder's settling waveform. The settling bench measures in ngspice and writes no waveform
  data, so its run folder holds none.

The script draws either plot once its bench's run folder holds a ``wrdata`` file of the spectrum
(``frequency`` and ``onoise_spectrum``) or of the adder's outputs (``time``, ``addp`` and
``addn``).

Not run
-------

- The whole channel has not been run on the extracted adder. The extracted adder makes every
  whole-channel run slower, and the stability bench cannot yet place its loop probe in the flat
  extracted netlist.
- The whole-channel benches have not been run at the crossing corners. At ff devices, 1.62 V and
  125 C with low R and C, junction leakage moves the held adder output by more than the 0.01%
  band, so the settling bench prints no figure there (Crossing corners, Findings).
- The design-review cases ``make review_imbalance`` and ``make review_field`` have not been rerun
  on the present circuits, and a TEST entry on transistors with 1 mV of subtractor offset has
  not been simulated.
- ``selftest`` reads count plus residue over 8 bits of a 16-bit window, so the controller's
  COUNT is not compared on transistors in test mode. The logic bench compares it on the model
  over a closed 1024-bit window.
- The noise spectrum and the adder's settling waveform are not plotted (see Plots).
