Amplifier study
===============

The IF amplifier of the slice closes its loop in one of two ways. The
inverting loop puts ``Rin`` between each capacitor node and the OTA's summing
node and returns ``Rf = 4 Rin`` from the opposite output. The series-feedback
loop drives the gates of the OTA's input pair from the capacitor nodes and
returns the network to the pair's sources. Both were sized from the gm/ID
tables as two-stage Miller OTAs with a ``pfet_01v8`` input pair and simulated
at tt, ss_hot and ff_cold on every row that gates sign-off. Both meet every
gating row at every corner. The series-feedback loop has the lower noise
figure, 18.0 dB against 23.3 dB, and is the loop of the first release.

The series-feedback loop
------------------------

The capacitor nodes drive the gates of the input pair directly, so the
kernel sees only gate capacitance. ``Rf`` runs from each output to the source
on its own side and ``Rg`` between the two sources, for a gain of
``1 + 2 Rf / Rg`` = 5. Each source has its own tail. ``Rf`` is two
``res_high_po`` units in series and ``Rg`` one unit, so the heads of the units
keep to the ratio.

The sources sit at 0.25 V plus the pair's source-gate voltage, 1.25 V at
ss_hot and 1.42 V at ff_cold, and the outputs sit at ``vcm`` = 0.92 V, so
``(Vs - vcm) / Rf`` flows from each tail into its network: 97 uA at ss_hot and
208 uA at ff_cold. The tail is a fixed mirror of 333 uA, so the pair carries
what the network leaves, 236 uA at ss_hot and 127 uA at ff_cold. The supply
current does not change with it, because the network's current returns to
ground through the second-stage driver.

The output common mode is set by the balance of the pair's current and the
first-stage load, so the network closes a common-mode loop of its own with
the factor ``1 / (1 + gm Rf)``, faster than the differential loop. The error
amplifier of ``if_cmfb`` moves the output common mode through a plant of only
``Rf + 1/gm`` (about 3.3 kohm). It is an ``nfet_01v8`` pair with a mirror load,
fed from ``ibias_cm`` alone, and its output ``cmc`` carries a 1.8 pF capacitor.
This gives a loop gain of 39 to 41 dB at 100 kHz and a crossover of 10 to
14 MHz, well below the network's common-mode crossover of 71 to 121 MHz.
The segment carries the spread of the pair's current over the corners, from
60 uA at ff_cold to 169 uA at ss_hot, while the fixed part takes 67 uA.

The first-stage loads are ``nfet_01v8`` in two parts on each side: a fixed
part mirrored from ``ibias`` and a segment whose gate is ``cmc``. Each part has
a ``res_high_po`` resistor at its source. A current noise in the first stage
reaches the input through ``Rf / 5 + 1/gm`` rather than ``1/gm``, because the
loop must move the sources to cancel it. The resistors cut the loads' current
noise, their flicker noise above all, and took the noise figure from 24.4 dB
to 18.0 dB.

``vcm`` is 0.92 V at every corner. At ss_hot each output then rises 0.4 V to
1.32 V and keeps 76 mV of saturation margin on the second-stage ``pfet_01v8``
source. ``Cc`` is sized for the network's common-mode loop, which is faster
than the differential one, so the differential margin of 82 to 83 degrees
lies above the 62 to 72 degrees of the budget. With 2 pF on each output
instead of 1 pF the network's loop keeps 61 degrees at ff_cold.

Sizing of the series-feedback loop
----------------------------------

This is the sizing that the sizer will reproduce. Every transistor finger is
7 um wide except where noted. Currents are those of the tt operating point.

.. list-table:: ``if_ota``
   :header-rows: 1

   * - Device
     - Type, L, fingers
     - Current at tt
     - Role
   * - ``xnb``, ``xnp``
     - ``nfet_01v8``, 1 um, 1 each, 9.95 kohm at the source
     - 20 uA each
     - ``ibias`` diode and the mirror that feeds the pfet diode
   * - ``xpb``
     - ``pfet_01v8``, 0.5 um, 1
     - 20 uA
     - pfet bias diode
   * - ``xpcm``
     - ``pfet_01v8``, 0.5 um, one finger of 3.5 um
     - 10 uA
     - sources ``ibias_cm`` (11 uA) into ``if_cmfb``
   * - ``xtp``, ``xtn``
     - ``pfet_01v8``, 0.5 um, 18 each
     - 333 uA each
     - tails, one for each source
   * - ``xip``, ``xin``
     - ``pfet_01v8``, 0.5 um, 17 each, body at source
     - 180 uA each
     - input pair
   * - ``xlp``, ``xln``
     - ``nfet_01v8``, 1 um, 3 each, 2.86 kohm at the source
     - 67 uA each
     - fixed first-stage loads
   * - ``xsp``, ``xsn``
     - ``nfet_01v8``, 1 um, 6 each, 1.06 kohm at the source
     - 114 uA each
     - first-stage load segments on ``cmc``
   * - ``xdp``, ``xdn``
     - ``nfet_01v8``, 0.5 um, 10 each
     - 308 uA each
     - second-stage drivers
   * - ``xop``, ``xon``
     - ``pfet_01v8``, 0.5 um, 8 each
     - 155 uA each
     - second-stage sources
   * - ``Cc``, ``Rz``
     - ``cap_mim_m3_1`` 14 x 14 um, ``res_high_po`` 1.41 x 2 um
     - 0.40 pF, 0.74 kohm
     - Miller capacitor and nulling resistor on each half

.. list-table:: ``if_feedback`` and ``if_cmfb``
   :header-rows: 1

   * - Part
     - Size
     - Value at tt
   * - ``res_high_po`` unit
     - 1.41 x 5 um
     - 1.43 kohm
   * - ``Rf``
     - two units in series
     - 2.86 kohm
   * - ``Rg``
     - one unit
     - 1.43 kohm
   * - sense resistors
     - 1.41 x 100 um, a 5 x 5 um ``cap_mim_m3_1`` across each
     - 23.3 kohm, 53 fF
   * - error amplifier
     - ``nfet_01v8`` pair, tail and diode and ``pfet_01v8`` mirror, all at
       1 um, one finger each
     - 11 uA from ``ibias_cm``
   * - ``cmc`` capacitor
     - ``cap_mim_m3_1`` 30 x 30 um
     - 1.82 pF

The inverting loop
------------------

The inverting candidate follows the plan: ``Rin`` = 10 kohm, ``Rf`` = 40 kohm
and a lead capacitor of 88 fF across each ``Rf``, a quarter of the pair's gate
capacitance, so the loop factor stays 0.2 to beyond the crossover. The OTA
inputs sit at 0.38 V and ``vcm`` is 0.9 V. The pair of 20 fingers runs at
86 uA a side from one tail of 172 uA, the first-stage loads are ``nfet_01v8``
at L = 2 um, and the outputs are driven by 97 uA drivers with 110 uA sources.
The error amplifier is a degenerated ``nfet_01v8`` pair with diode loads,
mirrored into an ``nfet_01v8`` diode at ``cmc``, so its loop gain stays below
the differential one. The whole amplifier draws 0.48 mA. Its decks and cells
are under ``study/amplifier/inverting/``.

With ``cmc`` open, this loop's common-mode return ratio starts at -180
degrees: a positive common-mode loop closes through ``Rf``, the input common
mode and the tail's output conductance, so the ratio has one right-half-plane
pole. The closed loop is stable, and the common-mode step and start-up runs
settle. Without its error amplifier the OTA would latch.

Figures of both loops
---------------------

Each cell gives the predicted figure and the simulated one. The predictions
come from the crate's amplifier model (``src/amplifier/``), which the sizer
uses too, with table look-ups at each device's current density. The example
``study/amplifier/predict.rs`` calls it. It reads every device size from the
study's own cells, and ``vcm`` from the inverting loop's ``op`` deck and the
series loop's parameter file, so a change of sizing reaches the predictions
too. The simulations come from the
decks under ``study/amplifier/``, run by ``signoff sim`` on the schematics.
``make study`` runs both and writes the table below. The figures were made by
``make study`` at commit 7152880, in 49 s of user CPU time on 8 cores. The
simulated figures are those of the first run at commit ac31d91, to the last
digit; the predictions are those of the model after it was moved into the
crate, its two-stage OTA was solved node by node, and the body effect of
the error pair and the load segments was added.

.. include:: amplifier_study_figures.inc

.. list-table:: How each row was simulated
   :header-rows: 1

   * - Row
     - Bench
     - Method
   * - gain
     - ``closed_loop``
     - ``.ac`` from the two 0.25 V sources behind 110 ohm to the outputs at
       1 MHz, less the kernel loss of 0.91 dB from ``algorn kernel``
   * - bandwidth
     - ``closed_loop``
     - the same response with the bench's own RC pole (110 ohm, 33 pF) taken
       out and the mixer pole of ``algorn kernel`` put in: 41.2, 38.0 and
       43.84 MHz with the extracted switch's 8.59, 13.52 and 5.08 ohm
   * - IIP3
     - ``tones``
     - tones of 40 mV differential at 1.0 and 1.2 MHz from ideal sources at
       the capacitor nodes, 5 us of transient after 1 us of settling at a
       fixed 2 ns step, each component taken over exactly 2500 samples, then
       referred to the source EMF through ``sinc(0.25)`` and into 100 ohm
   * - margins
     - ``loop_gain``
     - Tian's voltage and current injections, combined as
       ``T = (Tv Ti - 1) / (Tv + Ti + 2)``; the differential break lies
       between the OTA outputs and ``if_feedback``, the common-mode break at
       ``cmc``, and for the series loop an in-phase injection at the
       differential break opens the network's own common-mode loop. The
       lower of the two common-mode margins is the row.
   * - common-mode error
     - ``op``
     - the largest deviation of the output common mode from ``vcm`` at zero
       and at plus and minus 0.8 V differential output, plus the shift from
       a 1 % longer sense branch at plus 0.8 V
   * - current
     - ``op``
     - the supply current of the amplifier with the 20 uA ``ibias`` source,
       which hangs on the supply
   * - overshoot
     - ``cm_step``
     - ``vcm`` stepped by 50 mV in 1 ns
   * - start-up
     - ``start_from_vdd``
     - outputs started at VDD and the capacitor nodes on their 33 pF alone,
       at 0 V for the series loop and 0.25 V for the inverting one, the
       110 ohm sources switched in at 1 us, and the output common mode read
       at 3 us
   * - saturation margin
     - ``op``
     - ``|VDS| - |VDSAT|`` of every transistor at zero output and at
       plus 0.8 V (the series loop) or at all three points (the inverting
       loop); each device's VDS and VDSAT are printed in the bench's log
   * - noise figure
     - ``static_noise``
     - ``.noise`` at 1 MHz on a static case, see below

The last table gives every transistor's VDS and VDSAT in the series loop's
``op`` deck at zero output. The error amplifier's tail ``xet`` has the least
margin at zero output, 119 mV at tt, 118 mV at ss_hot and 121 mV at ff_cold,
and the second-stage source the least at the swing, 76 mV at ss_hot.

The predictions agree with the simulations within a few percent on gain,
current, input common mode and the series loop's common-mode error, within
1 degree on the series loop's phase margin, within 0.6 dB on the loop gain
and within 1.8 MHz on bandwidth. They differ where the model leaves a
mechanism out:

- IIP3 is predicted 1 to 6 dB high for the series loop and 7 to 18 dB high
  for the inverting loop. The closed form takes the third-order term of the
  second-stage driver's current against its gate voltage from the tables and
  divides it by the loop gain. The second stage also compresses through the
  drain-voltage dependence of its driver and source, which the five VDS
  points of the tables do not resolve.
- The margin of the series loop's network common-mode loop is predicted
  about 5 degrees high, and the inverting loop's phase margin about 4
  degrees high. The series model puts one pole at the pair's sources, from
  the pair's gates and the tails' drains, and leaves out the junction
  capacitance of the pair's wells and of the tails' drains, which the
  tables do not hold. Whether that accounts for the whole difference was
  not traced.
- The saturation margin at zero output on the series loop's error-amplifier
  tail was predicted about 55 mV high, because the tables have no body
  effect and the error pair's sources sit 0.3 V above ground. The model now
  adds the body effect (design review ST-1), and the table above, rewritten
  from the same simulations with it, predicts this margin within 2 mV.
- The inverting loop's common-mode error and common-mode margin are not
  predicted well. The error is the difference of the segment current that
  the loop needs and the one the error amplifier gives at balance, two
  currents of about 42 uA, and its 1.25 um devices lie outside the 7 um
  tables. The model also leaves out the right-half-plane pole.

Noise figure
------------

The noise figure is the DSB figure of the specification at 1 MHz IF. This
study takes it as the kernel command's noise factor with the amplifier's
input noise added, both referred to the source through the kernel::

    F = (1 + Ron / Rs + Rn / (4 Rs)) / sinc^2(D)

``Rn`` is the amplifier's differential input noise resistance at the
capacitor nodes, Ron = 8.59 ohm is the extracted switch at tt, Rs = 50 ohm and
D = 0.25. The ``static_noise`` bench holds one switch pair on (7.17 ohm from
the on-resistance tables) between the 50 ohm source and the 33 pF capacitors,
runs ``.noise`` at 1 MHz, and takes ``Rn`` as the input-referred noise less
that of the source and switch resistors. The closed form adds the thermal
noise of every part referred to the capacitor nodes, with a noise factor of 1
for each transistor and no flicker noise.

.. list-table:: Noise at tt
   :header-rows: 1

   * - Loop
     - ``Rn`` predicted (thermal)
     - ``Rn`` simulated
     - Noise figure predicted / simulated
   * - series feedback
     - 10.7 kohm
     - 10.1 kohm
     - 18.3 / 18.0 dB
   * - inverting
     - 28.8 kohm
     - 34.3 kohm
     - 22.5 / 23.3 dB

In the series loop the load segments with their source resistors give 35 %
of the output noise power at 1 MHz, the two tails 29 %, the input pair 13 %,
the fixed loads with their resistors 13 % and ``Rg`` 5 %. Each current noise
in the first stage reaches the input through ``Rf / 5 + 1/gm``, about
1.1 kohm, so the pair's own ``1/gm`` is less than half of the whole. The estimate of 9.4 to 10.5 dB in the
plan left these currents out. In the inverting loop ``Rin`` alone gives
21.9 dB, and the flicker noise of the first-stage loads adds the rest.

Size and cost
-------------

Every transistor finger is one device in the extracted slice, so the finger
count sets the cost of the slice's transients in CI. The drawn area is the
sum of W L over the transistors, w l over the MiM capacitors and
(l + 0.5)(w + 0.4) over the resistors, counted from the netlists. It leaves
out routing, guard rings and spacing.

.. list-table:: One amplifier
   :header-rows: 1

   * - Loop
     - Fingers
     - Transistors
     - MiM
     - Resistors
     - Drawn area
   * - series feedback
     - 134 (128 in ``if_ota``)
     - 558 um2
     - 1342 um2
     - 633 um2
     - 2530 um2
   * - inverting
     - 166 (147 in ``if_ota``)
     - 825 um2
     - 982 um2
     - 1868 um2
     - 3680 um2

Either way, two amplifiers hold far more devices than the 56 that the
extracted mixer's 144 leave under the 200-device aim of the plan: 268 for the
series loop and 332 for the inverting loop. The slice benches will have to be
budgeted from measured CPU time with these counts.

Choice
------

The plan's rule keeps the loop that meets every gating row at every corner
with the lower noise figure, and the inverting loop on a tie or when the
series loop misses a gating row. Both loops meet every gating row at every
corner in these runs, and the series-feedback loop's noise figure is 5.3 dB
lower. The series-feedback loop is therefore chosen. It also draws 1.04 mA
against 0.48 mA, within the 1.2 mA of the budget, and holds fewer fingers.

Start-up of the chosen loop
---------------------------

In the series loop the capacitor nodes see only gates, so with the LO stopped
they keep their charge and the pair's tails never starve. The case of design
review R2-1 was run at every corner with the ``start_from_vdd`` bench. Both
outputs start at VDD and the capacitor nodes at 0 V, as junction leakage
leaves them after a long stop. Before the LO starts, the output common mode
has already come to -2.7, -4.8 and -1.2 mV from ``vcm`` at tt, ss_hot and
ff_cold. The LO's start at 1 us charges the capacitor nodes to 0.25 V through
110 ohm, and the output common mode is back within 30 mV of ``vcm`` 37, 45 and
33 ns later. At 3 us it stands 1.6, 3.5 and 0.03 mV from ``vcm``. The worst
corner is ss_hot, with 3.5 mV against the limit of 30 mV.

The decks on the emitted cells
------------------------------

The sizer sizes the series loop with wider fingers than the study's cells,
and ``algorn emit --spice`` writes its ``if_ota``, ``if_cmfb`` and
``if_feedback`` with the same ports and device names. You run the study's
series-loop decks on those cells with::

    make study-emitted

The target runs ``make views``, and ``make study`` as well when
``build/study/figures.txt`` is missing. The configuration
``study/amplifier/series_emitted.toml`` points ``signoff sim --schematic`` at
``build/views/spice`` and includes a parameter file that
``study/amplifier/emitted.sh`` writes from ``build/views/sizing.toml``. The
decks read ``vcm``, the baseband capacitor and the kernel pole from such a
file, and the study's own configuration includes
``study/amplifier/series/parameters.spice`` with its own values.

.. list-table:: Bench parameters
   :header-rows: 1

   * - Parameter
     - Study's cells
     - Emitted cells
   * - ``vcm_level``
     - 0.92 V
     - 0.91 V
   * - ``bb_capacitance``
     - 33 pF
     - 29.0887 pF
   * - ``fkernel_tt``, ``fkernel_ss_hot``, ``fkernel_ff_cold``
     - 41.2, 38.0 and 43.84 MHz
     - 46.76, 43.12 and 49.76 MHz

The kernel pole follows the capacitor, because ``closed_loop`` swaps the
bench's RC pole for it. The script takes it from ``algorn kernel --rs 50
--duty 0.25`` with the sizing's capacitor and the study's extracted switch of
8.59, 13.52 and 5.08 ohm, and refuses a kernel loss other than the 0.91 dB
that the deck holds. Every other line of the decks is the study's, so the
switch of ``static_noise`` stays at 7.17 ohm. Each deck instantiates the
three cells as the study does, not ``if_amp``.

The table was made by ``make study-emitted`` at commit a3f649b. The study's
figures beside it come from ``make study`` at the same commit, which gave
the committed table of the study unchanged after the decks were made to read
their parameters. Of all the figures the study prints, only ``offset_mv`` of
the ``op`` bench moved, by about 1e-8 mV. The last column names the corners
at which the emitted cells lose a row. Their figure then fails a limit that
the study's figure meets, or gives up more than a tenth of the study's room
to the limit.

.. include:: amplifier_study_emitted.inc

The CPU time is that of one ``signoff sim`` run, the corners of which run
side by side, so it exceeds the wall time. The whole target took 10.3 s of
wall time and 22.3 s of user CPU time with the sizing and the views.

The emitted cells lose two rows, both listed in the design review (ST-1 and
ST-2). The least saturation margin at zero output falls from 119, 118 and
120 mV to 95.6, 92.3 and 98.7 mV at tt, ss_hot and ff_cold, always on the
error amplifier's tail ``xet``. Its VDS falls by 16 to 18 mV, 10 mV of it
with the lower ``vcm`` and the rest with the 6 to 8 mV more VGS that ``xer``
of 6.19 um takes, and its VDSAT rises by 6 to 8 mV. At ss_hot the row's least margin lies at the swing,
74.5 mV against 75.6 mV, so the loss shows at tt and ff_cold only. That
figure also lies 0.5 mV under the 75 mV swing margin that the sizer sets
``vcm`` for and 3.4 mV under its prediction of 77.9 mV. One amplifier draws
1.18 mA at every corner against the study's 1.03 to 1.05 mA, as the sizer
predicts, which leaves 0.02 mA of the 1.2 mA target.

IIP3 falls by 0.9 dB at tt and ss_hot and rises by 0.8 dB at ff_cold, less
than a tenth of its room above 3 dBm. The common-mode error and the
start-up error rise by at most 0.4 mV. Bandwidth gains 5 to 7 MHz, and the
kernel pole of the smaller capacitor lies 5.1 to 5.9 MHz higher. The
margins, the loop gain and the noise figure hold or improve.

This run leaves out extraction, Monte Carlo, the emitted mixer switch (whose
extracted on-resistance is 8.32, 12.94 and 4.99 ohm) and the corner spread
of the MiM capacitor, since the decks hold an ideal capacitor of the tt value
at every corner.

Checks of the method
--------------------

``make study`` first runs ``study/amplifier/probe_check.sp``, which opens a
loop of known gain (an amplifier of gain -100 with 1 kohm output resistance
into 2 kohm and 1 nF) with the same injections and combination. It gives
35.78 dB and -22.73 degrees at 100 kHz, as the loop's elements give, to within
1e-12 %. ``cargo test`` checks the prediction code: the ``res_high_po`` unit
against the hand figure of 1429.4 ohm (the ``op`` bench's network current
gives 1424.3 ohm), a single pole's bandwidth, a two-pole margin against its
closed form, and the overshoot of a second-order loop at 45 degrees.

Open points
-----------

- The study ran no Monte Carlo. The ``common_mode`` bench of the sign-off
  runs 30 samples at every corner.
- The series loop's phase margin of 82 to 83 degrees lies above the 62 to 72
  degrees of the budget, because ``Cc`` is sized for the network's
  common-mode loop. A quarter of ``Cc`` leaves 50.3 degrees at ff_cold in the
  ``loop_gain`` deck, so the fault of the plan would be caught.
- The loop holds ``ibias`` from 16 to 24 uA at every corner: at 16 uA the
  segment keeps 22 uA at ff_cold, and at 24 uA the swing margin at ss_hot is
  35 mV. At 14 uA the segment nearly cuts off at ff_cold.
- The schematic Monte Carlo of the kit scales mismatch by ``mult`` and not by
  ``m``, so it gives a device of many fingers the mismatch of one finger
  (design review RV-6).
- The series loop's noise figure is 18.0 dB against the 6.5 dB stretch row.
- Both candidates hold far more fingers than the plan's device budget.
