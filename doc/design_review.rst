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
     - Rechecked for the chosen series-feedback loop, which has no ``Rin``
       node: its pair's sources see ``Rf``, ``Rg / 2`` and ``1/gm`` in
       parallel. The ``loop_gain`` bench on the emitted schematics reads
       83.5 degrees at ff_cold and 85.6 and 86.8 at tt and ss_hot, against
       the sizer's 85.0, 87.0 and 88.0 (IF amplifier bench notes, section
       Figures at every corner). After extraction the bench reads 82.1,
       83.0 and 80.9 degrees at tt, ss_hot and ff_cold (``make signoff`` at
       commit 2682a8e, Loop gain after extraction).
   * - DR-2
     - high
     - In ``loop_gain`` with only ``bb_cap`` on the capacitor nodes, no DC
       current flows in ``Rin`` and ``Rf``. The OTA input sits at ``vcm``,
       the pair is starved, the bench reads about 88 degrees, and the
       quarter-Cc fault passes.
     - Each capacitor node gets 110 ohm to 0.25 V beside ``bb_cap``. The
       bench prints the OTA input common mode and the tail current.
     - ``loop_gain`` feeds each capacitor node from 110 ohm to 0.25 V beside
       a ``bb_cap``, and the project row ``input_cm_prediction`` holds the
       printed input common mode within 20 mV of the sizer's: 3.9 to 6.3 mV
       apart on the schematics. With the quarter ``Cc`` the bench reads 40.2
       degrees at ff_cold (IF amplifier bench notes, section Compensation
       cut to a quarter). After extraction the input common mode lies 2.3
       to 5.3 mV from the sizer's, and the ``comp_cap_quarter`` fault reads
       45.4 to 46.6 degrees and is caught (``make signoff`` at commit
       2682a8e).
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
     - ``loop_gain`` breaks the loop at ``cmc`` and reads 76.4 to 77.5
       degrees there; ``cm_step`` reads no overshoot after a 50 mV step on
       ``vcm`` at any corner, settling to 2 % in 22 to 32 ns (IF amplifier
       bench notes). After extraction the lower common-mode margin reads
       65.5, 67.6 and 61.7 degrees (``make signoff`` at commit 2682a8e), and
       the margin at ``cmc`` moves by under half a degree.
       ``iq_slice:spec:cm_step_overshoot`` waits for ``if_amp``.
   * - DR-7
     - medium
     - At a 62 degree margin the two-pole unity-gain frequency is 0.53 times
       the GBW, so a predicted GBW misses the measured crossing by far more
       than 20 %.
     - The sizer predicts the unity-gain frequency of its two-pole model
       with the nulling resistor.
     - ``algorn verify`` compares it with the 0 dB crossing of the OTA's
       own gain in ``.ac`` on the emitted cells: 919.8 against 862.6 MHz at
       tt (amplifier cell notes, section Prediction proof), and the hand
       check from the ``.op`` values in the sizer notes.
   * - DR-8
     - medium
     - With a loop factor of 0.2 a quarter Cc moves the crossover only to 80
       to 140 MHz, and a strong second stage keeps the faulted margin above
       55 degrees, so the fault escapes.
     - The patch changes the one sized Cc value. The sizer prints the
       faulted margin beside the clean one. A sound design that still lets
       the fault pass is listed as a miss and never weakened.
     - ``make faulted-margin``: the quarter ``Cc`` gives 40.2 degrees at
       ff_cold against 83.5 as sized, and the sizer predicted 42.3 and 85.0,
       so the fault fails the row by 15 degrees and no miss is listed (IF
       amplifier bench notes, section Compensation cut to a quarter). The
       ``[[fault]]`` entry ``comp_cap_quarter`` reads 45.4 to 46.6 degrees
       after extraction and is caught by sign-off's faults check
       (``make signoff`` at commit 2682a8e).
   * - DR-9
     - medium
     - The sizer has no model for bandwidth, IIP3 or common-mode error, so a
       spec asking for 60 MHz or 1 mV is accepted.
     - The sizer predicts every binding row or refuses with "cannot judge
       ROW".
     - The refusal cases of ``make refusals``, one for each binding row
       (sizer notes, section Refusal cases). The slice budget case is a
       listed miss.
   * - DR-10
     - medium
     - The noise of ``Rin`` reaches the capacitor node one to one, so the
       noise figure is about 22 dB at 10 kohm. Spending spare current on the
       input pair does not help.
     - Spare current is not spent on the input pair. See R2-2 for the
       consequence on the choice of amplifier.
     - Rechecked by the amplifier study: the inverting candidate reads
       23.3 dB in its static ``.noise`` at tt. The chosen series-feedback
       loop has no ``Rin`` and reads 18.0 dB, because the current noise of its
       tails and first-stage loads reaches the input through ``Rf / 5 + 1/gm``
       (amplifier study notes, section Noise figure). The sizer gives the
       tails what the current target leaves after the second stage and the
       pair the tail less the network, and predicts 17.9 to 18.3 dB (sizer
       notes, section IF amplifier). The measured row is
       ``iq_slice:spec:noise_figure``.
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
     - For the chosen series-feedback loop the capacitor nodes see only
       gates, so the tails never starve. The amplifier study's
       ``start_from_vdd`` deck starts both outputs at VDD and the capacitor
       nodes at 0 V, switches the mixer's equivalent source in at 1 us, and
       reads 1.6, 3.5 and 0.03 mV from ``vcm`` at 3 us at tt, ss_hot and
       ff_cold (amplifier study notes, section Start-up of the chosen loop).
       The ``startup`` bench runs the slice schematic with the real mixer,
       outputs from VDD and the LO started at 1 us, and reads 4.8 to 5.2 mV
       at 1.3 us; both amplifiers are within 5.3 mV before the LO starts (IF
       amplifier bench notes, section Start-up). After extraction,
       ``iq_slice:spec:startup``.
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
     - The amplifier study sized both loops at transistor level and
       simulated every gating row at every corner. Both meet every gating
       row, and the series-feedback loop, with 18.0 dB against 23.3 dB, is
       chosen (amplifier study notes, section Choice). The noise row stays
       open in ``algorn:stretch:noise_figure``.
   * - R2-3
     - high
     - No cell supplies ``ibias_cm``. If ``if_cmfb`` reads it as a current
       input with its own diode and it is tied to ``ibias``, the OTA runs at
       half the bias it was signed off with, while a bench that feeds each
       pin its own 20 uA passes.
     - ``if_ota`` sources ``ibias_cm`` from its own mirror, with its current
       and direction stated in the cell's ports table, and every bench feeds
       ``if_cmfb`` only from that output.
     - Both candidates of the amplifier study follow the rule: ``xpcm`` of
       the series loop's ``if_ota`` sources 11 uA into ``if_cmfb``, and no
       deck feeds ``if_cmfb`` otherwise. For the built cells the rule stands
       in the ``algorn:cell:if_ota`` and ``algorn:cell:if_cmfb`` rows.

Review of the amplifier choice
------------------------------

The plan was revised to leave the loop open between the inverting and the
series-feedback loop, and one reviewer worked cases through the revision.
The amplifier study covers each finding with its runs, made by ``make study``
and written up in the amplifier study notes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AC-1
     - high
     - The pair's sources sit at 0.25 V plus the source-gate voltage, the
       outputs at a fixed ``vcm``, so ``(Vs - vcm) / Rf`` flows from the
       tail into each ``Rf``. At 600 ohm this is 617 uA a side at ff -40 C,
       which breaks the current row or cuts the pair off, while a check at
       ss alone passes.
     - Both loops were evaluated at all three corners with one ``vcm``. The
       series loop's ``Rf`` of 2.86 kohm and ``vcm`` of 0.92 V leave the pair
       236 uA at ss_hot and 127 uA at ff_cold of its 333 uA tail, and the
       network's current returns through the second stage, so it does not
       add to the supply current.
     - The ``op`` deck at all three corners: network current 97 to 208 uA a
       side, amplifier current 1.03 to 1.05 mA. The sizer solves the source
       level, network current and pair current together at every corner and
       refuses a tail that the network would take whole
       (``targets.amplifier_current``); it predicts 97 to 215 uA a side.
       ``algorn verify`` holds the predicted IF bandwidth at ss_hot to
       ``.ac`` on the emitted cells, 30.73 against 30.54 MHz.
   * - AC-2
     - high
     - The error amplifier sees a plant of only ``Rf + 1/gm``. Driving part
       of the load, its loop gain stays below 1, and the 0.23 V spread of the
       source level leaves 50 to 70 mV of common-mode error.
     - The series loop's error amplifier has a mirror load and its own
       dominant pole at ``cmc`` (1.8 pF), which gives 39 to 41 dB of loop
       gain at 100 kHz, and its segment carries the spread of the pair's current
       over the corners.
     - The ``common_mode`` bench on the emitted schematics: 9.4 mV at most
       over 30 mismatch samples at each corner (IF amplifier bench notes).
       The study's ``op`` deck: 5.2 mV at most with a 1 % sense mismatch, at every
       corner. The ``loop_gain`` deck: 79.5 to 81.0 degrees at ``cmc``. The
       sizer sizes the capacitor at ``cmc`` so the loop there crosses at an
       eighth of the network's common-mode crossover or less, with the plant
       ``Rf + 1/gm`` in its model.
   * - AC-3
     - high
     - Near crossover each source looks like ``1/gm``, so the differential
       loop factor is ``1 / (gm Rf + 5)`` and the network closes a
       common-mode loop of its own with ``1 / (1 + gm Rf)``, faster than the
       differential one and opened by no probe.
     - The prediction uses both factors. ``loop_gain`` adds an in-phase
       injection at the differential break, with ``cmc`` held, and the lower
       common-mode margin is the row. ``Cc`` was sized for the network's
       loop, which is the worse of the two.
     - The ``loop_gain`` bench on the emitted schematics: the network's loop
       70.7 to 77.3 degrees, the loop at ``cmc`` 76.4 to 77.5 and the
       differential loop 83.5 to 86.8 (IF amplifier bench notes). The study's
       deck: the network's loop 70.7 to 73.4 degrees, the differential loop
       82.1 to 83.0. The ``closed_loop`` deck: 29.1 to
       36.7 MHz, against 29.4 to 36.9 MHz from the model as the sizer now
       uses it. The sizer sizes ``Cc`` for the worse of the two loops.
   * - AC-4
     - medium
     - A network of a few hundred ohms cannot be driven within 1.2 mA; the
       best split was estimated at 9.4 to 10.5 dB.
     - The second stage was sized first for the swing into the network, and
       the rest went to the pair. The current noise of the tails and loads,
       which the estimate left out, sets the figure; source resistors on the
       first-stage loads took it from 24.4 to 18.0 dB.
     - The ``static_noise`` deck at tt: 18.0 dB, against 18.3 dB from the
       thermal closed form. The sizer keeps the order: the second stage
       first, sized for the load's swing (see SZ-10), and the rest of the
       1.2 mA to the tails.
   * - AC-5
     - medium
     - At the mixer's 137 CPU-s per simulated us, the LO-running transients
       of the slice cost more than the 90 CPU-min budget.
     - The study counts the fingers of each candidate, since every finger is
       a device of the extracted slice: 134 for one series-loop amplifier,
       166 for the inverting one. The slice benches will be budgeted from
       their measured CPU time.
     - The amplifier study notes, section Size and cost. The sizer keeps one
       amplifier within 60 fingers with its dummies, and the re-fingered
       mixer runs at 46 CPU-s per simulated us with one thread (iq_mixer
       notes, section Measured figures). The slice holds 216 fingers against
       the plan's 200 (G-1), held by ``algorn:size``. The amplifier benches
       are timed on the schematics (IF amplifier bench notes, section Figures
       at every corner): the slice runs ``startup`` at 1.2 CPU-s per
       simulated us there. The times after extraction are held by
       ``iq_slice:spec:startup``, ``iq_slice:spec:gain`` and the other slice
       rows.

Review of the chosen loop
-------------------------

One reviewer who had no part in the study was given the series-feedback
loop's description, its cells and decks, the specification and the plan, and
worked cases to break it. Every fault was fixed in the study's sizing or
benches before the choice was written up, and the figures in the amplifier
study notes are those after the fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - high
     - The two-tone deck gave its tone sources a DC value and a SIN offset
       of 0, so the transient ran with the capacitor nodes at 0 V and the
       sources 0.22 V low. It read 15.4, 7.0 and 18.1 dBm, against 27.0,
       15.2 and 24.5 dBm at 0.25 V.
     - The SIN sources carry the 0.25 V offset, and the deck prints the
       input common mode and tail current over its window.
     - The ``tones`` deck: 26.5, 15.6 and 24.7 dBm, with the input common
       mode at 1.36, 1.25 and 1.42 V.
   * - RV-2
     - high
     - The fixed first-stage load took 106 uA while the pair carried 138 uA
       at ff_cold, so the segment kept 31 uA. In a 30-sample run one sample
       left it 3.4 uA, and with ``ibias`` at 18 uA or ``vcm`` at 0.90 V the
       segment cut off and the common-mode error reached 31 to 38 mV.
     - The fixed load was cut to 3 fingers with 2.9 kohm at its source, so
       the segment carries 60 uA at ff_cold and 169 uA at ss_hot.
     - The ``op`` deck, run again with ``ibias`` from 14 to 24 uA: the
       segment keeps 22 uA at ff_cold with 16 uA, and the error stays under
       4.6 mV from 16 to 24 uA. With ``vcm`` 50 mV lower at ff_cold the
       segment keeps 44 uA.
   * - RV-3
     - medium
     - The network's common-mode margin fell from 61 to 50 degrees at
       ff_cold with 2 pF on each output, and 0.3 pF at each source took
       6 degrees more.
     - ``Cc`` was raised from 12 x 12 to 14 x 14 um. The load of the
       specification stays 1 pF on each output.
     - The ``loop_gain`` deck: 70.7 degrees at ff_cold with 1 pF and 61.0
       degrees with 2 pF, run once with the load doubled.
   * - RV-4
     - medium
     - With mismatch the plus 0.4 V swing of one output failed at ss_hot:
       the differential offset of 30 samples spanned -88 to +89 mV, and one
       sample left -1.5 mV of margin on the second-stage source.
     - ``vcm`` was lowered from 0.95 to 0.92 V, which adds 30 mV of margin,
       and the ``op`` deck prints the differential offset and the least
       margin over both swings.
     - The ``op`` deck: 75.6 mV of swing margin at ss_hot. The 30-sample
       run of the ``common_mode`` bench is held by ``iq_slice:spec:cm_error``.
   * - RV-5
     - low
     - The network's common-mode loop was measured with the error
       amplifier's loop closed. That return ratio rises through 0 dB and
       encircles -1, so its last crossing gives no valid margin.
     - ``loop_gain`` holds ``cmc`` with a large capacitor for the network's
       loop and releases it for the loop at ``cmc``.
     - The ``loop_gain`` deck; the margin with ``cmc`` held matches the
       prediction of a network loop alone within 0.4 degrees.
   * - RV-6
     - low
     - The kit scales mismatch by ``mult`` and not by ``m``, so the
       schematic Monte Carlo gives a device of 18 fingers the mismatch of one
       finger, which is pessimistic and will not match the extracted slice,
       where each finger is its own device.
     - None in the study. The emitted schematics write ``mult`` beside
       ``m`` for every transistor, so a device of N fingers gets the
       mismatch of N averaged fingers, as the extracted netlist does.
     - The golden views in ``tests/cases``; the 30-sample run of
       ``common_mode`` is held by ``iq_slice:spec:cm_error``.
   * - RV-7
     - low
     - The start-up deck started the capacitor nodes at 0.25 V, the
       operating point, so starting the LO changed nothing. Nodes above
       about 0.6 V hold the outputs at VDD until the LO starts.
     - The deck starts the capacitor nodes at 0 V, as junction leakage
       leaves them after a long stop. The reviewer's other starts (outputs
       at 0 V, one output at each rail, internal nodes at either rail,
       capacitor nodes at up to VDD, a 0.5 us supply ramp) all recovered.
     - The ``start_from_vdd`` deck at every corner.

Review of the device and CI budget
----------------------------------

The plan was revised after the amplifier study to let the sizer choose
finger widths for a slice of about 200 fingers, and one reviewer worked
cases through the revision.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - BR-1
     - high
     - At -26 dBm a tone, the two-tone transient with the LO running reads
       the solver: one amplifier behind eight switches read +1.1 to
       +17.5 dBm at ss 125 C as the step and reltol changed, three readings
       under the +3 dBm row on a circuit with about 11 dB of margin.
     - Tones of -23 dBm each, the output averaged over each LO period before
       the Fourier sums, reltol and step fixed in the deck, and the spread
       between two step settings at every corner recorded once as the
       figure's error.
     - Not built yet. The ``two_tone`` bench on the extracted slice, held by
       ``iq_slice:spec:iip3``, whose pending row names this finding.
   * - BR-2
     - high
     - The budget table left out the fault stage, which runs after every
       other check on half the cores, ``iq_mismatch`` named no LO point and
       so added three conversion runs, and a start-up read at 3 us cost
       about 8 CPU-minutes: about 96 CPU-minutes in all.
     - The locked ``iq_mismatch`` row names 200 MHz, so it shares the
       ``conversion`` runs of the gain row; start-up is read at 1.3 us; the
       whole ``.ci/run`` is timed on two cores once the first amplifier and
       again once the slice is extracted. Every ngspice run of sign-off now
       has one thread (see NT-1), which halves its CPU time.
     - The lock copied at commit 89c5214 (``signoff lock``: LOCK PASS) and
       the CPU total that ``.ci/run`` prints. ``startup`` reads at 1.3 us,
       the last point of its run. The two-core timings are held
       by ``algorn:cell:if_ota`` and ``algorn:cell:iq_slice``.
   * - BR-3
     - medium
     - Wider switch fingers add strap resistance that grows with the square
       of the finger width at a fixed total. With a 0.23 um met1 strap,
       9 fingers of 14 um would read about 14.25 ohm at ss 125 C, over the
       14 ohm row.
     - The sizer predicts the extracted on-resistance with the overhead of
       the source and drain stripes as drawn: the licons counted on the
       switch and a strap of stacked met1 and met2, 1.03 um wide, tapped by
       via2 along one half. That strap adds 0.03 ohm at 9 x 14 um, and the
       extracted 9 x 14 um switch reads 13.45 ohm at ss 125 C. The
       re-fingered mixer was extracted and signed off before its widths
       landed.
     - The ``switch`` bench on the extracted ``iq_mixer`` of 12 fingers of
       11.08 um at every corner (12.94 ohm at ss_hot) and the row
       ``switch_ron_sizing`` (2.4 % at tt), iq_mixer notes, section Measured
       figures; the sizer notes, section Mixer switch.

Review of the sizer
-------------------

One reviewer who had no part in the sizer was given the plan, its review,
the amplifier study, the sizer and its output, and worked cases through the
sizing on schematics built from it. The sizing reviewed was that of commit
68fa679 (``Cc`` 14 x 14 um, ``Rz`` 1.35 kohm, a 21 um mirror unit). Every
row held on that schematic at every corner. The fixes below changed the
model and three rules, and the sizing that landed (commit 7152880) differs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - SZ-1
     - high
     - With ``Cc`` cut to a quarter, ``loop_gain`` read 54.2, 56.0 and
       52.6 degrees at tt, ss_hot and ff_cold, against 28.2, 30.1 and 26.4
       predicted, so the ``comp_cap_quarter`` fault would pass at ss_hot and
       fail by 0.8 and 2.4 degrees elsewhere. The pole of ``Rz`` with the
       first node holds only for a ``Cc`` far above the node's 258 fF.
     - The two-stage OTA is solved node by node with ``Rz``, ``Cc`` and the
       driver's gate-drain capacitance, and the pair's source node adds a
       pole. With that model the sizer takes a ``Cc`` of 12 x 12 um, and
       predicts 44.0, 45.9 and 42.3 degrees with a quarter of it. The design
       was not weakened for the fault; the smaller ``Cc`` comes from the
       same 62 degree rule with a truer model.
     - Unit tests of the solve against a three-node solve, its DC gain, its
       mid-band gain and its poles. The faulted margin on the schematic is
       held by ``faults:comp_cap_quarter`` and the ``loop_gain`` bench
       (``iq_slice:spec:phase_margin``).
   * - SZ-2
     - medium
     - The loop's crossover was predicted 21 % high at every corner and the
       loop gain at 1 MHz 1.6 to 1.8 dB high, because the Miller-pole
       formula drops ``(C1 + Cc)/(gm2 R2 Cc)``, about 0.12 with the network
       holding ``gm2 R2`` near 13.5.
     - The node-by-node solve of SZ-1. On the study's cells it predicts the
       bandwidth within 0.3 MHz, the loop gain at 1 MHz within 0.5 dB and
       the phase margin within 1 degree.
     - The amplifier study notes, section Figures of both loops (``make
       study`` at commit 7152880).
   * - SZ-3
     - medium
     - The kit's ``cap_mim_m3_1`` and ``res_high_po`` take ``mult`` into
       their mismatch only: 30 x 30 um with ``mult=16`` reads 1.818 pF, not
       29 pF. An emitter that wrote the sizing's ``units`` as ``mult`` would
       give a 1.8 pF baseband capacitor.
     - The sizing's ``units`` are parallel units. The emitters of
       ``bb_cap`` and the amplifier cells must write them as ``m`` with
       ``mult`` beside it, or as separate instances, and read the value
       back from ngspice in a test.
     - The amplifier cells write ``mult`` and ``m``; the test
       ``passive_units_reach_the_simulator`` reads a two-unit ``Rg`` as half
       and one more ``cmc`` unit as 1.265 pF. ``bb_cap`` is not built yet
       (``algorn:cell:bb_cap``).
   * - SZ-4
     - low
     - At +0.8 V out at ss_hot the tail kept 72 mV of saturation margin,
       because the sources follow the gates up by 79 mV, and the sizer did
       not check the tail at the swing.
     - The least saturation margin at the swing now takes the tail at
       ``swing / G`` above its zero-output level: 77.9 mV at ss_hot.
     - The ``swing_headroom_mv`` figure of the sizing; the ``op`` deck of
       the study on the emitted cells (``algorn:prediction``).
   * - SZ-5
     - low
     - Six arrays of dummies left out the error amplifier's pfet devices,
       so a 60-finger amplifier needed 62. The slice's budget never refuses:
       with a budget of 100 the sizer still exits 0.
     - Seven arrays are counted, 14 dummies, and the sizer takes the plan
       (28, 35). The slice's overrun is printed and stands in
       ``algorn:size``, because the plan allows the count to stand with its
       reason.
     - ``tests/size.rs``, the finger budget taken at the plan count.
   * - SZ-6
     - low
     - ``xpcm`` is one 3.5 um finger outside the mirror's finger width, and
       ``ibias_cm`` simulated 11.5, 11.2 and 12.0 uA against 10 uA.
     - None to the design: the error amplifier takes 15 % more current than
       predicted, which moves its gain and offset a little. The difference
       is written in the sizer notes.
     - ``algorn verify`` prints the pair at tt: 10.0 against 11.55 uA.
   * - SZ-7
     - low
     - The sizer printed ``switch_ron_spread`` as 0 % and met, with no model
       behind it.
     - ``switch_ron_spread`` is a row the sizer cannot judge, and a spec
       that holds it is refused with the reason. ``startup`` stays the
       static common-mode error after the loop settles, and the overshoot
       comes from the margin at ``cmc``, as the study measured them.
     - ``tests/cases/spec_unjudged_row.toml`` and the spec tests.
   * - SZ-8
     - low
     - The mixer loss is predicted 0.863 dB at ff_cold, where the extracted
       mixer reads 0.919 dB with 33 pF and 0.911 dB with the sized 25.7 pF.
     - None: the ideal-switch kernel leaves out the layout's coupling. The
       error (6 %) is written in the iq_mixer notes.
     - The ``mixer`` bench at every corner.
   * - SZ-9
     - low
     - The gate resistance of fingers of 21 to 35 um is not modelled. A tail
       gate of about 110 ohm adds about 35 % to the tail's noise (about
       0.3 dB of noise figure), and the driver's 270 ohm puts a pole near
       3 GHz. Reasoned only.
     - The amplifier layouts contact wide fingers at both ends where it
       matters, as the mixer's switches are.
     - ``algorn:cell:if_ota``.
   * - SZ-10
     - low
     - The rule that sized the second-stage sources for the network's
       current at the swing misread the circuit: the network's DC current
       flows from the sources of the pair into the outputs and the drivers
       sink it, and at +0.8 V out at ss_hot ``xdp`` carried 155 uA and
       ``xop`` 165 uA.
     - The sources are sized for the current that swings the load at the
       kernel pole target, with margin 1.5, and their saturation at the
       swing is checked: two 28 um fingers, 157 uA.
     - The sizer notes, section IF amplifier.

Review of the layout plan
-------------------------

The plan gained its Layout section and a new order of work once every cell
had a schematic and the schematic benches met every gating row. One reviewer,
who was given only the requirements, the plan and the emitted schematics,
worked cases through the revision.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR-1
     - high
     - Both planted faults were to go "where the design is sized". A Miller
       capacitor cut to a quarter inside the sizer's plate search is grown
       back to 12 um by the search, so the fault vanishes. A cut after the
       search makes the sizer predict 42.3 to 45.9 degrees against the
       55 degree row, so it refuses and writes no views, and sign-off counts
       the failed build as a crash rather than a catch. The sizing holds no
       nets, so an open sense resistor cannot be written there at all.
     - The compensation fault cuts both plates to 5.9 um where the emitters
       read the judged sizing, so the sizer's judgement is untouched and
       both views carry the cut. The sense fault moves the sense end of one
       sense resistor onto a net of its own in the ``if_cmfb`` topology,
       which both emitters read. On the emitted schematics ``common_mode``
       then reads 397 to 403 mV at the three corners, and only 8 to 24 mV at
       zero output.
     - The ``[[fault]]`` entry ``comp_cap_quarter`` patches the reader of
       the sizing that both emitters use. Sign-off catches it after
       extraction at 45.4 to 46.6 degrees (``make signoff`` at commit
       2682a8e), and ``make fault-comp-cap`` finds both 5.9 um plates in the
       emitted and in the extracted ``if_ota`` while the sizing holds 12 um.
       ``faults:cm_sense_open`` comes with ``if_amp``.
   * - LR-2
     - medium
     - The input pair has 5 fingers a side. In two rows of four wells one
       side must split 3 + 2, which leaves the two centroids about 1.3 um
       apart, so the pair cannot be drawn common-centroid. Two rows with a
       dummy at each end also bring 4 dummies where the sizer counts 2, so
       one amplifier holds 62 fingers, not 60.
     - The pair takes an even finger count a side (for example 4 of
       35.6 um), other matched pairs do where the budget allows, and the
       sizer counts every dummy as it is drawn.
     - ``matched_pairs_take_even_fingers`` and
       ``dummies_follow_the_drawn_rows`` (``tests/size.rs``), the centroid
       tests of ``layout::row`` and ``pair_sides_share_one_centroid``
       (``tests/ota.rs``), and LVS of ``if_ota``. The sizing draws 14 dummies
       an amplifier, counted from the row plans.
   * - LR-3
     - low
     - The budget table charged 8 CPU-s of model loading to every ngspice
       start, so the 90-sample Monte Carlo and its fault were costed at 14
       and 16 CPU-minutes. Under sign-off's own model header a start costs
       about 0.24 CPU-s and a ``common_mode`` run 0.45 CPU-s in all. The
       reviewer's rescaling of the schematic slice to 55 CPU-s per us does
       not hold, because the timed deck loads the kit's whole library, which
       was measured at 8.0 CPU-s in the same deck. The rate stands at about
       40 CPU-s per us.
     - The plan's budget table is rebuilt from measured per-run times
       (64 CPU-minutes in all) and counts the rebuild of each faulted copy.
       ``.ci/run`` is timed on two cores again once ``conversion`` and
       ``two_tone`` land, and the slice is timed finger by finger with its
       dummies at 100, 200 and 300 MHz before ``conversion`` lands.
     - The CPU total that ``.ci/run`` prints and the per-run times of the IF
       amplifier bench notes (``make bench-cpu``). The first two-core timing,
       with ``if_ota`` extracted, is in the IF amplifier bench notes, section
       CI on two cores. The slice's timings are held by
       ``algorn:cell:iq_slice``, its rate by ``iq_slice:spec:gain``.

The reviewer also reported, from the kit's Magic files and without a run,
that ``res_high_po`` is extracted 0.16 um longer than drawn, which would put
the 2.91 um degeneration resistors 5.5 % off in LVS. Extraction shows that
the extracted ``l`` is the length of the ``poly.res`` marker (66/13). Magic
takes 80 nm at each end of the marker as contact head and adds the 0.16 um
back on its device line, so ``l=l+0.16`` applies to Magic's own resistor
layer and not to any GDS layer. The resistor row draws the marker at the
sized length. ``extracted_lengths_are_the_sized_ones`` and
``a_longer_rfn1_extracts_at_its_length`` hold every extracted unit of
``if_feedback`` to its sized length to the nanometre, and a marker drawn
0.16 um long fails LVS (if_feedback notes, section Drawn and extracted
length).

The reviewer also confirmed that the four wells of the pair add about 34 fF
to each source against about 391 fF already there (under half a degree of
margin), that the Miller capacitor's plate order matches the schematic, that
MiM units of one size merge under ``m`` in LVS (``bb_cap`` matches as one
device of 16 units), and that extracting the slice with ``c`` drops the
1.33 ohm of switch contacts and straps, which moves the kernel pole by
2.3 %.

Review of the amplifier layouts
-------------------------------

Once ``if_ota`` and ``if_cmfb`` were drawn and the loop-gain rows met after
extraction, one reviewer who had not seen the work was given the plan, its
first review, the cell notes, the row generator, the sizer's finger rule, the
``loop_gain`` deck and the fault patch, and worked cases through them with
runs of its own on copies of sign-off's extracted decks. Its figures below
are from those runs at commit 3518574 unless the fix names another.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - AL-1
     - medium
     - Every gate was contacted at one end, the kit's models carry no gate
       resistance (``rgatemod = 0``) and the ``c`` extraction does not split
       a gate, so no sign-off run saw the poly. At 48.2 ohm/sq a 59.02 um
       pair finger holds about 2058 ohm and a 37.75 um driver finger
       1374 ohm. In series with those gates the extracted ``loop_gain``
       read 75.7 / 78.0 / 72.7 degrees of phase margin and 61.4 / 65.1 /
       55.5 degrees of common-mode margin, against 81.1 / 82.1 / 79.7 and
       66.9 / 69.1 / 62.9 without them (tt / ss_hot / ff_cold).
     - The row generator contacts the signal gates (the pair and the
       drivers) at both ends, and any other finger whose one-end gate would
       pass 600 ohm. Counted from the drawn heads, a pair finger holds
       565 ohm, a driver finger 394 ohm and a tail finger 597 ohm. With
       them in series the extracted bench reads 80.7 / 81.9 / 79.1 degrees
       of phase margin and 64.3 / 66.7 / 60.2 degrees of common-mode
       margin, 1.4 to 1.8 degrees under sign-off's figures (``make
       loop-gain-parasitics`` at commit 45fb278). The gate resistance stays
       outside sign-off.
     - ``signal_gates_stay_under_the_limit`` and
       ``closed_form_matches_a_hand_figure`` (``layout::row``), and the gate
       step of ``make loop-gain-parasitics`` (Loop gain after extraction,
       section Gate resistance).
   * - AL-2
     - medium
     - The even rule took the even count nearest to the total over the
       plan's widest finger, ties to fewer, so a finger could reach 1.5
       times the widest. The sizer reported the plan (21, 42) and drew the
       pair at 59.02 um and the tails at 63 um, beyond the 35 um to which
       the finger-width deck had measured the density.
     - The widest finger is a bound: each matched pair takes the fewest
       even fingers within it, and the plans run to (28, 63). The search
       picks (21, 63) with the same sizing, and ``make size`` prints the
       widest drawn finger (63 um, ``xtp``). The finger-width deck runs to
       63 um at every corner.
     - ``no_finger_is_wider_than_the_plan`` (``tests/size.rs``),
       ``even_fingers_take_the_fewest_within_the_widest`` and
       ``finger_width_density_at_every_corner`` (sizer notes).
   * - AL-3
     - low
     - Two 63 um tail fingers carry 1.6 / 1.1 / 2.1 % less than six 21 um
       fingers at the same bias, and the islands of a row were aligned at
       the bottom, so the 21 um diode's centroid lay 21 um below the
       tails'. The extracted tail reads 328.8 uA against 335.7 uA predicted
       at tt.
     - The islands of every row are centred on one line. The sizer's
       prediction is not corrected: at tt the mirror ratio explains 1.5 of
       the 2.0 %, and a correction would move every prediction or redraw the
       tails as four 32 um fingers, which fills the slice's budget of 200.
     - ``mixed_widths_share_the_centre_line`` (``layout::row``), the mirror
       group of ``tests/cases/finger_width.sp`` (sizer notes, section
       Finger width and the tail current).
   * - AL-4
     - low
     - Each pair well is 4.21 x 60.59 um, so its junction is mostly
       sidewall: the kit's junction model gives about 69 fF a well, Magic
       extracts only the area term, 30.6 fF. About 76 fF a source is
       missing, which costs 0.5 to 0.6 degrees of phase margin and 1.1 to
       1.5 degrees of common-mode margin.
     - None to the layout. No item fails on it, and the margins keep 25 and
       15 degrees over their rows. The figure is recorded here.
     - The reviewer's decks with the well junctions added.
   * - AL-5
     - medium
     - The sizer predicts 82.1 / 83.5 / 77.4 degrees of common-mode margin,
       and the extracted cells read 65.5 / 67.6 / 61.7 degrees, 16 to 17
       degrees less (``make signoff`` at commit 2682a8e). No row compares
       the two, as ``input_cm_prediction`` does for the input level.
     - None to the sizer yet: it sees no wiring, junction or coupling, and
       the loop-gain notes name the owners of the move. The margin itself
       is judged after extraction at every corner against its 45 degrees.
     - ``cm_loop_margin`` after extraction; the attribution of ``make
       loop-gain-parasitics`` (Loop gain after extraction).
   * - AL-6
     - low
     - The fault stage judges only ``phase_margin`` on the faulted copy, so
       a patch that reached the layout alone would count as caught as well.
     - ``make fault-comp-cap`` extracts the faulted ``if_ota`` through
       ``signoff extract``, which matches it against its schematic, and
       finds both 5.9 um plates in the extracted netlist as well as in the
       emitted one. ``.ci/run`` runs it.
     - ``make fault-comp-cap`` in ``.ci/run``.
   * - AL-7
     - low
     - The halves of the extracted ``if_ota`` differ: ``in_p`` to ``src_n``
       6.53 fF against 0.25 fF for ``in_n`` to ``src_p``, ``out_p`` to
       ``src_n`` 1.93 fF against 0.19 fF.
     - The channel spines and the tracks below each row are in mirrored
       order with the unpaired nets between the halves, which brings
       ``in_p`` to ``src_n`` to 0.62 fF against 0.57 fF, ``out_p`` to
       ``src_n`` to 1.24 fF against 0.12 fF, and the outputs to ``pbias``
       from 9.9 and 8.3 fF to 6.8 and 6.6 fF. The columns of the deeper
       tracks still cross the shallower ones, and the loads and resistor
       rows are not mirrored, so 51 p/n couplings still differ by more than
       5 %.
     - ``paired_nets_match_their_partners`` (``tests/ota.rs``) against its
       listed miss ``algorn:test:paired_nets_match_their_partners``.
   * - AL-8
     - low
     - The whole sign-off took 9.2 CPU-minutes with the fault, and a rebuild
       of the crate in a copy costs 1.3 to 4.6 CPU-minutes, so the fault row
       of the budget can grow past its 4 CPU-minutes with the second fault.
       The 28 shorted dummies of the slice's 192 fingers are evaluated at
       every step of the slice transients.
     - The CPU time of ``.ci/run`` on two cores is measured (IF amplifier
       bench notes, section CI on two cores). The dummies stay until the
       slice transients are timed with and without them.
     - The CPU total that ``.ci/run`` prints; ``iq_slice:spec:gain`` for
       the slice's rate.
   * - AL-9
     - low
     - The bench notes' loop-gain and CPU figures predated the plan of the
       even sizing, and the ``if_ota`` notes said ``if_cmfb`` was not drawn.
     - ``make bench-cpu`` and ``make bench-figures`` are rerun on the
       present sizing, and the cell notes give the extracted figures.
     - The bench notes and the cell notes.

The reviewer also found sound the pair's common centroid in x and y, with
every finger facing one way, so implant tilt and well misalignment cancel
between the sides. The pair's random mismatch is the same on the schematic
and on the extracted cell (0.76 mV a side), so the Monte Carlo on the
schematics holds for the drawn pair. Every finger lies within the latch-up
reach of a tap, the wells of different nets keep 1.27 um apart, and the
replica reads the tail current exactly at DC for under 1 CPU-s a run. The
replica reads ``xtp`` alone, so a fault confined to ``xtn`` would not show in
``tail_ua``.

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
   * - G-1
     - medium
     - The plan bounds a switch finger at about 14 um with contacts at both
       ends, and the budget review at 7.6 ps for 14 um. Both left out the
       poly heads: each end's contact (152 ohm), its mcon and 0.385 um of
       poly to the diffusion add 285 ohm, and with the on-state ``cgg``
       (1.536 fF/um at ff_cold) the Elmore delay reaches 10 ps at 11.08 um.
       Each switch then takes twelve fingers, and the slice 216 against the
       plan's 200.
     - The sizer reads the heads off the drawn switch and takes the widest
       finger that meets 10 ps. The overrun stands in ``algorn:size``. A
       charge-based capacitance, which the step actually sees, would allow
       about 30 % more delay.
     - The hand check and the 20-segment deck ``tests/cases/gate_rc.sp``
       (sizer notes, section Hand checks).
   * - NT-1
     - medium
     - ngspice starts two threads by default and the second spins: the
       extracted ``mixer`` transient took 93 CPU-seconds in 47 s of wall
       time, and 49 CPU-seconds with one thread. Every bench of sign-off ran
       that way, so the CPU budget counted twice the work.
     - ``init = ["set num_threads=1"]`` under ``[spice]`` in
       ``signoff/iq_slice.toml`` and in the study's configurations.
     - The CPU times of the iq_mixer notes, section Measured figures, and
       the total that ``.ci/run`` prints.
   * - T-2
     - low
     - The plan gives the kit's top width bin as 7 to 100 um. The 7 um
       finger of the tables falls in the 5 to 7 um bin, and wider fingers in
       the bin from 7.01 to 1010 um. The current is continuous across the
       edge (0.03 %), but a ``pfet_01v8`` finger of 21 to 35 um carries 4.5
       to 5.4 % less current per um than the 7 um table at tt.
     - The pfet mirror's diode shares the finger width of the devices it
       feeds, so its ratios hold; the pair's VSG is 4.5 mV above the
       prediction. The tables are left at 7 um.
     - ``tests/cases/finger_width.sp`` (sizer notes, section Current
       density at a wider finger).
   * - ST-1
     - low
     - The study's ``op`` deck on the emitted cells gives the error
       amplifier's tail ``xet`` 95.6, 92.3 and 98.7 mV of saturation margin
       at zero output at tt, ss_hot and ff_cold, against 119, 118 and 120 mV
       on the study's cells. ``vcm`` is 10 mV lower and ``xer`` of 6.19 um
       takes 6 to 8 mV more VGS than the study's 7 um device, so ``xet``
       loses 16 to 18 mV of VDS, and its VDSAT rises by 6 to 8 mV. The sizer
       predicts the least margin at tt as 152 mV, 56 mV high, as the model
       was on the study's cells, because its tables have no body effect.
     - None to the design, whose margin stays positive at every corner. The
       model adds the body effect of ``nfet_01v8`` to the error pair, whose
       sources sit at the tail node, and to the load segments, whose sources
       sit on their resistors. The fit, 0.43 (sqrt(0.66 + VSB) - sqrt(0.66)),
       is within 3.1 mV of the kit from 0.1 to 0.4 V at every corner. The
       predicted margin is now 99.5, 95.0 and 104.2 mV against the simulated
       95.6, 92.0 and 98.8 mV, and ``cmc`` 0.908, 1.032 and 0.802 V against
       0.897, 1.024 and 0.797 V.
     - ``make study-emitted`` (the ``op`` bench); ``tests/model.rs`` holds
       the fit to ``tests/cases/body_effect.sp``; ``algorn verify`` prints
       both pairs at every corner.
   * - ST-2
     - low
     - One emitted amplifier draws 1.18 mA at every corner against the
       study's 1.03 to 1.05 mA, and keeps 0.02 mA of the 1.2 mA target where
       the study kept 0.16 mA.
     - None. The sizer's tails take what the target leaves after the bias,
       the second-stage sources and ``ibias_cm``, and the pfet mirror's
       diode takes four times ``ibias`` (sizer notes, section Against the
       study). Both amplifiers draw 2.36 mA against the 3 mA of
       ``ota_current``.
     - ``make study-emitted`` (the ``op`` bench), and
       ``iq_slice:spec:ota_current`` once the ``supply`` bench is built.
   * - ST-3
     - low
     - At ss_hot and 0.8 V differential output the tails keep 74.5 to
       75.7 mV of saturation margin in the study's ``op`` deck on the
       emitted cells, against the 75 mV swing margin of the spec's targets
       and the sizer's 77.9 mV. The 28 um tail fingers carry about 5 % less
       current per um than the 7 um table at the same VSG (T-2), so the tail
       runs a few mV more overdrive than the table gives.
     - None. The target is missed by 0.5 mV and every device stays in
       saturation at the swing at every corner. The tables stay at 7 um
       (T-2), so the sizer's swing margin carries this error.
     - ``make study-emitted`` (the ``op`` bench); the ``common_mode`` bench
       at plus and minus 0.8 V.
   * - HC-1
     - low
     - The hand check of the noise figure found two errors that cancel. The
       sizer refers the tails' current noise to the input through
       ``Rf/5 + 1/gm1``, 2.9 times the ``Rf/5`` through which it reaches the
       input, because the loop holds the pair's current. It also leaves out
       flicker noise, which adds 3154 ohm at 1 MHz, most of it from the
       loads. The sizer's 18.08 dB lies 0.34 dB above the emitted cells'
       ``.noise``, but corrected for the tails alone it would read 15.8 dB.
     - None yet. ``nf_db`` only informs the noise-figure stretch row, which
       stays unmet by 11 dB. The tail term and a flicker term from a
       ``.noise`` sweep of each device kind come with the ``noise`` bench,
       and until then the sizer notes tell you to read ``nf_db`` as the sum
       of the two errors.
     - ``tail_noise_by_hand_matches_the_simulation`` (sizer notes, section
       Hand checks of the amplifier figures); ``algorn:stretch:noise_figure``.
   * - HC-2
     - low
     - The tables hold no drain junction capacitance, so the model misses
       36 fF on the first-stage node, 18 fF on the output and 26 fF on the
       pair's sources. The predicted unity-gain frequency lies 6.6 % above
       the ``.ac`` crossing, and the source pole 7 % high, which costs 0.2
       degrees at the crossover.
     - None. Both lie well inside the 20 % of the prediction proof, and the
       node-by-node solve of the ``.op`` values lands within 0.2 % of
       ``.ac``.
     - ``algorn verify`` and ``unity_gain_by_hand_lands_near_the_sizer``.
   * - HC-3
     - low
     - The hand check of the loop gain found that ``series::predict`` loads
       the output node with ``Rf + Rg/2`` (3578 ohm) where the network's
       input is ``Rf + (Rg/2 || 1/gm1)`` (3118 ohm), and leaves out the
       sense resistors (22.9 kohm each). The node reads 3045 ohm against
       2419 ohm, which raises the loop gain at 1 MHz by 0.7 dB and the
       crossover by 3.4 %. The sizer predicts 37.9 dB and 93.7 MHz at tt
       against 37.4 dB and 88.7 MHz from ``loop_gain``.
     - None yet. Every figure it moves lies well inside the 20 % of the
       prediction proof, and the benches judge the rows.
     - ``loop_gain_by_hand_matches_tian`` (sizer notes, section Hand checks
       of the amplifier figures).
   * - HC-4
     - low
     - The hand check of the output common mode found that
       ``series::predict`` takes the error pair's and the mirror's gds at the
       drain with the larger VDS of each pair, where the offset follows the
       mean over both drains. It predicts -2.17 mV at tt against -1.95 mV
       from ``common_mode``, 11 % high. It also puts the load segments' whole
       gate capacitance on ``cmc``, where their source resistors leave 0.43
       of it, so it places the pole at ``cmc`` at 59.7 kHz against the
       70.4 kHz that ``loop_gain`` reads.
     - None yet. The error is small against the 30 mV row, and the sizer
       errs high on both.
     - ``output_common_mode_by_hand_matches_the_bench`` (sizer notes,
       section Hand checks of the amplifier figures).
   * - LG-1
     - low
     - The sizer's common-mode margins lie 6 to 7 degrees above what
       ``loop_gain`` reads on the emitted schematics at every corner (75.1
       against 81.5 degrees at tt for the network's loop, 76.4 against 83.7
       at ``cmc``). ``Cc`` is sized for 62 degrees with twice the load, and
       with 2 pF on each output the network's loop reads 56.0 degrees at
       ff_cold.
     - None to the design: the row needs 45 degrees at the 1 pF load and
       the bench reads 70.7 at the least. The model's error is recorded
       here and the margins are judged by the bench.
     - ``loop_gain`` at every corner and with ``--at cload=2p`` (IF
       amplifier bench notes, section Margins and the sizer).
   * - LG-2
     - medium
     - ``loop_gain`` reads the tail current through the device probe
       ``@m.xota.xtp...[id]``. Sign-off renumbers the devices of an
       extracted netlist, so the probe fails there and voids every run of
       the bench once ``if_ota`` has a layout.
     - The bench holds a second ``if_ota`` with its pair cut off, whose
       sources, ``cmc`` and ``ibias_cm`` are held at the main OTA's levels,
       and reads the tail current in a 0 V source in series with its source
       hold. On the schematics it reads within 0.03 nA of the old probe at
       every corner (371.246, 372.761 and 371.365 uA at commit ec99a0d),
       and the extracted bench runs with it.
     - ``loop_gain_bench_reads_the_tail_current_of_the_emitted_cells`` (IF
       amplifier bench notes, section Loop gain).
   * - LG-3
     - low
     - The LO leaves about 6 mV of ripple on the output common mode, so
       ``startup``'s read at the instant 1.3 us lies up to 4.8 mV from the
       mean over the last LO period. A reference run with a 20 ps step stops
       ngspice at an LO edge with "timestep too small" and still prints
       figures from the point where it stopped.
     - The row keeps the instant read that the specification names, and the
       bench prints the mean beside it. The bench takes its read from the
       last point and prints nothing when that point lies short of 1.3 us;
       ``cm_step`` does the same at 600 ns. The step was chosen against a
       25 ps reference.
     - The ``startup`` fixture tests in ``tests/benches.rs``; ``signoff sim
       ... startup --at tmax=25p,1n`` (IF amplifier bench notes, section
       Start-up).

   * - PX-1
     - low
     - Magic counts the met4 top plate of every ``cap_mim_m3_1`` unit over
       its met3 bottom plate as wiring capacitance (84.03 aF/um2 and an edge
       term) in parallel with the device, although the capm top plate lies
       between the two metals at the met4 potential and the kit's model
       already holds the unit's whole capacitance. ``sky130A.tech`` keeps the
       MiM layer on its own plane after ``metal5``, so it never stands
       between ``metal3`` and ``metal4``. The extracted ``bb_cap`` reads
       30.39 pF against the model's 29.09 pF, 4.48 % high, and the 12 um
       Miller capacitors will read 4 to 5 % high in the same way.
     - None to the layout, and no sign-off item fails on it. Every bench on
       an extracted ``bb_cap`` sees a kernel pole about 4 % lower than the
       sizer's, which errs towards the bandwidth row's side.
     - ``extracted_capacitance_matches_the_closed_form`` measures the device
       part (29.0887 pF, within 0.1 %) and the wiring part (1.3042 pF)
       apart (bb_cap notes, section Magic's wiring between the plates).
   * - RL-1
     - low
     - LVS merges resistors in series before it compares sizes within 1 %,
       so one unit of a long chain drawn 0.16 um off could pass: 0.16 um in
       a chain of four 5 um units is 0.8 %. The slotted licons of the
       resistor heads and their 0.51 um spacing (licon.2c) are checked by
       neither the kit's KLayout deck nor Magic's rules.
     - The extracted length of every unit is checked against the sizing by
       the project's own test, and the head contacts by the generator's
       unit tests.
     - ``extracted_lengths_are_the_sized_ones`` and the ``layout::resistor``
       unit tests (if_feedback notes, section Tests).
   * - AG-1
     - medium
     - ``amp_gain`` reads the closed-loop gain of ``if_amp`` 0.18, 0.29 and
       0.12 dB above the sizer's ``amp_gain_db`` at tt, ss_hot and ff_cold,
       because the sizer leaves out the tails' output conductance at the
       pair's sources (55 uS at tt). The bias uses up to 58 % of the
       0.5 dB of ``amp_gain_prediction``, so one ``Rf`` unit at 1.3 times its
       length reads 0.51 to 0.69 dB and fails, while one at 0.75 times reads
       0.09 to 0.25 dB and passes every gating row. The random fault draw
       that led to the row found its three survivors at twice the length,
       where the gain rises 1.11 to 1.13 dB (the draw's note said about
       1.6 dB, which leaves out the unit's heads, 221 ohm of 1429 ohm, that
       do not grow with its length).
     - None yet. The unit at 0.75 of its length would pass even with no
       bias, because it lowers the gain by only 0.38 to 0.41 dB. It stands
       as a listed miss. The tail conductance belongs in the sizer's gain
       model.
     - ``make faulted-gain`` with ``RF_FACTOR`` of 0.5, 0.75, 1.3 and 2
       (IF amplifier bench notes, section Rf unit at another length);
       ``algorn:fault_class:rf_unit_short``.
   * - SB-1
     - medium
     - The sizer fell back to the first finger plan that kept one amplifier
       within 60 fingers when no plan kept the slice within its 200, and only
       printed the overrun, so a slice budget of 10 fingers was sized without
       a word (SZ-5). With the matched pairs in even counts a plan keeps the
       slice at 192 fingers.
     - A sizing whose fewest amplifier fingers leave the slice over its
       budget is refused under ``budget.slice_fingers`` with the least slice
       any plan reaches.
     - ``refuse_budget_slice_10_fingers`` and
       ``refuse_budget_slice_191_fingers`` (``make refusals``, both refused
       as expected), and ``slice_finger_budget_is_taken_at_the_slice_count``
       (``tests/size.rs``), which sizes at 192 and refuses at 191.
