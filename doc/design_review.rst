Design review of the I/Q slice
==============================

The plan of the I/Q slice was reviewed before any design work, and a second
set of cases was filed against it later. Every finding is listed here with the
case that fails, its severity, the fix taken (or the reason for none) and the
test or run that covers it. Where that test does not exist yet, the row of
``signoff/pending`` that holds it is named. No limit of the specification was
changed by any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - ``Rin || Rf`` (8 kohm) with the gate capacitance of the input pair
       (190 to 510 fF) puts a pole at 34 to 120 MHz, on top of the 30 to
       53 MHz loop crossover. The phase margin falls below 50 degrees and
       fails at ff -40 C even with an ideal second stage.
     - A lead capacitor ``Cf = Rin Cin / Rf`` across each ``Rf``, with
       ``Cin`` from the ``cgg`` column of the gm/ID tables. The sizer's
       phase-margin prediction includes the feedback-node pole.
     - Not built yet. ``iq_slice:spec:phase_margin`` (``loop_gain`` on the
       extracted amplifier at ff -40 C) and ``algorn:prediction``.
   * - DR-2
     - high
     - In ``loop_gain`` with only ``bb_cap`` on the capacitor nodes, no DC
       current flows in ``Rin`` and ``Rf``. The OTA input sits at ``vcm``,
       the pair is starved, the bench reads about 88 degrees, and the
       quarter-Cc fault passes.
     - Each capacitor node gets 110 ohm to 0.25 V beside ``bb_cap``. The
       bench prints the OTA input common mode and the tail current.
     - Not built yet. ``iq_slice:spec:phase_margin`` and
       ``faults:comp_cap_quarter``.
   * - DR-3
     - high
     - ``supply`` with the LO held in one phase leaves the Q capacitor nodes
       floating, so the Q pair is starved and the current reads one tail
       low (0.3 to 0.6 mA).
     - ``lo_0`` and ``lo_90`` are held high together, and both OTAs print
       their input common mode.
     - Not built yet. ``iq_slice:spec:ota_current``, with a one-time
       comparison against the average current of a conversion transient.
   * - DR-4
     - high
     - Conversion tones that stop at 16 MHz never reach the -3 dB point
       (17 to 27 MHz over the corners), so the bandwidth row fails
       everywhere.
     - Tones every 3 MHz from 1 to 43 MHz on a 1 us window, interpolation
       between the bracketing tones, and no crossing reported as a failure.
     - Not built yet. ``iq_slice:spec:bandwidth``.
   * - DR-5
     - high
     - CI does not close on two cores: about 200 ngspice runs at 10 s of
       model loading each, and an extracted slice of about 430 devices with
       5 ohm switches in 7 um fingers.
     - A budget of 90 CPU-minutes for ``.ci/run``, an 8 ohm switch target,
       an extracted slice under 200 devices, per-run times read from the
       sign-off report at each landing.
     - The timed ``mixer`` transient on the extracted ``iq_mixer`` (144
       CPU-seconds at tt) and its device count (144), in the iq_mixer notes,
       section Measured figures. The mixer's 144 devices leave 56 for both
       amplifiers under the 200-device budget. ``.ci/run`` prints its total
       CPU time.
   * - DR-6
     - medium
     - The common-mode loop lies inside ``if_ota``, so no probe between
       cells opens it, and with the error amplifier driving the whole load
       it keeps only about 40 degrees.
     - Sense network and error amplifier in their own cell ``if_cmfb``,
       joined at ``cmc``. The error amplifier drives one segment of each
       load.
     - Not built yet. ``iq_slice:spec:cm_loop_margin`` (at least 45
       degrees) and ``iq_slice:spec:cm_step_overshoot`` (at most 20 % after
       a 50 mV step on ``vcm``).
   * - DR-7
     - medium
     - At a 62 degree margin the two-pole unity-gain frequency is 0.53 times
       the GBW, so a predicted GBW misses the measured crossing by far more
       than 20 %.
     - The sizer predicts the unity-gain frequency of its two-pole model
       with the nulling resistor.
     - Not built yet. ``algorn:prediction``.
   * - DR-8
     - medium
     - With a loop factor of 0.2 a quarter Cc moves the crossover only to 80
       to 140 MHz, and a strong second stage keeps the faulted margin above
       55 degrees, so the fault escapes.
     - The patch changes the one sized Cc value. The sizer prints the
       faulted margin beside the clean one. A sound design that still lets
       the fault pass is listed as a miss and never weakened.
     - Not built yet. ``faults:comp_cap_quarter``.
   * - DR-9
     - medium
     - The sizer has no model for bandwidth, IIP3 or common-mode error, so a
       spec asking for 60 MHz or 1 mV is accepted.
     - The sizer predicts every binding row or refuses with "cannot judge
       ROW".
     - Not built yet. ``algorn:refusal``.
   * - DR-10
     - medium
     - The noise of ``Rin`` reaches the capacitor node one to one, so the
       noise figure is about 22 dB at 10 kohm. Spending spare current on the
       input pair does not help.
     - Spare current is not spent on the input pair. See R2-2 for the
       consequence on the choice of amplifier.
     - Not built yet. ``iq_slice:spec:noise_figure`` and
       ``algorn:amplifier_choice``.
   * - DR-11
     - medium
     - LO pulses with a flat top of T/4 let adjacent switches conduct
       together near each edge, and pulses that all start at 0 V leave the
       capacitor nodes floating at the start of every transient.
     - ``lo_0`` is high at t = 0, the capacitor nodes start at 0.25 V, and
       each LO pulse keeps to its own quarter period (see LO-1).
     - The ``mixer`` bench on the extracted ``iq_mixer`` at all three
       corners. The 300 MHz conversion case is held by
       ``iq_slice:spec:gain``.

Second review
-------------

These cases were found by reading the plan. Each was checked as far as the
built parts allow.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - high
     - With the supply up and the LO stopped, nothing holds the capacitor
       nodes. The input pair turns off, the fixed load segments pull the
       first stage low and both outputs go to VDD. When the LO starts, the
       inputs reach only 0.56 V and the tail keeps 0.14 V. If the starved
       tail supplies less than the fixed segments sink, the common-mode
       loop cannot recover. The plan's benches all start from the operating
       point, so none would see it. The case holds for the plan by reading.
       It was not simulated, because no amplifier is built yet.
     - The fixed load segments must sink less than the starved tail supplies
       at every corner. A row ``startup`` starts the LO 1 us after the
       supply, from outputs at VDD, and requires the output common mode of
       both amplifiers within 30 mV of ``vcm``.
     - Not built yet. ``iq_slice:spec:startup`` and the rule in the
       ``algorn:cell:if_amp`` row.
   * - R2-2
     - high
     - The inverting amplifier cannot meet the 6.5 dB noise row at any
       ``Rin`` that keeps the gain above 10 dB. A closed-form estimate gives
       21.9 dB at 10 kohm, 14.0 dB at 1.5 kohm (gain 10.5 dB) and 7.4 dB at
       200 ohm (gain 7.1 dB). It takes the DSB mixer noise factor of 1.43
       (Ron = 8 ohm), a baseband source resistance of 116 ohm, the noise of
       ``Rin`` and ``Rf`` at the virtual ground, and a noiseless OTA.
       The plan's floor of 15 dB is therefore wrong, and so is its choice to
       defer the high-impedance amplifier to after every layout.
     - Before the amplifier schematics, the high-impedance and the
       inverting amplifier are compared on every row, noise included, and
       the first release's amplifier is chosen from that comparison.
     - Not built yet. ``algorn:amplifier_choice`` and
       ``iq_slice:spec:noise_figure``.
   * - R2-3
     - high
     - No cell supplies ``ibias_cm``. If ``if_cmfb`` reads it as a current
       input with its own diode and it is tied to ``ibias``, the OTA runs at
       half the bias it was signed off with, while a bench that feeds each
       pin its own 20 uA passes.
     - ``if_ota`` sources ``ibias_cm`` from its own mirror, with its current
       and direction stated in the cell's ports table, and every bench feeds
       ``if_cmfb`` only from that output.
     - Not built yet. The rule stands in the ``algorn:cell:if_ota`` and
       ``algorn:cell:if_cmfb`` rows.

Findings of the project
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LO-1
     - low
     - Four pulses with 50 ps edges and a flat top of T/4 - 50 ps do not fit
       in one period: each spans T/4 + 50 ps, so every falling edge overlaps
       the next phase's rising edge by 50 ps and both switches conduct near
       mid-swing.
     - Each pulse keeps to its own quarter period: a 50 ps rise, a flat top
       of T/4 - 100 ps and a 50 ps fall. Its 50 % width is T/4 - 50 ps, and
       adjacent phases never overlap.
     - The ``mixer`` bench. Its loss matches ``sinc`` of the 50 % duty
       (0.24) rather than of 0.25 (iq_mixer notes, section Hand check of the
       loss).
   * - K-1
     - medium
     - The thesis draws the DI kernel with ``+Vi/2`` and ``-Vi/2`` on its
       switches, and its equation 3.14 is the voltage of that one capacitor,
       which reaches only ``sinc(D) / 2`` at low IF. Its equation 3.17 and the
       0.91 dB loss are those of the kernel pair (``C0`` against ``C180``).
       A sizer that took equation 3.14 for the I voltage would be 6 dB out.
       Appendix A.2 also repeats the equation with a holding interval of
       ``1 - D`` where the DI kernel holds for ``1/2 - D``.
     - ``algorn kernel`` refers the DI kernel to the pair output and uses the
       ``1/2 - D`` holding interval (kernel notes, section Normalisation of
       the DI kernel).
     - The unit test that compares the closed forms with an interval-by-interval
       solution of the switched RC, and the ngspice proof, whose DI deck
       doubles the capacitor voltage and agrees within 0.061 % at every tone
       (kernel notes, section Proof against ngspice).
   * - T-1
     - low
     - The plan says that a 100 um ``nfet_01v8`` switch is practically off
       with its source at 0.9 V. The on-resistance tables give 75.8 ohm at
       tt and 13.2 ohm at ff_cold for 100 um at that level (823 ohm at
       ss_hot), and the plan's 33 ohm at 0.6 V is the ss_hot figure (15.2 ohm
       at tt). A baseband common mode that drifted towards 0.9 V would leave
       the switches conducting, with a resistance that varies by a factor of
       60 over the corners, rather than cut off.
     - None to the design, which holds the baseband common mode at 0.25 V,
       where the tables agree with the plan within 1 %. The sizer reads the
       on-resistance from the tables, not from the plan's figures.
     - The on-resistance tables, and the test that compares the ``switch``
       bench with them at tt (gm/ID tables notes, section Against the plan).
