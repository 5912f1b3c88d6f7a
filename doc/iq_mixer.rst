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

Each switch is 12 fingers of 11.08 um at L = 0.15 um (132.96 um), as
``algorn size`` chooses it and ``algorn emit`` draws it from the sizing. Each
finger is as wide as its gate allows: the poly, driven through a contact at
each end, must charge within 10 ps, a fifth of the LO edge. The finger count
is the least that keeps the predicted on-resistance after extraction under
13.5 ohm at every corner, half an ohm inside the 14 ohm row. The sizer notes,
sections Mixer switch and Hand checks, give both rules with their numbers.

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
sides. Each gate finger has its own poly contact at both ends of the
diffusion, under a met1 gate strap below and one above the device, and a met1
column up the right side inside the ring joins the two straps to the gate
exit. A tap or poly bar that is contacted all along its length beside li and
met1 extracts as a dense resistor mesh between every body or gate terminal,
which carries no signal current but multiplies the transient time. The change
cut the extracted resistors from 5602 to 1959 and left every on-resistance
unchanged to 0.1 mohm.

Measured figures
----------------

The figures below come from the netlist that Magic extracts with
``parasitics = "rc"``, in the sign-off run named under each table.

.. list-table:: ``switch`` and ``mixer`` benches, 12 fingers of 11.08 um
   :header-rows: 1

   * - Corner
     - ``ron_ohm``
     - predicted
     - ``ron_spread_pct``
     - ``loss_db``
   * - tt, 1.8 V, 27 C
     - 8.32
     - 8.12
     - 0.064
     - 0.882
   * - ss, 1.62 V, 125 C
     - 12.94
     - 12.78
     - 0.041
     - 0.883
   * - ff, 1.98 V, -40 C
     - 4.99
     - 4.79
     - 0.107
     - 0.919

Run: ``.ci/run`` on a clean clone of commit 848dcf3, which took 7.9
CPU-minutes in all against the budget of 90. The ``switch`` bench reads ``ron_sizing_error_pct`` = 2.4 % at tt
against the 10 % of the row ``switch_ron_sizing``. The sizer's loss, from the
exact kernel with ideal switches at the sized capacitor, is 0.867, 0.869 and
0.863 dB, 2 to 6 % under the extracted figures (design review SZ-8).

.. list-table:: Before and after the sizer, ``mixer`` bench at tt
   :header-rows: 1

   * - Switch
     - Devices
     - Resistors
     - Capacitors
     - CPU time of 1.05 us
     - CPU-s per simulated us
   * - 18 fingers of 7 um, gate contacted below only
     - 144
     - 1959
     - 168
     - 65.2 s
     - 62
   * - 12 fingers of 11.08 um, gate contacted at both ends
     - 96
     - 1349
     - 168
     - 48.8 s
     - 46

Each tt run folder of the ``mixer`` bench (commit 2144140, and the same sizing
as the run above) was copied and run alone with ``/usr/bin/time -v ngspice -b run.sp`` and a
``.spiceinit`` of ``set num_threads=1``. Without that line ngspice starts a
second thread that spins, and the same run takes 93 CPU-seconds in the same
47 s of wall time. The 144 CPU-seconds that these notes gave for the old
switch were of that kind. Sign-off now sets one thread for every run through
the ``init`` key of ``[spice]`` in ``signoff/iq_slice.toml``.

Contacting the gate at both ends costs loss, not resistance. On 18 fingers of
7 um the on-resistance stayed at 8.593 ohm at tt while the loss rose from
0.864 to 0.891 dB, and the coupling from the LO to ``rf_p`` and ``rf_n``
summed over the cell grew from 24 to 44 fF, because the upper gate strap runs
under the met3 source plate. The cause of the rise was not confirmed. Magic
lumps each finger's gate into one resistor of about 1.39 kohm from a contact
to the device, so the extracted benches do not show the shorter gate delay
that the second contact buys.

Hand check of the loss
----------------------

With no load on the baseband capacitors, the capacitor voltage at a low IF is
the average of the source over the conduction window, so the differential I
voltage is ``e sinc(D)`` for a differential EMF ``e``. At D = 0.25 this is a
loss of 0.91 dB. Each LO pulse of the bench is T/4 - 50 ps wide at half swing,
so the effective duty is 0.24 and the expected loss 0.84 dB. The schematic
gives 0.826 dB at tt (``cargo test``) and the extracted cell 0.88 to 0.92 dB
over the corners, in the run above. The extra 0.05 to 0.09 dB after extraction
has not been traced to its cause; the upper gate strap accounts for about
0.03 dB of it. ``cargo test`` holds the schematic figure to
the 0.84 dB estimate within 0.1 dB.
