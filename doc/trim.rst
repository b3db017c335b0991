=========================
Trim codes of the biquad
=========================

The biquad carries a 5-bit binary array on each of C2, C3 and C4. Code 16,
bit 4 alone, is mid code, where each capacitor has the value that the netlist
was centred on. This page records how the committed codes of
benches/trim_codes.spice were chosen. The production trim procedure is not
written yet.

1. Arrays
=========

The step of one code below is printed by ``benches/trim_codes.py`` from the
exact sensitivities of the ideal pole at the capacitors that the netlist
builds at mid code.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14

   * - Array
     - One code
     - Range from mid code
     - fp step
     - Q step
     - Hp step
   * - C2
     - 3.0 fF
     - -48 to +45 fF
     - -0.145 %
     - +0.100 %
     - -0.079 %
   * - C3
     - 2.5 fF
     - -40 to +37.5 fF
     - 0
     - 0
     - +0.933 %
   * - C4
     - 2.5 fF
     - -40 to +37.5 fF
     - +1.156 %
     - +1.156 %
     - +0.627 %

C2 carries the fine fp trim, C4 the coarse fp and Q trim, and C3 the gain.

2. Typical trim
===============

The input is the typical ring-down and tone of the extracted core of
commit e0c117a with every array at mid code, in the channel's decks. The
ring-down comes from ``signoff sim`` of ``ringdown_mid`` at tt, which gave
fp -0.200 % and Q +0.017 % for the positive step, and fp -0.200 % and
Q -0.054 % for the negative step. The tone comes from ``signoff sim`` of
``tone`` at tt on a copy of the project whose deck holds the mid-code
subcircuit in place of the chosen one, which gave Hp +5.869 % at the
nominal fp. The mean of the two steps is the input, so that the trim
centres the two polarities.

The table below gives the input and the output of the search.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Set
     - fp
     - Q
     - Hp at nominal fp
   * - Measured at mid code
     - -0.200 %
     - -0.019 %
     - +5.869 %
   * - Predicted at C2 15, C3 9, C4 16
     - -0.055 %
     - -0.119 %
     - -0.383 %

The search refers the Hp error to the actual pole through the detuning
2Q dfp/fp, predicts every one of the 32768 code sets to first order, and
keeps the set with the smallest worst error against its share of the
after-trim budget (fp 0.6 %, Q 3 %, Hp 3.9 %). The figures that the chosen
codes give at each corner are those of ``ringdown`` and ``tone`` in README
section 2. ``benches/amp_loop.sp`` holds the same codes in its capacitor
networks, typed by hand.

3. Reproduction
===============

The codes are written by::

    python3 benches/trim_codes.py -0.200 -0.019 5.869

which reads the capacitors from spice/gt_biquad.spice and rewrites
benches/trim_codes.spice.
