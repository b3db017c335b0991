=====================================
Crossed corners, mismatch and speed
=====================================

This page records the runs that CI does not make: the crossed corners, the
offset samples at the two outer corners, fp and Q over mismatch seeds, and
the whole-channel decks without their speed settings. Each was run once by
the make target named in its section, and its figures come from that run's
printout. Sections 1 and 2 were run on the design of commit e0c117a, which
drew the summing-side dummies of the core again. The next commit changed
only the offset bench's check of a run that stops, which moves no figure of
a run that ends. Section 3 was run on the design of commit 1a7edc7, before
the dummies changed, and its figures are not yet repeated on the present
core. The drawn core is simulated as its extraction, and section 2 also
runs the schematic core.

1. Crossed corners
==================

``make crossings`` runs each block's shortest bench once at the four
crossings of ``signoff/crossings.toml``, without mismatch. The crossings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.08 V
     - -20 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs, the slow_cold corner with the fast passives
   * - ff_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs, the fast_hot corner with the slow passives

Every block works at every crossing, and every row that these benches
carry is met there, so no crossing needed a mend or a row of its own. On
the extraction the biquad's output offset without mismatch stays within the
offset row's 5 mV at every crossing. The following table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss_hot
     - ff_cold
     - ss_bcs
     - ff_wcs
   * - bias settling
     - 1.86 us
     - 1.47 us
     - 1.64 us
     - 0.95 us
   * - clock non-overlap
     - 13.33 ns
     - 8.54 ns
     - 10.37 ns
     - 11.04 ns
   * - delayed-phase lead
     - 12.00 ns
     - 7.70 ns
     - 9.19 ns
     - 10.34 ns
   * - envelope step
     - 17.33 mV
     - 25.60 mV
     - 22.70 mV
     - 22.20 mV
   * - envelope ripple
     - 0.39 %
     - 0.81 %
     - 0.80 %
     - 0.40 %
   * - biquad output offset, extracted, no mismatch
     - +0.07 mV
     - -0.09 mV
     - +0.16 mV
     - -1.45 mV
   * - comparator offset, no mismatch
     - 0.03 mV
     - 0.03 mV
     - 0.03 mV
     - 0.03 mV

Over the four crossings both amplifiers keep A0 between 40.17 and
41.06 dB, the phase margin with the first integrator as load at least
82.6 deg and with the second at least 66.0 deg (ss_bcs), and A0 within
2.84 % over the output range (ss_bcs). ``amp_loop`` picks its output range
by the supply, so the three crossings at 1.08 V use that of slow_cold and
ff_wcs that of fast_hot.

2. Offset at the outer corners
==============================

``make offset-corners`` runs the 30 offset samples of CI's tt rows at
slow_cold and fast_hot, on the extraction (``signoff/channel.toml``) and on
the schematic core with its estimated wire loads
(``signoff/schematic.toml``). The following table gives what they gave.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 58

   * - Corner
     - View
     - Samples
     - Offset
   * - slow_cold
     - extracted
     - 29 of 30
     - -0.19 to +1.51 mV, mean +0.85 mV, sigma 0.59 mV, so mean and
       3 sigma span -0.91 to +2.60 mV; sample 18 stopped in its operating
       point
   * - slow_cold
     - schematic
     - 30 of 30
     - +0.12 to +1.70 mV, mean +1.16 mV, sigma 0.39 mV, so mean and
       3 sigma span -0.01 to +2.32 mV
   * - fast_hot
     - extracted
     - 30 of 30
     - -2.67 to -0.61 mV, mean -1.51 mV, sigma 0.51 mV, so mean and
       3 sigma span -3.05 to +0.03 mV
   * - fast_hot
     - schematic
     - 30 of 30
     - -1.29 to +0.51 mV, mean -0.44 mV, sigma 0.44 mV, so mean and
       3 sigma span -1.76 to +0.88 mV

Both views meet the offset row's 5 mV at fast_hot, and the schematic meets
it at slow_cold. On the extraction at slow_cold the stopped sample leaves
the row unmeasured although the other 29 meet it, and the figures there
depend on the state that the run starts from (Design failures, section
8.13). ``signoff/pending`` holds that item.

3. fp and Q over mismatch seeds
===============================

``make fp-mismatch`` runs the channel's ring-down at tt for ten fixed
mismatch seeds with the committed codes. Without mismatch it gives fp
-0.101 % and Q -0.06 %. Over the seeds fp has a mean of +0.056 % and a
standard deviation of 0.333 %, and Q a mean of -0.04 % and a standard
deviation of 0.26 %, so the mismatch of the drawn capacitors and amplifiers
moves the pole by about a third of its 1.0 % limit with the codes of the
typical part. The following table gives each sample, as the mean of the two
step polarities.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Sample
     - fp error
     - Q error
   * - 1
     - +0.256 %
     - -0.19 %
   * - 2
     - -0.261 %
     - -0.33 %
   * - 3
     - -0.237 %
     - +0.09 %
   * - 4
     - +0.517 %
     - +0.05 %
   * - 5
     - -0.239 %
     - -0.47 %
   * - 6
     - -0.288 %
     - -0.22 %
   * - 7
     - -0.093 %
     - +0.29 %
   * - 8
     - +0.055 %
     - +0.04 %
   * - 9
     - +0.598 %
     - +0.31 %
   * - 10
     - +0.251 %
     - +0.05 %

4. Speed settings of the whole-channel decks
============================================

``make speed-check`` runs ``wake_fp``, ``wake_low``, ``wake_high`` and
``rearm`` at every corner with a 5 ns step ceiling and a truncation-error
factor of 7 in place of the decks' 20 ns and 14. It takes about 150 CPU
minutes, and it was not run on this design, so the speed settings are not
yet shown to move no figure by a tenth of its row's limit.
``signoff/pending`` holds it. ``wake_fp`` keeps a truncation-error factor
of 7, because at 14 it stopped at fast_hot on the extracted core (Design
failures, section 8.11).
