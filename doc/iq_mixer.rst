iq_mixer
========

``iq_mixer`` holds the eight ``nfet_01v8`` switches of the 4-phase 25 %
passive mixer. During LO phase k, ``rf_p`` is switched onto ``bb_k`` and
``rf_n`` onto ``bb_(k+180)``, so each baseband node is connected twice per LO
period and forms a differential kernel. The source and the baseband nodes sit
at 0.25 V, where the switches have the most gate overdrive.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``rf_p``, ``rf_n``
     - input
     - differential RF from the 50 ohm source, 0.25 V common mode
   * - ``lo_0``, ``lo_90``, ``lo_180``, ``lo_270``
     - input
     - 25 % LO phases, 0 V to VDD
   * - ``bb_0``, ``bb_90``, ``bb_180``, ``bb_270``
     - inout
     - baseband capacitor nodes; I is ``bb_0`` and ``bb_180``, Q is
       ``bb_90`` and ``bb_270``
   * - ``vss``
     - supply
     - substrate taps

Sizing
------

Each switch is 18 fingers of 7 um at L = 0.15 um (126 um), fixed in
``specs/if_slice.toml`` until the sizer exists. The fingers stay at 7 um
because the kit's models have no wider bin. The plan's 112 um gives 12.8 ohm
for the bare device at ss 125 C, and the extracted contact and diffusion
resistance adds about 1.5 ohm, which breaks the 14 ohm limit. At 17 fingers
the extracted switch read 14.30 ohm at ss 125 C, so 18 fingers were chosen.

Layout
------

The switches are placed in two rows of four. The top row holds the four
``rf_p`` switches and the bottom row, its mirror image, the four ``rf_n``
switches. The columns hold, from left to right, ``bb_180``, ``bb_0``,
``bb_90`` and ``bb_270``, so the left half carries only ``lo_0`` and
``lo_180`` and the right half only ``lo_90`` and ``lo_270``. The right half is
the mirror of the left, with 0 and 90 and with 180 and 270 exchanged, so the
slice can mirror its I and Q paths about the same line.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - ``rf_p``, ``rf_n``
     - H-tree on met3 and met4 above (below) the row, pin at the centre of the
       top (bottom) edge, so every switch sees the same length and vias
   * - ``bb_k``
     - met3 strap as wide as the device across the channel between the rows,
       pin on the centre line
   * - ``lo_0``, ``lo_90``
     - met2 on the centre line, pin at the midpoint between the two gates
   * - ``lo_180``, ``lo_270``
     - met1 on the centre line, pin at the midpoint between the two gates
   * - ``vss``
     - tap rings joined in met1 across the channel, pin on met1 at the centre

Each source and drain region carries three licon columns with an mcon column
over each, and met1 and met2 are stacked over every stripe. Via2 joins the
source stripes to a met3 plate over the outer half of the device and the
drain stripes to a met3 plate over the inner half. Every rule value in
``src/layout/rules.rs`` cites its name in the kit's KLayout deck.

The tap ring is contacted only at its corners and along its left and right
sides, and each gate finger has its own poly contact under the met1 gate
strap. A tap or poly bar that is contacted all along its length beside li and
met1 extracts as a dense resistor mesh between every body or gate terminal,
which carries no signal current but multiplies the transient time. The change
cut the extracted resistors from 5602 to 1959 and left every on-resistance
unchanged to 0.1 mohm.

Measured figures
----------------

The figures below come from the sign-off run named under the table, on the
netlist that Magic extracts with ``parasitics = "rc"``.

.. list-table:: ``switch`` and ``mixer`` benches
   :header-rows: 1

   * - Corner
     - ``ron_ohm``
     - ``ron_spread_pct``
     - ``loss_db``
   * - tt, 1.8 V, 27 C
     - 8.59
     - 0.059
     - 0.864
   * - ss, 1.62 V, 125 C
     - 13.52
     - 0.038
     - 0.876
   * - ff, 1.98 V, -40 C
     - 5.08
     - 0.100
     - 0.881

Run: ``.ci/run`` on a clean clone of commit 4cc9655.

The extracted netlist of that run holds 144 devices (8 switches of 18
fingers), 1959 resistors and 168 capacitors. The tt deck of the ``mixer``
bench from that run (1.05 us of transient at a 50 ps step, KLU, one thread),
run again alone under ``/usr/bin/time``, took 144 CPU-seconds. The whole
``.ci/run`` took 8.3 CPU-minutes against the budget of 90.

Hand check of the loss
----------------------

With no load on the baseband capacitors, the capacitor voltage at a low IF is
the average of the source over the conduction window, so the differential I
voltage is ``e sinc(D)`` for a differential EMF ``e``. At D = 0.25 this is a
loss of 0.91 dB. Each LO pulse of the bench is T/4 - 50 ps wide at half swing,
so the effective duty is 0.24 and the expected loss 0.84 dB. The schematic
gives 0.826 dB at tt (``cargo test``) and the extracted cell 0.86 to 0.88 dB
over the corners, in the run above. The extra 0.03 to 0.05 dB after extraction
has not been traced to its cause. ``cargo test`` holds the schematic figure to
the 0.84 dB estimate within 0.1 dB.
