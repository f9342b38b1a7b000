Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. Each finding below was worked as a concrete case, and the plan carries the fix. A second
reading of the plan added five cases (R1 to R5 below), which were checked against the circuit
and the controller as built. The last column names the test or run that covers each finding and
what it showed; "not run yet" means the part or the bench is not built, and the case stands on
the pending list.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Plate mismatch leaks B into the reference when the coil reverses only once a bit: about
       0.5 e of full scale per window at 10 mT (1.7% at e = 3%), and +5.9% of the test code with
       10 mT outside at e = 1%.
     - serious
     - A bit spans two spinning cycles (8 clocks) and the coil reverses once a cycle, so every
       term that c multiplies sums to zero inside a bit.
     - ``channel`` runs with the plates' sensitivities 2.5% above and below nominal at every
       corner; ``make review_imbalance`` (S I apart by 3% at 10 mT) gave +1.13% of full scale and
       ``make review_field`` (test mode with 10 mT outside) +0.48% of the quarter-scale code, both
       at tt on the schematic.
   * - 2
     - Amplifier output offsets ride on a leaky integrator: a +, -, +, - chop leaves excursions
       O, 0, O, 0 and a 66 dB integrator leaks about 410 uT, 1.3 mT at 3 sigma.
     - serious
     - Spin order 0, 90, 270, 180 degrees with chop and integrator chop +, -, -, +; ``ota_int``
       keeps 80 dB at ss_hot.
     - ``offset`` with 12 mismatch samples: mean 151 uT, sigma 233 uT, so the row misses
       (pending). ``stability`` prints ``ota_int``'s DC gain: 83.5 dB at tt, 81.1 dB at ss_hot.
   * - 3
     - The subtractor settles 2.3 times slower than the adder, so the gain ratio moves 1.4 to
       1.8%.
     - serious
     - Both amplifiers meet the same closed-loop time constant; the subtractor's first stage
       has about six times the adder's gm.
     - ``gain_ratio`` at every corner: -1.57% at ss_hot, so the row misses (pending).
       ``settling`` prints the subtractor beside the adder: 351 ns against 157 ns at tt.
   * - 4
     - The adder's settling budget had no margin (566 ns at ss_hot with a 60 degree second
       pole).
     - serious
     - tau at most 40 ns at ss_hot and 25 ns at tt, second pole above 2 beta GBW.
     - ``settling`` (row ``adder_settling``): 157 ns at tt, 256 ns at ss_hot, 480 ns at ss_cold
       and 489 ns at ff_cold (pending). ``stability`` gives the amplify-phase margins.
   * - 5
     - Controls changed on the edge that ends the phase using them, adding about 150 mT with
       the Hall sign at ss_cold.
     - serious
     - The controller is clocked from ``clockgen``: phase 1 controls change at the rising edge
       of phase 2 and the reverse, at least 5 ns from either end of the phase that uses them.
     - ``make edges`` prints each control edge's margin (``min_margin_ns``): 11.8 ns at tt,
       14.5 at ss_hot, 16.2 at ss_cold and 9.5 at ff_cold, all above 5 ns.
   * - 6
     - The decision was captured on its own strobe edge, so a window's count was one bit off its
       residue.
     - serious
     - d is captured at the next rising edge of phase 1; a window counts the decisions of its
       own bits.
     - ``channel`` and ``selftest`` compare the controller's COUNT with the decisions read at
       the strobes that bound the same bits and fail on any difference; they agree in every run
       at tt.
   * - 7
     - A 32-bit test window cannot resolve 3% of the quarter-scale code.
     - moderate
     - WSEL selects 16, 128, 1024 or 8192 bits; production test uses 1024.
     - The controller's bench with a 1024-bit test window on the model: not built yet
       (pending).
   * - 8
     - No H-bridge switch conducts 25 mA while VDD ramps, so ICOIL has no path.
     - moderate
     - ICOIL is applied only with VDD in range and after reset; reset closes a diagonal in
       both bridges.
     - ``startup`` prints ``icoil_margin_v`` (VDD minus V(ICOIL), least over the run): at least
       1.29 V at every corner.
   * - 9
     - Overload or a missing coil current winds the integrator up for several windows.
     - moderate
     - A long run of equal decisions raises OVR and shorts the integrator for one whole bit
       (see R1 and R3).
     - The Icarus smoke run drives an ideal loop past full scale and sees OVR rise. The controller's
       bench on the model, overload then 10 mT, is not built yet (pending).
   * - 10
     - Twenty 8-minute whole-channel runs filled the CI budget.
     - moderate
     - The model is to live in ``channel``; start-up is 10 us; faults aim at short benches.
     - CI wall time and the time of one whole-channel run are stated in the README.
   * - 11
     - The noise budget was thinner than stated, and the 43 dB dynamic-range stretch row is out
       of reach.
     - moderate
     - Budget restated at 165 uT; the stretch row prints as unmet until a quieter reference
       exists.
     - ``noise``: 206.2 uT rms at tt, an estimate from .noise plus kT/C, which misses 200
       (pending). The model's dynamic range is not built yet (pending).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With overload judged on a window of equal bits, 19.5 mT and a 16-bit window trip OVR
       every second window and the bitstream reads 18.75 mT.
     - serious
     - Overload no longer depends on WSEL: OVR rises and the integrator is shorted only after
       1024 equal decisions in a row.
     - Fixed in the controller. The controller's smoke run in Icarus (``make rtl-smoke``) holds
       an ideal loop at code 0.975 with 16-bit windows for 40 windows: 632 ones of 640 and no
       OVR. The controller's own bench on the model is not built yet (pending).
   * - R2
     - The plan's bench plate put 1 kOhm from each contact to the centre, so the bias path was
       1 kOhm, not the required 4 kOhm; with the real plate an NMOS bias switch has under 0.6 V
       of drive at ss_cold and the plate loses its current.
     - serious
     - The bench plate has 1 kOhm in series with each contact of the 2 kOhm bridge (4 kOhm
       between opposite contacts); the bias switches of ``spin_matrix`` are PMOS.
     - Every bench uses the 4 kOhm plate. ``startup`` shows the plate current at every corner.
   * - R3
     - A one-clock integrator short at TEST entry or overload drops one integration out of a
       chopping pattern and leaves a false charge of several counts.
     - serious
     - The short lasts one whole bit, from one comparator strobe to the next, and the window
       starts after it.
     - Fixed in the controller. The Icarus smoke run checks that a TEST entry drops exactly eight
       integrations in a row, and every whole-channel run starts from such a one-bit short. A
       TEST entry with a 1 mV subtractor offset on transistors is not simulated yet (pending).
   * - R4
     - Identical bench plates let every row pass with the coil reversal broken.
     - serious
     - ``channel`` and ``selftest`` use plates 2.5% above and below nominal sensitivity with
       offsets of 10 mT and -7 mT.
     - ``channel`` and ``selftest`` at every corner.
   * - R5
     - Switch charge at the integrator's summing nodes is never chopped when ch(p) is applied at
       the tracking inputs (about 250 to 310 uT against 300 uT).
     - serious
     - The sign of each branch is applied in phase 1 between the summing-side switches and the
       summing nodes, so that charge alternates with the chop sign and cancels over a cycle.
     - ``offset`` with 12 mismatch samples.
