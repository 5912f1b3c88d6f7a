IF amplifier benches
====================

Five benches hold the IF amplifier to its rows before and after layout. Each
is a plain ngspice deck in ``benches/`` that ``signoff`` runs at every corner
with the kit's models, the corner's supply and temperature, and the include
``build/views/spice/predicted.spice``. That include carries ``vcm_level``
(0.91 V) and the sizer's predictions of each corner, and every bench prints
the prediction of its figure beside the figure itself. A bench tells its
corner by the supply, as the ``switch`` bench does.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cells
     - Stimulus
     - Figures of the rows
   * - ``loop_gain``
     - ``if_ota`` and its replica, ``if_feedback``, ``if_cmfb``, two ``bb_cap``
     - ``.op``, then six ``.ac`` runs from 10 Hz to 2 GHz
     - ``pm_deg``, ``gain_5mhz_db``, ``cm_pm_deg``, ``input_cm_error_mv``
   * - ``common_mode``
     - ``if_amp``
     - ``.op`` at zero and at plus and minus 0.8 V differential output
     - ``cm_error_mv``
   * - ``cm_step``
     - ``if_amp``, two ``bb_cap``
     - 600 ns transient, ``vcm`` stepped by 50 mV at 100 ns
     - ``overshoot_pct``
   * - ``startup``
     - ``iq_slice``
     - 1.3 us transient, outputs started at VDD, LO started at 1 us
     - ``out_cm_error_mv``
   * - ``amp_gain``
     - ``if_amp``, two ``bb_cap``
     - ``.op``, then one ``.ac`` point at 1 MHz
     - ``gain_error_db``

Every bench loads each output with 1 pF and feeds ``ibias`` with 20 uA from
VDD. ``if_cmfb`` takes its bias from the ``ibias_cm`` output of ``if_ota``
and from nothing else. Where a capacitor node is driven, it sees the mixer's
equivalent source, 110 ohm to 0.25 V, so every node has its DC path and the
pair runs at the current it has in the slice.

Loop gain
---------

``loop_gain`` breaks the differential loop between the OTA's outputs and
``if_feedback``, with the 1 pF load on the OTA's side, and the error
amplifier's loop at ``cmc`` between ``if_cmfb`` and ``if_ota``. Each break
holds a 0 V source and a current source, and Tian's two injections give the
loop gain whatever the impedances on either side:
``T = (Tv Ti - 1) / (Tv + Ti + 2)``. The differential loop is driven in
antiphase on both wires. The series loop's network closes a common-mode loop
of its own, so the same break is also driven in phase, with ``cmc`` held by
a 1 F capacitor that is 1 fF in every other run. ``cm_pm_deg`` is the lower
of the network's margin and the margin at ``cmc``. The bench prints the
pair's source level as the OTA input common mode (the gates sit at 0.25 V)
and the tail current of ``xtp``.

The tail current is read from a replica of ``if_ota`` on its own 20 uA
``ibias``, with both inputs at VDD, so its pair is cut off. Voltage-controlled
sources hold the replica's ``src_p``, ``src_n``, ``cmc`` and ``ibias_cm`` at
the levels of the main OTA, and ``tail_ua`` is the current of the 0 V source
``vtail`` in series with the hold on ``src_p``. The replica's ``xtp`` then
carries the tail current of the main OTA, drawn by the same devices after
extraction. A device probe such as ``@m.xota.xtp...[id]`` cannot be used
there, because sign-off renumbers the devices of an extracted netlist. The
replica draws only from the supply, so the other figures of the bench do not
move (at ff_cold the last digit of four ``cmc`` figures changes).

.. list-table:: ``tail_ua`` on the schematics, device probe against replica
   :header-rows: 1

   * - Corner
     - Device probe (uA)
     - Replica (uA)
     - Replica minus probe (nA)
   * - tt
     - 371.246
     - 371.246
     - -0.013
   * - ss_hot
     - 372.761
     - 372.761
     - -0.007
   * - ff_cold
     - 371.365
     - 371.365
     - -0.024

The probe column comes from ``signoff sim signoff/iq_slice.toml loop_gain
--schematic`` at commit fc6b871 and the replica column from the same command
at commit ec99a0d. The difference was printed by the deck of the second run
with the probe's read added. The test
``loop_gain_bench_reads_the_tail_current_of_the_emitted_cells`` holds the
two reads within 10 ppm on the golden cells at the three supplies.

The replica adds an OTA to every sweep. Counted with valgrind's
``callgrind`` on the tt deck of those runs, a run grows from 2.31 to 3.04
billion instructions (31 %). Of the 0.73 billion added, 0.49 billion go to
setting up the replica and solving its operating point, and 0.24 billion to
the six sweeps. An operating-point-only bench would cost more, because it
needs the main loop as well to set ``src_p``, and the same circuit with the
``.op`` alone counts 2.39 billion, most of it in loading the models.
Instructions were counted because the machine was shared while this was
measured, which made the CPU seconds of repeated runs spread by a factor of
three.

The bench also prints the margin that the voltage injection alone gives,
``pm_voltage_injection_deg``. At tt it reads 90.8 degrees at 103.4 MHz
against Tian's 85.6 degrees at 88.7 MHz. A voltage injection alone reads
``Tv = T + (1 + T) Zs / Zl``, and at crossover the OTA's output impedance
``Zs`` (420 ohm) is 0.135 of the network's input impedance ``Zl``
(3118 ohm), which predicts a margin 5.25 degrees above Tian's against the
5.19 degrees simulated. The closed form of the loop from the ``.op`` values
gives 86.1 degrees at 88.2 MHz and 24.6 dB at 5 MHz, against Tian's 85.6
degrees and 24.7 dB (sizer notes, section Hand checks of the amplifier
figures). The fixture tests in ``tests/benches.rs`` run the bench on loops
whose margin has a closed form.

Sign-off runs the bench on the extracted cells, where the phase margin reads
about 5 degrees lower and the network's common-mode margin about 9 degrees
lower than on the schematics. The notes Loop gain after extraction give the
figures of both netlists, the owner of each move and the cost of the gate
resistance that no run sees.

Common mode
-----------

``common_mode`` solves the operating point at zero input, then finds the
input of each swing by two secant steps from a first try of 0.16 V between
the capacitor nodes on its own side. The outputs land within 0.01 mV of
plus and minus 0.8 V at every corner and in every sample. ``cm_error_mv`` is the
largest of the three deviations of the output common mode from ``vcm``. The
row runs 30 fixed-seed mismatch samples at each corner. The sense resistors
are linear, so the deviation at the swing differs from that at zero input by
less than 0.01 mV without mismatch.

``cm_step`` steps ``vcm`` by 50 mV in 1 ns and reads the overshoot of the
output common mode over the step, and the settling time to 2 % of the step.
The level after the step is the last point of the run, and a run that stops
short prints no figure.

Start-up
--------

``startup`` runs the whole slice schematic: ``iq_mixer``, four ``bb_cap`` and
both amplifiers, each with its own 20 uA bias. The supply, the biases and
``vcm`` are up from the start and all four LO phases are low. The outputs
are held at VDD and the capacitor nodes at 0 V while the operating point is
solved, and let go at t = 0. ``lo_0`` rises at 1 us and the phases run at
200 MHz with 50 ps edges, as in the ``mixer`` bench. The source is 50 ohm on
each side to 0.25 V with no signal. ``out_cm_error_mv`` is the larger
deviation of the I and Q output common modes from ``vcm`` at 1.3 us, the
last point of the run. The read is that short because the LO-running time of
the slice is what CI pays for. Both amplifiers are back within 5.3 mV of
``vcm`` before the LO starts (``held_i_cm_mv`` at 0.99 us), because the
capacitor nodes of the series loop see only the pair's gates, so the tails
never starve.

The LO leaves a ripple of about 6 mV peak to peak on the output common mode
at tt, so the read at one instant lies up to 4.8 mV from the mean over the
last LO period, which the bench prints as ``out_cm_mean_error_mv``. The mean
lies within 0.21 mV of the sizer's static prediction at every corner.

The bench's 1 ns print and largest step (the parameter ``tmax``) was chosen
against a reference run at tt with 25 ps (``signoff sim
signoff/iq_slice.toml startup --schematic --corner tt --at tmax=25p,1n``).
The instant read moves by 0.13 mV (4.82 against 4.69 mV) and the mean by
0.2 uV. A 20 ps step stops ngspice at 1.046 us with "timestep too small" at
an LO edge, so the reference was taken at 25 ps. A run that stops short of
1.3 us prints no ``out_cm_error_mv``.

Closed-loop gain
----------------

``amp_gain`` drives the capacitor nodes of ``if_amp`` in antiphase through
the mixer's equivalent source and reads the differential gain from
``bb_p``, ``bb_n`` to ``out_p``, ``out_n`` at 1 MHz, with 1 pF on each output.
That is the sizer's ``amp_gain_db``, ``(1 + 2 Rf / Rg) T / (1 + T)`` with no
mixer loss and no kernel pole. The bench prints the gain (``amp_gain_db``),
the prediction of its corner (``amp_gain_predicted_db``), their absolute
difference (``gain_error_db``) and the phase of the gain. The row
``amp_gain_prediction`` allows 0.5 dB. It is there because the locked gain
row spans 10 to 16 dB, which leaves room for a wrong feedback network (see
the last section).

.. list-table:: ``amp_gain`` on the schematics
   :header-rows: 1

   * - Corner
     - ``amp_gain_db``
     - ``amp_gain_predicted_db``
     - ``gain_error_db``
   * - tt
     - 14.102
     - 13.923
     - 0.179
   * - ss_hot
     - 14.176
     - 13.887
     - 0.289
   * - ff_cold
     - 14.059
     - 13.936
     - 0.122

The figures come from ``signoff sim signoff/iq_slice.toml amp_gain
--schematic`` at commit 0ac3f74, and the bench is not in the generated table
below. The simulated gain lies above the prediction at every corner, because
the sizer's closed form leaves out the output conductance of the tail at the
pair's source (55 uS at tt in an ``.op`` of the bench). The loop holds the
source at the gate voltage, so ``Rf`` carries the tail's signal current as
well as that of ``Rg``. One tt run of ngspice on the deck that ``signoff
sim`` writes takes 0.42 to 0.81 CPU-s, 0.65 CPU-s on average over ten runs at
commit 83f042b on an otherwise idle machine.

On the golden cells at tt the closed form from the sizing's ``Rf``
(2859 ohm), ``Rg`` (1429 ohm), pair ``gm`` (2.488 mS) and ``Cc`` (0.295 pF)
gives a loop gain of 110.7 at 1 MHz and 13.979 dB, against 14.102 dB
simulated (test ``amp_gain_bench_matches_the_closed_form_on_the_emitted_cells``,
which allows 0.3 dB).

Figures at every corner
-----------------------

The table is written by ``make bench-figures`` (run at commit eb597d5) from
the sizing of ``build/views``, which runs each bench at every corner on the schematics, the
``common_mode`` row with its 30 samples, and one more run of each bench at tt
for its CPU time. Each cell holds the simulated figure and the sizer's
prediction. Every row holds at every corner.

.. include:: amplifier_benches.inc

The timed runs went one after another, one ngspice run at a time. The
schematics run far below the plan's budget rows, because
each device is written once with ``m``. The slice benches are budgeted from
the extracted netlists, where every finger is its own device, so these
rates are the floor of what ``startup`` will cost after extraction. The
schematic slice runs at 3.1 CPU-s per simulated us, against the 34 CPU-s
per us that the plan measured for a multi-finger slice with a 50 ps step.

Margins and the sizer
---------------------

The simulated phase margin is 83.5 to 86.8 degrees, above the 62 to 72
degree band of the plan's amplifier budget. The sizer grows ``Cc`` until the
worse of the differential margin and the network's common-mode margin holds
62 degrees with twice the 1 pF load, and the network's loop is the worse of
the two. With 2 pF on each output (``signoff sim signoff/iq_slice.toml
loop_gain --schematic --at cload=2p``) the bench reads 73.3 to 76.7 degrees
differential and 56.0 to 62.6 degrees for the network, so ``Cc`` is where the
rule puts it. The sizer's common-mode margins lie 6 to 7 degrees above the
simulated ones at every corner (design review LG-1), so the 62 degrees it
aims for with twice the load come out as 56.0 degrees at ff_cold.

The loop gain at 1 MHz is 34.4 to 39.3 dB against the 28 dB target, and at
5 MHz 22.4 to 26.5 dB against the 15 dB of the stretch row. The input common
mode lies within 6.4 mV of its prediction at every corner, against the
20 mV of the ``input_cm_prediction`` row. No size was changed for these
benches.

Compensation cut to a quarter
-----------------------------

``make faulted-margin`` cuts both halves of ``Cc`` in a copy of the sizing
from 12 um to 5.9 um plates, which hold 0.248 of the capacitance at tt, emits
the copy into ``build/quarter_cc`` and runs ``loop_gain`` on it at ff_cold.

.. list-table:: ``loop_gain`` at ff_cold, simulated / predicted
   :header-rows: 1

   * - Sizing
     - ``pm_deg``
     - ``crossover_mhz``
     - ``cm_pm_deg``
   * - as sized
     - 83.5 / 85.0
     - 108.5 / 114.8
     - 70.7 / 76.8
   * - ``Cc`` at a quarter
     - 40.2 / 42.3
     - 234.0
     - 22.1 / 25.2

The faulted margin falls 15 degrees below the 55 degree row, and the
network's common-mode margin 23 degrees below its 45, so the fault is caught
by both rows. The predictions are the sizing's ``quarter_cc_pm_deg`` and
``quarter_cc_cm_pm_deg``.

Sign-off plants the same cut as its fault ``comp_cap_quarter``. The patch
``tests/faults/comp_cap_quarter.patch`` sets both plates to 5.9 um where
``if_ota`` reads its devices from the sizing, after the sizer has judged it,
so the sizer still writes the sizing as sized and every view emitted from the
``if_ota`` subcircuit carries the cut. The fault's build is ``make views``,
and it must fail ``spec:phase_margin``. Before ``if_ota`` had a layout the
row was judged on the schematic, and sign-off reported the catch as
``phase_margin/schematic``:

.. list-table:: ``loop_gain`` in the fault's run
   :header-rows: 1

   * - Corner
     - ``pm_deg``
     - ``crossover_mhz``
     - ``cm_pm_deg``
   * - tt
     - 42.2
     - 194.3
     - 26.9
   * - ss_hot
     - 45.1
     - 152.1
     - 30.9
   * - ff_cold
     - 39.7
     - 233.8
     - 22.0

The figures come from ``make signoff`` at commit 20c59ee, which printed
``PASS  faults  1 of 1 items passed, 51 s`` with the item's text "caught by
spec:phase_margin/schematic: 39.7308 deg (at least 55) at ff_cold; 3 values
from 39.731 to 45.07, 3 outside". The 51 s of wall time hold the copy of the
project, the rebuild of the crate in it (33 s of wall time by cargo's own
count), the sizing, the emitted views and three ``loop_gain`` runs. The
fault's run prints no CPU time. ``make fault-comp-cap`` repeats the copy,
the patch and ``make views`` outside sign-off, and checks that the emitted
``if_ota`` holds two 5.9 um capacitors and no 12 um one while the sizing
still holds 12 um plates. Its rebuild and views took 66.8 CPU-s user and
1.6 CPU-s system (34.8 s of wall time) at commit 3c6fde4 on a shared
machine.

Since ``if_ota`` is drawn, the fault's views are extracted and the row is
judged on them. ``make signoff`` at commit 2682a8e printed ``PASS  faults
1 of 1 items passed, 43 s`` with the text "caught by spec:phase_margin:
45.3591 deg (at least 55) at ff_cold; 3 values from 45.359 to 46.588, 3
outside". The faulted margin after extraction follows the layout's
couplings closely: with the one-end gates and unmirrored tracks of commit
9983698 the same check read 37.1 to 40.2 degrees (Loop gain after
extraction gives the fault's attribution). The faults check run alone (``signoff run
signoff/iq_slice.toml --only faults`` at commit 743de52) took 187 s of wall
time and 9 min 9 s user and 16 s system CPU. ``make fault-comp-cap`` now
also extracts the faulted ``if_ota`` through ``signoff extract``, which
matches it against its schematic, and finds both 5.9 um plates in the
extracted netlist, so the cut reaches the layout as well. ``.ci/run`` runs
it after sign-off.

Rf unit at another length
-------------------------

``make faulted-gain`` draws ``xrfn1`` of ``if_feedback`` at twice its length
(10 um against 5 um) in a copy of the sizing, checks that exactly one length
changed, emits the copy into ``build/scaled_xrfn1_2`` and runs ``amp_gain`` on
it at every corner. ``make faulted-gain RF_UNIT=xrfp1`` takes another unit,
and ``RF_FACTOR=0.75`` another length.
The copy keeps the sizing's predictions, so the bench compares the faulted
gain with the gain the sizer expects.

.. list-table:: ``amp_gain`` with ``xrfn1`` doubled, against the sizing as sized
   :header-rows: 1

   * - Corner
     - ``amp_gain_db`` as sized
     - ``amp_gain_db`` faulted
     - ``gain_error_db`` as sized
     - ``gain_error_db`` faulted
   * - tt
     - 14.102
     - 15.222
     - 0.179
     - 1.298
   * - ss_hot
     - 14.176
     - 15.307
     - 0.289
     - 1.420
   * - ff_cold
     - 14.059
     - 15.170
     - 0.122
     - 1.234

The faulted figures come from ``make faulted-gain`` at commit 0ac3f74, and
``RF_UNIT=xrfp1`` and ``RF_UNIT=xrfn2`` gave the same figures to six digits.
The faulted gain is 1.11 to 1.13 dB higher, and ``gain_error_db`` lies
0.73 to 0.92 dB past the 0.5 dB row at every corner. The sizer predicts a
conversion gain of 13.02 to 13.07 dB, so a rise of this size stays inside
the locked 10 to 16 dB row, and only ``amp_gain_prediction`` catches it.

A unit drawn at twice its length does not read twice the resistance,
because the heads of a ``res_high_po`` do not grow with it. At tt the sizer's
resistor model gives 2581 ohm against 1429 ohm, so the ideal differential
gain ``1 + (Rfp + Rfn) / Rg`` goes from 5 to 5.81, a rise of 1.30 dB.

The row catches a longer unit more easily than a shorter one, because the
bench reads 0.12 to 0.29 dB above the sizer's prediction on the cells as
sized (the sizer leaves out the tails' output conductance at the pair's
sources, design review AG-1). The same target with other factors (``make
faulted-gain RF_FACTOR=F`` at commit 0c460cb) reads:

.. list-table:: ``gain_error_db`` with ``xrfn1`` at other lengths
   :header-rows: 1

   * - Factor
     - tt
     - ss_hot
     - ff_cold
     - Caught
   * - 0.5
     - 0.628
     - 0.535
     - 0.672
     - at every corner
   * - 0.75
     - 0.197
     - 0.094
     - 0.248
     - no
   * - 1.3
     - 0.571
     - 0.686
     - 0.511
     - at every corner
   * - 1.5
     - 0.803
     - 0.920
     - 0.740
     - at every corner

A unit at 0.75 of its length lowers the gain by 0.38 to 0.41 dB and passes
every gating row. With the even finger counts of the present sizing the bench
reads 0.10 to 0.25 dB on the cells as sized, and the same unit lowers the gain
by 0.37 to 0.38 dB and reads 0.227, 0.134 and 0.270 dB at tt, ss_hot and
ff_cold (``make faulted-gain RF_FACTOR=0.75`` at commit 9983698). Even a prediction with no error would leave it inside the
0.5 dB row, so it stands as a listed miss in ``signoff/pending``
(``algorn:fault_class:rf_unit_short``).

CPU time of a sign-off run
--------------------------

The sign-off report (``report.json``) holds the wall seconds of each check
and no CPU time of a run, so the CPU time of each bench is measured apart.
``make bench-cpu`` (``tools/bench_cpu.sh``) reads the run folders that the
last sign-off left in ``build/signoff/iq_slice/spec`` and runs one folder of
each bench at each corner again, and the first three samples at each corner
of a Monte Carlo bench. Each copy holds the deck that sign-off ran, its
netlists (extracted ones included where a layout exists) and sign-off's
``.spiceinit``, which sets one thread. The script times each ngspice run
as user plus system CPU, adds ngspice's own count of a transient
(``rusage trantime``), and fails when a copy prints other figures than
sign-off's run did. It also fails on a missing folder, file or row and on a
time it cannot read (tests in ``tests/bench_cpu.rs``). The netlist column comes from ``spec/values.csv``. The
runs in a sign-off are the run folders, and the CPU-s in all are the mean
of the timed runs times that count. The rate of a transient is the CPU time
of the transient alone over the simulated time.

.. list-table:: CPU time of the benches of one sign-off
   :header-rows: 1

   * - Bench
     - Netlist
     - Runs in a sign-off
     - Timed runs
     - CPU-s per run
     - CPU-s in all
     - CPU-s per simulated us
   * - ``switch``
     - extracted
     - 3
     - 3
     - 2.63
     - 7.9
     - no transient
   * - ``mixer``
     - extracted
     - 3
     - 3
     - 89.96
     - 269.9
     - 84.77
   * - ``loop_gain``
     - extracted
     - 3
     - 3
     - 2.06
     - 6.2
     - no transient
   * - ``common_mode``
     - schematic
     - 90
     - 9
     - 0.70
     - 63.0
     - no transient
   * - ``cm_step``
     - schematic
     - 3
     - 3
     - 1.16
     - 3.5
     - 1.05
   * - ``startup``
     - schematic
     - 3
     - 3
     - 4.91
     - 14.7
     - 3.26
   * - ``amp_gain``
     - schematic
     - 3
     - 3
     - 0.52
     - 1.6
     - no transient

The table comes from ``make bench-cpu`` at commit 45155e7 on the run folders
of ``make signoff`` at commit 2682a8e, with ``if_ota`` and ``if_cmfb``
drawn, so ``loop_gain`` ran on the extracted ``if_ota``, ``if_cmfb``,
``if_feedback`` and ``bb_cap``. The runs went one at a time on an otherwise
idle machine (load average 2.4 on 8 cores). ``loop_gain`` holds a second
``if_ota`` for the tail current. The benches that hold ``if_amp`` or
``iq_slice`` still run on the schematics, and the script takes the netlist
from sign-off without change. Repeated runs of one deck spread by about
30 % on this machine (1.43 and 2.06 CPU-s for the extracted ``loop_gain``
at commits 66aa599 and 45155e7), so the figures are good to that.

The plan budgets the whole flow at 90 CPU-minutes, and its table of parts
gives each group of benches a share. These figures belong to the following
rows:

.. list-table:: Benches against the plan's budget rows
   :header-rows: 1

   * - Plan's row
     - Budget (CPU-min)
     - Benches
     - Measured (CPU-min)
   * - ``switch``, ``mixer``
     - 6
     - ``switch``, ``mixer``
     - 4.63
   * - ``loop_gain``, ``cm_step``
     - 2
     - ``loop_gain``, ``cm_step``
     - 0.16
   * - ``common_mode``, 30 samples at three corners
     - 2
     - ``common_mode``
     - 1.05
   * - ``startup`` (0.3 us with the LO running), ``supply``
     - 2
     - ``startup`` (``supply`` is not built)
     - 0.25
   * - none
     - 
     - ``amp_gain``
     - 0.03

``amp_gain`` came after the plan and has no row of its own. The fault
stage has its own row in the plan (4 CPU-min with the rebuilds), and its
first entry is described in section Compensation cut to a quarter. The
benches of this table add up to 6.1 CPU-min.

CI on two cores
---------------

The whole of ``.ci/run`` was timed on two cores once ``if_ota`` was
extracted: a clean clone of commit 15044c5 in a folder from ``mktemp -d``,
a copy of the shared folder beside it, an empty ``HOME``, and ``taskset -c
0,1`` on an otherwise idle machine. It passed with SIGNOFF OPEN in 15 min
10 s of wall time against the 60 minutes that CI allows, and printed a total
of 26.4 CPU-minutes against the budget of 90 (25 min 19 s user and 1 min
5 s system).

.. list-table:: Parts of the two-core run
   :header-rows: 1

   * - Part
     - Time
   * - build of the crate and its tests
     - 4 min 57 s of wall time
   * - sign-off checks, wall time as sign-off prints it
     - drc 35 s, lvs 31 s, pex 35 s, lef 3 s, spec 262 s, faults 72 s
   * - the fault's views (``make fault-comp-cap``)
     - 88 s user and 1.6 s system, 51 s of wall time
   * - the table check (``make tables`` of one table)
     - 9.0 s user and 0.5 s system

The same script on all eight cores, at commit ce42c49 while two other jobs
shared the machine, took 7 min 40 s and 26.9 CPU-minutes.
