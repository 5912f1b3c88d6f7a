If_ota
======

``if_ota`` is the two-stage fully differential OTA of one IF amplifier. A
pfet input pair (``xip``, ``xin``) with its body at its own source drives
degenerated nfet loads, nfet drivers (``xdp``, ``xdn``) with pfet sources
(``xop``, ``xon``) form the second stage, and a Miller capacitor with a
nulling resistor closes each half (``xccp`` with ``xrzp``, ``xccn`` with
``xrzn``). A pfet mirror biased from ``ibias`` feeds the split tails, the
second stage and the ``ibias_cm`` output.

``algorn emit --spice --gds --lef DIR`` writes the schematic, the layout and
the LEF from ``DIR/sizing.toml``. Every device is drawn from the checked
schematic that ``if_ota(sizing)`` returns, so a changed device reaches both
views.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Layout
   * - ``in_p``, ``in_n``
     - input
     - gates of the input pair
     - met2 at the left edge
   * - ``src_p``, ``src_n``
     - inout
     - sources and wells of the pair, drains of the tails, to ``if_feedback``
     - met2 at the left edge
   * - ``ibias_cm``
     - output
     - drain of ``xpcm``, which sources the bias current of ``if_cmfb``
       (10 uA at tt)
     - met2 at the left edge
   * - ``vdd``
     - supply
     - sources and well of the pfet mirror
     - met2 at the left edge
   * - ``out_p``, ``out_n``
     - output
     - amplifier outputs, bottom plates of the Miller capacitors
     - met3 at the bottom edge
   * - ``cmc``
     - input
     - gates of the load segments ``xsp`` and ``xsn``
     - met2 at the right edge
   * - ``ibias``
     - input
     - 20 uA into the diode ``xnb``
     - met2 at the right edge
   * - ``vss``
     - supply
     - nfet sources, substrate taps, resistor ring and resistor ends
     - met2 at the right edge

Layout
------

The cell is two columns of blocks with a met3 channel on each side of each
column. The left column holds the pfets: the ``mirror`` row on top, then the
input pair in two rows. The right column holds the ``drivers`` row, the
``loads`` row, the resistor row and the two Miller capacitors, top down.
Every block brings one horizontal met2 track for each of its nets. A net
that reaches both columns (``d1_p``, ``d1_n``, ``out_p``, ``out_n``,
``pbias``) has a met3 spine in the middle channel, a net of the left column
alone has its spine in the left channel, and a net of the right column alone
in the right channel. Each track runs along met2 to its spine and lands on it
with a via2. The two sides of every matched net sit symmetrically about the
middle of their channel, with the nets that have no partner between the p
halves and the n halves. The middle channel reads ``out_p d1_p pbias d1_n
out_n`` from left to right, so neither output runs beside ``pbias`` and
``d1_p`` does not run beside ``out_n``. The left channel reads ``src_p in_p
in_n src_n``.

Every track of a row spans the whole row. Below each row the tracks and
straps are stacked in a fixed order from the row down. A gate net contacted
below the row comes first, so its columns cross no other track, and in the
``mirror`` row this keeps the 14 ``pbias`` gate columns off the output
tracks. The other nets without a partner follow, then the p halves, the
body net and the n halves in mirror order, which puts the body between the
halves as a shield (``pbias ibias_cm src_p out_p vdd out_n src_n`` in the
``mirror`` row, ``out_p d1_p vss d1_n out_n`` in the ``drivers`` row with
the gates' straps on ``d1_p`` and ``d1_n``). In the pair rows the sources are
the bodies and have partners, so ``src_p in_p d1_p d1_n in_n src_n`` leaves
``d1_p`` beside ``d1_n``.

The transistors come from the matched-row generator, one finger an island,
in the patterns that ``rows::amplifier_rows`` plans from the fingers of each
device. The table gives them for the sizing of ``specs/if_slice.toml``, in
which the pair has 2 fingers of 59.02 um a side and the tails 2 of 63 um:

.. list-table::
   :header-rows: 1

   * - Row
     - Pattern
     - Letters
   * - ``mirror`` (pfet, one well on ``vdd``)
     - ``d A B C D E F D C B A d``
     - A ``xtp``, B ``xtn``, C ``xop``, D ``xon``, E ``xpb``, F ``xpcm``
   * - ``pair_top`` (pfet, wells on ``src_p`` and ``src_n``)
     - ``d A | B d``
     - A ``xip``, B ``xin``
   * - ``pair_bottom`` (pfet, wells on ``src_n`` and ``src_p``)
     - ``d B | A d``
     - A ``xip``, B ``xin``
   * - ``drivers`` (nfet, L = 0.5 um)
     - ``d A B B A d``
     - A ``xdp``, B ``xdn``
   * - ``loads`` (nfet, L = 1 um)
     - ``d A B C D E F D C B A d``
     - A ``xlp``, B ``xln``, C ``xsp``, D ``xsn``, E ``xnb``, F ``xnp``

The two pair rows are the same width and are placed on one vertical line,
so each side has one well in each row, diagonally opposite, and both sides
share one centroid. Each well is tapped to its own source. Every segment of
a row has a tap strip below its islands and a tap column at each end, which
keeps the top of a 63 um finger within the 15 um latch-up reach (LU.2,
LU.3) that the strip alone would miss.

Every island of a row is centred on one horizontal line, so fingers of
different widths share their y-centroid. In the ``mirror`` row the 21 um
diode ``xpb``, the 3.5 um ``xpcm``, the 31.5 um sources and the 63 um tails
all have their centre on that line, which cancels a vertical gradient
between the diode and its mirrors.

Gates and their resistance
--------------------------

Neither the kit's models (``rgatemod = 0``) nor the ``c`` extraction see the
resistance of a gate, so the row generator bounds it in the drawing. A gate
is contacted at one end by default. The rows whose gates carry the signal
(``pair_top``, ``pair_bottom`` and ``drivers``) are contacted at both ends,
and so is any other finger whose gate would pass 600 ohm from one end. A
signal finger that passes 600 ohm even from both ends is refused. The second
head lies on the far side of the island from the gate's track. Its met1
column lands on a met2 strap of the same net, which runs the length of the
row beside the other tracks, and a met1 riser beyond the tap column joins
the strap to the gate's track. The risers alternate between the left and
the right end of the row, so in each pair row the riser of a side is at the
end of its own well.

The gate resistance is taken in closed form from the drawn poly, with the
kit's 48.2 ohm/sq and 161.3 ohm for a licon with its mcon:

.. math::

   R_1 = \frac{48.2\,W}{3L} + R_h, \qquad
   R_2 = \frac{48.2\,W}{12L} + \frac{R_h}{2}, \qquad
   R_h = 161.3 + \frac{48.2 \cdot 0.3\,\mu m}{L}

where 0.3 um is the poly between a head's licon and the diffusion.

.. list-table::
   :header-rows: 1

   * - Fingers
     - W / L (um)
     - One end (ohm)
     - Both ends (ohm)
     - Drawn
   * - ``xip``, ``xin``
     - 59.02 / 0.5
     - 2087
     - 569
     - both ends
   * - ``xdp``, ``xdn``
     - 37.75 / 0.5
     - 1403
     - 398
     - both ends
   * - ``xtp``, ``xtn``
     - 63 / 0.5
     - 2215
     - 601
     - both ends
   * - ``xop``, ``xon``
     - 31.5 / 0.5
     - 1202
     - 348
     - both ends
   * - ``xpb``
     - 21 / 0.5
     - 865
     - 264
     - both ends
   * - ``xsp``, ``xsn``
     - 21.68 / 1
     - 524
     - 175
     - one end

The other fingers of the cell stay under 600 ohm from one end.

The eight resistors stand in one ``res_high_po`` row of 1.41 um units, in the
order ``d rlp rsp rzp rnb rnp rzn rsn rln d``, so each matched pair lies
symmetrically about the two bias resistors in the middle. The dummies take
the length of ``xrlp``. Signal ends are wired on tracks above the row and the
``vss`` ends below it, and the ``vss`` track is tied to both sides of the
p-tap ring. The Miller capacitors are ``cap_mim_m3_1`` arrays with the met3
bottom plate on the output, reached by a via2 at the left of each array, and
the met4 top plate on ``zp`` or ``zn``, carried 1.6 um past the array before
it drops to met2, which keeps the met3 landing clear of the capm.

Sign-off
--------

The figures below come from ``make views && signoff run
signoff/iq_slice.toml --only drc,lvs,pex,lef`` at commit 63c2a8e, on the
sizing of ``specs/if_slice.toml``.

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, Magic full rules and the KLayout deck
     - no errors
   * - LVS
     - devices, sizes and ports match
   * - LEF
     - true of the layout
   * - cell
     - 61.33 x 205.26 um
   * - ``if_ota.area_um2``
     - 12589
   * - ``if_ota.wiring_fF``
     - 968
   * - extracted devices
     - 20 ``pfet_01v8`` and 18 ``nfet_01v8`` fingers with 10 dummies among
       them, 10 ``res_high_po`` with 2 dummies, 2 ``cap_mim_m3_1``

Against the one-end drawing of commit 9983698 (60.71 x 201.81 um, 869 fF of
wiring), the straps and risers of the second gate contacts add 14 and 21 fF
to ``d1_p`` and ``d1_n`` and 22 and 25 fF to ``in_p`` and ``in_n``. The
restacked tracks of commit 63c2a8e lower the wiring from 972 to 968 fF. They
cut the coupling of the outputs to ``pbias`` from 9.91 and 8.26 fF to 6.75
and 6.56 fF, ``d1_p`` to ``out_n`` from 1.70 to 0.34 fF, ``d1_p`` to
``d1_n`` from 23.3 to 14.9 fF and ``out_p`` to ``out_n`` from 4.6 to 1.4 fF
(``signoff extract signoff/iq_slice.toml if_ota`` at commits ce42c49 and
63c2a8e).

Loop gain after extraction
--------------------------

``signoff sim signoff/iq_slice.toml loop_gain`` runs the bench on the
extracted ``if_ota``, ``if_cmfb`` and ``if_feedback``. Commit 9983698 had its
gates contacted at one end and its islands bottom-aligned. Commit ce42c49
contacts the signal gates at both ends, and commit 63c2a8e restacks the
tracks below each row and the middle channel.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - 9983698
     - ce42c49
     - 63c2a8e
   * - ``pm_deg``
     - tt / ss_hot / ff_cold
     - 81.12 / 82.11 / 79.71
     - 81.67 / 82.51 / 80.48
     - 82.12 / 82.95 / 80.92
   * - ``cm_pm_deg``
     - tt / ss_hot / ff_cold
     - 66.89 / 69.09 / 62.89
     - 63.93 / 66.03 / 60.22
     - 65.51 / 67.61 / 61.71
   * - ``tail_ua``
     - tt / ss_hot / ff_cold
     - 328.8 / 331.0 / 327.9
     - 328.85 / 331.02 / 327.88
     - 328.85 / 331.02 / 327.88

No sign-off run sees the gate resistance. ``make loop-gain-parasitics`` puts
the resistance of each finger as drawn (564.6 ohm a pair finger, 393.7 ohm a
driver finger and 596.6 ohm a tail finger, from the heads it counts in the
GDS) in series with every gate of the pair, the drivers and the tails in a
copy of the extracted decks. At commit 45fb278, on the layout of commit
63c2a8e, it reads 80.68 / 81.87 / 79.08 degrees of phase margin and 64.33 /
66.70 / 60.17 degrees of common-mode margin (tt / ss_hot / ff_cold). The
notes on the loop gain after extraction (section Gate resistance) give the
method and the figures of each set.

Paired nets
-----------

In the extraction of commit 63c2a8e the totals of the main pairs lie within
3.2 % of each other: ``d1_p`` and ``d1_n`` at 117.3 and 119.1 fF, ``out_p``
and ``out_n`` at 99.9 and 96.8 fF, ``in_p`` and ``in_n`` at 50.6 and 52.2 fF,
``src_p`` and ``src_n`` at 163.1 and 163.9 fF. The pair's couplings to the
opposite source are 1.09 fF (``in_p`` to ``src_n``) and 0.56 fF (``in_n`` to
``src_p``). Many small cross-couplings still differ by more than 5 % between
the halves, for example ``out_p`` to ``src_n`` at 1.24 fF against ``out_n``
to ``src_p`` at 0.12 fF, and ``d1_n`` to ``lsp`` at 5.80 fF against ``d1_p``
to ``lsn`` at 3.44 fF. A track stacked below a row is crossed by the columns
of every deeper track, and the n halves lie deeper than the p halves, so the
stack cannot be mirrored in its crossings. In the right column the tracks of
the resistor row and the spines of the right channel are not mirrored
either. The test ``paired_nets_match_their_partners`` holds every pair and
every coupling to 5 % and finds 51 misses, so it stands as a listed miss in
``signoff/pending`` and fails when that row is stale.

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - ``extracted_devices_follow_the_row_plans``
     - the extracted netlist holds every finger and dummy of the row plans
       by kind, the resistors with two dummies and the capacitors, and as
       many shorted transistors as the plans have dummies
   * - ``pair_sides_share_one_centroid``
     - the drawn gates of ``xip`` and ``xin`` (poly over diffusion) have
       their centroids within 5 nm in x and in y, and the upper row alone
       does not
   * - ``every_port_is_labelled_once_at_the_edge``
     - one label a port, on a pin at the cell edge
   * - ``routing_keeps_nets_apart``
     - the tracks, reaches and spines of different nets keep the met2 and
       met3 spaces
   * - ``paired_nets_match_their_partners`` (a listed miss)
     - every p/n pair of nets of the extracted cell within 5 % of its
       partner, in total and in each coupling
   * - ``pair_spread_is_judged_both_ways``,
       ``couplings_refuse_a_garbled_netlist``
     - the check above on written netlists: 4.8 % passes and 5.1 % fails
       with either half the larger, a coupling without its mirror fails,
       and an empty or garbled capacitor line fails
   * - ``layout::row`` unit tests
     - every finger of the example rows within the latch-up reach, and a
       wider row refused at the first finger past it. Every signal gate
       fed from both ends and at most 600 ohm, computed from the drawn poly
       and contacts, a signal finger one micron past the limit refused,
       every island centred on the row's line within 2.5 nm, each strap
       joined to its own track by its riser, and the tracks below a row
       stacked with the gate nets first and the pairs in mirror order about
       the body

The tests read ``tests/cases/sizing.toml``.
