Crossing corners
================

The sign-off corners pair slow devices with high resistors and capacitors and fast devices with
low ones. The bias currents follow the resistors, so a corner where the devices and the passives
pull the other way can be harder than any sign-off corner. Before the corners count as closed,
each block's shortest bench is run once at four such crossings, outside CI:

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

ss at 1.62 V and -40 C with high R and C is the sign-off corner ss_cold itself, so its crossing
takes low R and C. The short benches cover every block: ``startup`` holds ``bias``,
``plate_source`` and ``hbridge``; ``settling`` the adder and the subtractor with their OTAs and
``clockgen``; ``stability`` all three OTAs, the integrator and the comparator as load;
``gain_ratio`` ``spin_matrix`` and ``plate_source``. The whole channel is not run at the
crossings.

``make crossings`` runs them, one crossing at a time, with the corners of
``benches/crossings.limits.toml`` and the benches of ``signoff/ranzo.toml``. The runs below were
made by ``signoff sim`` of that configuration on the schematic of commit bc7f1e7, whose circuits
are those of commit 6918ee1.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (limit of its row)
     - ss_cold_low_rc, before the OTA fix
     - ff_hot_low_vdd
     - ss_low_rc
     - ff_high_rc
   * - Plate current (250 uA nominal)
     - 311 uA
     - 263 uA
     - 333 uA
     - 196 uA
   * - Bias settling after the ramp (5 us)
     - 0 us
     - 0 us
     - 0 us
     - 0 us
   * - Least VDD - V(ICOIL) in start-up
     - 1.38 V
     - 1.32 V
     - 1.55 V
     - 1.58 V
   * - Least differential margin (45 deg)
     - no operating point, see below
     - 70.0 deg
     - 72.4 deg
     - 80.1 deg
   * - Least common-mode margin (45 deg)
     - no operating point
     - 62.9 deg
     - 60.7 deg
     - 75.7 deg
   * - ``ota_int`` DC gain
     - not measured
     - 89.0 dB
     - 99.3 dB
     - 98.0 dB
   * - Adder settling to 0.01% (450 ns)
     - fails, see below
     - no figure, see below
     - 141 ns
     - 283 ns
   * - Subtractor settling to 0.01%
     - fails
     - no figure
     - 223 ns
     - 448 ns
   * - Gain ratio against tt (0.3%)
     - fails, see below
     - -0.013%
     - -0.021%
     - +0.029%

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

The four short benches at this crossing were run again on the circuits of commit 79224f8
(``signoff sim build/crossings.toml startup stability settling gain_ratio --corner
ss_cold_low_rc``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure (limit of its row)
     - ss_cold_low_rc, commit 79224f8
   * - Plate current and bias settling
     - 311 uA, 0 us
   * - Least VDD - V(ICOIL) in start-up
     - 1.38 V
   * - Adder, subtractor and integrator output common mode in PH1
     - 0.628, 0.631 and 0.597 V
   * - Least differential margin (45 deg)
     - 72.7 deg
   * - Least common-mode margin (45 deg)
     - 72.3 deg
   * - ``ota_int`` DC gain
     - 100.3 dB
   * - Adder settling to 0.01% (450 ns)
     - 128 ns
   * - Subtractor settling to 0.01%
     - 210 ns
   * - Gain ratio against tt (0.3%)
     - -0.017%

The other three crossings have not been run again with the changed OTAs.

**ff_hot_low_vdd: junction leakage moves the held output.** With fast devices at 125 C the
held adder output drifts by 0.32 uV during the 5 us hold, and the summing-node leakage ramps it
during the amplify phase too. The settling bench then has no stable final value to 0.01%
(0.53 uV), so it prints no settling time; against the held value the adder is 0.026% away at
450 ns. At the sign-off corner ss_hot, also 125 C, the drift is 0.019 uV. Whether the ramp
matters to the conversion is a question for the whole channel at that crossing, which has not
been run. It stands in ``signoff/pending``.

Not run
-------

The whole-channel benches (``channel``, ``selftest``, ``offset``) are not run at the crossings.
