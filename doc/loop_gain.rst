Loop gain after extraction
==========================

Sign-off judges the ``loop_gain`` bench on the extracted cells: ``if_ota``,
``if_feedback``, ``if_cmfb`` and two ``bb_cap``, each extracted with
``parasitics = "c"`` (wiring capacitance and no wire resistance), at tt,
ss_hot and ff_cold. The bench itself is described in the IF amplifier bench
notes (section Loop gain). Extraction lowers the differential phase margin by
3.4 to 4.4 degrees and the network's common-mode margin by 9.5 to 10.5
degrees, and every row still holds. Almost all of the move comes from
``if_ota``. Its largest owners are the drain junctions that the schematic
lacks, the wiring on ``d1_p`` and ``d1_n``, and, for the common-mode margin,
the coupling of the outputs to ``pbias``. The gate resistance of the pair,
the drivers and the tails as drawn, which no sign-off run sees, costs another
1.1 to 1.8 degrees of phase margin and 0.9 to 1.5 degrees of common-mode
margin.

Figures
-------

.. list-table:: ``loop_gain`` on the schematics and on the extracted cells
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss_hot schematic
     - ss_hot extracted
     - ff_cold schematic
     - ff_cold extracted
   * - ``pm_deg`` (row ``phase_margin``, at least 55)
     - 86.17
     - 82.12
     - 87.33
     - 82.95
     - 84.33
     - 80.92
   * - ``crossover_mhz``
     - 80.91
     - 70.40
     - 64.59
     - 56.65
     - 94.69
     - 81.54
   * - ``cm_pm_deg`` (row ``cm_loop_margin``, at least 45)
     - 75.71
     - 65.51
     - 77.60
     - 67.61
     - 71.18
     - 61.71
   * - ``cm_pm_net_deg``, the network's loop
     - 75.71
     - 65.51
     - 78.07
     - 67.61
     - 71.18
     - 61.71
   * - ``cm_net_crossover_mhz``
     - 135.29
     - 115.36
     - 102.90
     - 89.50
     - 169.93
     - 141.64
   * - ``cm_pm_cmc_deg``, the loop at ``cmc``
     - 77.69
     - 77.73
     - 77.60
     - 77.54
     - 79.30
     - 79.44
   * - ``cm_cmc_crossover_mhz``
     - 16.82
     - 15.98
     - 13.27
     - 12.65
     - 18.36
     - 17.37
   * - ``gain_1mhz_db``
     - 36.98
     - 36.06
     - 34.33
     - 33.59
     - 38.57
     - 37.54
   * - ``gain_5mhz_db`` (row ``loop_gain_5mhz``, stretch, at least 15)
     - 23.95
     - 22.83
     - 21.93
     - 20.90
     - 25.40
     - 24.18
   * - ``input_cm_v``
     - 1.3590
     - 1.3590
     - 1.2495
     - 1.2495
     - 1.4221
     - 1.4221
   * - ``input_cm_error_mv`` (row ``input_cm_prediction``, at most 20)
     - 2.30
     - 2.30
     - 5.25
     - 5.25
     - 2.26
     - 2.26
   * - ``tail_ua``
     - 328.85
     - 328.85
     - 331.02
     - 331.02
     - 327.88
     - 327.88

The figures come from ``signoff sim signoff/iq_slice.toml loop_gain
--schematic`` and ``signoff sim signoff/iq_slice.toml loop_gain``, both run
by ``make loop-gain-parasitics`` at commit 45fb278, whose layout is that of
commit 63c2a8e. The operating point does not move, because extraction adds
only capacitance. In the extracted rows the lower common-mode margin is the
network's at every corner, as it is on the schematics except at ss_hot.

The sign-off fault ``comp_cap_quarter`` (both Miller plates at 5.9 um) is
run by ``make loop-gain-parasitics-fault`` at the same commit:

.. list-table:: ``loop_gain`` with ``comp_cap_quarter``
   :header-rows: 1

   * - Corner
     - ``pm_deg`` schematic
     - ``pm_deg`` extracted
     - ``crossover_mhz`` schematic
     - ``crossover_mhz`` extracted
     - ``cm_pm_deg`` schematic
     - ``cm_pm_deg`` extracted
   * - tt
     - 45.66
     - 45.41
     - 184.6
     - 140.2
     - 28.62
     - 26.66
   * - ff_cold
     - 44.16
     - 45.36
     - 214.4
     - 161.8
     - 23.42
     - 23.32

The fault is caught on either netlist by both margin rows. Sign-off's faults
check was not rerun for this note. The extracted phase margin of the fault
is 7.4 degrees (tt) and 8.3 degrees (ff_cold) above the 38.04 and 37.06
degrees read on the layout of commit 66aa599, as explained under
Attribution.

Attribution
-----------

The moves were taken apart by controlled runs. ``make loop-gain-parasitics``
(``tools/loop_gain_parasitics.sh``) takes the deck and the cells that
``signoff sim`` wrote, splits the cells, and writes a copy of the deck for
each mix of schematic and extracted cells. In an extracted cell every wiring
capacitor (``Cw``) and every transistor junction (``ad``, ``pd``, ``as``,
``ps``) belongs to one group, and a group that is not kept is dropped (a
junction is set to zero). Each copy is run with sign-off's ``.spiceinit``,
which sets one thread. The script stops when the copy of all schematics or
of all extracted cells prints other figures than sign-off's own run, when
the groups of ``if_ota`` taken together do not give the extracted cell back,
and when a figure is missing or cannot be read.

.. list-table:: Groups of parasitics
   :header-rows: 1

   * - Group
     - Holds
   * - ``bb_cap`` MiM wiring
     - the 1.304 pF that Magic reports between the plates beside the 16
       units (design review PX-1, about +4.5 %)
   * - ``bb_cap`` substrate
     - both plates to the substrate
   * - ``if_feedback`` wiring
     - every wiring capacitor of the network
   * - ``if_cmfb`` junctions, ``cmc`` wiring, other wiring
     - as named, in ``if_cmfb``
   * - ``if_ota`` devices
     - every finger and dummy of the extracted ``if_ota`` with no junction
       and no wiring
   * - pair drains, load drains
     - junctions of the pfet and the nfet drains on ``d1_p`` and ``d1_n``
   * - output drains, tail drains
     - junctions on ``out_p``, ``out_n`` and on ``src_p``, ``src_n``
   * - other junctions
     - junctions on every other net
   * - Miller wiring
     - wiring on ``zp`` and ``zn``, mostly the met4 plate over met3 beside
       each Miller capacitor (14.2 fF against 295 fF)
   * - ``d1`` to outputs, to sources, ``d1_p`` to ``d1_n``, other ``d1``
     - wiring of ``d1_p`` and ``d1_n`` by the net at the other end
   * - ``out_p`` to ``out_n``, outputs to sources, outputs to ``pbias``,
       other outputs
     - wiring of ``out_p`` and ``out_n`` by the net at the other end
   * - pair n-wells
     - the n-well area of each side of the pair at Magic's 120 aF/um2
       (61.22 fF a side), taken out of the capacitor from ``src_p`` or
       ``src_n`` to ``vss``
   * - other sources
     - the rest of the wiring of ``src_p`` and ``src_n``
   * - ``cmc``, rest
     - the remaining wiring of ``if_ota``

The n-well capacitance is set by the area that the script measures in the
GDS of ``if_ota``, four wells of 255.08 um2 whose gates are all fingers of
the pair, two on each side. The 120 aF/um2 is the ``defaultareacap`` of
``nwell`` in the extraction section of the kit's ``sky130A.tech``.

Each group is added to the one before, from all schematics to all extracted
cells, so each column sums to the whole move. The column "alone" takes the
group away from the fully extracted cells instead. The two agree to within
0.35 degrees for every group, so the groups hardly interact.

.. list-table:: Attribution at tt, degrees
   :header-rows: 1

   * - Owner
     - ``pm_deg`` added
     - ``pm_deg`` alone
     - ``cm_pm_net_deg`` added
     - ``cm_pm_net_deg`` alone
   * - ``bb_cap`` MiM wiring and substrate
     - +0.01
     - +0.01
     - 0.00
     - 0.00
   * - ``if_feedback`` wiring
     - -0.19
     - -0.17
     - -0.07
     - -0.06
   * - ``if_cmfb`` junctions and wiring
     - -0.16
     - -0.16
     - -0.24
     - -0.22
   * - ``if_ota`` devices
     - 0.00
     -
     - 0.00
     -
   * - pair drains
     - -0.12
     - -0.08
     - -0.11
     - -0.11
   * - load drains
     - -0.51
     - -0.40
     - -0.83
     - -0.63
   * - output drains
     - -0.41
     - -0.39
     - -0.68
     - -0.59
   * - tail drains
     - -0.27
     - -0.23
     - -0.68
     - -0.56
   * - Miller wiring
     - +1.27
     - +1.28
     - +1.88
     - +1.77
   * - ``d1`` to outputs
     - -0.30
     - +0.01
     - -0.11
     - +0.26
   * - ``d1`` to sources
     - -0.14
     - -0.13
     - -0.07
     - -0.10
   * - ``d1_p`` to ``d1_n``
     - -0.59
     - -0.56
     - 0.00
     - 0.00
   * - other ``d1``
     - -1.06
     - -1.06
     - -2.01
     - -1.85
   * - ``out_p`` to ``out_n``
     - -0.03
     - -0.03
     - 0.00
     - 0.00
   * - outputs to sources
     - -0.02
     - -0.01
     - +0.09
     - +0.13
   * - outputs to ``pbias``
     - -0.07
     - -0.07
     - -5.07
     - -4.78
   * - other outputs
     - -0.52
     - -0.52
     - -0.83
     - -0.81
   * - pair n-wells
     - -0.42
     - -0.42
     - -1.07
     - -1.02
   * - other sources
     - -0.54
     - -0.54
     - -1.05
     - -1.05
   * - ``cmc``, other junctions, rest
     - 0.00
     - 0.00
     - +0.66
     - +0.70
   * - whole move
     - -4.05
     -
     - -10.20
     -

.. list-table:: Attribution at ff_cold, degrees
   :header-rows: 1

   * - Owner
     - ``pm_deg`` added
     - ``pm_deg`` alone
     - ``cm_pm_net_deg`` added
     - ``cm_pm_net_deg`` alone
   * - ``bb_cap`` MiM wiring and substrate
     - +0.01
     - +0.01
     - 0.00
     - 0.00
   * - ``if_feedback`` wiring
     - -0.19
     - -0.17
     - -0.09
     - -0.07
   * - ``if_cmfb`` junctions and wiring
     - -0.15
     - -0.15
     - -0.24
     - -0.21
   * - ``if_ota`` devices
     - 0.00
     -
     - 0.00
     -
   * - pair drains
     - -0.05
     - -0.01
     - -0.08
     - -0.07
   * - load drains
     - -0.39
     - -0.30
     - -0.67
     - -0.50
   * - output drains
     - -0.33
     - -0.31
     - -0.57
     - -0.49
   * - tail drains
     - -0.26
     - -0.22
     - -0.74
     - -0.60
   * - Miller wiring
     - +1.38
     - +1.38
     - +2.17
     - +1.95
   * - ``d1`` to outputs
     - -0.13
     - +0.20
     - +0.24
     - +0.58
   * - ``d1`` to sources
     - -0.09
     - -0.07
     - -0.05
     - -0.07
   * - ``d1_p`` to ``d1_n``
     - -0.55
     - -0.52
     - 0.00
     - 0.00
   * - other ``d1``
     - -0.99
     - -1.00
     - -1.90
     - -1.71
   * - ``out_p`` to ``out_n``
     - -0.03
     - -0.03
     - 0.00
     - 0.00
   * - outputs to sources
     - -0.02
     - -0.01
     - +0.12
     - +0.15
   * - outputs to ``pbias``
     - -0.06
     - -0.06
     - -4.93
     - -4.58
   * - other outputs
     - -0.50
     - -0.50
     - -0.82
     - -0.80
   * - pair n-wells
     - -0.47
     - -0.47
     - -1.32
     - -1.25
   * - other sources
     - -0.60
     - -0.60
     - -1.24
     - -1.23
   * - ``cmc``, other junctions, rest
     - 0.00
     - 0.00
     - +0.62
     - +0.66
   * - whole move
     - -3.41
     -
     - -9.47
     -

The "alone" column is the figure of the fully extracted cells less the
figure with that group taken away, so both columns have the same sign.
With ``if_ota`` extracted alone and the other cells as schematics, the bench
reads -3.73 and -9.93 degrees at tt and -3.10 and -9.19 at ff_cold, which is
most of the whole move. ``if_cmfb`` extracted alone moves the loop at
``cmc`` by -0.79 degrees at tt. Of the other groups only the outputs'
coupling to ``pbias`` moves that loop by more than 0.5 degrees (+1.0).

In words, at tt:

* The extracted fingers and dummies of ``if_ota``, with their junctions and
  wiring taken away, read exactly as the schematic. The split into fingers
  and the dummies cost nothing.
* The drain junctions, which the schematic lacks because the emitted netlist
  writes no ``ad`` or ``as``, cost 1.3 degrees of phase margin and 2.3 of
  common-mode margin. The nfet loads on ``d1`` and the tails on the sources
  weigh most. The pair's own drains add little.
* The Miller wiring adds 4.8 % to ``Cc``. That lowers the crossover by
  3.1 MHz and gives back 1.3 and 1.9 degrees.
* The wiring of ``d1_p`` and ``d1_n`` takes 2.1 degrees of phase margin and
  2.2 of common-mode margin. The 14.9 fF between ``d1_p`` and ``d1_n``
  (the two nets are neighbours in the stack below each pair row) acts twice
  over in the differential loop and not at all in common mode. Each ``d1``
  couples 19.8 fF to the output of its own side and 0.34 fF (``d1_p`` to
  ``out_n``) or 0.66 fF (``d1_n`` to ``out_p``) to the other.
* The outputs couple 13.3 fF into ``pbias`` (6.56 fF from ``out_p``, 6.75 fF
  from ``out_n``). ``pbias`` sets the tails, the output pfets and
  ``ibias_cm``. In common mode both outputs drive it in phase, and the
  disturbance returns through the tails into the network's loop as a second
  path with its own lag, so this small capacitance owns 5.1 of the 10.2
  degrees. It was 10.6 fF and 4.1 degrees on the layout of commit 66aa599,
  and 18.2 fF on the layout with both gate ends contacted before the tracks
  below each row were restacked (commit ce42c49). Neither an output track
  nor an output spine now runs beside ``pbias``. The rest was not taken
  apart by location.
* The outputs' 103 fF to ``vss`` and ``vdd`` inside ``if_ota`` cost only
  0.5 and 0.8 degrees.
* The pair's n-wells, which sit on the sources, cost 0.4 and 1.1 degrees,
  and the rest of the source wiring 0.5 and 1.1.
* The MiM wiring counted inside each ``bb_cap`` (PX-1) moves no figure by
  more than 0.01 degrees. The pair's gates see 29 pF either way.

ff_cold follows tt to within 0.4 degrees in every group. Against the
attribution on the layout of commit 66aa599 (commit fd4fa52), the whole
common-mode move has grown by 1.4 degrees at tt, most of it from the
outputs' coupling to ``pbias`` (+1.0) and the other ``d1`` wiring (+0.4),
and the phase margin moves 1.0 degree less.

With ``comp_cap_quarter`` the owners are the same except for ``d1`` to the
outputs. The extracted phase margin is 0.25 degrees under the schematic at
tt, where it was 7.6 degrees under on the layout of commit 66aa599. The
group ``d1`` to outputs now gives back 4.9 degrees (tt) and 5.7 (ff_cold).
A coupling from ``d1_p`` to ``out_p`` adds to the Miller capacitance of its
side, and a coupling from ``d1_p`` to ``out_n`` subtracts from it in the
differential loop, because ``out_n`` swings against ``out_p``. On the old
layout the 15.0 fF from ``d1_p`` to ``out_n`` cancelled most of the same-side
coupling. Now the two 19.8 fF same-side couplings add about a quarter to the
73 fF of each cut plate, which lowers the crossover by 14.5 MHz, while the
crossed couplings are under 1 fF. The drain junctions take 1.8 degrees of
the faulted margin, the rest of the ``d1`` wiring 1.8, the output wiring 0.7,
the wells and source wiring 1.9, and ``if_feedback`` and ``if_cmfb`` 0.65,
against 1.7 given back by the Miller wiring.

Gate resistance
---------------

The fingers of the pair (59.02 um), the drivers (37.75 um) and the tails
(63 um), all at L = 0.5 um, are contacted at both ends, as the row generator
draws every signal gate and every gate that would pass 600 ohm from one end.
The kit's models have no gate resistance and the ``c`` extraction has no
wire resistance, so no sign-off run sees it.

The script counts the heads of every gate of each of these sizes in the GDS
of ``if_ota`` (``tools/gate_heads.py``): the licons on its poly off the
diffusion, sorted into the head below and the head above, and the poly
between each licon and the diffusion. A dummy, whose gate metal joins its
own source and drain, is skipped. The script stops when the fingers of one
size differ in their heads or have none. The sheet resistance of
unsalicided poly is 48.2 ohm/sq and a poly licon is 152 ohm, both from the
extraction section of the kit's ``sky130A.tech`` (``resist
(allpolynonres)/active 48200`` and ``contact pc,xpc 152000``, in milliohm).
A distributed gate acts as a third of its end-to-end resistance from one
head and as a twelfth from two (``tools/gate_ohm.awk``):

.. math::

   R = \frac{48.2\,W}{3 h^2 L} + \frac{R_h}{h}, \qquad
   R_h = \frac{152}{n} + \frac{48.2\,d}{L}

with ``h`` heads of ``n`` licons each, at a distance ``d`` from the
diffusion.

.. list-table:: Gate resistance of one finger as drawn
   :header-rows: 1

   * - Finger
     - Fingers counted
     - Heads
     - Licons a head
     - Poly to the diffusion (um)
     - R (ohm)
   * - pair (``xip``, ``xin``), 59.02 / 0.5 um
     - 4
     - 2
     - 1
     - 0.3
     - 564.6
   * - drivers (``xdp``, ``xdn``), 37.75 / 0.5 um
     - 4
     - 2
     - 1
     - 0.3
     - 393.7
   * - tails (``xtp``, ``xtn``), 63 / 0.5 um
     - 4
     - 2
     - 1
     - 0.3
     - 596.6

The row generator's own closed form gives 569, 398 and 601 ohm, because it
counts 161.3 ohm for a licon with its mcon where the script takes the
licon's 152 ohm alone. The script places one resistor of that value in
series with every finger's gate, in a copy of the schematic ``if_ota`` (one
resistor of half the value for each two-finger device) and of the extracted
one (one resistor a finger). The schematic copy is the lumped form of the
extracted one.

.. list-table:: Margins lost to gate resistance, degrees
   :header-rows: 1

   * - Resistors on
     - Netlist
     - ``pm_deg`` tt
     - ``pm_deg`` ss_hot
     - ``pm_deg`` ff_cold
     - ``cm_pm_net_deg`` tt
     - ``cm_pm_net_deg`` ss_hot
     - ``cm_pm_net_deg`` ff_cold
   * - pair
     - schematic
     - -1.20
     - -0.86
     - -1.61
     - -0.73
     - -0.50
     - -1.09
   * - pair
     - extracted
     - -1.05
     - -0.75
     - -1.39
     - -0.73
     - -0.51
     - -1.08
   * - drivers
     - schematic
     - -0.28
     - -0.24
     - -0.32
     - -0.66
     - -0.51
     - -0.84
   * - drivers
     - extracted
     - -0.33
     - -0.27
     - -0.37
     - -0.69
     - -0.55
     - -0.83
   * - tails
     - schematic
     - -0.07
     - -0.06
     - -0.08
     - +0.09
     - +0.04
     - +0.16
   * - tails
     - extracted
     - -0.06
     - -0.05
     - -0.07
     - +0.23
     - +0.14
     - +0.34
   * - all three
     - schematic
     - -1.55
     - -1.16
     - -2.02
     - -1.30
     - -0.97
     - -1.76
   * - all three
     - extracted
     - -1.44
     - -1.08
     - -1.84
     - -1.17
     - -0.91
     - -1.54

With all three sets of resistors on the extracted cells, the lowest figures
are 79.08 degrees of phase margin and 60.17 degrees of common-mode margin,
both at ff_cold, so the rows hold. The loop at ``cmc`` gains 0.1 degrees and
the 5 MHz loop gain drops by 0.01 dB. On the layout of commit 66aa599, with
one head a finger (2048.5 ohm a pair finger), the pair's resistors alone cost
2.9 to 5.3 degrees of extracted phase margin. The second head cuts the
resistance to 564.6 ohm and the loss to 0.8 to 1.4 degrees. The drivers'
resistance lags ``d1`` into the second stage and costs 0.3 to 0.4 degrees of
phase margin and 0.5 to 0.8 of common-mode margin. The tails' gate resistance
does not matter. Their gate, ``pbias``, is quiet in the differential loop, and
in common mode the resistance isolates the tails from the outputs' coupling
into ``pbias``, which gains the network's loop up to 0.3 degrees.

With ``comp_cap_quarter`` the crossover is about twice as high, and all three
sets cost 3.3 (tt) and 4.1 (ff_cold) degrees of extracted phase margin, of
which the pair takes 2.1 and 2.7.

The loss has a closed form. The resistance delays the pair's
transconductance with the time constant ``tau = R C`` of one side, and the
source node, which also sees ``Rf`` and half of ``Rg``, takes back part of
the lag:

``lag = atan(2 pi fc tau Y0 / (Y0 + gm))``, with ``Y0 = 1 / Rf + 2 / Rg``.

At tt the script reads ``cgg`` = 296.3 fF and ``gm`` = 2.000 mS for one side
of the pair (two fingers) at the operating point of the schematic, so
``tau`` = 282.3 ohm x 296.3 fF = 83.7 ps. With ``Rf`` = 2858.85 ohm and
``Rg`` = 1429.43 ohm (the hand check of ``if_feedback``) and the crossover of
80.91 MHz, the lag is 1.14 degrees against the 1.20 degrees simulated on the
schematic. The lag of the transconductance alone would be 2.44 degrees. At
ff_cold the same form gives 1.43 degrees against 1.61.

The figures come from ``make loop-gain-parasitics`` and ``make
loop-gain-parasitics-fault`` at commit 45fb278. The sheet resistance is the
nominal one at every corner.

Rerunning the attribution
-------------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make loop-gain-parasitics``
     - every set of runs above on ``build/views`` at tt, ss_hot and ff_cold,
       192 ngspice runs, about 6 minutes of wall time
   * - ``make loop-gain-parasitics-fault``
     - the same at tt and ff_cold on the views of ``comp_cap_quarter``
   * - ``make test-loop-gain-parasitics``
     - the tests of the script, its awk filters and the head count

The results go to ``build/loop_gain_parasitics``: ``figures.txt`` holds
every run's figures, ``table.txt`` the tables with their differences,
``wells.txt``, ``gate.txt`` and ``pair.txt`` the well area, the heads and
resistance of each finger and the pair's ``cgg`` and ``gm``, and ``runs/``
the decks and logs. ``LOOP_GAIN_VIEWS``, ``LOOP_GAIN_OUT`` and
``LOOP_GAIN_CORNERS`` choose other views, another folder and other corners.

The script fails on a missing view or tool file, on a sign-off run that
cannot be read, on an ngspice error, on gates that cannot be counted, and on
a figure that is missing, printed twice or not a number. The tests hold each
group filter to a written ``if_ota``: every group kept gives the cell back,
no group kept leaves bare devices, the well is split from the source
capacitor, and a well larger than that capacitor, a wiring line without a
value or with a garbled one, a cell without the pair or the drivers and
missing figures all fail. The gate resistance of a finger is held to the
hand figures of 564.6 ohm from two heads and 2077.4 ohm from one, and a
garbled size or a count other than one or two heads fails. The head count
is held to a small written GDS, two fingers fed from both ends beside a
dummy, and fails on fingers that differ in their heads, on a size with no
finger and on a missing GDS.
