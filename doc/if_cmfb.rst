if_cmfb
=======

``if_cmfb`` is the common-mode feedback cell of one IF amplifier. Two sense
resistors (``xrsp`` from ``out_p``, ``xrsn`` from ``out_n``) meet at the
``sense`` node, each with a sense capacitor across it (``xcsp``, ``xcsn``).
An nfet error amplifier compares ``sense`` with ``vcm``: ``xes`` takes
``sense`` and drives ``cmc``, ``xer`` takes ``vcm`` and drives the pfet
mirror (``xmd`` as diode on ``mir``, ``xmo`` onto ``cmc``), and ``xet`` is the
tail, biased from ``ibias_cm`` through the diode ``xeb``. ``xcc`` loads
``cmc`` to ``vss``. The sizing of ``specs/if_slice.toml`` gives the following:

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
   * - ``xrsp``, ``xrsn``
     - ``res_high_po`` 1.41 x 98.1 um, one unit each
   * - ``xcsp``, ``xcsn``
     - ``cap_mim_m3_1`` 4.8 x 4.8 um, one unit each
   * - ``xcc``
     - ``cap_mim_m3_1`` 24 x 24 um, one unit
   * - ``xeb``, ``xet``, ``xes``, ``xer``
     - ``nfet_01v8`` one finger of 6.19 um, L = 1 um
   * - ``xmd``, ``xmo``
     - ``pfet_01v8`` one finger of 6.19 um, L = 1 um

``algorn emit --spice --gds DIR`` writes the schematic and the layout from the
same checked subcircuit, so a device that the sizing changes is drawn at its
new size.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
     - Function
   * - ``out_p``, ``out_n``
     - met2
     - top edge, over the resistor row
     - amplifier outputs, the outer ends of the sense resistors and the top
       plates of the sense capacitors
   * - ``vcm``
     - met2
     - right edge
     - reference input, gate of ``xer``
   * - ``cmc``
     - met4
     - right edge, on the terminal of ``xcc``
     - error amplifier output, to the loads of ``if_ota``
   * - ``ibias_cm``
     - met2
     - right edge
     - bias current from ``if_ota``, into the diode ``xeb``
   * - ``vdd``
     - met2
     - right edge
     - mirror sources and its n-well
   * - ``vss``
     - met2
     - right edge
     - error row sources and taps, resistor ring and dummies, bottom plate
       of ``xcc``

Met5 is not used.

Layout
------

The cell has two columns. On the left, the sense resistors stand in one
resistor row (``d rsp rsn d``) with their ``out`` ends on top and their
``sense`` ends at the bottom. The two ``sense`` heads are strapped on met1
across the gap between the units, and a met2 riser on the row's centre line
takes ``sense`` down. The sense capacitors sit under the row, mirrored about
its centre line, on one shared met3 bottom plate, which is ``sense``. The
riser drops into that plate between the two capm through via2. Each output
leaves its top head on a met2 riser to the top edge, turns outwards over the
ring and runs down a met4 line beside the row to the top plate of its
capacitor. The ``out_p`` line is on the left and ``out_n`` on the right, at
the same distance from the row's centre, so the two outputs see the same
wiring to ``sense``.

On the right, the error row is placed upside down, so that its gate tracks
face down and its ``sense`` track lies 0.4 um under the sense plate. The
riser continues down under the plate and joins that track from the left,
below the end of the ``out_n`` line, so ``sense`` crosses no other net's
wiring on its way. The mirror row stands above the error row with its tracks
facing down, and two met3 jumpers near the left ends join ``mir`` and ``cmc``
from row to row. ``xcc`` is placed under both columns with its top-plate
terminal on the right edge. A met4 drop takes ``cmc`` from the error row to
the top plate of ``xcc``, and a met3 drop takes ``vss`` from the error row to
its bottom plate. The resistor ring reaches the error row's ``vss`` track on
met2 through the channel between the columns.

The transistor rows are those that ``amplifier_rows`` plans (``src/cells/rows.rs``),
drawn by the row generator (``src/layout/row.rs``). Each finger comes from the
schematic's transistor, and a row whose finger counts differ from the
schematic's is refused.

.. list-table::
   :header-rows: 1

   * - Row
     - Pattern
     - Letters
     - Body
   * - ``error`` (nfet)
     - ``d C A B D d``
     - A ``xes``, B ``xer``, C ``xeb``, D ``xet``
     - ``vss``
   * - ``mirror`` (pfet, one n-well)
     - ``d A B d``
     - A ``xmd``, B ``xmo``
     - ``vdd``

The error pair keeps one finger a side, so ``xes`` and ``xer`` sit half a
pitch either side of the row's centre. Every dummy has its gate, source and
drain on the body net of its row.

The row generator centres every island on one horizontal line and contacts
a gate at both ends when it carries signal or would pass 600 ohm from one
end (see Gates and their resistance in the if_ota notes). Here every finger is
6.19 um wide at L = 1 um, so the islands lie as before, and each gate is
contacted at one end with 275 ohm.

The cell measures 31.90 x 140.67 um. The sense resistors set the height, and
the sense column, the error row and the two drops set the width. Note that
the right column above the mirror row is empty.

Sign-off
--------

.. list-table:: ``make views && signoff run signoff/iq_slice.toml --only drc,lvs,pex,lef`` at commit 1b8e4e3
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or Magic's full rules
   * - lvs
     - 11 devices and 7 ports match, dummies dropped
   * - pex
     - ``if_cmfb.wiring_fF`` = 131.8 (``parasitics = "c"``)
   * - lef
     - passes
   * - area
     - ``if_cmfb.area_um2`` = 4487.4

``iq_mixer``, ``bb_cap`` and ``if_feedback`` pass the same checks in the same
run. At commit e652419, with the row generator of that commit, the same
checks pass with the same figures. The same checks pass with ``-D views=DIR``
on views emitted from a copy
of the sizing with both sense capacitors at 5.9 x 5.9 um, both sense
resistors at 60 um and ``xcc`` as two units of 20 x 15 um
(``if_cmfb.area_um2`` = 3790.2), at commit 1b8e4e3.

The common-mode rows (``cm_error`` over its 30 Monte Carlo samples and
``cm_loop_margin``) are judged on the extracted cell only once ``if_ota`` and
``if_amp`` are drawn, so they were not run on this layout.

Extraction
----------

``cargo test --release --test cmfb extraction -- --nocapture`` at commit
1b8e4e3 extracts the cell with ``signoff extract`` and finds 17 devices: the
six nfet fingers of the error row (two of them dummies on ``vss``), the four pfet
fingers of the mirror row (two dummies on ``vdd``), four ``res_high_po`` of
98.1 um (two dummies on ``vss``) and the three capacitors. In the same
netlist, ``out_p`` and ``out_n`` have 2.951 and 2.990 fF of wiring
capacitance to ``sense``, 1.3 % apart. Beside the 4.8 x 4.8 um sense
capacitors these are small, and because they are nearly equal they add to
both halves of the sense network alike.

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - ``cells::cmfb`` unit tests
     - each planned finger drawn once with its schematic count, the error
       pair either side of the row's centre, the sense network mirrored about
       the resistor row, resistor and capacitor sizes as the schematic gives
       them (also with ``xcsn`` at 5.9 um and ``xrsp`` at 60 um), every port
       labelled once at the edge and nothing on met5, shapes on the 5 nm
       grid, and sense resistors of two widths or of two units, or a sense
       capacitor of two units, refused
   * - ``extraction_holds_every_finger_and_dummy``
     - the extracted netlist holds, by kind, every finger and dummy of the
       two row plans, the four resistors and the three capacitors, each dummy
       on its body net, and the two outputs' wiring capacitances to ``sense``
       within 5 % of their mean
   * - ``counts_read_from_a_netlist``, ``one_device_more_or_less_fails``,
       ``garbled_or_empty_netlists_fail``,
       ``sense_coupling_spread_holds_its_limit_both_ways``
     - the reader and the checks above on written netlists: one device more
       or less of each kind fails, a netlist with no model, an unknown model,
       an unparsed line or no device fails, and a spread of 4.7 % passes and
       5.3 % fails with either output the larger

``tests/cmfb.rs`` runs ``signoff extract`` and fails when it is missing or
cannot run.
