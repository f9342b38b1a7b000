Crossing corners
================

The sign-off corners pair slow devices with high resistors and capacitors and fast devices with
low ones. The bias currents follow the resistors, so a corner where the devices and the passives
pull the other way can be harder than any sign-off corner. The highest supply at -40 C with
typical passives is another, where the bias start-up is at its fastest. Before the corners count
as closed, each block's shortest bench is run once at six such crossings, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD
     - Temperature
     - R and C
   * - ss_cold_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_hot_low_vdd
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_low_rc
     - ss
     - 1.80 V
     - 27 C
     - low
   * - ff_high_rc
     - ff
     - 1.80 V
     - 27 C
     - high
   * - tt_cold_high_vdd
     - tt
     - 1.98 V
     - -40 C
     - nominal
   * - ff_cold_nominal_rc
     - ff
     - 1.98 V
     - -40 C
     - nominal

ss at 1.62 V and -40 C with high R and C is the sign-off corner ss_cold itself, so its crossing
takes low R and C. The short benches cover every block: ``startup`` holds ``bias``,
``plate_source`` and ``hbridge``; ``settling`` the adder and the subtractor with their OTAs and
``clockgen``; ``stability`` all three OTAs, the integrator and the comparator as load;
``gain_ratio`` ``spin_matrix`` and ``plate_source``. The whole channel is not run at the
crossings.

``make crossings`` runs them, one crossing at a time, with the corners of
``benches/crossings.limits.toml`` and the benches of ``signoff/ranzo.toml``. The results below
were made by ``signoff sim`` of that configuration on the schematic: ss_cold_low_rc on commit
79224f8, the other three on commit 95d266e, both after the OTA fix described below and before the
clock generator's hold-off change and the integrator's chopper reorder. The three later crossings
were run together as ``signoff sim build/crossings.toml startup stability settling gain_ratio
--corner ff_hot_low_vdd,ss_low_rc,ff_high_rc``; their stability runs ran into the bench's
10-minute limit on a loaded machine and were run again alone with the same command for
``stability``. Every figure at the two crossings at 1.98 V and -40 C, and the bias settling row
at all six, is from commit 28e2ffd (``signoff sim build/crossings.toml startup`` at the six
crossings, then ``stability settling gain_ratio`` at the two at 1.98 V).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (limit of its row)
     - ss_cold_low_rc
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
     - tt_cold_high_vdd
     - ff_cold_nominal_rc
   * - Plate current (250 uA nominal)
     - 311 uA
     - 263 uA
     - 333 uA
     - 196 uA
     - 256 uA
     - 238 uA
   * - Bias settling after a 10 / 1 / 0.1 us ramp (5 us)
     - 0 / 0.78 / 0.92 us
     - 0 / 0.74 / 0.94 us
     - 0 / 0.64 / 0.82 us
     - 0 / 0.90 / 1.08 us
     - 0 / 0.62 / 0.80 us
     - 0 / 0.62 / 0.80 us
   * - Least VDD - V(ICOIL) in start-up
     - 1.38 V
     - 1.32 V
     - 1.55 V
     - 1.58 V
     - 1.78 V
     - 1.81 V
   * - Least differential margin (45 deg)
     - 72.7 deg
     - 69.9 deg
     - 72.3 deg
     - 80.1 deg
     - 80.5 deg
     - 80.4 deg
   * - Least common-mode margin (45 deg)
     - 72.3 deg
     - 64.7 deg
     - 63.1 deg
     - 75.7 deg
     - 75.4 deg
     - 74.9 deg
   * - ``ota_int`` DC gain
     - 100.3 dB
     - 90.0 dB
     - 99.4 dB
     - 98.3 dB
     - 101.7 dB
     - 101.0 dB
   * - Adder settling to 0.01% (450 ns)
     - 128 ns
     - no figure, see below
     - 145 ns
     - 293 ns
     - 176 ns
     - 194 ns
   * - Subtractor settling to 0.01%
     - 210 ns
     - no figure
     - 229 ns
     - 465 ns
     - 287 ns
     - 310 ns
   * - Gain ratio against tt (0.3%)
     - -0.017%
     - -0.007%
     - -0.022%
     - +0.031%
     - -0.024%
     - -0.025%

Every row that judges these blocks holds at the six crossings except the adder's settling at
ff_hot_low_vdd. The subtractor's settling, printed beside the adder's, passes 450 ns at
ff_high_rc. Its error at 450 ns is 0.014% there, and its 1.32 mV output enters the loop as a
reference that the comparator only has to resolve in sign, so we do not count it as a miss.

Findings
--------

**ss_cold_low_rc: the adder and subtractor OTAs lost their common mode.** With low resistors
the bias currents rise by about a quarter (the plate current is 311 uA), and at -40 C and
1.62 V the clocked stability run of commit bc7f1e7 found both adder outputs at 1.10 V against a
VCMO of 0.64 V. ``settling`` and ``gain_ratio`` failed there too. Two causes added up. The CMFB's
reference and sense nodes sat near 0.95 V, where its lvt NMOS switches no longer conduct, so
the refresh capacitors kept a stale charge. And the first-stage loads, copied from VBP through a
narrow diode, ran 7% strong against the fixed half of the tail, which pushed the steered half
40% above its rest current. Both OTAs now have transmission gates on the sense side, and take
their loads and CMFB reference from the tail's own diode through a load diode in the loads'
model bin (doc/notes/ota-add-crossing-common-mode.md).

**ff_hot_low_vdd: junction leakage moves the held output.** With fast devices at 125 C the
held adder output drifts by 0.57 uV during the 5 us hold, and the summing-node leakage ramps it
during the amplify phase too. The settling bench then has no stable final value to 0.01%
(0.53 uV), so it prints no settling time. At the sign-off corner ss_hot, also 125 C, the drift
is 0.03 uV. Whether the ramp matters to the conversion is a question for the whole channel at
that crossing, which has not been run. It stands in ``signoff/pending``.

Not run
-------

The whole-channel benches (``channel``, ``selftest``, ``offset``) are not run at the crossings.
