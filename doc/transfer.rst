Transfer curve and absolute gain
================================

The code is B / 20 mT, so its gain is set by the ratio of the signal branch's charge to the
reference branch's: the adder's gain against the subtractor's, the integrator's 1:4, the coil's
field for 25 mA, and whatever settling and switch charge take from one branch and not the other.
The plan budgets 0.75% of gain error at every corner for all of these together, so that the
conversion holds within 1.5% of full scale across +-20 mT with the rest left for offset.

Transfer curve at tt
--------------------

``make sweep`` runs ``channel`` at tt over nine fields from -19 to +19 mT (``signoff sim
signoff/ranzo.toml channel --corner tt --at bfield_mt=-19,-14.25,-9.5,-4.75,0,4.75,9.5,14.25,19``).
It was run outside CI on the circuits of commit ca0950c (schematic, the comparator that holds
its decision from the start of PH2 and the reworked controller), the -19 mT point beside the
+10 mT one and the other eight six side by side. Each run's measurement checks every decision
of its 16 live bits: no D edge later than 50 ns after a strobe, no strobe unresolved when the
comparator's window closes, the decision held by the integrator equal to the controller's
capture, and no decision against a residue of more than 50 mV. The last column goes further and
counts the decisions whose sign is that of the residue before their strobe, whatever its size.

.. list-table::
   :header-rows: 1

   * - Field (mT)
     - Code
     - Count of 16
     - DAC step (mV)
     - Error (% of full scale)
     - Decision faults
     - Decisions with the residue's sign
   * - -19.00
     - -0.9466
     - 1
     - 42.636
     - +0.34%
     - 0
     - 16 of 16
   * - -14.25
     - -0.7111
     - 3
     - 42.606
     - +0.14%
     - 0
     - 16 of 16
   * - -9.50
     - -0.4739
     - 5
     - 42.603
     - +0.11%
     - 0
     - 16 of 16
   * - -4.75
     - -0.2369
     - 6
     - 42.601
     - +0.06%
     - 0
     - 16 of 16
   * - +0.00
     - +0.0007
     - 8
     - 42.603
     - +0.07%
     - 0
     - 16 of 16
   * - +4.75
     - +0.2372
     - 10
     - 42.604
     - -0.03%
     - 0
     - 16 of 16
   * - +9.50
     - +0.4744
     - 12
     - 42.600
     - -0.06%
     - 0
     - 16 of 16
   * - +14.25
     - +0.7116
     - 14
     - 42.594
     - -0.09%
     - 0
     - 16 of 16
   * - +19.00
     - +0.9486
     - 15
     - 42.592
     - -0.14%
     - 0
     - 16 of 16

Every decision of the nine runs has the sign of the residue before it, and the measurement
found no decision fault, so the -19 mT point that read +2.21% and the -4.75 mT point that read
-0.97% on commit 7a739d7 are gone with the comparator's fix. The residue stays within 82
mV at every field, where it walked to -467 mV before. The points are schematic figures at tt.
The integrator's loss at each chopper change (about 1.2e-3 of the residue, doc/offset_budget.rst)
is still in these runs.

The whole-channel runs since then take the OTAs' parallel fingers and the amplifier cells'
capacitor units as single instances with ``m`` and ``mult`` (commit ae47641). On a run at tt
and +10 mT that moved the code by 0.003% of full scale, with the same 16 decisions, so the sweep
was not run again.

Earlier sweep
-------------

The same sweep on commit 7a739d7, before the comparator's fix (schematic, eight runs side by
side and the ninth after them, 32 minutes and 157 CPU-minutes):

.. list-table::
   :header-rows: 1

   * - Field (mT)
     - Code
     - Count of 16
     - DAC step (mV)
     - Error (% of full scale)
   * - -19.00
     - -0.9279
     - 6
     - 42.662
     - +2.21%
   * - -14.25
     - -0.7106
     - 3
     - 42.608
     - +0.19%
   * - -9.50
     - -0.4741
     - 4
     - 42.601
     - +0.09%
   * - -4.75
     - -0.2472
     - 6
     - 43.250
     - -0.97%
   * - +0.00
     - -0.0014
     - 8
     - 42.607
     - -0.14%
   * - +4.75
     - +0.2370
     - 10
     - 42.600
     - -0.05%
   * - +9.50
     - +0.4736
     - 12
     - 42.606
     - -0.14%
   * - +14.25
     - +0.7111
     - 13
     - 42.603
     - -0.14%
   * - +19.00
     - +0.9466
     - 15
     - 42.634
     - -0.34%

At -19 mT the comparator gave d = 1 in bits 4, 6, 9, 12 and 15 although the residue before each
was between -79 and -385 mV, and the residue walked down to -467 mV. At -4.75 mT bit 6, a d = 1
bit, moved the residue 7.6 mV too far. Both were decisions that flipped after the integrator
had taken them (doc/notes/comparator-decision-window.md). The output chopper was not involved,
since ICH is + on both sides of a bit boundary.

Two-point gain at the sign-off corners
--------------------------------------

The ``conversion`` row runs the whole channel at +10 and -10 mT at every corner, so its two
figures give the gain and the offset at each corner: the gain error is e(+10) - e(-10) and the
zero-field code is their mean, both in % of full scale. The same runs also give a per-bit
figure. Over a bit the integrator moves by S - R for d = 1 and S + R for d = 0, so the mean moves
of the bits with each decision give the signal S and the DAC step R, and S / R is the code with
no reliance on where the window starts or ends. The first bit after the integrator's reset is
left out of the per-bit figure (see below).

The present circuits, with the comparator that holds its decision from the start of PH2, the
reworked controller and the OTAs' parallel fingers as single instances, were run by ``signoff
run signoff/ranzo.toml`` in CI on a clean clone (schematic, commit 5e845b3). For the first time
both ff_cold runs finished, in about 74 minutes each with eight runs side by side.

.. list-table::
   :header-rows: 1

   * - Corner
     - e(+10 mT)
     - e(-10 mT)
     - Gain error
     - Zero-field code
   * - tt
     - -0.126%
     - +0.114%
     - -0.24%
     - -0.01%
   * - ss_hot
     - -0.041%
     - +0.053%
     - -0.09%
     - +0.01%
   * - ss_cold
     - -0.085%
     - +0.059%
     - -0.14%
     - -0.01%
   * - ff_cold
     - -0.128%
     - +0.089%
     - -0.22%
     - -0.02%

The gain is within the 0.75% budget at every corner. The CI run of commit c62e00b, on the
earlier comparator and controller, read -0.33%, -0.45% and -0.19% at tt, ss_hot and ss_cold.

Earlier run
-----------

The figures come from ``signoff run signoff/ranzo.toml`` in CI on a clean clone (schematic,
commit 18b84c9); the per-bit figures were read from that run's ``conversion.dat`` with the
functions of ``benches/conversion.py``.

.. list-table::
   :header-rows: 1

   * - Corner
     - e(+10 mT)
     - e(-10 mT)
     - Gain error
     - Zero-field code
     - Per-bit e(+10) / e(-10)
     - Per-bit gain error
   * - tt
     - -1.657%
     - +0.510%
     - -2.17%
     - -0.57%
     - -0.724% / +0.571%
     - -1.30%
   * - ss_hot
     - -0.336%
     - +0.321%
     - -0.66%
     - -0.01%
     - -0.335% / +0.321%
     - -0.66%
   * - ss_cold
     - -0.762%
     - +0.446%
     - -1.21%
     - -0.16%
     - -0.746% / +0.510%
     - -1.26%
   * - ff_cold
     - not finished
     - not finished
     -
     -
     -
     -

The gain is low by 0.7 to 1.3%, so the 0.75% budget holds only at ss_hot. The gain ratio does
not explain it: ``gain_ratio`` reads the adder 0.11% above the subtractor at tt, which would
raise the code. The 1:4 of the integrator is four copies of the signal cell, and the DAC step
agrees between the two fields of a corner to 0.05%. The parts still to be measured one by one
are the reference cells' transfer against the signal cell's (settling and switch charge at the
summing nodes) and the run's own numerical error: a tight run of ``channel`` at tt and +10 mT
(reltol 1e-4, 10 ns step limit, commit 6918ee1) read -0.283% where the committed settings read
-0.554% (see Whole-channel run time and its levers), so about a quarter of a percent of the
gain error at tt may be the simulator's.

The first bit after reset
-------------------------

In the run at tt and +10 mT the first bit after the integrator's reset moved the residue by
-28.0 mV where every other bit with the same decision moved by -21.5 mV, and bits 5 and 6 both
took d = 0 although the residue before bit 6 was +56.7 mV. Count plus residue follows the
integrator, so the figure carries the first bit's 6.4 mV (about 0.9% of full scale) and reads
-1.66%, which misses the 1.5% of ``conversion_typical``. None of the other five runs that
finished shows more than 0.4 mV on its first bit. A comparator decision against a 57 mV residue
is not a circuit event, so both look like the numerical latch swaps and solver errors described
in the notes on the whole-channel time step; they are not yet explained.
