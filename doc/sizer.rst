Sizer
=====

``algorn size`` sizes the whole I/Q slice from the specification: the eight
mixer switches, the four baseband capacitors and the series-feedback IF
amplifier that the amplifier study chose. You run it as::

    algorn size --spec specs/if_slice.toml --out DIR

It reads the spec, the corners of ``signoff/iq_slice.limits.toml`` and the
gm/ID and on-resistance tables under ``tables/``, prints what it read, a
table of every device and a predicted figure for every row at every corner,
and writes ``DIR/sizing.toml``. ``algorn emit`` reads that file. The sizer
takes about 0.2 s. A spec whose row the sizing cannot meet is refused with
exit code 2 and the name of the row, target or budget, and nothing is
written. ``make size`` runs it into ``build/views``, and ``make views`` runs
it before ``algorn emit``.

The model is that of the amplifier study, moved into the crate
(``src/amplifier/``), and the study's example calls the same functions, so
the study and the sizer share one model. Since the move, the two-stage OTA is
solved node by node (first-stage node, output, the ``Rz`` and ``Cc`` branch
and the driver's gate-drain capacitance between them) rather than from its
approximate poles, and the pair's source node adds a pole to each loop of the
series-feedback amplifier (design review SZ-1 and SZ-2).

The spec
--------

``specs/if_slice.toml`` has four tables.

.. list-table::
   :header-rows: 1

   * - Table
     - Contents
   * - ``rows``
     - Every row the sizer predicts, named and bounded as in the limits
       files: the six binding rows (all required), the project's rows
       ``switch_ron``, ``mixer_loss``, ``cm_loop_margin``,
       ``cm_step_overshoot`` and ``startup``, and the stretch rows
       ``loop_gain_5mhz`` and ``noise_figure``
   * - ``slice``
     - supply, source resistance and common mode, duty cycle, LO range and
       edge, output load and the ``ibias`` current
   * - ``targets``
     - the design targets: switch on-resistance, kernel pole, gain, output
       swing and its margin, current of one amplifier, loop gain at 1 MHz and
       the least loop margin
   * - ``budget``
     - transistor fingers of one amplifier and of the slice, dummies
       included

Each value carries its unit, so ``bandwidth = { min = "10mV" }`` is refused
as a voltage where a frequency is wanted. A row the sizer does not know, a
row it cannot judge (``iq_mismatch``, ``area``, ``switch_ron_spread``,
``switch_ron_sizing``), a
missing binding row or field, a garbled number and a bound on the wrong side
are refused with the field's name. The refusal cases are
``tests/cases/spec_*.toml``, and a test holds every row of the spec to the
bounds and stretch flag of the limits files.

Mixer switch
------------

A switch finger is as wide as its gate allows. Its poly is contacted at both
ends, as the mixer generator draws it, and the Elmore delay to the middle of
the finger must stay within a fifth of the 50 ps LO edge::

    tau = R_head c W / 2 + r c W^2 / 8

Here ``r`` is the poly's 48.2 ohm/sq over the 0.15 um length, ``c`` the
largest ``cgg`` of the tables over the corners at ``VGS = VDD - 0.25 V``, and
``R_head`` the poly contact (152 ohm), its mcon (9.3 ohm) and the poly from
the diffusion to the contact's centre, which the sizer measures on the drawn
switch (0.385 um). The resistances are those of Magic's extraction rules for
sky130A. The widest finger is 11.08 um.

The finger count is the least that keeps the predicted on-resistance after
extraction under the 13.5 ohm target at every corner. The prediction adds to
the bare device of the on-resistance table, scaled from its 7 um finger, the
overhead of the source and drain stripes. Each stripe's licons are counted
on the drawn switch. The inner stripes carry the current of two fingers and
the outer ones of one, so the switch sees ``(4n - 2) / n^2`` of one stripe,
about ``4/n``. The resistance for each licon (394 ohm, with its share
of diffusion and vias) is taken once from the extracted switch of 18 fingers
of 7 um (8.594 ohm at tt against 7.168 ohm bare). The strap term is the
stacked met1 and met2 stripe (1.03 um wide, 0.0625 ohm/sq together), fed
along its length and tapped by via2 along one half, so ``R = r L / 12``.
It grows with the square of the finger width at a fixed total width, as
design review BR-3 says, but the drawn stripes are four times wider than the
0.23 um strap the review assumed, so it adds only 0.008 ohm at 18 x 7 um and
0.03 ohm at 9 x 14 um.

.. list-table:: Predicted and extracted on-resistance (ohm), tt / ss_hot / ff_cold
   :header-rows: 1

   * - Switch
     - Predicted
     - Extracted
   * - 18 x 7 um (the reference)
     - 8.59 / 13.51 / 5.08
     - 8.59 / 13.52 / 5.08
   * - 10 x 12.75 um
     - 8.46 / 13.32 / 4.98
     - 8.48 / 13.28 / 5.04
   * - 11 x 12.75 um
     - 7.69 / 12.11 / 4.53
     - 7.67 / 12.03 / 4.53
   * - 9 x 14 um
     - 8.54 / 13.46 / 5.03
     - 8.60 / 13.45 / 5.12
   * - 10 x 14 um
     - 7.70 / 12.12 / 4.53
     - 7.77 / 12.13 / 4.63
   * - 12 x 11.08 um (the sizing)
     - 8.12 / 12.78 / 4.79
     - 8.32 / 12.94 / 4.99

The extracted figures are the ``switch`` bench on each extracted
``iq_mixer``: the 12 x 11.08 um switch from the run named in the iq_mixer
notes, the others from ``signoff sim signoff/iq_slice.toml switch`` on the
gate layout of commit a4efb5a, with each switch size written into the spec
for its run. The
``switch`` bench compares its largest switch with the sizer's prediction at
its own corner and prints ``ron_sizing_error_pct``, which the row
``switch_ron_sizing`` holds to 10 % at tt.

Baseband capacitors
-------------------

Each baseband capacitor is the largest number of 30 x 30 um
``cap_mim_m3_1`` units whose DI kernel, evaluated exactly by the kernel
command's code with the predicted switch, keeps its pole at or above the
35 MHz target at the LO range's ends and middle, at the corner of the largest
capacitance (ss_hot, MiM high). The LO pulses are taken at their width at
half swing, ``T/4`` less one 50 ps edge.

.. list-table:: 16 units, ``algorn size`` at commit 7152880
   :header-rows: 1

   * - Corner
     - C (pF)
     - Lowest pole (MHz)
     - Highest loss (dB)
     - Region ratio over the LO range
   * - tt
     - 29.09
     - 44.3
     - 0.867
     - 0.46 to 1.45
   * - ss_hot
     - 32.64
     - 36.5
     - 0.869
     - 0.38 to 1.20
   * - ff_cold
     - 25.73
     - 53.1
     - 0.863
     - 0.56 to 1.74

IF amplifier
------------

The amplifier is sized in this order, each step from the tables at the
corner named.

.. list-table::
   :header-rows: 1

   * - Step
     - Rule
   * - feedback network
     - ``Rg`` one res_high_po unit of 1.41 x 5 um, ``Rf`` the whole number
       of units nearest to ``(G - 1) / 2``, where ``G`` is the 13 dB gain
       target plus the kernel loss at tt: two units
   * - ``vcm``
     - the slow corner's supply less the 0.4 V swing, the second-stage
       source's VDSAT and the 75 mV swing margin, rounded down to 10 mV
   * - nfet bias
     - ``xnb`` one finger at gm/ID 12.5 for the 20 uA of ``ibias``, with
       0.2 V across its source resistor
   * - pfet bias line
     - ``xpb`` one finger of the mirror unit at gm/ID 9, fed a whole multiple
       of ``ibias`` by ``xnp``; the other pfet mirror devices (``xtp``,
       ``xtn``, ``xop``, ``xon``) are counted in these unit fingers and
       then drawn in even counts, so their ratio is a width ratio
   * - second-stage sources
     - 1.5 times the current that swings the 1 pF load by 0.4 V at the
       35 MHz kernel pole target, ``2 pi f C V``, rounded up to whole unit
       fingers at the slow corner; the network's DC current flows into the
       outputs and the drivers sink it, so the sources need not supply it
   * - tails
     - what the 1.2 mA target leaves after the bias, the sources and
       ``ibias_cm``, rounded down to whole unit fingers
   * - input pair
     - the tail less the network's current at tt, at gm/ID 11.5
   * - second-stage drivers
     - the source current and the network's current, at gm/ID 13.5
   * - first-stage loads
     - the fixed part a whole multiple of ``ibias`` and at most half the
       pair's least current over the corners, the segment on ``cmc`` the rest
       at gm/ID 12.5, each with 0.2 V across its source resistor at its
       largest current
   * - error amplifier
     - ``ibias_cm`` of half ``ibias`` from ``xpcm``, six devices of one
       finger at gm/ID 18, sense resistors of eight times ``Rf``
   * - ``Cc`` and ``Rz``
     - the smallest square ``Cc`` in 0.5 um steps that keeps 62 degrees on
       the differential loop and the network's common-mode loop at every
       corner with twice the specified load, with ``Rz`` placing its zero on
       the output pole at tt,
       ``Rz = (1 + (C1 + C2)/Cc + C1 C2/Cc^2) / gm2``
   * - sense capacitors
     - their zero at the network's common-mode crossover at tt
   * - capacitor at ``cmc``
     - the smallest that puts the crossover of the loop at ``cmc`` at an
       eighth of the network's common-mode crossover or less at every
       corner

The finger plan is a pair of widths, the mirror unit and the widest finger
that any matched pair may draw. Both are multiples of the tables' 7 um finger.
The plans are tried in order of growing fingers, and the sizing takes the
first that keeps one amplifier within 60 fingers and the slice within 200:

(7, 7), (14, 14), (14, 21), (21, 21), (14, 28), (21, 28), (28, 28),
(21, 35), (28, 35), (21, 42), (28, 42), (21, 49), (28, 49), (21, 56),
(28, 56), (21, 63), (28, 63)

No widest finger passes 100 um, where the kit's widest model bin ends in its
binned models. If no plan keeps the slice within its budget, the spec is
refused under ``budget.slice_fingers`` (see Refusal cases). The pfet mirror
devices are sized in whole mirror units, and the other devices by their
total width.

Every matched pair of the OTA takes an even number of fingers a side, so
that its row can be drawn symmetric about its centre. This covers the input
pair ``xip``/``xin``, the tails ``xtp``/``xtn``, the sources ``xop``/``xon``,
the drivers ``xdp``/``xdn``, the fixed loads ``xlp``/``xln`` and the
segments ``xsp``/``xsn``. The plan's widest finger is a bound. Each pair
takes the fewest even fingers, at least 2, whose finger is no wider than
the widest, and each finger is the total width over the count rounded to
10 nm. A total of exactly two widest fingers is therefore drawn as 2
fingers, and a total 10 nm larger as 4. The tails and sources are sized in
mirror units and then split the same way, and their mirror ratio is taken
as the width ratio (see Current density at a wider finger for what that
costs). The single fingers of the bias devices and the error amplifier are
not split. ``make size`` prints the widest drawn finger and its device
beside the plan, and the test ``no_finger_is_wider_than_the_plan`` in
``tests/size.rs`` fails if any device of the sizing draws a finger wider
than the plan's widest.

The error pair ``xes``/``xer`` of ``if_cmfb`` keeps one finger a side. Its
6.19 um finger is already under the tables' 7 um finger, and halving it
would put each finger in another model bin.

The dummies are counted from the row plans of ``if_ota`` and ``if_cmfb``,
which the layouts draw. Each of the five spread rows has a dummy at each
end, and the input pair's two rows of two wells have one at each end too,
14 in all. A sizing whose rows cannot be planned, such as an odd input pair
or a pair with unequal sides, is refused under
``budget.amplifier_fingers``.

The plan (21, 63) is the first that keeps the slice within its budget: 48
fingers per amplifier (34 device fingers and 14 dummies) and 192 in the
slice. The tails are 6 units of 21 um (126 um) in 2 fingers of 63 um, the
widest finger of the sizing, and the input pair is 2 fingers of 59.02 um.
With the list cut after (28, 56), ``algorn size`` at commit cef50c3 refuses
the spec under ``budget.slice_fingers``, because the fewest fingers bring
the slice to 208. Until commit cef50c3 the count was the even number
nearest to the total over the widest finger, with a tie going to the fewer,
so a finger could reach 1.5 times the plan's widest. That rule drew this
same sizing and reported it as the plan (21, 42). ``make size`` at commits
743de52 and cef50c3 writes the same ``sizing.toml``, and only the plan line
of the printed table changes:

.. code-block:: text

   before  finger plan of 21 um mirror units and 42 um widest fingers, matched pairs in even counts; 48 fingers with 14 dummies
   after   finger plan of 21 um mirror units and 63 um widest fingers (widest drawn 63 um, xtp), matched pairs in even counts; 48 fingers with 14 dummies

.. list-table:: ``algorn size`` at commit 703edd4, currents and gm at tt
   :header-rows: 1

   * - Device
     - Type, L
     - Fingers
     - Current
     - gm
   * - ``xnb``
     - ``nfet_01v8``, 1 um
     - 1 of 7.15 um, 10 kohm at the source
     - 20 uA
     - 0.25 mS
   * - ``xnp``
     - ``nfet_01v8``, 1 um
     - 1 of 21.45 um, 3.33 kohm at the source
     - 60 uA
     - 0.75 mS
   * - ``xpb``
     - ``pfet_01v8``, 0.5 um
     - 1 of 21 um
     - 60 uA
     - 0.55 mS
   * - ``xpcm``
     - ``pfet_01v8``, 0.5 um
     - 1 of 3.5 um
     - 10 uA
     - 0.09 mS
   * - ``xtp``, ``xtn``
     - ``pfet_01v8``, 0.5 um
     - 2 of 63 um
     - 336 uA
     - 3.09 mS
   * - ``xip``, ``xin``
     - ``pfet_01v8``, 0.5 um
     - 2 of 59.02 um
     - 179 uA
     - 2.06 mS
   * - ``xlp``, ``xln``
     - ``nfet_01v8``, 1 um
     - 2 of 10.73 um, 3.33 kohm at the source
     - 60 uA
     - 0.75 mS
   * - ``xsp``, ``xsn``
     - ``nfet_01v8``, 1 um
     - 2 of 21.68 um, 1.16 kohm at the source
     - 119 uA
     - 1.50 mS
   * - ``xdp``, ``xdn``
     - ``nfet_01v8``, 0.5 um
     - 2 of 37.75 um
     - 333 uA
     - 4.49 mS
   * - ``xop``, ``xon``
     - ``pfet_01v8``, 0.5 um
     - 2 of 31.5 um
     - 176 uA
     - 1.62 mS
   * - error amplifier
     - ``nfet_01v8`` and ``pfet_01v8``, 1 um
     - 1 of 6.19 um each
     - 5 uA a side
     - 0.09 mS
   * - ``Cc``, ``Rz``
     - ``cap_mim_m3_1`` 12 x 12 um, ``res_high_po`` 1.41 x 6.82 um
     - 0.30 pF, 1.85 kohm
     -
     -
   * - ``cmc`` capacitor, sense
     - ``cap_mim_m3_1`` 24 x 24 um; 1.41 x 98.1 um with 4.8 x 4.8 um across
     - 1.17 pF; 22.9 kohm, 49 fF
     -
     -

.. list-table:: Predicted rows before (commit 9cfdfa3, plan (28, 35)) and after the even counts (commit 703edd4, plan (21, 63)), tt / ss_hot / ff_cold
   :header-rows: 1

   * - Row
     - Before
     - After
   * - ``bandwidth`` (MHz)
     - 37.9 / 30.7 / 46.2
     - 37.1 / 30.2 / 44.8
   * - ``iip3`` (dBm)
     - 27.3 / 20.8 / 30.5
     - 28.4 / 22.4 / 31.0
   * - ``phase_margin`` (deg)
     - 87.0 / 88.0 / 85.0
     - 87.5 / 88.5 / 85.8
   * - ``cm_error`` (mV)
     - 4.17 / 6.10 / 2.41
     - 4.06 / 6.18 / 2.16
   * - ``ota_current`` (mA, both amplifiers)
     - 2.36 / 2.33 / 2.36
     - 2.25 / 2.22 / 2.25
   * - ``cm_loop_margin`` (deg)
     - 81.5 / 83.2 / 76.8
     - 82.1 / 83.5 / 77.4
   * - ``startup`` (mV)
     - 2.17 / 4.10 / 0.414
     - 2.06 / 4.18 / 0.155
   * - ``loop_gain_5mhz`` (dB)
     - 25.1 / 22.8 / 26.9
     - 24.4 / 22.4 / 26.0
   * - ``noise_figure`` (dB, stretch, unmet)
     - 18.1 / 18.3 / 17.9
     - 18.3 / 18.4 / 18.4

The gain (13.0 to 13.1 dB), ``switch_ron`` and ``mixer_loss`` do not move.
Both sets are printed by ``make size``.

Against the study
-----------------

The sizer keeps the study's loop, network, second stage and bias scheme,
and its widths and currents differ where its own rules differ. The table
below was made from the sizing of commit 9cfdfa3, the plan (28, 35) before
the even counts, and has not been redone for the present sizing:

.. list-table:: Total width and current at tt, sizer against study
   :header-rows: 1

   * - Device
     - Width (um)
     - Current (uA)
     - Why they differ
   * - ``xnp``, ``xpb``
     - 28.6 / 7, 28 / 7
     - 80 / 20
     - the pfet mirror shares one 28 um finger, so its diode takes four
       times ``ibias``; this adds 60 uA to each amplifier
   * - ``xtp``, ``xtn``
     - 140 / 126 (+11 %)
     - 373 / 333 (+12 %)
     - five 28 um fingers are what the 1.2 mA budget leaves, rounded down
   * - ``xip``, ``xin``
     - 142.6 / 119 (+20 %)
     - 217 / 180 (+21 %)
     - the pair takes the tail less the network's 156 uA, at gm/ID 11.5
   * - ``xsp``, ``xsn``
     - 56.9 / 42 (+35 %)
     - 157 / 114 (+38 %)
     - the segment carries what the pair has above the fixed load
   * - ``xlp``, ``xln``
     - 21.45 / 21
     - 60 / 67 (simulated)
     - the model mirrors by width, and the source resistor scales with the
       mirror (3.33 kohm against 2.86 kohm)
   * - ``xdp``, ``xdn``
     - 71.1 / 70
     - 313 / 308
     -
   * - ``xop``, ``xon``
     - 56 / 56
     - 157 / 155
     -
   * - error amplifier
     - 6.19 / 7 (-12 %)
     - 5 / 5.5 a side
     - gm/ID 18 at half of ``ibias_cm`` a side
   * - ``Cc``, ``Rz``
     - 12 x 12 / 14 x 14 um
     - 1.94 / 0.74 kohm
     - ``Cc`` is the smallest that keeps 62 degrees with twice the load, and
       ``Rz`` puts its zero on the output pole

Each amplifier draws a predicted 1.18 mA against the study's 1.04 mA. The
baseband capacitor is 29.1 pF against the study's 33 pF at tt. The study's
decks run on the emitted cells with ``make study-emitted``, and the amplifier
study notes, section The decks on the emitted cells, give every row beside
the study's figure (design review ST-1 and ST-2).

Current density at a wider finger
---------------------------------

The tables hold one 7 um finger, and the sizer reads them for fingers of 3.5
to 63 um. ``tests/cases/finger_width.sp`` runs ``.op`` on single fingers at
the 7 um table's VGS for the densities of the pair and tails, the drivers
and the loads, and compares the mirror's own tails and sources with the
fingers of its diode. The test ``finger_width_density_at_every_corner`` in
``tests/model.rs`` runs it at the three corners and prints every figure
below. It fails if a figure is missing, if a width does not read back as
drawn, or if the mirror's ratios and the density ratios at the table's VGS
differ by more than 0.2 %. The figures were made with
``cargo test --release --locked --test model finger_width -- --nocapture``
at commit 5d24a20.

.. list-table:: Current per um over that of the 7 um finger, tt / ss_hot / ff_cold
   :header-rows: 1

   * - Finger (um)
     - ``pfet_01v8`` L 0.5 um, 2.86 uA/um, 0.45 V
     - ``nfet_01v8`` L 0.5 um, 4.4 uA/um, 0.9 V
     - ``nfet_01v8`` L 1 um, 2.9 uA/um, 0.45 V
   * - 14
     - 0.966 / 0.975 / 0.956
     - 1.010 / 1.017 / 0.999
     - 1.009 / 1.016 / 1.001
   * - 21 (``xpb``)
     - 0.955 / 0.967 / 0.941
     - 1.013 / 1.023 / 0.999
     - 1.012 / 1.021 / 1.001
   * - 28
     - 0.949 / 0.963 / 0.934
     - 1.015 / 1.026 / 0.999
     - 1.014 / 1.023 / 1.002
   * - 31.5 (``xop``)
     - 0.947 / 0.962 / 0.932
     - 1.015 / 1.026 / 0.999
     - not run
   * - 35
     - 0.946 / 0.961 / 0.930
     - 1.015 / 1.027 / 0.999
     - 1.015 / 1.025 / 1.002
   * - 37.75 (``xdp``)
     - 0.945 / 0.960 / 0.929
     - 1.016 / 1.028 / 0.999
     - not run
   * - 42
     - 0.944 / 0.959 / 0.927
     - 1.016 / 1.028 / 1.000
     - not run
   * - 49
     - 0.942 / 0.958 / 0.925
     - 1.017 / 1.029 / 1.000
     - not run
   * - 56
     - 0.941 / 0.957 / 0.923
     - 1.017 / 1.030 / 1.000
     - not run
   * - 59.02 (``xip``)
     - 0.941 / 0.957 / 0.923
     - 1.017 / 1.030 / 1.000
     - not run
   * - 63 (``xtp``)
     - 0.940 / 0.956 / 0.922
     - 1.017 / 1.030 / 1.000
     - not run

The drift follows about ``a + b / W`` and is continuous across the kit's bin
edge at 7 um (the 7 um finger lies in the 5 to 7 um bin, wider ones in the
bin from 7.01 um up). Beyond 35 um the pfet loses another 0.6 % at tt and
the nfet changes by at most 0.3 %. The input pair at 59.02 um carries
5.9 % less than the 7 um finger at tt, so its VSG is about
``ln(1/0.941) / 11.5`` = 5.3 mV higher than predicted. The loads' fingers
(10.73 and 21.68 um) lie inside the range run at L 1 um, and the wider
widths were not run there. ``xpcm`` is one 3.5 um finger, outside the
mirror's finger width, and a simulation of the sizing reads ``ibias_cm``
11.5, 11.2 and 12.0 uA at tt, ss_hot and ff_cold against the 10 uA
predicted (design review SZ-6).

The pfet mirror has a 21 um diode (``xpb``) feeding 31.5 um source fingers
and 63 um tail fingers, and the sizer takes its ratio as the width ratio.
The wider fingers carry less than that.

.. list-table:: Mirror from the 21 um diode at 60 uA, mirrored fingers at 0.45 V, tt / ss_hot / ff_cold
   :header-rows: 1

   * - Mirrored fingers
     - Current over the same width in 21 um fingers
   * - tails, 2 of 63 um against 6 of 21 um
     - 0.984 / 0.989 / 0.979
   * - sources, 2 of 31.5 um against 3 of 21 um
     - 0.992 / 0.994 / 0.990

The tails therefore carry 1.6, 1.1 and 2.1 % less than the sizer predicts.
The network's current is set by the node voltages, so the shortfall comes
off the input pair. At tt the 5.3 uA that the finger width takes is 3 % of
the pair's 179 uA. Sign-off's extracted ``loop_gain`` reads the tail
current below, and the prediction at the drawn width is the sizer's
prediction times the tails' ratio above.

.. list-table:: Tail current of ``loop_gain`` (``make views && signoff sim signoff/iq_slice.toml loop_gain`` at commit 5d24a20), uA
   :header-rows: 1

   * - Corner
     - Predicted
     - Predicted at the drawn width
     - Extracted
   * - tt
     - 335.68
     - 330.43
     - 328.85
   * - ss_hot
     - 330.54
     - 326.87
     - 331.02
   * - ff_cold
     - 336.16
     - 329.23
     - 327.88

The finger width accounts for most of the error at tt and ff_cold, where
2.0 and 2.5 % fall to 0.5 and 0.4 %. At ss_hot the extracted tail is 0.1 %
over its prediction and 1.3 % over the corrected figure, and this part is
not explained by the runs above.

The sizer does not correct the tails' and sources' widths for the drift.
Restoring the tails' current would widen them by 1.6 % to 128 um, and under
the 63 um bound that is 4 fingers of about 32 um. One amplifier would then hold 52
fingers and the slice 200, its whole budget, and the mirror row of
``if_ota`` would change. The rows of the ``loop_gain`` run above are met
with the shortfall in place. A correction of the prediction alone, a
density read at the drawn finger width in the amplifier model, would keep
the drawn cells but move every predicted figure and the golden views.
Neither is made today.

Hand checks
-----------

Gate delay of a switch finger, 11.08 um at ff_cold's ``cgg`` of
1.536 fF/um: the head is 152 + 9.3 + 321.3 x 0.385 = 285.0 ohm, so
``285.0 x 1.536e-15 x 11.08 / 2`` = 2.43 ps, and the line
``321.3 x 1.536e-15 x 11.08^2 / 8`` = 7.57 ps, 10.00 ps in all, as the sizer
prints. ``tests/cases/gate_rc.sp`` splits a finger into 20 kit devices joined
by their share of the poly and steps the gate from both ends. Without heads,
a 12.75 um finger reaches 63 % of the step in 6.90, 6.52 and 7.38 ps at tt,
ss_hot and ff_cold, against 10.03 ps from the Elmore rule, because the on-state ``cgg``
is about 30 % above the charge the gate takes over the step
(1.19 fF/um at ff_cold). The hand rule is the conservative one. With the
res_high corner's poly (55.6 ohm/sq, and 60.9 ohm/sq at 125 C) the bound
would fall to 11.6 um without heads; the sizer takes the typical sheet of
Magic's extraction rules.

GBW at tt: ``gm1 / (2 pi Cc)`` = 2.49 mS / (2 pi x 0.2952 pF) = 1342 MHz,
against 1341 MHz printed. The loop factor at tt is
``1 / (1 + Rf (gm1 + 2/Rg))`` = 1 / (1 + 2858 x (2.49 mS + 1.40 mS))
= 0.0825, against 0.0826 printed. The two-stage solve is held by unit tests
to an independent solve that keeps the node between ``Rz`` and ``Cc``
(agreement to 1e-9), to its DC gain, to ``gm1 / (2 pi f C)`` between the
poles with ``C = Cc (1 + 1/A2) + C1/A2``, and to the poles of its
denominator.

Hand checks of the amplifier figures
------------------------------------

Four of the amplifier's predicted figures, the differential loop gain and the
output common mode are worked here in closed form at tt, from the gm/ID
tables, the sizes of the sizing and the ``.op`` of the emitted schematic. The
sizing is the one that ``algorn size`` writes from ``specs/if_slice.toml``,
the same as ``tests/cases/sizing.toml``. Every figure of the first four
checks was printed at commit 491c717 by these commands::

    algorn size --spec specs/if_slice.toml --out build/views
    algorn emit --spice build/views
    PDK_ROOT=/opt/pdk algorn verify build/views
    cargo test --release --locked --test hand_checks -- --nocapture

The test emits the cells of ``tests/cases/sizing.toml`` into a scratch folder
and runs ``tests/cases/unity_hand.sp``, ``tests/cases/noise_hand.sp`` and
``tests/cases/cm_hand.sp`` on them. The loop gain and the common mode are
held to the benches ``loop_gain`` and ``common_mode`` rather than to the
sizer, and the test runs those benches on the same cells. Each deck expects,
after its title, the lines that ``algorn verify`` writes at the head of
``DIR/verify/tt/run.sp`` up to the cells' ``.include`` lines, so you can also
run it on views of your own. Nothing was run at ss_hot or ff_cold, and the
noise was simulated at 1 MHz only.

.. list-table:: Hand values at tt
   :header-rows: 1

   * - Figure
     - Closed form
     - Sizer
     - Simulated
   * - gm of ``xip``
     - 2.488 mS
     - 2.488 mS
     - 2.464 mS, ``.op``
   * - ``unity_mhz``
     - 900 MHz, from the ``.op`` values
     - 920 MHz
     - 863 MHz, ``.ac``
   * - ``source_pole_mhz``
     - 1724 MHz
     - 1724 MHz
     - not simulated
   * - ``nf_db``
     - 18.08 dB
     - 18.08 dB
     - 17.74 dB, ``.noise`` of the emitted cells

**Input pair.** ``xip`` carries the tail's 373.0 uA less the network's
156.2 uA, which is 216.7 uA on 5 x 28.51 = 142.55 um, or 1.520 uA/um. In the
``pfet_01v8`` table at tt and L = 0.5 um, this density lies between the rows
at \|VGS\| = 1.10 and 1.12 V. At \|VDS\| = 0.45 V they hold 1.383 and
1.734 uA/um with a gm/ID of 11.79 and 10.92 1/V, and at 0.9 V they hold 1.454
and 1.821 uA/um with 11.74 and 10.88 1/V. Interpolated on the logarithm of the
density, gm/ID is 11.42 1/V at 0.45 V and 11.57 1/V at 0.9 V, and 11.48 1/V at
the pair's \|VDS\| of 0.62 V, from its sources at 1.357 V to the driver's gate
at 0.735 V. So gm = 11.48 x 216.7 uA = 2.488 mS, as the sizer prints. The
``.op`` of the emitted ``if_amp`` gives 2.464 mS, 1.0 % less, at 213.0 uA,
because its tail carries 371.2 uA and its network 158.3 uA.

**Unity-gain frequency.** ``tests/cases/unity_hand.sp`` holds the capacitor
nodes of the emitted ``if_amp`` at the source level, as the bench of
``algorn verify`` does, runs ``.op`` and prints gm of the pair and the driver,
``Cc``, ``Rz`` and the capacitances of the two nodes. Each capacitance is
built from the BSIM4 values of the devices on the node, overlaps and drain
junctions included. The first-stage node holds the driver's gate, less its
gate-drain capacitance, and the drains of ``xip``, ``xlp`` and ``xsp``. The
output node holds the 1 pF load, the sense capacitor and the drains of
``xdp`` and ``xop``, again less the driver's gate-drain capacitance, which
bridges the two nodes. The parasitic capacitance of the res_high_po
resistors is left out. It is under 1 fF on the first-stage node and 8 fF on
the output, most of it the sense resistor's.

.. list-table:: Node values at tt
   :header-rows: 1

   * - Value
     - ``.op``
     - Sizer
   * - gm1, gm2
     - 2.464 mS, 4.243 mS
     - 2.488 mS, 4.224 mS
   * - ``Cc``, ``Rz``
     - 295.2 fF, 1938.7 ohm
     - 295.2 fF, 1936.1 ohm
   * - C1, first-stage node
     - 268.6 fF, of which 36.3 fF drain junctions
     - 231.8 fF
   * - C2, output node
     - 1071.6 fF, of which 18.5 fF drain junctions
     - 1052.8 fF
   * - Cb, driver's gate to drain
     - 17.4 fF
     - 17.4 fF

With the resistances of both nodes left open, which holds well above the
first pole, and Cb left out, the OTA's gain is::

    A(f) = GBW / (j f) * (1 + j f/fz) / (1 + j f/p2 - (f/f0)^2)

    GBW = gm1 / (2 pi Cc)
    fz  = 1 / (2 pi Cc (Rz - 1/gm2))
    p2  = gm2 Cc / (2 pi (C1 C2 + Cc (C1 + C2)))
    f0  = 1 / (2 pi sqrt(Rz C1 C2 / gm2))

With the ``.op`` values, GBW = 2.4635 mS / (2 pi x 295.2 fF) = 1328 MHz,
fz = 1 / (2 pi x 295.2 fF x (1938.7 - 235.7) ohm) = 316.5 MHz, p2 = 291.7 MHz
and f0 = 438.9 MHz. At 900 MHz the gain is 1.476 x 3.014 / 4.449 = 1.000, so
the hand value is 900 MHz. ``Rz`` was sized to put fz on the sizer's p2,
and it lies 8.5 % above the p2 of the ``.op`` values. The third pole,
1/(2 pi Rz Cs) with Cs the series capacitance of C1, C2 and ``Cc``
(124.3 fF), lies at 660 MHz, only 2.3 times above p2. The two non-dominant
poles therefore form a complex pair (Q = 0.66), the zero cancels neither of
them, and the gain crosses unity at two thirds of the GBW.

The hand value is 2.2 % under the sizer's 920 MHz and 4.3 % over the 863 MHz
``.ac`` crossing of ``algorn verify``. The same formula on the sizer's own
node values gives 977 MHz, which the sizer's solve brings down to 920 MHz
with Cb and the node resistances. The crate's node-by-node solve of the
``.op`` values with Cb gives 860.5 MHz, 0.2 % from the ``.ac`` crossing. The
sizer's 6.6 % over the simulation thus comes mostly from the drain junctions,
which the tables do not hold. The test ``unity_gain_by_hand_lands_near_the_sizer``
repeats the hand check on the committed sizing. It fails when the hand value
lies more than 15 % from the sizer's ``unity_mhz``, when ngspice fails, or
when the deck does not print a value.

**Pole of the pair's sources.** In the differential loop each source node
sees ``Rf``, half of ``Rg`` and ``1/gm1`` in parallel. ``Rf`` is two units of
1429.4 ohm, so R = 1 / (0.350 + 1.399 + 2.488 mS) = 236.0 ohm. The node's
capacitance is the pair's gate, 2.663 fF/um over 142.55 um (``cgg`` at the
pair's \|VGS\| of 1.107 V and \|VDS\| of 0.62 V), which is 379.6 fF, and the
tail's gate-drain capacitance, 0.082 fF/um over 140 um at the bias line's
\|VGS\| of 1.163 V and the tail's \|VDS\| of 0.44 V, which is 11.5 fF. The
pole lies at 1 / (2 pi x 236.0 ohm x 391.1 fF) = 1724 MHz, the sizer's
``source_pole_mhz``. ``tests/cases/unity_hand.sp`` prints the same two terms
from the ``.op`` as 379.9 and 10.8 fF, and also the tail's drain junction of
26.2 fF, which the tables do not hold. With the junction and the ``.op`` gm,
the pole falls to 1608 MHz. At the loop's 93.7 MHz crossover it costs 3.1
degrees, or 3.3 degrees with the junction.

**Noise figure.** The sizer refers each current noise of the first stage to
the input through ``Rf/5 + 1/gm1`` = 571.8 + 401.9 = 973.7 ohm. It takes the
drain noise of each transistor as 4kT gm, and a load with the resistor
``Rs`` at its source adds ``gm / (1 + gm Rs)^2 + (1/Rs) (gm Rs / (1 + gm Rs))^2``.
One side then has::

    Rn/2 = 1/gm1 + (gm_tail + g_fixed + g_segment) (Rf/5 + 1/gm1)^2 + Rf || Rg/2

The tail has 3.439 mS, the fixed load 0.748 mS on 3334 ohm, which gives
0.214 mS, and the segment 1.965 mS on 948 ohm, which gives 0.686 mS. The
middle term is 4.339 mS x 973.7^2 = 4114 ohm, and
Rn/2 = 401.9 + 4114 + 571.8 = 5088 ohm. With the 8.12 ohm switch and
sinc(0.25) = 0.9003, the DSB figure is
10 log10((1 + 8.12/50 + 10175/200) / 0.9003^2) = 18.08 dB, as the sizer
prints. The amplifier study's ``.noise`` gives 18.0 dB on its own cells with
its 8.59 ohm switch (the amplifier study, section Noise figure), and its pair
and tails carry less current than the sizing's.

``tests/cases/noise_hand.sp`` runs the study's static case on the emitted
cells and splits the input noise resistance by part. Its Rn of 9393 ohm gives
17.74 dB with the same switch, 0.34 dB under the sizer. The parts show that
the agreement rests on two errors of about the same size.

.. list-table:: Input noise resistance at tt by part, both sides (ohm)
   :header-rows: 1

   * - Part
     - Sizer's formula
     - Simulated, thermal
     - Simulated, flicker at 1 MHz
   * - tails ``xtp``, ``xtn``
     - 6520
     - 2146
     - 710
   * - pair ``xip``, ``xin``
     - 804
     - 798
     - 190
   * - loads ``xlp``, ``xln``, ``xsp``, ``xsn``
     - 571
     - 926
     - 2254
   * - resistors of the loads
     - 1137
     - 1265
     -
   * - ``Rf`` and ``Rg``
     - 1144
     - 1097
     -
   * - sum
     - 10175
     - 6232
     - 3154

The second stage and the common-mode circuit add the last 7 ohm of the
simulated 9393 ohm. The loop holds the pair's current to the loads', so a
tail's current noise cannot enter the pair. It leaves through the network,
and the input sees it through ``Rf/5`` alone. From the ``.op`` gm and
resistances that is 2 x 3.434 mS x (2862.6 ohm / 5)^2 = 2251 ohm, 4.9 % over
the simulated 2146 ohm. The sizer's ``1/gm1`` in this term makes it 2.9
times what ``Rf/5`` alone gives. The flicker noise at 1 MHz, which the sizer
leaves out, adds 3154 ohm, most of it in the loads. Corrected for the tails
alone, the formula would give 5903 ohm and 15.78 dB, 2 dB under the
simulation. The channel noise of the loads is simulated 62 % above the
sizer's term for it, and the cause was not traced. Read the sizer's ``nf_db`` as the sum of these
two errors until the model refers the tails through ``Rf/5`` and adds the
loads' flicker noise. The test ``tail_noise_by_hand_matches_the_simulation``
holds the hand value of the tails within 15 % of the simulated one and prints
the noise figure of the simulated Rn beside the sizer's.

**Differential loop gain.** A volt at one output drives ``Rf`` into the
pair's source, which sees the pair's ``1/gm1``, half of ``Rg``, the tail's
gds and the node's capacitance Cs. The pair turns the source voltage into
drain current, so the first-stage node receives::

    i1 / vout = gm1 / (1 + Rf (gm1 + 2/Rg + gds_tail + j w Cs))

Without the tail and Cs this is gm1 times the plan's loop factor
``1 / (gm1 Rf + 1 + 2 Rf/Rg)``, which is 0.0830 from the ``.op`` values
against the sizer's 0.0826. The tail's 55.0 uS lowers it to 0.0819. The OTA
turns the current into the output voltage through its two nodes, and the
loop gain is::

    T(f) = i1 / vout x (gm2 - Yb) / (Y1 Y2 + Yb (Y1 + Y2) + Yb gm2)

    Y1 = G1 + j w C1
    Y2 = G2 + j w C2 + 1/Zl
    Yb = j w Cc / (1 + j w Rz Cc) + j w Cb
    Zl = Rf + 1 / (gm1 + 2/Rg + gds_tail + j w Cs)

C1, C2, ``Cc``, ``Rz`` and Cb are those of the unity-gain check. G1 holds
the loads and the pair, each with its gds divided by
``1 + (gm + gmbs + gds) Rs`` for the resistance Rs at its source. That is
1.34 uS for ``xlp`` on 3339 ohm, 3.97 uS for ``xsp`` on 949 ohm and
10.18 uS for ``xip`` on the 555 ohm of the network, so G1 = 15.5 uS. G2 holds
the gds of ``xdp`` and ``xop`` and one sense resistor of ``if_cmfb``, whose
far end is at rest in this loop: 35.5 + 13.5 + 43.7 = 92.6 uS. Zl is the
network's input impedance, 3118 ohm at low frequency. Cs is the pair's
whole gate, the tail's gate-drain capacitance and its drain junction,
379.9 + 10.8 + 26.2 = 417.0 fF.

The hand column is printed by the test and the simulated column by the
bench, after ``make views``::

    cargo test --release --locked --test hand_checks loop_gain -- --nocapture
    signoff sim signoff/iq_slice.toml loop_gain --schematic --corner tt

.. list-table:: Differential loop gain at tt
   :header-rows: 1

   * - Figure
     - Closed form
     - ``loop_gain.sp``
     - Gap
   * - ``gain_1mhz_db``
     - 37.17 dB
     - 37.36 dB
     - -0.19 dB
   * - ``gain_5mhz_db``
     - 24.62 dB
     - 24.67 dB
     - -0.05 dB
   * - ``crossover_mhz``
     - 88.2 MHz
     - 88.7 MHz
     - -0.5 %
   * - ``pm_deg``
     - 86.1 deg
     - 85.6 deg
     - +0.5 deg
   * - ``crossover_voltage_injection_mhz``
     - 103.2 MHz
     - 103.4 MHz
     - -0.1 %
   * - ``pm_voltage_injection_deg``
     - 91.4 deg
     - 90.8 deg
     - +0.6 deg
   * - voltage injection's margin over Tian's
     - 5.25 deg
     - 5.19 deg
     - +0.06 deg

The closed form leaves out the drain junction of ``xip`` (24.4 fF), which
joins the first-stage node to the pair's source because the pair's body is
tied to its source. It also leaves out the pair's gds as a path between the
two nodes, the baseband capacitor and 110 ohm source on the pair's gates,
which it takes as AC ground, and the parasitic capacitance of the
res_high_po resistors. Together these leave the hand gain 0.19 dB low at
1 MHz and the margin 0.5 deg high. The test's own run of the bench reads
85.46 deg and 88.64 MHz, because it runs ngspice without the compatibility
mode ``hsa`` that sign-off's runs select. The test
``loop_gain_by_hand_matches_tian`` fails when a gain lies more than 1 dB
from the bench's, a crossover more than 15 %, or a margin more than
3 deg. A factor of 2 in the loop gain moves the gains by 6 dB, and a loop of
the wrong sense moves the margin by 180 deg.

A voltage injection alone reads ``Tv = T + (1 + T) Zs/Zl``, where Zs is the
OTA's output impedance with its input at rest and Zl the network's input
impedance. Tian's combination removes the second term. From the same values::

    Zs = 1 / (G2' + j w C2 + Yb (Y1 + gm2) / (Y1 + Yb))

Here G2' is G2 without the network. At the hand crossover of 88.2 MHz, Zs is
420 ohm at -11.5 deg, mostly the driver's gm2 seen through ``Cc`` and the
load capacitor, and Zl is 3117 ohm. The ratio is 0.135 at -11.2 deg, so the
network's input impedance is only 7.4 times the OTA's output impedance at the
break. There ``1 + T`` is 1.37 at -47 deg, and the added term is 0.18 of T.
It raises Tv's magnitude, so Tv crosses unity later and with more phase left.
The hand form puts the voltage injection's margin 5.25 deg above Tian's, and
the bench reads 5.19 deg.

The sizer's ``gain_1mhz_db`` of 37.88 dB lies 0.52 dB over the bench and its
``crossover_mhz`` of 93.7 MHz lies 5.7 % over. ``series::predict`` loads the
output node with ``Rf + Rg/2`` (3578 ohm) instead of the network's input
impedance ``Rf + (Rg/2 || 1/gm1)`` (3118 ohm), and it leaves out the sense
resistors, so the node holds 3045 ohm instead of 2419 ohm. With the sizer's
load in the closed form, the gains rise by 0.71 and 0.30 dB, to 37.88 and
24.92 dB, and the crossover by 3.4 %, to 91.2 MHz.

**Output common mode at zero input.** The error amplifier is a
five-transistor OTA. ``xes`` takes the sense node, the mean of the outputs,
and drives cmc against ``xmo``, while ``xer`` takes vcm and feeds the diode
``xmd``. The segments ``xsp`` need cmc at 0.897 V to sink the pair's current,
and the diode holds ``mir`` at 0.649 V, so the drains of each matched pair
lie 247.8 mV apart. ``xes`` then carries more current than ``xer`` at the same
VGS, and ``xmo`` less than ``xmd``. The loop balances the currents by driving
the sense node below vcm, by the offset current over the error pair's gm::

    Vout,cm - vcm = -(cmc - mir) (gds_pair + gds_mirror) / gm_error x T/(1 + T)

Each gds is the mean of the matched pair's values at its two drain voltages,
because the offset current is the integral of gds across the gap. The loop
gain T is the error amplifier's gain into cmc times the plant, the output
common mode per volt at cmc. A rise at cmc adds segment current, which the
network's own loop sends out through ``Rf`` and the pair's ``1/gm1``::

    A = gm_xes / (gds_xes + gds_xmo)
    P = gm_xsp / (1 + (gm_xsp + gmbs_xsp + gds_xsp) Rs) x (1/gm1 + Rf (1 + gds_tail/gm1))

.. list-table:: ``.op`` values of the common-mode loop at tt
   :header-rows: 1

   * - Value
     - ``xes``, ``xmo`` (drains at cmc)
     - ``xer``, ``xmd`` (drains at ``mir``)
   * - gm of the error pair
     - 96.21 uS
     - 96.67 uS
   * - gds of the error pair
     - 0.555 uS
     - 0.686 uS
   * - gds of the mirror
     - 0.167 uS
     - 0.137 uS

The gds means add up to 0.772 uS, so the offset current is 191.4 nA and the
offset at the sense node 1.985 mV. A is 133.4, and with the segment's
0.598 mS and 3332 ohm behind it P is 1.993, so T is 266 (48.5 dB) and the
output lies 1.977 mV under vcm. Seen as a finite-gain error, the outputs
would sit 494 mV under vcm if cmc were held at ``mir``, and the loop divides
that to 1.85 mV. That view takes the gds at cmc alone and comes out 6 %
under the mean over both drains.

The bench prints the loop around cmc at 10 Hz (``cm_cmc_dc_db``) and at
100 kHz (``cm_cmc_gain_100khz_db``), which lies above the pole of cmc. The
node holds the 1265 fF capacitor ``xcc``, both segments' gates and 3.8 fF of
drains. Each segment's resistor bootstraps its gate-source capacitance by
``(1 + gmbs Rs) / (1 + (gm + gmbs + gds) Rs)`` = 0.43, so the gates add
2 x 168.4 fF and cmc holds 1606 fF. On the error amplifier's 1.386 Mohm this
puts the pole at 71.5 kHz and the gain at 100 kHz 4.7 dB under the DC gain.
The bench reads the pole at 70.4 kHz (``cm_cmc_pole_khz``).

The hand column is printed by the test, and the simulated column by the
benches after ``make views``::

    cargo test --release --locked --test hand_checks output_common_mode -- --nocapture
    signoff sim signoff/iq_slice.toml common_mode --schematic --corner tt --samples 0
    signoff sim signoff/iq_slice.toml loop_gain --schematic --corner tt

.. list-table:: Output common mode at tt, no mismatch
   :header-rows: 1

   * - Figure
     - Closed form
     - Simulated
     - Gap
   * - ``cm_zero_mv``
     - -1.977 mV
     - -1.948 mV, ``common_mode.sp``
     - +1.5 %
   * - ``cm_cmc_gain_100khz_db``, at 100 kHz
     - 43.78 dB
     - 43.66 dB, ``loop_gain.sp``
     - +0.12 dB
   * - ``cm_cmc_dc_db``, at 10 Hz
     - 48.49 dB
     - 48.44 dB, ``loop_gain.sp``
     - +0.05 dB

The closed form leaves out the curvature of gds between the two drain
voltages and the error tail's gds (3.55 uS), which lets the error pair's
common mode move its current. The test
``output_common_mode_by_hand_matches_the_bench`` fails when the hand value
lies more than 15 % from ``cm_zero_mv`` or has the other sign, and when the
hand gain at 100 kHz lies more than 1 dB from ``cm_cmc_gain_100khz_db``.

The sizer predicts -2.17 mV, 11 % over the bench. Its ``cm_zero`` in
``series::predict`` takes the error pair's gds at VDS = 0.45 V, the side of
``xer``, and the mirror's at 0.9 V, the side of ``xmo``, which is the larger
gds of each pair. With the ``.op`` values that choice gives -2.189 mV, 10.7 %
over the mean of both drains. The sizer's own levels and table values nearly
cancel beyond that: its ``cmc_v`` of 0.908 V lies 11.5 mV over the ``.op``
and widens the drain gap by 3 %, and its gds over gm lies 4 % under the
``.op``'s. Its common-mode loop also puts the segments' whole gates on cmc,
which would move the pole from 71.5 to 59.7 kHz.

Size of the slice
-----------------

The slice holds 192 transistor fingers, dummies included, against the
plan's 200: 96 in the switches and 48 in each amplifier (``make size`` at
commit 703edd4). The plan expected ten switch fingers of about 14 um, but
the drawn poly heads (285 ohm at each end) hold a finger to 11.08 um, so
each switch takes twelve. Before the matched pairs took even counts, no
finger plan brought an amplifier to the 52 fingers left, and the slice held
216. The extracted ``iq_mixer`` transient costs 46 CPU-s per simulated us at
tt (iq_mixer notes, section Measured figures).

Refusal cases
-------------

A spec that the sizer cannot meet is refused with exit code 2 and the name of
the failing row, target or budget, and a spec that cannot be read is refused
the same way with the name of the field. A missing table or limits file exits
with 1 and is no refusal. The cases ``tests/cases/refuse_*.toml`` are spliced
into ``specs/if_slice.toml`` as the spec cases are, and the first line of
each, ``# expect: ROW``, gives the row or field that its refusal must name. A
comment under it says why the value cannot be met. ``make refusals`` sizes
every case with the release binary and prints one line for each.

A case that is accepted, or refused under another row or under none, is a
miss. It stays in, and a row ``algorn:refusal:CASE`` of ``signoff/pending``
gives the reason. The test fails on a miss without such a row, on a listed
row whose case now refuses as expected, and on a case file that is missing,
unreadable or without its first line.

.. list-table:: Outcomes of ``make refusals`` (``.ci/run``, issue 24 landing)
   :header-rows: 1

   * - Case
     - Value
     - Expected row
     - Outcome
   * - ``refuse_gain_80db``
     - gain 80 to 86 dB
     - ``gain``
     - refused as expected
   * - ``refuse_gain_garbled_table``
     - gain's inline table left open
     - ``rows.gain``
     - refused as expected
   * - ``refuse_bandwidth_60mhz``
     - bandwidth at least 60 MHz
     - ``bandwidth``
     - refused as expected
   * - ``refuse_iip3_50dbm``
     - iip3 at least 50 dBm
     - ``iip3``
     - refused as expected
   * - ``refuse_phase_margin_120deg``
     - phase_margin at least 120 deg
     - ``phase_margin``
     - refused as expected
   * - ``refuse_phase_margin_garbled``
     - phase_margin at least ``55.5.5deg``
     - ``rows.phase_margin.min``
     - refused as expected
   * - ``refuse_cm_error_1mv``
     - cm_error at most 1 mV
     - ``cm_error``
     - refused as expected
   * - ``refuse_ota_current_0p3ma``
     - ota_current at most 0.3 mA
     - ``ota_current``
     - refused as expected
   * - ``refuse_budget_amplifier_10_fingers``
     - 10 fingers for one amplifier
     - ``budget.amplifier_fingers``
     - refused as expected
   * - ``refuse_budget_slice_10_fingers``
     - 10 fingers for the slice
     - ``budget.slice_fingers``
     - refused as expected
   * - ``refuse_budget_slice_191_fingers``
     - 191 fingers for the slice, one under the 192 it needs
     - ``budget.slice_fingers``
     - refused as expected
   * - ``refuse_swing_missing``
     - no ``swing`` in the targets
     - ``targets.swing``
     - refused as expected
   * - ``refuse_supply_1p2v``
     - a 1.2 V supply
     - ``slice.supply``
     - refused as expected
   * - ``refuse_supply_1p79v``
     - a 1.79 V supply, 10 mV under the typical corner's
     - ``slice.supply``
     - refused as expected
   * - ``refuse_lo_edge_2ns``
     - LO edges of 2 ns
     - ``slice.lo_edge``
     - refused as expected
   * - ``refuse_lo_edge_834ps``
     - LO edges of 834 ps, 1 ps over the quarter period at 300 MHz
     - ``slice.lo_edge``
     - refused as expected

A sizing whose fewest amplifier fingers leave the slice over its budget is
refused under ``budget.slice_fingers``, with the fingers the switches take and
the least slice any finger plan reaches. A file that does not parse,
such as the open inline table, has no field path, so the reader names the key
set on the line of the TOML error with its table.

The supply is not sized from the spec, because every corner of the limits
file carries its own (1.62, 1.8 and 1.98 V). A spec whose ``slice.supply`` is
not the typical corner's is refused under that field, so a 1.2 V spec is no
longer sized for 1.8 V without a word. The LO edge is taken off the pulse of
every LO point, and a spec whose ``slice.lo_edge`` leaves no pulse at
``slice.lo_max`` is refused under ``slice.lo_edge`` with the pulse it leaves
(-1.17 ns for 2 ns edges at 300 MHz). An edge of 833 ps, 0.3 ps inside, passes
that check and is refused under ``targets.mixer_pole``, because so short a
pulse puts the kernel pole under 35 MHz with a single capacitor unit.
