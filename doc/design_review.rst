=============================
Design review of the channel
=============================

The plan was reviewed by working concrete cases through it at the worst corner
with real loads. The table below holds each finding that held, its severity,
the fix, and the bench or run that covers it. Findings DR-1 to DR-10 come from
the review of the plan, R2-1 to R2-4 from a second review of the plan,
R3-1 to R3-7 from the review of the first transistor cut, and R4-1 from a
check of the offset on the schematic core.

1. Findings
===========

The severity is high where the finding stops the channel from working, and
medium where it costs a limit.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - A divider reference pushes the diode-loaded output 60 mV off its design
       point, so A0 runs from 28 to 55 dB over corners.
     - high
     - ``vref_out`` and ``vref_in`` come from replicas of the amplifier's
       branches at their design current density.
     - ``amp_loop`` at every corner, which also prints the output level
       against ``vref_out``.
   * - DR-2
     - The diode load's linear range is a few millivolts, so a 35 mV ring
       loses 5 % of A0 and chirps.
     - medium
     - The amplifier's pair and output diode run in moderate inversion, and
       ring-down and tone stay at or under 30 mV peak. Both step polarities
       are fitted and judged.
     - ``ringdown`` (both polarities). The large-signal integrator transient
       is not run yet and is listed as pending.
   * - DR-3
     - The 10 MHz ripple is sampled at one fixed phase and eats the step.
     - high
     - A drain pole and two RC sections near 0.8 to 0.9 MHz leave under 1.2 %
       ripple. The wake benches take a carrier phase parameter.
     - ``envdet`` at every corner; ``make carrier-phase`` at tt.
   * - DR-4
     - The filter's own ring at fp from a start 73 mV off equilibrium counts
       as a wake.
     - high
     - Reset damps the pole to a Q near 2 and forces no node, so the filter
       settles in reset to its own equilibrium. Release still leaves a ring,
       because the offset from injected charge settles to another level
       without the damping capacitor. Since the dummy switches of the biquad
       it is about 4 mV peak at tt, a quarter of the threshold. ``env`` is
       referred to the carrier-free ``env_ref``.
     - ``wake_low`` and ``wake_high``, which count wakes from the start of the
       run, reset included.
   * - DR-5
     - A clock generator of kit delay cells and the sample count overrun CI.
     - high
     - ``gt_clkgen`` uses 44 own transistors with RC delays. Runs are sized
       from the CPU time of each bench.
     - The CPU time of each bench in the sign-off report.
   * - DR-6
     - With 40 fF units the switch noise at ``bp`` makes false wakes.
     - high
     - The unit is 100 fF and the threshold is ``vref_out`` + 15 mV.
     - ``noise`` (an estimate from .noise). The long false-wake run needs the
       model and is pending.
   * - DR-7
     - Hp at the nominal fp loses 1/sqrt(1 + (2Qd)^2) for a pole error d.
     - medium
     - fp, Q and Hp are budgeted together, and the tone fit starts 125 cycles
       after the tone.
     - ``tone`` at every corner.
   * - DR-8
     - Mid-rail switches are off at slow_cold.
     - high
     - Summing-side switches are NMOS near ``vref_in``, source-side switches
       are transmission gates sized for 15 kohm at slow_cold.
     - ``ringdown`` and ``tone`` at slow_cold, and ``make crossings``
       (Crossed corners, mismatch and speed, section 1).
   * - DR-9
     - C4 cannot carry the fine fp trim, and the paper's copy prints
       S(fp, C4) = -0.5.
     - medium
     - Fine fp trim is on C2 (3 fF steps). The solver derives every
       sensitivity from the transfer function.
     - ``tests/test_budget.py`` (sign of S(fp, C4)); ``benches/trim_codes.py``
       prints the step of each array.
   * - DR-10
     - The amplifier bench has no DC operating point.
     - high
     - ``amp_loop`` closes each loop at DC through a 1 GH inductor and reads A0
       above its corner.
     - ``amp_loop``, which prints the output level.
   * - R2-1
     - Shorting the integrating capacitors in reset leaves them 400 mV from
       equilibrium, so the filter rings and wakes by itself.
     - high
     - Reset shorts no capacitor and forces no node (see DR-4).
     - ``wake_low`` and ``wake_high``; the reset-release ring is part of the
       ``ringdown`` record.
   * - R2-2
     - No configuration checks the drawn biquad, so the extracted fp, Q and
       Hp limits could pass on the schematic.
     - high
     - ``gt_biquad`` is drawn with both amplifiers. ``signoff/biquad.toml``
       (kind analog) checks its DRC, LVS and extraction, and every bench
       of both configurations that holds the core simulates the extraction.
     - ``ringdown`` of ``signoff/biquad.toml``, and ``ringdown``,
       ``ringdown_mid`` and ``tone`` of ``signoff/channel.toml``, at every
       corner that their rows name.
   * - R2-3
     - A bias that never starts passes a settling measure taken against its
       own final value.
     - high
     - ``bias_start`` takes its target from a copy of the bias whose start is
       forced, checks it against the design current, and prints no
       ``settle_us`` when either ramp ends outside 5 % of it.
     - ``bias_start`` at every corner.
   * - R2-4
     - After its first wake the channel cannot be re-armed without a power-on
       reset.
     - medium
     - ``rst_n`` is the power-on reset combined with a re-arm pulse from the
       chip, of at least 30 us with the supply up, so that the filter settles
       in reset as it does at power-up.
     - ``rearm`` at tt wakes, re-arms for 30 us, rejects 0.7 fp and wakes
       again, judged by the rows ``rearm_first_wake``, ``rearm_cleared``,
       ``rearm_rejected`` and ``rearm_wakes_again``.
   * - R3-1
     - After trim fp is -0.48, +0.67 and -1.80 % at tt, slow_cold and
       fast_hot, and Hp -12.5 % at fast_hot is that error seen at the
       nominal frequency.
     - high
     - The Miller amplifier of R3-3, the followers of R3-4 and the cascode
       of Design failures, section 7.6. Section 7.1 there gives the runs of
       one factor at a time from fast_hot to typical and the spread after
       trim, within 0.05 % over the three corners. The droop run at 85 C is
       not run. ``clkgen`` prints the non-overlap and lead of the phases.
     - ``fp_trimmed``, ``q_trimmed`` and ``hp_trimmed`` at every corner,
       ``clock_nonoverlap`` and ``clock_lead`` from ``clkgen``.
   * - R3-2
     - The positive and negative ring-down steps differ by 0.9 % in fp,
       because a diode load's gain follows its output level.
     - high
     - The second stage drives a linear rppd load. ``amp_loop`` reads A0 at
       the ends of the output range of the keyed ``wake_fp`` run at tt,
       which ``wake_fp`` prints. ``ringdown_fit.py`` prints the fit's rms
       residual against the first peak, 0.029, 0.005 and 0.051 % of it at
       tt, slow_cold and fast_hot in the CI run named in the README's
       results. The large-signal integrator transient is not run.
     - ``amp_gain_spread`` and ``ringdown_polarity`` at every corner.
   * - R3-3
     - ``gt_amp`` is compensated by its load, with no Miller capacitor.
     - high
     - A Miller capacitor of 0.7 pF in series with a 10 kohm rppd nulling
       resistor, which tracks 1/gm of the second stage because the bias
       current is a PTAT voltage over rppd. The pair runs in weak
       inversion.
     - ``amp_gain_first``, ``amp_gain_second``, ``amp_pm_first`` and
       ``amp_pm_second`` at every corner, each amplifier in both of its
       phases.
   * - R3-4
     - A switched charge left on ``vref_in`` or ``vref_out`` at a sampling
       instant is a ratio error of C4, C5 or C6.
     - high
     - Both references leave ``gt_bias`` through source followers of about
       3 kohm with 3.76 pF. ``reference_residual.py`` fits the level of each
       reference at the falls of p1 and p2 against v1, ``bp`` and the input.
     - ``reference_residual`` at every corner.
   * - R3-5
     - The noise at ``bp`` was 4.4 mV rms at tt, so the threshold sat at 2.3
       sigma after the offsets.
     - high
     - ``noise`` prints its five largest contributors and a kT/C sum. A
       3.76 pF capacitor on each replica node of ``gt_bias`` filters the
       replica path, which roughly halves the estimate. Six attempts are
       recorded, and what is left would need a larger capacitor unit, so
       ``noise_margin`` stays open in ``signoff/pending`` (Design failures,
       section 7.10). The comparator's input pair is 128 um2 a device, and
       ``comp_offset`` prints its offset over 30 seeds.
     - ``noise_margin`` at every corner, ``comparator_offset`` at tt, and
       ``envdet_step`` and ``envdet_ripple`` at every corner.
   * - R3-6
     - A whole-channel run took 12 CPU minutes, against 4 planned.
     - medium
     - Every deck prints ngspice's ``rusage``. ``wake_fp`` ends once
       ``wake`` rises, and the tone and ring-down records are shortened to
       what their fits need. The biquad configuration rings down the core
       alone, with phase sources in place of ``gt_clkgen``, so it no longer
       repeats the channel's ring-down. The whole-channel decks take a
       20 ns step ceiling and a truncation-error factor of 14, and
       ``make speed-check`` runs them without, at every corner.
     - The CPU table of README section 2.
   * - R3-7
     - The leaf schematics were device tables typed out by scripts, and the
       comparator load and the clock and bias fixture were repeated in four
       decks.
     - low
     - ``gt_amp``, ``gt_bias``, ``gt_comp``, ``gt_envdet`` and ``gt_clkgen``
       are drawn in xschem, and the decks share
       ``benches/biquad_fixture.spice``.
     - ``make netlists``, which every CI run builds.
   * - R4-1
     - The offset was judged on the extraction alone, and the schematic
       missed it.
     - high
     - One-contact 0.4 um dummies. The schematic carries the extracted
       phase couplings.
     - ``offset`` of ``signoff/schematic.toml``; ``make offset-corners``.

