if_feedback
===========

``if_feedback`` is the series-feedback network of one IF amplifier. ``Rf``
of each half runs from the output to the source of its side of the input
pair, and ``Rg`` joins the two sources, so the gain is ``1 + 2 Rf / Rg``. Each
``Rf`` is a chain of ``res_high_po`` units (``xrfp1`` to ``xrfpN`` and
``xrfn1`` to ``xrfnN``), and ``Rg`` is one unit (``xrg``). The sizing of
``specs/if_slice.toml`` takes two units a half, every unit 1.41 x 5 um, so
``Rf`` is 2.86 kohm and ``Rg`` 1.43 kohm at tt.

``algorn emit --spice --gds DIR`` writes the schematic and the layout from
``DIR/sizing.toml``. Both are built from the same list of devices, so a unit
that the sizing makes longer is drawn longer.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
     - Layout
   * - ``out_p``, ``out_n``
     - inout
     - amplifier outputs, the outer ends of ``Rf``
     - met2 at the left edge
   * - ``src_p``, ``src_n``
     - inout
     - sources of the input pair, the inner ends of ``Rf`` and the ends of
       ``Rg``
     - met2 at the right edge
   * - ``vss``
     - supply
     - resistor bodies, guard ring and dummies
     - met1 at the centre of the bottom edge

Layout
------

The five units stand side by side in one row, each vertical, in the order
``d rfp1 rfn1 rg rfn2 rfp2 d``. The two units of each half sit at the same
distance either side of ``rg``, so a linear gradient across the row moves
both halves alike and leaves ``Rf / Rg`` alone. With another unit count the
units of each half keep their centroid on ``rg`` (for example ``rfp1 rfn1
rfn2 rg rfp2 rfp3 rfn3`` for three), except that a single unit a half can
only sit one pitch either side of ``rg``. Every unit is centred on the same
horizontal line, so a unit of another length stays symmetric about it, and
the dummies take the length of the longest unit.

Each unit is drawn from the kit's rules for the precision resistor:

* poly of the unit's width, with the ``poly.res`` marker (66/13) exactly as
  long as the sized length and 2.08 um of poly past the marker at each end
  for the contact head
* slotted licons of 0.19 x 2.0 um in each head, starting at the marker's
  edge, as many as rpm.1g to rpm.1k allow (two for 1.41 um)
* li and met1 over the whole head, joined by mcons, as the terminal that
  the wiring reaches
* npc around each unit's poly (rpm.5), and one psdm (rpm.4) and one rpm
  (86/20, rpm.3) over the whole row

Neighbouring units are 0.48 um apart, as Magic's own generator places them.
The row sits in a p-tap ring on ``vss`` with li and met1 over it, 0.615 um
from the poly, which keeps the two psdm layers a psdm space apart. Each dummy
has both heads strapped on met1 to the ring, so LVS drops it.

The units are wired as one chain from ``out_p`` through ``Rf`` of the p half,
``Rg`` and ``Rf`` of the n half to ``out_n``. The chain alternates the end at
which it enters a unit, so every inner net joins two heads at the same end of
the row. Each net has a met2 track above or below the row, reached from its
heads by met1 risers, and a port's track runs on to the side edge nearer its
heads. The plan has two tracks above and two below the row.

.. list-table:: Area, from ``make views && signoff run signoff/iq_slice.toml`` at commit eb6727e
   :header-rows: 1

   * - Sizing
     - Cell
     - ``if_feedback.area_um2``
   * - ``specs/if_slice.toml``, every unit 5 um
     - 15.05 x 13.63 um
     - 205.13
   * - the same with ``xrfn1`` at 10 um
     - 15.05 x 18.63 um
     - 280.38

The second row comes from ``signoff run signoff/iq_slice.toml --only
drc,lvs,pex -D views=DIR`` on a copy of the sizing with ``xrfn1`` at 10 um,
at the same commit. It passes DRC, LVS and extraction like the first.

Drawn and extracted length
--------------------------

The design review reported from the kit's Magic files that ``res_high_po``
is extracted 0.16 um longer than drawn. The device line in ``sky130A.tech``
does add 0.16 um (``l=l+0.16``), but to the length of Magic's own resistor
layer, not to a GDS layer. When Magic reads a GDS, it takes the poly outside
the ``poly.res`` marker, grows it back 80 nm into the marker and makes that
the contact head. What remains of the marker is the resistor body, 0.16 um
shorter than the marker, and the device line adds the 0.16 um back. The
extracted ``l`` is therefore the length of the ``poly.res`` marker, whatever
the length of the poly around it. The generator draws the marker at the sized
length.

The table gives the ``l`` of ``xrfn1`` in ``build/extracted/if_feedback.spice``
after ``signoff extract signoff/iq_slice.toml if_feedback -D views=DIR`` at
commit eb6727e, on views emitted from copies of the sizing or edited in
KLayout after emission.

.. list-table::
   :header-rows: 1

   * - Drawn
     - Extracted ``l``
   * - marker 4.84 um (sizing at 4.84 um)
     - 4.84 um
   * - marker 5.00 um (the sizing)
     - 5 um
   * - marker 5.16 um (sizing at 5.16 um)
     - 5.16 um
   * - marker 10.00 um (sizing at 10 um)
     - 10 um
   * - marker 5.00 um, both poly heads 0.5 um longer
     - 5 um
   * - marker cut to 4.84 um, poly as drawn
     - 4.84 um, so LVS reads ``L=9.84`` for the merged ``Rf`` against 10

The layout of the 5.16 um sizing, checked against the schematic of the 5 um
sizing, fails LVS with ``xrfn1 is res_high_po W=1.41 L=10 in the schematic and
W=1.41 L=10.16 in the layout``. A marker drawn 0.16 um off would be caught.

Magic names the extracted device ``sky130_fd_pr__res_high_po_1p41``, with
``l`` and no ``w``. The kit's library defines that name as
``sky130_fd_pr__res_high_po`` at ``w=1.41``, so it simulates the same device
as the schematic.

Hand check
----------

One extracted unit (``xrfp1``) is simulated at tt in ngspice and compared
with the closed form of the kit's ``res_high_po``. The model is a head and a
body in series:

``R = rhead_ps / (w_eff + 0.1558) + rs (l + 0.247) / w_eff (1 + tc1 dT + tc2 dT^2)``

with ``w_eff = w - 0.001`` um and ``dT`` the temperature less 30 C. The
values are taken from the kit's continuous model
(``libs.tech/combined/continuous/models_resistors.spice`` and
``parameters_res_nom.spice``), which sign-off and ``algorn verify`` load:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - ``rhead_ps`` (head, ohm for the unit width)
     - 345.8312 ohm, times ``sw_poly_head_res`` = 1 at tt
   * - ``rs`` (body sheet resistance)
     - 325 ohm/sq at nominal resistance
   * - ``tc1``, ``tc2`` of the body
     - 0.514e-3 /K, 0.122e-5 /K^2
   * - ``w``, ``l``, temperature
     - 1.41 um, 5 um (the sizing), 27 C

The head gives 221.01 ohm and the body 1208.42 ohm, 1429.43 ohm in all.
``cargo test --release --test feedback rf_unit_meets_the_sheet_resistance --
--nocapture`` at commit eb6727e extracts the network emitted from
``tests/cases/sizing.toml``, drives 100 uA into ``out_p`` with the other
ports at ground, and reads 1429.43 ohm across ``xrfp1`` and 2858.85 ohm for
``Rf``. The test fails when the two differ by more than 1 %, which a body
0.16 um too long (+2.6 %) or a factor of 2 would exceed.

The model under ``libs.tech/ngspice`` has a sheet resistance of 317.39
ohm/sq and a temperature coefficient on the head, which gives about 1401 ohm
by the same closed form, 2 % lower. That model was not simulated, because
nothing in the project loads it.

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
   * - ``layout::resistor`` unit tests
     - body length and width as asked, terminals on met1 of their own unit
       with the allowed number of slots, grid, dummies at both ends strapped
       to the ring, room for wiring, refused widths, lengths under the width,
       off-grid lengths and shorted units
   * - ``cells::feedback`` unit tests
     - centroid of each half and of ``Rg`` on the row's centre for two to
       six units a half and the mirrored places of one, units as the
       schematic gives them, ``xrfn1`` at 10 um drawn at 10 um, every port
       labelled once at the cell edge, two widths refused
   * - ``extracted_lengths_are_the_sized_ones``,
       ``a_longer_rfn1_extracts_at_its_length``
     - every extracted unit at its sized width and length to the nanometre,
       dummies at the longest length, for the committed sizing and for
       ``xrfn1`` at 10 um
   * - ``rf_unit_meets_the_sheet_resistance``
     - the hand check above

The tests in ``tests/feedback.rs`` run ``signoff extract`` and ngspice, and
fail when either is missing or cannot run.
