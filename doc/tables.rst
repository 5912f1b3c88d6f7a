gm/ID tables
============

The sizer reads the small-signal behaviour of ``nfet_01v8`` and ``pfet_01v8``
from tables under ``tables/`` instead of from a square law. Each table holds
one device at one corner and one length, swept over VGS and VDS with ngspice on
the kit's combined model library. A second set of tables gives the
on-resistance of one mixer switch finger against its source voltage.

Regenerating the tables
-----------------------

Run ``make tables`` from the project's root with ``PDK_ROOT`` set. It builds
algorn, runs ``algorn tables --out tables --plot doc`` and prints its CPU time.
The 33 sweeps run side by side, one ngspice thread each, as many at once as
the machine has cores, and each run has its own folder under
``build/tables/``. Every sweep prints a line when it starts and when its table
is written. At commit 16e72b9 on 8 cores, ``make tables`` took 132 s user and
6 s system CPU time and 20 s wall time. The plots need Debian's
``fonts-dejavu-core``.

``.ci/run`` regenerates the ``pfet_01v8`` table at tt and the input-pair length
of 0.5 um into ``build/tables-fresh`` and compares it with the committed copy.
A value more than 1e-4 apart, relative to the larger of the two, or a
different first line, header or row count, fails CI with the file, line and
column named. To check another table, give its name::

    make tables TABLES_OUT=build/tables-fresh TABLES_FLAGS="--only nfet_01v8_ss_hot_l1.00 --against tables"

Sweeps
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Points
   * - devices
     - ``nfet_01v8`` and ``pfet_01v8``, one finger of W = 7 um, body at source
   * - lengths
     - 0.15, 0.25, 0.5, 1 and 2 um
   * - \|VGS\|
     - 0 to 1.8 V in steps of 20 mV
   * - \|VDS\|
     - 0.1, 0.2, 0.45, 0.9 and 1.35 V
   * - corners
     - tt at 27 C, ss at 125 C and ff at -40 C, read from the ``[[corner]]``
       entries of ``signoff/iq_slice.limits.toml``

At each bias point, gm, gds, VTH and VDSAT come from the operating point. The
capacitances come from two ``.ac`` runs at 1 MHz, one with the gate driven and
the drain held and one the other way round, so they include the overlap
capacitances. ngspice's own ``cgg`` parameter of the BSIM4 instance leaves the
overlap out and reads about 5 % low on the input pair.

Each file is named ``DEVICE_CORNER_lLENGTH.csv`` (``pfet_01v8_tt_l0.50.csv``).
Its first line says that it was generated and by which command, the second
gives the device, corner and method, and the third is the header. Rows run
over VGS for the first VDS point, then for the next. Voltages and currents are
magnitudes, so the pfet tables read like the nfet tables.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
     - Unit
   * - ``vgs_v``, ``vds_v``
     - bias point
     - V
   * - ``id_w_a_per_um``
     - drain current over width
     - A/um
   * - ``gm_id_per_v``
     - gm/ID
     - 1/V
   * - ``gm_gds``
     - intrinsic gain gm/gds
     -
   * - ``ft_hz``
     - gm / (2 pi cgg)
     - Hz
   * - ``cgg_f_per_um``, ``cgd_f_per_um``
     - gate and gate-drain capacitance over width, overlap included
     - F/um
   * - ``vth_v``, ``vdsat_v``
     - threshold and saturation voltage
     - V

The on-resistance tables ``ron_nfet_01v8_w7_CORNER.csv`` hold one
``nfet_01v8`` finger of 7 um by 0.15 um, with the gate at the corner's supply
(1.8, 1.62 or 1.98 V) and the body at 0 V. The source is swept from 0 to
0.9 V in steps of 10 mV with the drain 1 mV above it, and ``ron_ohm`` is 1 mV
over the drain current. At tt and 0.25 V, one finger has 129.0 ohm, so the 18
fingers of the mixer switch have 7.17 ohm before extraction.

Reading the tables
------------------

``algorn::tables::GmIdTable::load`` reads a gm/ID table and checks that its
rows form a rising grid. ``at(vgs, vds)`` interpolates in VGS and VDS,
linearly for most columns and on a log scale for ID/W and fT, which grow
exponentially in weak inversion. ``at_gm_id(gm_id, vds)`` finds the point where
gm/ID takes the given value on the branch above the largest gm/ID of the
sweep, which is the branch that sizing uses, and interpolates in VDS.
``RonTable::at(vs)`` interpolates the on-resistance. A look-up outside the
swept range is refused with the value and the range. A missing file, a first
line that does not say how the table was generated, a wrong header, a garbled
or short row and a current density or fT that is not positive are refused with
the file and line.

Note that the ``pfet_01v8`` curve has a hump in moderate inversion at ff_cold
at every length, and at tt and ss_hot at 0.15 um, where gm/ID rises again
before it falls. At the input-pair length and ff_cold it rises from 20.7 to
21.5 1/V between \|VGS\| = 0.96 and 1.04 V (see the plot below), and at 0.15 um
and tt from 14.3 to 15.4 1/V. A gm/ID inside a hump is reached at more than one
VGS point, so ``at_gm_id`` refuses it with every VGS where it is reached, and
the sizer must look such a point up by VGS.

Against the plan
----------------

The plan's operating point quotes switch resistances and source-gate voltages
of the input pair. Read from the tables (committed at 16e72b9), they compare
as follows. One finger of 7 um is scaled to 100 um by 7/100.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - tt
     - ss_hot
     - ff_cold
   * - switch, 100 um, source at 0.25 V
     - 9.1, 15.3 and 4.6 ohm
     - 9.03 ohm
     - 15.23 ohm
     - 4.60 ohm
   * - switch, 100 um, source at 0.6 V
     - 33 ohm
     - 15.15 ohm
     - 35.03 ohm
     - 6.36 ohm
   * - switch, 100 um, source at 0.9 V
     - practically off
     - 75.8 ohm
     - 823 ohm
     - 13.2 ohm
   * - ID/W of the pair at the plan's \|VGS\| (1.10, 0.96 and 1.19 V), \|VDS\| = 0.9 V
     - moderate inversion
     - 1.45 uA/um
     - 1.49 uA/um
     - 1.45 uA/um (halfway between the 1.18 and 1.20 V rows)

The resistances at 0.25 V agree, and the plan's three source-gate voltages
hold the same current density at every corner. The 33 ohm at 0.6 V is the
ss_hot figure. With the source at 0.9 V the switch still conducts at tt and
ff_cold, so the plan's "practically off" does not hold (design review T-1).

Plots
-----

``make tables`` draws gm/ID against ID/W at the input-pair length of 0.5 um
and \|VDS\| = 0.9 V for each device at the three corners. The plots below were
made by ``make tables`` at commit 16e72b9.

.. image:: gm_id_nfet_01v8.png

.. image:: gm_id_pfet_01v8.png

Hand checks
-----------

Every figure below was printed by
``cargo test --release --test tables -- --nocapture`` at commit c656277, and
the switch comparison by ``cargo test --release --test benches`` at the same
commit. Each check is a test that fails when the figures part by more than the
tolerance given.

**gm/ID in weak inversion.** In weak inversion gm/ID equals the slope of
ln(ID) against VGS. The slope is read from the two rows on either side of the
first point above 1 nA/um at tt, L = 0.5 um and \|VDS\| = 0.9 V (tolerance
3 %).

.. list-table::
   :header-rows: 1

   * - Device
     - \|VGS\|
     - ID/W
     - gm/ID, table
     - slope of ln(ID)
     - n = 1 / (UT gm/ID)
   * - ``nfet_01v8``
     - 0.36 V
     - 1.26 nA/um
     - 26.12 1/V
     - 26.11 1/V
     - 1.48
   * - ``pfet_01v8``
     - 0.70 V
     - 1.50 nA/um
     - 22.81 1/V
     - 22.81 1/V
     - 1.70

**gm/ID in strong inversion.** The square law gives gm/ID = 2 / (VGS - VTH).
At 0.3 V overdrive (VGS rounded to the 20 mV grid) the model reads 10 % to 11 %
below it, as velocity saturation and mobility degradation lead one to expect
(the test accepts 0.70 to 1.05 of the square law).

.. list-table::
   :header-rows: 1

   * - Device
     - \|VGS\|
     - \|VTH\|
     - gm/ID, table
     - 2 / (VGS - VTH)
   * - ``nfet_01v8``
     - 0.92 V
     - 0.624 V
     - 6.07 1/V
     - 6.76 1/V
   * - ``pfet_01v8``
     - 1.28 V
     - 0.990 V
     - 6.15 1/V
     - 6.90 1/V

**fT against gm / (2 pi cgg).** The ``pfet_01v8`` row at tt, L = 0.5 um,
\|VGS\| = 1.2 V and \|VDS\| = 0.9 V holds ID/W = 3.83523 uA/um, gm/ID = 8.0396 1/V
and cgg/W = 2.84671 fF/um. For the 7 um finger, gm = 8.0396 x 3.83523 uA/um x
7 um = 215.8 uS and cgg = 19.93 fF, so gm / (2 pi cgg) = 1.724 GHz, the
``ft_hz`` of the row. A second simulation of the same bias point, two fingers
of 7 um in one device, finds where the current gain \|id/ig\| with the drain
held falls to one (tolerance 10 %):

.. list-table::
   :header-rows: 1

   * - Device and bias
     - Figure
     - Table
     - Second simulation
   * - ``pfet_01v8``, 1.2 V, 0.9 V
     - ID/W
     - 3.8352 uA/um
     - 3.8352 uA/um
   * -
     - gm/gds (``.ac`` at 1 kHz)
     - 96.77
     - 96.77
   * -
     - fT
     - 1.724 GHz
     - 1.816 GHz
   * - ``nfet_01v8``, 0.8 V, 0.45 V
     - ID/W
     - 8.8559 uA/um
     - 8.8559 uA/um
   * -
     - gm/gds
     - 51.84
     - 51.84
   * -
     - fT
     - 4.397 GHz
     - 4.669 GHz

The current gain crosses one about 5 % above gm / (2 pi cgg), because the
drain current also carries the gate-drain transcapacitance. With
cdg/cgg = 0.31 from the model at the pfet point, \|gm + j w cdg\| / (w cgg) = 1
at sqrt(1 + 0.31^2) = 1.047 times gm / (2 pi cgg). The tables keep the usual
definition, gm / (2 pi cgg).

**cgd.** In deep triode (\|VGS\| = 1.8 V, \|VDS\| = 0.1 V) the channel charge splits
evenly between source and drain, so cgd is about half of cgg. In saturation
(1.2 V, 1.35 V) only the overlap is left. The tables read cgd/cgg = 0.475
(nfet) and 0.460 (pfet) in triode (test: 0.35 to 0.55), and 0.072 and 0.023 in
saturation (test: below 0.15).

**On-resistance.** The ``switch`` bench on the schematic ``iq_mixer`` at tt
reads 7.168 ohm for 18 fingers with the source at 0.25 V, and the table gives
129.02 / 18 = 7.168 ohm (tolerance 2 %). As a check between the two kinds of
table, the ``nfet_01v8`` gm/ID table at L = 0.15 um, VGS = 1.8 V and
VDS = 0.1 V gives VDS/ID = 116.84 ohm for one finger. The triode law
overstates the small-signal resistance by Vov / (Vov - VDS/2), with
Vov = 1.8 - 0.728 V, which brings it to 111.39 ohm against 108.39 ohm in the
on-resistance table at 0 V source (tolerance 5 %).
