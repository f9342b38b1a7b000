Offset budget
=============

The channel cancels the plate offset by spinning and every offset behind the plates by chopping,
both in the pattern +, -, -, + over a spinning cycle, so whatever survives inside one bit is the
residual offset. It is judged by the ``residual_offset`` row on ``offset.offset_ut``: the whole
channel at zero field, with the plates 2.5% apart in sensitivity and plate offsets of 10 and
-7 mT, converts 2 live bits after start-up, and the mean plus 3 sigma over 12 mismatch samples
at tt must stay within 300 uT. The code is count plus integrator residue, with the DAC step
taken from the same two bits.

Scale
-----

Full scale is 5.4 fC of reference charge a clock, so 1 aC a clock on the integrating capacitor
is 3.7 uT. In the units the runs print, one bit moves the residue by the DAC step of about
43.2 mV with C_I at 1 pF, so 1 mV of residue left over a 2-bit window is 231 uT, and 1 mV of
error in every bit is 463 uT. From commit d4925f2 on, C_I is 2 pF, the step is about 21.6 mV
and both figures double. Every run below names its commit.

Budget by mechanism
-------------------

The limit is split into a mean of at most 100 uT and a 3 sigma of at most 200 uT (a sigma of
67 uT). Each mechanism below has a share of both. The sigma shares add in power to 62 uT, and
the mean shares add to 100 uT.

The computed value is a hand estimate from the kit's threshold mismatch,
sigma(V_T) = A / sqrt(W L) with A = 3.36 mV um for ``nfet_01v8``, 5.46 mV um for
``nfet_01v8_lvt`` and 10.9 mV um for ``pfet_01v8_lvt``. The MIM capacitors match to 0.02% per
1 pF unit in the kit, which makes every capacitor-ratio term negligible here, and the kit has no
mismatch of overlap capacitance.

The measured value comes from a trial run with one known perturbation in a scratch copy of the
generated deck. Every trial starts from mismatch sample 1 (seed 1) at tt, so its figure is
compared with that sample's own figure, and the change divided by the perturbation is the
sensitivity. The sensitivity times the kit's sigma for that device is the measured share.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 20 28 12

   * - Mechanism
     - Mean share (uT)
     - Sigma share (uT)
     - Computed
     - Trial and sensitivity
     - Measured sigma (uT)
   * - Charge of the sign switches at the integrator's summing nodes when SS, SR or d change
     - 15
     - 25
     - 7.6 aC of channel-charge mismatch per switch (W = 0.5, L = 0.15, 12.3 mV) at each
       toggle; toggles pair up within a bit, so at most about 1 aC a clock per switch, 16 uT
       over the 20 sign switches
     - ``sign_vth_50mv``: V_T of the signal cell's straight switch ``Xga`` raised by 50 mV,
       -22.7 uT, so 0.45 uT/mV and 5.6 uT per switch
     - 11 (the signal cell's 4 switches), 25 if the reference cells' 16 are alike
   * - Charge of the transfer switches at the summing side, every clock
     - 15
     - 25
     - the same 7.6 aC per switch every clock, cancelled as far as the sign that follows it
       alternates; 10% left gives 9 uT over the 10 transfer switches
     - ``xfer_vth_50mv``: V_T of reference cell 0's ``Xxp`` raised by 50 mV, +1.1 uT, so 0.02 uT/mV
     - 0.8 (10 switches)
   * - Gain difference between the chop states times the chopped amplifier output offset
     - 10
     - 40
     - input offsets of 0.45 mV (adder pair, 1200 um^2) and 0.31 mV (subtractor pair,
       2400 um^2), 7.8 and 5.5 mV at the outputs; 0.1% of asymmetry on the adder alone would
       be 29 uT
     - ``ota_add_5mv``: +20.5 uT for 5 mV at the adder's OTA input, 4.1 uT/mV;
       ``ota_sub_1mv``: -26.6 uT for 1 mV at the subtractor's OTA input, 27 uT/mV
     - 1.8 (adder), 8.4 (subtractor)
   * - Memory of the previous spinning phase at the plate and summing nodes
     - 50
     - 10
     - the plate node keeps 0.8% of its last phase (100 ns in 480 ns at tt); the +, -, -, +
       pattern cancels that to first order
     - ``plate_offset_20mt``: plate 1 offset from 10 to 20 mT, +0.6 uT, so 0.06 uT/mT and
       about 0.2 uT for the bench's plates
     - none (the plate offsets are fixed)
   * - Integrator leak acting on the comparator offset
     - 5
     - 25
     - ``ota_int`` keeps 98.8 dB at tt, a leak of 5.7e-5 a clock; on a 13 mV comparator
       offset (pair of 1.4 um^2 each) that is 2.8 uT
     - ``cmp_10mv_x1``: 10 mV at the comparator's input, +106 uT, because it flipped the
       first decision from 0 to 1; the leak itself is below the runs' resolution
     - 53
   * - Mismatch between the spin phases' sense switches
     - 5
     - 15
     - 2.2 mV of V_T sigma (W = 40, L = 0.15 lvt) moves a 40 Ohm switch by 0.1 Ohm in 2 kOhm,
       far below 1 uT at tt
     - ``sense_vth_50mv``: V_T of plate 1's phase-0 plus switch raised by 50 mV, -0.6 uT, so
       0.01 uT/mV
     - under 0.2 (16 switches)
   * - Loss at each ICH change, acting on the residue of the 2-bit window
     - (none)
     - (none)
     - not in the plan; a loss of 1.6e-3 of the residue at each of the four ICH changes of a bit,
       on a residue that stays on one side of zero over the window, reads as plus or minus
       60 uT with the sign of the first decision
     - ``order_nomm``: mismatch off, first decision set by 10 mV at the comparator, +61.6 and
       -64.7 uT (da4779e), +39.3 and -34.2 uT (5f0029e), +20.9 and -18.6 uT (d4925f2);
       ``order_s2``: sample 2, +391.8 and -146.8 uT (da4779e)
     - 63 without mismatch, 270 in sample 2 (da4779e)
   * - Input offset of ``ota_int``, through the integrator's choppers
     - (none)
     - (none)
     - pair of 160 um^2 each, 1.2 mV of offset; the choppers cancel it over a cycle
     - ``ota_int_1mv_x1``: 1 mV at ``ota_int``'s input, +35 uT, 35 uT/mV; ``ota_int_1mv_nomm``:
       the same without mismatch, +21.5 uT/mV (da4779e)
     - 43
   * - Charge of the adder's sampling switches, straight against chopped
     - (none)
     - (none)
     - bottom-plate sampling leaves only the settling through each switch (W = 20 lvt, 3.2 mV)
     - ``adder_sample_vth_50mv``: V_T of the adder's ``xm_s1n_s`` raised by 50 mV, +13.7 uT,
       so 0.27 uT/mV and 0.9 uT per switch
     - 2.5 (8 switches)

Runs
----

Every run below is schematic, at tt, 1.8 V and 27 C, with the ``offset`` deck. Up to the CI
run the circuits are those of commit 6918ee1 (the product files were unchanged up to da4779e).
The trials are scratch copies of a generated deck and never touch the product.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Run
     - What was run
     - Figure
   * - 12 samples, xtrtol 3
     - ``signoff sim signoff/ranzo.toml offset --corner tt --samples 12``, commit 6918ee1
     - 11 figures; sample 8 failed with one decision in its window. Over the 11: mean 94 uT,
       sigma 202 uT, mean plus 3 sigma 698 uT
   * - 12 samples, xtrtol 1
     - the same command with ``-j 1``, commit d8b8b2f, for samples 1 to 8; samples 9 to 12 ran
       from the decks that command generates (seed 9 to 12, its own simulator start-up file),
       two at a time, and the same measurement read them
     - 12 figures: mean 84.5 uT, sigma 208.0 uT, mean plus 3 sigma 708.7 uT
   * - 12 samples in CI
     - ``signoff run signoff/ranzo.toml`` in CI, commit 18b84c9 (xtrtol 1, and the harness's
       KLU with ``pivrel=0.1``)
     - the row's figure: mean 85.1 uT, sigma 207.3 uT, mean plus 3 sigma 707.1 uT
   * - Sample 8 to 19.8 us
     - the generated deck of sample 8 with the comparator's nodes saved, at xtrtol 3 and 1
     - at 3 the latch swaps at 19.504 us as in the 12-sample run; at 1 it holds
   * - Trials at xtrtol 3
     - sample 1's deck with one perturbation each: ``ota_add_5mv``, ``plate_offset_20mt``,
       ``xfer_vth_50mv``, ``sign_vth_50mv``, ``adder_sample_vth_50mv``, ``sense_vth_50mv``
     - against sample 1's own 28.0 uT at xtrtol 3
   * - No mismatch
     - sample 1's deck with the kit's mismatch switched off, xtrtol 3
     - 91.9 uT, with decisions 1, 0 (the comparator met a residue of exactly zero)
   * - Trials at xtrtol 1
     - the same with ``ota_sub_1mv``, ``cmp_10mv_x1``, ``ota_int_1mv_x1``
     - against sample 1's own 36.2 uT at xtrtol 1
   * - Decision order, no mismatch
     - sample 1's deck of da4779e with the kit's mismatch off and +10 or -10 mV in series with
       the comparator's input (``order_nomm``), and the same with 1 mV more at ``ota_int``'s
       input (``ota_int_1mv_nomm``); repeated with the integrator of 5f0029e and of d4925f2
     - first decision 1 and 0: +61.6 and -64.7 uT (da4779e), +83.1 uT with the 1 mV, +39.3 and
       -34.2 uT (5f0029e), +20.9 and -18.6 uT (d4925f2)
   * - Decision order, sample 2
     - sample 2's deck of da4779e as generated, with a few more nodes saved, and with -15 mV in
       series with the comparator's input (``order_s2``)
     - first decision 1: +391.8 uT; first decision 0: -150.1 and -146.8 uT
   * - 12 samples, mend 1
     - ``signoff sim signoff/ranzo.toml offset --corner tt -j 3``, commit 5f0029e, 75.9
       CPU-minutes
     - mean 91.8 uT, sigma 105.3 uT, mean plus 3 sigma 407.8 uT
   * - 12 samples, mend 2
     - the same command with ``-j 2``, commit d4925f2 (C_I of 2 pF), stopped after sample 2
     - sample 1: 185.9 uT; sample 2: no figure, both decisions 1 against a residue of -18.6 mV

Two more trials at xtrtol 3 (5 mV at the subtractor's OTA and 10 mV at the comparator) lost a
decision to the same latch swap and gave no figure, so both were repeated at xtrtol 1 with the
numbers above. The figures of one sample at xtrtol 3 and 1 differ by 2 to 65 uT (36.2 against
28.0 uT for sample 1, -349.4 against -284.6 uT for sample 12), so each trial is compared only with
a run at its own setting, and changes of a few uT are at the edge of what a trial resolves.

Result on 12 samples
--------------------

.. list-table::
   :header-rows: 1
   :widths: 10 15 10 15 10 15

   * - Sample
     - offset_ut (uT)
     - Sample
     - offset_ut (uT)
     - Sample
     - offset_ut (uT)
   * - 1
     - 36.2
     - 5
     - 223.1
     - 9
     - 112.3
   * - 2
     - 392.6
     - 6
     - 108.8
     - 10
     - 316.4
   * - 3
     - -22.1
     - 7
     - 241.0
     - 11
     - 160.4
   * - 4
     - -151.2
     - 8
     - -53.8
     - 12
     - -349.4

Over the 12 samples at xtrtol 1 the mean is 84.5 uT, the sample sigma 208.0 uT and the mean
plus 3 sigma 708.7 uT, so the row misses its 300 uT by a factor of 2.4. The mean is inside its
100 uT budget, and the sigma is 3.1 times its 67 uT. Every window held one decision of each
kind. Against the first cut (mean 151 uT, sigma 233 uT) the redesign cut the mean but hardly
the sigma.

Mends
-----

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 36

   * - Change (commit)
     - Mean (uT)
     - Sigma (uT)
     - Mean plus 3 sigma (uT)
     - Kept
   * - none (18b84c9, CI)
     - 85.1
     - 207.3
     - 707.1
     -
   * - integrator chopper order: input chopper opens before the output chopper swaps and closes
       after it, both after the sign switches (5f0029e)
     - 91.8
     - 105.3
     - 407.8
     - yes; settling, stability and startup at tt and ss_cold unchanged, channel at tt and
       +10 mT -0.133% (was -1.66%)
   * - C_I of 2 pF on top of it (d4925f2)
     - (none)
     - (none)
     - (none)
     - no: sample 2 gave a window of one decision, because the comparator's offset now exceeds
       the halved residue swing; reverted in 9976a82
   * - comparator strobe that ends once a side has regenerated (b390598)
     - (none)
     - (none)
     - (none)
     - no: stopped after 4 samples for lack of time; with the same first decision they moved by
       at most 2.5 uT, and one sample turned its first decision over

The 12 samples of each run are different draws, because a change of the netlist moves the
mismatch draws of every device after it, so only the statistics compare.

What the trials show
--------------------

Before the mends the trials accounted for about 73 uT of sigma when their shares are added in
power, against about 200 uT over the samples. The order of the window's two decisions turned
out to carry most of the rest. Three things stand out.

The first decision of the window is set by the comparator's offset. The integrator leaves reset
within 3 mV of zero, the comparator pair has 13 mV of offset sigma, and the figure of sample 1
moved by 106 uT when 10 mV at the comparator's input turned its decisions from 0, 1 into 1, 0.
The order trials show why. The first bit after reset moves the residue by less than the second
bit with the same decision, whichever decision it is (by 0.27 mV without mismatch), and the
difference sits in the four clocks that follow a change of ICH. Each change loses about 1.6e-3
of the residue, and over the window the residue stays on one side of zero, so the loss reads as
an offset with the sign of the first decision. In sample 2 it was worth plus or minus 270 uT,
so in that sample the order alone set most of the figure. Over a long window at zero field the
residue swings to both sides and the term averages out. The note on the decision order has the
waveforms. Mend 1 reordered the integrator's choppers and sign switches inside the latch window,
which cut the order term to plus or minus 37 uT without mismatch and the sigma over 12 samples
from 207 to 105 uT. In those 12 samples a fit of the figure to the reset residue (the
``ota_int`` offset) and the first decision gives 23 uT per mV and plus or minus 19 uT, and
leaves a sigma of 99 uT that no trial has isolated yet.

The input offset of ``ota_int`` gives 35 uT/mV in sample 1 and 21.5 uT/mV without mismatch,
about 25 to 43 uT of sigma, although its choppers follow the +, -, -, + pattern. The plan has no share for it, because it assumed that every
offset behind the chopper cancels inside a bit.

The amplifiers' own offsets and the charge of their switches are small. The adder's OTA offset
leaves 0.006% of its output offset in the code, far inside the 0.03% that the plan asked of the
chop states, and the subtractor's OTA, the transfer switches, the adder's sampling switches and
the memory of the plate offset together stay under 10 uT. The spin matrices' sense switches add
well under 1 uT at tt. The sign switches of the signal cell
give 11 uT, or 25 uT if the reference cells' switches behave alike.

The DAC step itself varies from 40.1 to 49.3 mV between samples, with the plate current, which
moves with the bias. The code is ratiometric to first order, so this does not count as offset,
and the measurement takes the step from the same run.

What was not run
----------------

Only tt was run. No trial perturbed the reference cells' sign switches, the spin matrices' bias
switches, the H-bridges, the clock generator's non-overlap, the integrator's reset switch or the
comparator's latch devices. Without mismatch and at xtrtol 1 the two orders give +61.6 and
-64.7 uT (da4779e), so the systematic part is about -2 uT, and the mean of 85 to 92 uT over
the samples comes from mismatch. In the 12 samples of mend 1 the six windows that began with
d = 1 average 128 uT and the six that began with d = 0 average 56 uT, so the mean is not the
comparator favouring one first decision. Its source is not found. No mend was tried on the
amplifiers, because the trials put their share below 10 uT of sigma, and the terms that
dominate lie in the integrator, ``ota_int`` and the comparator.
