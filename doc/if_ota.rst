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
with a via2. The pair's own nets and the two sides of every matched net sit
on neighbouring spines, and every track of a row spans the whole row, so the
wiring of the two halves differs only in the order of the spines.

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
signoff/iq_slice.toml --only drc,lvs,pex,lef`` at commit ec83357, on the
sizing of ``specs/if_slice.toml``. The same checks passed at commit 4587743
on a copy of the sizing with the pair at 4 fingers of 35.64 um a side (cell
66.15 x 170.63 um, 11287 um2).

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
     - 60.71 x 201.81 um
   * - ``if_ota.area_um2``
     - 12252
   * - ``if_ota.wiring_fF``
     - 869
   * - extracted devices
     - 20 ``pfet_01v8`` and 18 ``nfet_01v8`` fingers with 10 dummies among
       them, 10 ``res_high_po`` with 2 dummies, 2 ``cap_mim_m3_1``

Summed from the extracted netlist of that run, the wiring adds 110 fF to
``d1_p``, 104 fF to ``d1_n``, 91 fF to ``out_p`` and 98 fF to ``out_n``,
coupling included. The loop-gain rows are judged on the extracted cell
(IF amplifier bench notes, section After extraction).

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
   * - ``layout::row`` unit tests
     - every finger of the example rows within the latch-up reach, and a
       wider row refused at the first finger past it

The tests read ``tests/cases/sizing.toml``.
