bb_cap
======

``bb_cap`` is one baseband capacitor of the slice, an array of
``cap_mim_m3_1`` units of one size in parallel. The slice places four of them,
each with its top plate on a mixer output ``bb_k`` and its bottom plate on
``vss``, because the met3 bottom plate has the larger capacitance to the
substrate. Today's sizing asks for 16 units of 30 x 30 um
(``[bb_cap]`` in the sizing), which ``algorn emit`` writes as
``xc top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=16 m=16``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
     - Function
   * - ``top``
     - met4
     - right edge, beside the bottom row
     - top plate of every unit
   * - ``bot``
     - met3
     - left edge, beside the bottom row
     - shared bottom plate

Each port is a 1 x 3 um terminal that reaches past the bottom plate, labelled
on its metal in the top cell.

Drawing
-------

The cell is drawn by the MiM array generator (``MimArray`` in
``src/layout/mim.rs``), which the amplifier's Miller, ``cmc`` and sense
capacitors are meant to use too. You give it the unit's width (along x), its
length (along y) and the unit count. It places the units in the rows and
columns whose outline is nearest a square, filling rows from the bottom, so
only the top row can be short. The 16 baseband units form 4 rows of 4.

A unit cell holds the capm, via3 over the whole capm at the via3 pitch and
0.14 um (capm.4) inside its edge, and a met4 top plate 0.075 um inside the
capm, which leaves every via3 its m4.3 enclosure. The units are 1.48 um apart,
the capm.2b spacing of 1.2 um between bottom plates plus the capm.3 enclosure
of 0.14 um on each side. The met3 of each unit reaches half that gap past its
capm, so neighbouring units share one bottom plate and the outer ring is
0.74 um wide. Met4 straps 3 um wide join each top plate to its neighbours to
the right and above. The generator refuses a unit side under 1 um (capm.1),
a side off the 5 nm grid and an empty array.

The capm rules are in ``src/layout/rules.rs`` under their names in the kit's
KLayout deck. Magic's full rules keep unrelated met3 1.34 um from a capm,
where the KLayout deck asks 0.5 um, and a via2 0.14 um away (capm.8). Both
are in the table for the cells that will place capacitors among other wiring.

The cell measures 127.92 x 125.92 um, ``bb_cap.area_um2`` = 16108.

Sign-off
--------

.. list-table:: ``signoff run signoff/iq_slice.toml --only drc,lvs,pex`` at commit d78901e
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck or Magic's ``drc(full)``
   * - lvs
     - 1 device and 2 ports match, port order as the configuration's
   * - pex
     - 1538 fF of wiring, no resistors (``parasitics = "c"``)

The whole ``signoff run signoff/iq_slice.toml`` at the same commit ends in
SIGNOFF OPEN with the rows of ``signoff/pending`` only. The generator was also
run through drc and lvs on copies of the sizing with 2 units of 12 x 12 um,
2 of 5.9 x 5.9 um, 3 of 20 x 10 um and 7 of 12 x 12 um (a short top row), and
passed each. Magic extracts the 20 x 10 um unit as ``w=20 l=10``, so the
unit's width along x is the ``w`` of the schematic.

Hand check
----------

Sign-off simulates the kit's combined models
(``libs.tech/combined``), where a unit of ``w`` by ``l`` um is
``sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw)`` with
``sw_cap_mim_ca`` = 2.0 fF/um2 and ``sw_cap_mim_dw`` = 0.15 um at the nominal
capacitor corner (``parameters_cap_nom.spice``). The growth of each side is
the fringe term: it adds ``sw_cap_mim_ca sw_cap_mim_dw (w + l)``, 18 fF or
0.99 % of a 30 um unit. The older model in ``libs.tech/ngspice``
(``camimc`` = 2.00 fF/um2, ``cpmimc`` = 0.19 fF/um, ``m3_dw`` = -0.025 um)
gives 29.1165 pF for the array, 0.10 % above the combined model.

The extracted netlist was simulated at tt with one AC run of three copies at
1 MHz: top driven with the bottom grounded, the bottom driven with the top
grounded, and both driven together. The three currents give the capacitance
between the plates and each plate's capacitance to ground.

.. list-table:: ``cargo test --release --test passives -- --nocapture`` at commit d78901e
   :header-rows: 1

   * - Figure
     - Hand
     - Extracted, simulated
   * - top to bot, devices
     - 29.0887 pF, 16 x 2.0 fF/um2 x 30.15 um x 30.15 um
     - 29.0887 pF
   * - top to bot, Magic's wiring
     - 1.208 pF from 14376 um2 of met4 over met3 at 84.03 aF/um2, up to
       1.338 pF with 1848 um of met4 edge at 70.52 aF/um
     - 1.3042 pF
   * - top to bot, total
     - 29.0887 pF
     - 30.3929 pF, 4.48 % above
   * - bot to substrate
     - 216.90 fF from 15859 um2 of met3 at 12.37 aF/um2 and 505.7 um of edge
       at 40.99 aF/um
     - 216.90 fF
   * - top to substrate
     - 17.29 fF, the sum of the netlist's capacitors from ``top`` to the
       substrate
     - 17.29 fF

The test emits the committed test sizing into a scratch folder, extracts
``bb_cap`` there with ``signoff extract``, runs the deck and fails on a
missing tool, file or figure. The device part must meet the closed form
within 0.1 %, a tenth of the perimeter term, and the wiring between the
plates must lie between its area term and the area term with the full edge
term. The sizing's own figure, ``[bb_cap].capacitance`` = 29.0887 pF, is the
same closed form (``sizing_capacitance_matches_the_closed_form``).

Magic's wiring between the plates
---------------------------------

The extracted array reads 4.48 % above the kit's model, because Magic counts
the met4 top plate over the met3 bottom plate as wiring capacitance in
parallel with every unit (84.03 aF/um2 of area and the edge term). The capm
top plate lies between the two metals and is joined to the met4 through
via3, so it shields the met4 from the met3, and the kit's model of a unit
already holds all of its capacitance from top to bottom. The 1.3 pF is
therefore counted twice. ``sky130A.tech`` places the MiM layer on its own
plane (``cap1``) after ``metal5`` in the plane order, so it does not stand
between ``metal3`` and ``metal4`` when Magic computes their overlap.

This is a property of the extraction that sign-off runs, and the layout is
not changed for it. Every bench that holds an extracted ``bb_cap`` sees
30.39 pF in place of 29.09 pF, which moves the kernel pole about 4 % lower.
The Miller capacitors of 12 x 12 um will read 4 to 5 % high in the same
way.
