Loop gain after extraction
==========================

Sign-off judges the ``loop_gain`` bench on the extracted cells: ``if_ota``,
``if_feedback``, ``if_cmfb`` and two ``bb_cap``, each extracted with
``parasitics = "c"`` (wiring capacitance and no wire resistance), at tt,
ss_hot and ff_cold. The bench itself is described in the IF amplifier bench
notes (section Loop gain). Extraction lowers the differential phase margin by
4.6 to 5.2 degrees and the network's common-mode margin by 8.3 to 9.0
degrees, and every row still holds. Almost all of the move comes from
``if_ota``. Its largest owners are the drain junctions that the schematic
lacks, the wiring on ``d1_p`` and ``d1_n``, and, for the common-mode margin,
the coupling of the outputs to ``pbias``. The gate resistance of the input
pair, which no sign-off run sees, would cost another 2.9 to 5.6 degrees of
phase margin.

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
     - 81.12
     - 87.33
     - 82.11
     - 84.33
     - 79.71
   * - ``crossover_mhz``
     - 80.91
     - 75.12
     - 64.59
     - 59.98
     - 94.69
     - 87.57
   * - ``cm_pm_deg`` (row ``cm_loop_margin``, at least 45)
     - 75.71
     - 66.89
     - 77.60
     - 69.09
     - 71.18
     - 62.89
   * - ``cm_pm_net_deg``, the network's loop
     - 75.71
     - 66.89
     - 78.07
     - 69.09
     - 71.18
     - 62.89
   * - ``cm_net_crossover_mhz``
     - 135.29
     - 120.20
     - 102.90
     - 92.88
     - 169.93
     - 147.99
   * - ``cm_pm_cmc_deg``, the loop at ``cmc``
     - 77.69
     - 77.56
     - 77.60
     - 77.37
     - 79.30
     - 79.27
   * - ``cm_cmc_crossover_mhz``
     - 16.82
     - 15.92
     - 13.27
     - 12.61
     - 18.36
     - 17.31
   * - ``gain_1mhz_db``
     - 36.98
     - 36.51
     - 34.33
     - 33.93
     - 38.57
     - 38.06
   * - ``gain_5mhz_db`` (row ``loop_gain_5mhz``, stretch, at least 15)
     - 23.95
     - 23.37
     - 21.93
     - 21.37
     - 25.40
     - 24.78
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
by ``make loop-gain-parasitics`` at commit fd4fa52, whose crate sources are
those of commit 66aa599. The operating point does not move, because
extraction adds only capacitance. In the extracted rows the lower
common-mode margin is the network's at every corner, as it is on the
schematics except at ss_hot.

The sign-off fault ``comp_cap_quarter`` (both Miller plates at 5.9 um) moves
further, because the same wiring weighs more against a quarter of ``Cc``:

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
     - 38.04
     - 184.6
     - 149.3
     - 28.62
     - 25.10
   * - ss_hot
     - 47.90
     - 40.21
     - 148.0
     - 119.5
     - 32.78
     - 28.11
   * - ff_cold
     - 44.16
     - 37.06
     - 214.4
     - 173.9
     - 23.42
     - 21.39

These come from ``make fault-comp-cap`` followed by ``signoff sim
signoff/iq_slice.toml loop_gain [--schematic] -D
views=build/fault_comp_cap_quarter/build/views`` at commit 8b5907a. Sign-off's
faults check was not rerun for this note. The schematic figures lie 2.8 to
4.5 degrees above the 39.7 to 45.1 degrees that the bench notes give from
commit 20c59ee, which were not rerun either. The fault is caught on either
netlist by both margin rows.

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
0.25 degrees for every group, so the groups hardly interact.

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
     - -0.18
     - -0.07
     - -0.06
   * - ``if_cmfb`` junctions and wiring
     - -0.16
     - -0.17
     - -0.23
     - -0.22
   * - ``if_ota`` devices
     - 0.00
     -
     - 0.00
     -
   * - pair drains
     - -0.12
     - -0.10
     - -0.11
     - -0.12
   * - load drains
     - -0.51
     - -0.45
     - -0.83
     - -0.69
   * - output drains
     - -0.41
     - -0.43
     - -0.68
     - -0.62
   * - tail drains
     - -0.27
     - -0.25
     - -0.68
     - -0.59
   * - Miller wiring
     - +1.32
     - +1.53
     - +1.89
     - +1.85
   * - ``d1`` to outputs
     - -0.44
     - -0.51
     - -0.07
     - +0.09
   * - ``d1`` to sources
     - -0.28
     - -0.26
     - -0.10
     - -0.13
   * - ``d1_p`` to ``d1_n``
     - -0.94
     - -0.91
     - 0.00
     - 0.00
   * - other ``d1``
     - -0.94
     - -0.96
     - -1.60
     - -1.48
   * - ``out_p`` to ``out_n``
     - -0.43
     - -0.43
     - 0.00
     - 0.00
   * - outputs to sources
     - -0.04
     - -0.05
     - +0.04
     - +0.05
   * - outputs to ``pbias``
     - -0.06
     - -0.06
     - -4.11
     - -3.95
   * - other outputs
     - -0.49
     - -0.49
     - -0.72
     - -0.71
   * - pair n-wells
     - -0.45
     - -0.45
     - -1.11
     - -1.07
   * - other sources
     - -0.66
     - -0.66
     - -0.84
     - -0.84
   * - ``cmc``, other junctions, rest
     - 0.00
     - 0.00
     - +0.42
     - +0.45
   * - whole move
     - -5.05
     -
     - -8.82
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
     - -0.18
     - -0.09
     - -0.07
   * - ``if_cmfb`` junctions and wiring
     - -0.15
     - -0.17
     - -0.23
     - -0.22
   * - ``if_ota`` devices
     - 0.00
     -
     - 0.00
     -
   * - pair drains
     - -0.05
     - -0.03
     - -0.08
     - -0.08
   * - load drains
     - -0.39
     - -0.34
     - -0.67
     - -0.54
   * - output drains
     - -0.33
     - -0.35
     - -0.57
     - -0.51
   * - tail drains
     - -0.26
     - -0.24
     - -0.74
     - -0.63
   * - Miller wiring
     - +1.44
     - +1.68
     - +2.18
     - +2.07
   * - ``d1`` to outputs
     - -0.46
     - -0.54
     - +0.12
     - +0.27
   * - ``d1`` to sources
     - -0.22
     - -0.20
     - -0.07
     - -0.09
   * - ``d1_p`` to ``d1_n``
     - -0.89
     - -0.86
     - 0.00
     - 0.00
   * - other ``d1``
     - -0.88
     - -0.90
     - -1.52
     - -1.40
   * - ``out_p`` to ``out_n``
     - -0.42
     - -0.41
     - 0.00
     - 0.00
   * - outputs to sources
     - -0.05
     - -0.05
     - +0.05
     - +0.06
   * - outputs to ``pbias``
     - -0.06
     - -0.06
     - -3.98
     - -3.79
   * - other outputs
     - -0.47
     - -0.47
     - -0.72
     - -0.70
   * - pair n-wells
     - -0.50
     - -0.50
     - -1.38
     - -1.32
   * - other sources
     - -0.74
     - -0.74
     - -0.97
     - -0.97
   * - ``cmc``, other junctions, rest
     - 0.00
     - 0.00
     - +0.39
     - +0.41
   * - whole move
     - -4.62
     -
     - -8.29
     -

The "alone" column is the figure of the fully extracted cells less the
figure with that group taken away, so both columns have the same sign.
With ``if_ota`` extracted alone and the other cells as schematics, the bench
reads -4.70 and -8.53 degrees at tt and -4.28 and -8.00 at ff_cold, which is
most of the whole move. ``if_cmfb`` extracted alone moves the loop at
``cmc`` by -0.79 degrees at tt, and no other group moves that loop by more
than 0.81 degrees.

In words, at tt:

* The extracted fingers and dummies of ``if_ota``, with their junctions and
  wiring taken away, read exactly as the schematic. The split into fingers
  and the dummies cost nothing.
* The drain junctions, which the schematic lacks because the emitted netlist
  writes no ``ad`` or ``as``, cost 1.3 degrees of phase margin and 2.2 of
  common-mode margin. The nfet loads on ``d1`` and the tails on the sources
  weigh most. The pair's own drains add little.
* The Miller wiring adds 4.8 % to ``Cc``. That lowers the crossover by
  3.1 MHz and gives back 1.3 and 1.9 degrees.
* The wiring of ``d1_p`` and ``d1_n`` takes 2.6 degrees of phase margin and
  1.8 of common-mode margin. The 21.4 fF between ``d1_p`` and ``d1_n`` acts
  twice over in the differential loop and not at all in common mode.
  The coupling of ``d1_p`` to ``out_n`` is 15.0 fF, while ``d1_n`` to
  ``out_p`` is 0.24 fF, so the two halves are not wired alike there.
* The outputs couple 10.6 fF into ``pbias``, which sets the tails, the
  output pfets and ``ibias_cm``. In common mode both outputs drive
  ``pbias`` in phase, and this small capacitance owns 4 of the 8.8 degrees.
  The outputs' 88 fF to ``vss`` and ``vdd`` inside ``if_ota`` cost only
  0.7 degrees.
* The pair's n-wells, which sit on the sources, cost 0.45 and 1.1 degrees,
  and the rest of the source wiring 0.7 and 0.8.
* The MiM wiring counted inside each ``bb_cap`` (PX-1) moves no figure by
  more than 0.01 degrees. The pair's gates see 29 pF either way.

ff_cold follows tt to within 0.5 degrees in every group. With
``comp_cap_quarter`` (``make loop-gain-parasitics-fault`` at commit fd4fa52,
tt and ff_cold) the owners are the same, and the phase margin moves 7.6
degrees at tt because the wiring weighs more against 73 fF of ``Cc``. The
15.0 fF from ``d1_p`` to ``out_n`` alone takes 1.9 degrees there. The drain
junctions take 1.8 degrees, the ``d1`` wiring 3.3, the output wiring 1.4,
the wells and source wiring 2.2, and ``if_feedback`` and ``if_cmfb`` 0.65,
against 1.8 given back by the Miller wiring (4.1 fF beside the smaller
plates).

Gate resistance
---------------

The even finger rule gives the input pair fingers of 59.02 um and the tails
fingers of 63 um, all at L = 0.5 um. The row generator contacts each gate
with one licon at one end. The kit's models have no gate resistance and the
``c`` extraction has no wire resistance, so no sign-off run sees it.

The sheet resistance of unsalicided poly is 48.2 ohm/sq and a poly licon is
152 ohm, both from the extraction section of the kit's ``sky130A.tech``
(``resist (allpolynonres)/active 48200`` and ``contact pc,xpc 152000``, in
milliohm). A distributed gate contacted at one end acts as a third of its
end-to-end resistance in series with its capacitance.

.. list-table:: Gate resistance of one finger
   :header-rows: 1

   * - Finger
     - Squares
     - End to end (ohm)
     - A third, plus one licon (ohm)
   * - pair (``xip``, ``xin``), 59.02 / 0.5 um
     - 118.04
     - 5690
     - 2048.5
   * - tail (``xtp``, ``xtn``), 63 / 0.5 um
     - 126
     - 6073
     - 2176.4

The script counts the licons on each gate in the GDS and places one
resistor of that value in series with every finger's gate, in a copy of the
schematic ``if_ota`` (one resistor of half the value for each two-finger
device) and of the extracted one (one resistor a finger). The schematic
copy is the lumped form of the extracted one.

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
     - -4.29
     - -3.08
     - -5.71
     - -2.62
     - -1.82
     - -3.86
   * - pair
     - extracted
     - -4.03
     - -2.89
     - -5.33
     - -2.80
     - -1.94
     - -4.10
   * - tails
     - schematic
     - -0.23
     - -0.20
     - -0.28
     - +0.39
     - +0.20
     - +0.65
   * - tails
     - extracted
     - -0.22
     - -0.19
     - -0.26
     - +0.87
     - +0.55
     - +1.27
   * - both
     - extracted
     - -4.25
     - -3.09
     - -5.59
     - -1.84
     - -1.33
     - -2.68

With both sets of resistors on the extracted cells, the lowest figures are
74.12 degrees of phase margin and 60.21 degrees of common-mode margin, both
at ff_cold, so the rows would still hold. The loop at ``cmc`` gains 0.2 to
0.5 degrees, and the 5 MHz loop gain drops by 0.02 dB. The tails' gate
resistance does not matter. Their gate, ``pbias``, is quiet in the
differential loop, and in common mode the resistance isolates the tails from
the outputs' coupling into ``pbias``, which gains the network's loop up to
1.3 degrees.

The loss has a closed form. The resistance delays the pair's
transconductance with the time constant ``tau = R C`` of one side, and the
source node, which also sees ``Rf`` and half of ``Rg``, takes back part of
the lag:

``lag = atan(2 pi fc tau Y0 / (Y0 + gm))``, with ``Y0 = 1 / Rf + 2 / Rg``.

At tt the script reads ``cgg`` = 296.3 fF and ``gm`` = 2.000 mS for one side
of the pair (two fingers) at the operating point of the schematic, so
``tau`` = 1024.25 ohm x 296.3 fF = 303.5 ps. With ``Rf`` = 2858.85 ohm and
``Rg`` = 1429.43 ohm (the hand check of ``if_feedback``) and the crossover of
80.91 MHz, the lag is 4.12 degrees against the 4.29 degrees simulated. The
lag of the transconductance alone would be 8.77 degrees. The simulated loss
is larger at ff_cold, where the crossover is higher.

The figures come from ``make loop-gain-parasitics`` at commit fd4fa52. The
sheet resistance is the nominal one at every corner.

Rerunning the attribution
-------------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Does
   * - ``make loop-gain-parasitics``
     - every set of runs above on ``build/views`` at tt, ss_hot and ff_cold,
       about 180 ngspice runs and 5 CPU-minutes
   * - ``make loop-gain-parasitics-fault``
     - the same at tt and ff_cold on the views of ``comp_cap_quarter``
   * - ``make test-loop-gain-parasitics``
     - the tests of the script and its awk filters

The results go to ``build/loop_gain_parasitics``: ``figures.txt`` holds
every run's figures, ``table.txt`` the tables with their differences,
``wells.txt``, ``gate.txt`` and ``pair.txt`` the well area, the gate
resistance and the pair's ``cgg`` and ``gm``, and ``runs/`` the decks and
logs. ``LOOP_GAIN_VIEWS``, ``LOOP_GAIN_OUT`` and ``LOOP_GAIN_CORNERS`` choose
other views, another folder and other corners.

The script fails on a missing view or tool file, on a sign-off run that
cannot be read, on an ngspice error, and on a figure that is missing,
printed twice or not a number. The tests hold each group filter to a written
``if_ota``: every group kept gives the cell back, no group kept leaves bare
devices, the well is split from the source capacitor, and a well larger than
that capacitor, a wiring line without a value or with a garbled one, a cell
without the pair and missing figures all fail.
