==============================
Layout of the biquad core
==============================

``layout/gt_biquad.tcl`` draws the core ``gt_biquad`` of
``spice/gt_biquad.spice`` in Magic: both amplifiers, every capacitor,
switch, dummy, transmission gate and trim bit, and the reset inverter, with
every port labelled on metal in the top cell. It places the kit's devices
through Magic's device procedures and draws every wire and via itself.
``make layout`` writes ``build/gds/gt_biquad.gds`` and
``build/gds/gt_amp.gds``, which are never committed, and
``make layout-picture`` draws ``doc/layout_biquad.png`` from the first.

.. image:: layout_biquad.png

1. Floor plan
=============

The core measures 381.2 um by 105.2 um, 40,106 um2. The blocks lie from
west to east as the following table gives. A channel of Metal3 tracks runs
under the whole core, and Metal2 or Metal4 drops join each block to its
tracks. The amplifier outputs ``v1`` and ``out`` run at the channel's
bottom, each beside a supply track, and the phase lines run together at its
top.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Block
     - Arrangement
   * - amplifier 1
     - ``gt_amp``, mirrored so that its input pair faces the array
   * - integrator 1
     - C1, Ch1 and C4 as half units in the row C1 Ch1 C4 C4 Ch1 C1, one
       centroid for all three, inside a ring of 18 dummy units on vss; the
       five C4 trim bits above the array with their switches facing it;
       the summing-side switches xs1a to xs1c with their dummies west of the
       array, their phase lines on the far side
   * - transmission gates
     - the ten ``gt_tgate`` of C3, C4, C5, C6 and the reset in one bank
       under integrator 2's capacitors
   * - integrator 2
     - C2, Ch2, C3, C5, C6 and CD as single devices in one row, top plates
       on ``x2`` joined by TopMetal1 bridges; the summing-side switches
       under C2; C3's trim row between CD and C2, C2's over C2
   * - amplifier 2
     - ``gt_amp`` as drawn

Each amplifier is 52.4 um by 67.4 um. Its NMOS rows sit in a substrate
ring, MN1 and MN2 interleaved in one 18-finger array and MN3 in the middle
of MN6's. The input pair has its own N-well, tied to ``tail``, with units
in the order A B B A A B B A A B and a dummy at each end. The PMOS current
sources sit in a second N-well ring, with MPB's fingers in the middle of
MPT's row. RL is 14 rppd segments of 20 um in series and RZ one more in the
same array, and CC lies on the east side.

2. Capacitors
=============

The LVS of the sign-off merges parallel MIM devices and compares their
total area, for units of equal and of unequal size, so the netlist keeps one
device for each capacitor while the layout draws units. The following table
gives the drawn devices against the netlist.

.. list-table::
   :header-rows: 1
   :widths: 30 22 26 22

   * - Capacitor
     - Netlist side
     - Drawn
     - Area error
   * - C1, Ch1
     - 8.11 um
     - two of 5.73 um
     - -0.16 %
   * - C4
     - 7.621 um
     - two of 5.39 um
     - +0.04 %
   * - C2, Ch2, C3, CD
     - as the netlist
     - one device each
     - none
   * - C5
     - 31.52 um
     - two of 16.56 um by 30 um
     - +0.01 %
   * - C6
     - 7.47 um
     - as the netlist
     - none
   * - trim bits
     - 1.24 um to 5.605 um
     - on the generator's 10 nm grid
     - +0.56 % at most

C5 is two devices because the kit's MIM generator draws no side above
30 um. Integrator 2 uses single devices rather than unit arrays, because
about 29 unit plates on ``x2`` would add to its wiring, while C2, C3 and C4
are trimmed and the MIM mismatch at these areas is 0.12 % or less.

3. Checks
=========

CI builds the layout and runs the checks in the following table on it.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Check
     - What it judges
   * - ``drc`` of ``signoff/biquad.toml``
     - the kit's KLayout deck
   * - ``lvs``
     - netgen against ``build/netlist/gt_biquad.spice``, the hand-written
       core with ``gt_amp`` and ``gt_tgate`` and without the estimated wire
       loads
   * - ``pex``
     - Magic's capacitance extraction, which the core's ring-down simulates
   * - ``layout/rules.py``
     - LU.b and the space beside wide lines, measured by the project itself

The CI run named in the README's results gives each figure. ``rules.py``
has its own known-answer layouts in ``tests/cases/rules/``, whose README
records the four cases that the kit's deck judges otherwise: two N+ areas
partly beyond 20 um of their tie, a P+ area without a contact taken as a
tie, and two wide Metal2 lines 0.23 um apart.

4. Summing nodes
================

The architecture keeps the wiring of each summing node under 15 fF. The
drawn core misses that on all four, as the following table gives, summed
from the netlist that ``signoff extract signoff/biquad.toml gt_biquad``
writes from the committed script. The schematic's estimates were 10 fF on
each.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Net
     - Wiring
     - Largest parts
   * - x1
     - 27.5 fF
     - vss 14.2, ci1 3.9, vref_in 2.7, s4 1.7, n1 1.4 fF
   * - x2
     - 40.1 fF
     - vss 17.7, sd 7.1, s5 3.9, s3 2.5, vref_in 2.1 fF
   * - n1
     - 21.7 fF
     - vss 8.7, amplifier 1's tail 4.1, ci1 2.1, vref_in 2.1 fF
   * - n2
     - 16.2 fF
     - vss 6.2, amplifier 2's tail 3.9, vref_in 1.7 fF

On ``x2`` the metal of its ten switches, C3's trim bus, the TopMetal1
bridges and the plate edges of five capacitors make up most of it. No phase
line couples more than 0.21 fF into any summing-side node. Each dummy has
its gate contact on the side of the phase lines alone, so that an inverted
phase couples about as much as an early one, and the hand-written core
carries these couplings as wire loads (Design failures, section 8.12).
``signoff/pending`` holds the wiring aim as open.

5. Extracted netlist
====================

``make extraction`` runs ``signoff extract`` and then
``layout/merge_fingers.py``, and writes the netlist that both
configurations simulate. Magic's netlist is flat and gives each gate
finger its own transistor, 392 devices against the 160 that LVS matches,
with 994 wiring capacitors of 1275 fF in all. The script joins the
fingers of one size between the same nets into one instance with m equal to
their count and the mean junction areas and perimeters, which the kit's
model multiplies back, and keeps every capacitor, resistor and net as Magic
wrote them. The 314 transistors become 132 instances, 210 devices in all.
Each device is named after its nets, such as
``xn_out_ibias2_xamp2_s6``, so that the device breakdown of the noise bench
names a place in the circuit. The sign-off's ``pex`` check takes the
netlist only where it matches the schematic and holds at least half of
Magic's capacitance.

``signoff sim`` of the biquad configuration's ring-down at tt, on the core
of commit 75f2bc6 with the codes then chosen on the schematic, gave
fp -0.553 % and Q -12.7 % on the merged netlist in 2.7 CPU minutes, and
-0.356 % and -14.0 % on Magic's own in 6.3, both at reltol 1e-4. At that
tolerance the ring-down of the biquad configuration is not one damped sine
(Design failures, section 8.8), and at 1e-5 the merged netlist gave
fp -0.44 % and Q -12.8 %, which the channel's deck, at 1e-4, also gave on it
(-0.43 % and -13.4 %). Merging therefore moves no figure beyond what the
tolerance does, and it halves the time.

That Q error was the wiring in parallel with C6, which Design failures,
section 8.7 traces. C6 is now drawn at 7.47 um in place of the 8.075 um
centred on the schematic, 14 % less capacitance, and the trim codes are
chosen again from the typical extraction, as the page "Trim codes of the
biquad" records.
