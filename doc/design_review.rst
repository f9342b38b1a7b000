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
       at tt on the schematic of the first cut; neither has been rerun on the present
       circuits.
   * - 2
     - Amplifier output offsets ride on a leaky integrator: a +, -, +, - chop leaves excursions
       O, 0, O, 0 and a 66 dB integrator leaks about 410 uT, 1.3 mT at 3 sigma.
     - serious
     - Spin order 0, 90, 270, 180 degrees with chop and integrator chop +, -, -, +; ``ota_int``
       keeps 80 dB at ss_hot.
     - ``offset`` with 12 mismatch samples at tt: mean 84.5 uT, sigma 208.0 uT (commit
       d8b8b2f), so the row misses (pending). ``stability`` prints ``ota_int``'s DC gain:
       99.1 dB at tt, 94.8 dB at ss_hot.
   * - 3
     - The subtractor settles 2.3 times slower than the adder, so the gain ratio moves 1.4 to
       1.8%.
     - serious
     - Both amplifiers meet the same closed-loop time constant; the subtractor's first stage
       has about six times the adder's gm.
     - ``gain_ratio`` at every corner: at most +0.090% (ss_hot). ``settling`` prints the
       subtractor beside the adder: 318 ns against 202 ns at tt, 440 against 280 ns at
       ss_hot.
   * - 4
     - The adder's settling budget had no margin (566 ns at ss_hot with a 60 degree second
       pole).
     - serious
     - tau at most 40 ns at ss_hot and 25 ns at tt, second pole above 2 beta GBW.
     - ``settling`` (row ``adder_settling``): 202 ns at tt, 280 ns at ss_hot, 203 ns at
       ss_cold and 146 ns at ff_cold. ``stability`` gives the amplify-phase margins.
   * - 5
     - Controls changed on the edge that ends the phase using them, adding about 150 mT with
       the Hall sign at ss_cold.
     - serious
     - The controller is clocked from ``clockgen``: phase 1 controls change at the rising edge
       of phase 2 and the reverse, at least 5 ns from either end of the phase that uses them.
     - Every whole-channel run prints the least control-edge margin (``edge_margin_ns``) and
       fails under 5 ns; see finding 20.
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
     - ``noise``: 190.2 uT rms at tt, an estimate from .noise plus kT/C. The model's dynamic
       range is not built yet (pending).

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
     - Superseded by finding 22 of the first cut's review: OVR marks a window whose bits are
       all equal, and only windows of 128 bits or more short the integrator after it.
     - The controller's bench on the model (``logic``) reads 19, 19.5 and 19.8 mT at WSEL 16
       within 0.001% of full scale with no short, and OVR only on windows that are really all
       equal; ``logic_bench`` is met with 0 failures (``signoff sim``, commit 96d207c).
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
     - The revised plan keeps a one-clock short, and a TEST or WSEL change restarts the window
       with the next decision, so the dropped integration belongs to no counted bit. After a
       saturated window of 128 bits or more the short erases the next window's first
       integration, and that window counts from its second (R10).
     - The controller's bench checks every restart (312 changes at 104 offsets inside a bit) and
       that the bit after a saturation short moves exactly 7/8 of a bit. A TEST entry on
       transistors with 1 mV of subtractor offset is not simulated (``review_test_entry`` in
       ``signoff/pending``).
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

Findings of the first cut's review
----------------------------------

The first cut was read again as at a design review, and the plan was revised. Findings 12 to 28
are listed with the change made and the run that covers each. Unless a line says otherwise, the
figures come from the CI run of commit 18b84c9 on the schematic. Findings 22, 23 and 26 are
covered by the controller's bench, its reset test and its flow.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - Mid-rail transmission gates are nearly off at ss_cold (109 kOhm for a W = 2/4 gate at
       VDD/2), so nothing converts there.
     - serious
     - ``bias`` sets VCMI near 0.45 V and VCMO near 0.55 V; the OTAs have lvt PMOS input
       pairs, the switches are single NMOS and the comparator has PMOS inputs.
     - At ss_cold ``gain_ratio`` reads +0.047%, ``channel`` -0.12% and +0.07% of full scale at
       +10 and -10 mT, and ``selftest`` -0.26% of the quarter-scale code (CI run of commit
       c62e00b). At ss, -40 C and 1.62 V with low R and C the short benches hold after the OTAs'
       common-mode fix (``doc/crossings.rst``).
   * - 13
     - Plate-side NMOS switches are nearly off at 0.7 V at ss_cold.
     - serious
     - The spin matrix's sense switches and the bottom-plate park are ``nfet_01v8_lvt``, sized at
       0.7 V and ss_cold.
     - ``channel`` at ss_cold as under 12; the crossings in ``doc/crossings.rst``.
   * - 14
     - The gain ratio followed three nearly equal time constants and moved -1.57% at ss_hot.
     - serious
     - The subtractor is five adder cells and the reference branch four signal cells, switches
       and wire loads included.
     - ``gain_ratio``: 0 at tt, +0.093% at ss_hot, +0.047% at ss_cold, -0.037% at ff_cold (CI
       run of commit c62e00b).
   * - 15
     - ``ota_int``'s common-mode loop had 31 to 38 degrees, its output sat at the rail after
       reset, and ``ota_add`` latched at ff_cold.
     - serious
     - The CMFB steers at most half the load and starts from a defined level; the bottom plates
       are parked in phase 2.
     - ``stability``: least common-mode margin 69.0 deg (ss_hot), ``ota_int`` at least 71.2 deg
       (ff_cold). ``startup``: 0 us at every corner. ``channel`` converts at ss_hot (-0.21% and
       +0.24%); at ff_cold it does not finish within 30 minutes (pending). All from the CI run
       of commit c62e00b.
   * - 16
     - ``settling``, ``gain_ratio`` and ``stability`` took their references from ideal sources.
     - serious
     - Every bench takes VBN, VBP, VCMI and VCMO from ``bias``.
     - The three benches instantiate ``bias``.
   * - 17
     - Settling was judged against its own end value.
     - serious
     - The final value comes from the same netlist with phase 2 held for 5 us, and the error at
       450 ns is printed.
     - ``settling``: the adder settles in 209, 286, 211 and 150 ns (tt, ss_hot, ss_cold,
       ff_cold), the subtractor in 326, 449, 349 and 237 ns (CI run of commit c62e00b). The
       planted fault (12 pF in place of the adder OTA's 2 pF) is caught in the same run. The
       extracted adder alone settles in 243, 418 and 173 ns at tt, ss_cold and ff_cold, and at
       ss_hot its held output drifts too much for a figure (pending).
   * - 18
     - Stability was measured on hand-made copies of the networks.
     - serious
     - The real adder, subtractor and integrator netlists with their choppers and the
       comparator as load, phases held, with a probe inserted at each OTA's output stage.
     - ``stability``: least differential margin 74.6 deg (ss_hot), ``ota_int`` DC gain
       95.1 dB at ss_hot (CI run of commit c62e00b).
   * - 19
     - ``gain_ratio`` mixed a step into one side only.
     - moderate
     - The plates are driven through ``hall_plate`` and ``spin_matrix`` with the per-clock +, -,
       -, + pattern, and each gain is taken over whole spinning cycles.
     - ``gain_ratio`` as under 14; the drift between the cycles before and after the field step
       is at most 0.007%.
   * - 20
     - The control-edge check could not fail and was never run.
     - serious
     - Every whole-channel run measures each control edge against the phase that uses it, and
       its measurement fails under 5 ns. ``edges.sp`` is removed.
     - ``channel``: least margin 9.7 ns at tt, 11.9 ns at ss_hot and 14.3 ns at ss_cold, and
       ``selftest`` 7.4 ns at ff_cold (CI run of commit c62e00b); ``channel`` at ff_cold does not
       finish. The unit tests plant an edge inside its phase and an IRST inside the window,
       and both must fail.
   * - 21
     - ICH changed inside phase 1, and a 10 ns transfer delay in the integrator hid a 1.6%
       step error.
     - serious
     - ICH is a phase-1 control set at the rising edge of phase 2, and the transfer delay is
       gone.
     - The edge measurement of finding 20 includes ICH.
   * - 22
     - The overload rule by bits tripped on legal fields.
     - serious
     - OVR marks a saturated window, and only windows of 128 bits or more short the integrator.
     - The controller's bench on the model: 25 mT then 10 mT at WSEL 16 and 128, and 19, 19.5
       and 19.8 mT. OVR marks the saturated windows, 16-bit windows are never shorted, at 128
       bits the readings are right from the first window after the field returns, and the
       recovery at WSEL 16 after 3 ms at 25 mT takes 429.8 us (``logic_bench`` met, 0 failures,
       ``signoff sim``, commit 96d207c).
   * - 23
     - TEST, WSEL and the reset release were asynchronous.
     - moderate
     - Two phase-2 flip-flops on TEST and WSEL, taken at a bit boundary; reset release
       synchronised.
     - The controller's bench changes TEST, WSEL and both together at 104 offsets inside a bit
       (on each phase 2 edge, +-1 ps, +-1 ns and a 125 ns grid): 312 restarts for 312 changes,
       and every later window has one mode and one length. The reset test drives 70 releases
       against the phases and reads no X or Z output (``logic_reset`` met, commit 96d207c).
   * - 24
     - The offset budget left out the mean.
     - serious
     - Mean at most 100 uT and 3 sigma at most 200 uT, with a share for each mechanism.
     - ``residual_offset`` over 12 samples at tt: mean -32.0 uT, within its 100 uT share, and
       sigma 143.6 uT, twice its 67 uT (CI run of commit c62e00b), so the row misses (pending).
       ``doc/offset_budget.rst`` gives each mechanism's trial run and the three mends; the best
       figure is 407.8 uT (commit 5f0029e).
   * - 25
     - CI took 96 minutes and 583 CPU-minutes.
     - serious
     - ``offset`` runs 2 bits and ``selftest`` 8; the levers are measured one by one in
       ``doc/notes/channel-cpu-levers.md``.
     - The README gives each bench's CPU-minutes from the named run. The whole run still
       needs more than 200 CPU-minutes (374 in the CI run of commit c62e00b, pending), and ``doc/notes/channel-cpu-levers.md``
       records each lever tried.
   * - 26
     - The two phase clocks were not declared as such in the flow.
     - moderate
     - Two clocks with their real waveforms.
     - ``flow`` declares PH1 and PH2 as two clocks (PH1 high 0 to 490 ns, PH2 500 to 990 ns),
       d's input delay from the PH2 rise, and output delays that hold each control 5 ns from
       the phase that uses it. Routed, setup slack 447.9 ns, hold slack 0.29 ns and no route
       violation at the slow and fast corners with a 5% derate (``signoff sim``, commit 96d207c).
   * - 27
     - Plate settling was understated, and weak sense switches that differ by phase leave the
       plate offset uncancelled.
     - moderate
     - Restated as a common gain error; per-phase switch mismatch is one of the offset
       mechanisms.
     - ``residual_offset``; ``channel`` at ss_cold.
   * - 28
     - No bench measured the code's absolute gain, about +2% at tt in the first cut.
     - serious
     - An absolute-gain budget of 0.75% at every corner.
     - ``doc/transfer.rst`` takes the gain from ``conversion`` at +10 and -10 mT: low by 0.33%
       at tt, 0.45% at ss_hot and 0.19% at ss_cold (CI run of commit c62e00b), within the
       budget. ``make sweep`` (commit 7a739d7) holds 0.2% from -14.25 to +14.25 mT but
       reads +2.2% at -19 mT (pending).

Findings of the corners landing's review
----------------------------------------

The landing that closed most corners and drew the adder was read again. Findings 29 to 31 and
the revised plan's R6 and R10 are covered by the comparator, the whole-channel measurement, the
controller and its bench. Findings 32 to 38 and 41 and the cases R7 to R9 concern the drawn
channel and are not covered yet; each stands in ``signoff/pending`` under the key named. Unless
a line names another run, the figures are from ``signoff sim`` on the schematic at commit
96d207c or its circuits.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The comparator's core stayed regenerated and its SR latch followed it through the whole
       of PH2, so D could flip at the integrator's latch window; the sweep read +2.21% at
       -19 mT and -0.97% at -4.75 mT.
     - serious
     - The core ends its strobe once the SR latch holds the decision, and the latch listens
       only from the rise of PH2 until an RC window closes (34 ns at tt, 24 to 49.5 ns over
       the corners), so D is frozen until the next strobe.
     - ``channel`` fails on a D edge more than 50 ns after a strobe and on a decision against a
       residue over 50 mV. At tt, -19 mT now reads +0.338% and +10 mT -0.125%, with no late or
       wrong decision (commit ca0950c circuits). ``make sweep`` is recorded in
       ``doc/transfer.rst``. The window's short end at ff_cold stands in pending
       (``comparator_window_ff_cold``).
   * - 30
     - SS, SR, D and ICH were measured against PH1 only, so a D edge 2 ns before PH2 falls
       read a 10 ns margin.
     - serious
     - The measurement also holds them 5 ns from the latch window (from the fall of PH2E to
       the fall of PH2), and compares D at the window's close with the controller's capture.
     - Unit tests plant an edge inside the latch window, a late D edge, a wrong decision on a
       large residue, a capture that differs and an unresolved strobe, and each must fail.
       At tt the least latch-window margin is 488 ns and no capture differs.
   * - 31
     - ``conversion`` was not judged at ff_cold, and the whole-channel time-outs had no
       headroom.
     - serious
     - Every whole-channel bench's time-out is at least twice its slowest run with eight side
       by side: 140 minutes for ``channel`` (ff_cold takes about 65) and 80 for ``selftest``.
     - ``conversion`` is met at ff_cold in the CI run of commit 3c2f702 (-0.119% and +0.093%),
       each run taking about 64 minutes with the model beside it. The README gives the CI run's
       times; the whole run took 78.1 minutes.
   * - 32
     - The subtractor's estimated wire loads are 60 times smaller than the drawn adder cell's.
     - serious
     - Loads from the extraction, couplings kept as couplings.
     - Not covered yet (``subtractor_loads``).
   * - 33
     - No whole-channel figure covers the drawn adder.
     - serious
     - The adder as a leaf cell with its layout key.
     - Not covered yet (``adder_in_channel``).
   * - 34 to 37
     - Summing nodes on the MIM's metal-3 plate, gate bars contacted at one end, differential
       nets routed apart, and no centroid check.
     - serious and moderate
     - Plates turned, straps, paired routes and a centroid assertion in the script.
     - Not covered yet (``adder_layout_repairs``).
   * - 38
     - The integrator's output chopper loses about 1.2e-3 of the residue at each ICH change.
     - serious
     - Cut the loss tenfold while both of ``ota_int``'s stages stay chopped.
     - Not covered yet (``integrator_chopper_loss``). With the comparator fixed, the sweep's
       +-19 mT points read +0.34% and the value in ``doc/transfer.rst``.
   * - 39
     - ``selftest`` never compares COUNT.
     - moderate
     - State the gap.
     - ``selftest`` still runs 8 bits of a 16-bit window and reads count plus residue; the
       controller's count over a closed 1024-bit test-mode window is checked on the model
       (COUNT 640, 0.00% off). The gap stands in pending (``selftest_count``).
   * - 40
     - The review table claimed cover that did not exist.
     - moderate
     - Pending rows, the controller's rework, figures with their runs.
     - R3's transistor case and the two review benches stand in pending
       (``review_test_entry``, ``review_benches``); findings 22, 23 and 26 are covered by the
       controller's bench, reset test and flow.
   * - 41
     - The plate source loses its headroom at ss, -40 C, 1.62 V with low R.
     - moderate
     - More headroom, or a bias that does not follow poly R.
     - Not covered yet (``plate_source_cold_crossing``).
   * - R6
     - A self-resetting core strobed at the end of PH1 would be back in reset before a latch
       that listens only in PH2, so d would never change.
     - blocking
     - The strobe and the latch's window both start at the rise of PH2, and each whole-channel
       run counts strobes left unresolved when the window closes.
     - Every whole-channel run fails on an unresolved strobe. None was found in the CI runs of
       commits 5e845b3 and 3c2f702 at any corner, and in the comparator's own bench every strobe
       resolved within 3.1 ns at the four corners.
   * - R7
     - A chopper at ``ota_int``'s first-stage output leaves the second stage's offset
       unchopped.
     - serious
     - Chop both stages, and cut the loss per change by another route.
     - Not covered yet (``integrator_chopper_loss``).
   * - R8
     - Extracted loads lumped to fixed nodes lose the charge that couples to the cell's own
       bottom plates.
     - serious
     - Copy the capacitances net to net, plate 1 and plate 2, P and N apart.
     - Not covered yet (``subtractor_loads``).
   * - R9
     - ``channel``, ``selftest`` and ``offset`` alone fill the CPU budget.
     - serious
     - Shares from measured times.
     - The README gives each bench's CPU-minutes from the CI run; the budget is still missed
       (``ci_cpu_minutes``).
   * - R10
     - IRST set at the rise of PH1 erases the next window's first integration.
     - minor
     - That window starts one clock later and counts from its second integration.
     - The controller's bench checks that the bit after a saturation short moves exactly 7/8 of
       a bit and that count plus residue follows (``logic_bench`` met).
   * - R11
     - A supply ramp of 1 us or less at 1.98 V and -40 C leaves the bias oscillating.
     - serious
     - A start-up injector weaker than the loop current.
     - ``startup`` judges 10, 1 and 0.1 us ramps at every corner: at most 1.38 us.
