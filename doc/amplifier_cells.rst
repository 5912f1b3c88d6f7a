IF amplifier cells
==================

Each IF amplifier ``if_amp`` is the series-feedback loop that the amplifier
study chose, split into three cells at the points where a loop-gain probe
must break a loop. ``if_ota`` holds the two-stage OTA, its compensation and
its bias mirror. ``if_feedback`` holds ``Rf`` of each half and ``Rg`` across
the pair's sources. ``if_cmfb`` holds the common-mode sense network and the
error amplifier, which drives a segment of each first-stage load through
``cmc``. The capacitor nodes drive the pair's gates, each output returns to
its own source through ``Rf``, and the gain is ``1 + 2 Rf / Rg``.

``algorn emit --spice DIR`` writes the four cells from ``DIR/sizing.toml``
into ``DIR/spice/``. The topology is fixed in the emitter and every size
comes from the sizing: finger width, length and finger count of each
transistor, and width, length and parallel units of each ``res_high_po`` and
``cap_mim_m3_1``. A sizing that lacks a device, holds one twice, gives a
device that the cell has no place for, or gives the wrong model for a place
is refused with the cell and device named. Finger widths outside 0.42 to
100 um, lengths under 0.15 um, resistor widths that the kit does not draw
and MiM sides outside 2 to 30 um are refused too. The cells hold no ideal
element. The dummy fingers that the sizer counts (14 per amplifier) are
placed by the layouts and are not in the schematics yet.

Each device is written with ``mult`` beside ``m``. The kit's models scale
their mismatch by ``mult`` alone, so a transistor of five fingers gets the
mismatch of five averaged fingers, as the extracted netlist gives it with
each finger a device of its own. The passives need the same pair, because
the kit's ``res_high_po`` and ``cap_mim_m3_1`` take ``mult`` into their
mismatch only and ``m`` sets their value. The test
``passive_units_reach_the_simulator`` reads the value of a two-unit ``Rg``
and ``cmc`` capacitor back from ngspice.

Ports
-----

Levels and currents are from ``algorn verify`` on the sizing of
``tests/cases/sizing.toml`` (``make verify`` at commit 36ed501, before the
matched pairs took even finger counts), at tt with the ss_hot and ff_cold
values in parentheses where they differ. They have not been read again for
the sizing of commit 703edd4.

.. list-table:: ``if_ota``
   :header-rows: 1

   * - Port
     - Direction
     - Level or current
   * - ``in_p``, ``in_n``
     - input
     - pair gates on the capacitor nodes, 0.25 V
   * - ``src_p``, ``src_n``
     - inout
     - pair sources, joined to ``if_feedback``, 1.36 V (1.25, 1.43)
   * - ``out_p``, ``out_n``
     - output
     - 0.91 V common mode, 0.8 V differential at full swing
   * - ``cmc``
     - input
     - gate of the load segments, 0.90 V (1.02, 0.80), driven by ``if_cmfb``
   * - ``ibias``
     - input
     - 20 uA into the cell from the bench or the slice, 0.97 V
   * - ``ibias_cm``
     - output
     - 11.6 uA (11.2, 12.1) sourced out of the cell by the pfet mirror
       ``xpcm`` into ``if_cmfb``, 0.69 V
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground, 1.18 mA per amplifier with ``ibias`` included

.. list-table:: ``if_cmfb``
   :header-rows: 1

   * - Port
     - Direction
     - Level or current
   * - ``out_p``, ``out_n``
     - input
     - sensed through 22.9 kohm each, with 4.8 x 4.8 um across each
   * - ``vcm``
     - input
     - output common-mode reference, 0.91 V
   * - ``cmc``
     - output
     - error amplifier output, loaded by 24 x 24 um of MiM
   * - ``ibias_cm``
     - input
     - the current sourced by ``if_ota``, sunk by the diode ``xeb``; the
       cell takes no other bias
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

.. list-table:: ``if_feedback``
   :header-rows: 1

   * - Port
     - Direction
     - Level or current
   * - ``out_p``, ``out_n``
     - inout
     - top of each ``Rf``, two units of 1.41 x 5 um in series
   * - ``src_p``, ``src_n``
     - inout
     - bottom of each ``Rf``, with ``Rg`` (one unit) between them
   * - ``vss``
     - supply
     - resistor bodies

.. list-table:: ``if_amp``
   :header-rows: 1

   * - Port
     - Direction
     - Level or current
   * - ``bb_p``, ``bb_n``
     - input
     - capacitor nodes, 0.25 V
   * - ``out_p``, ``out_n``
     - output
     - IF outputs, 0.91 V common mode, 1 pF load each in every bench
   * - ``vcm``
     - input
     - output common-mode reference
   * - ``ibias``
     - input
     - 20 uA into the cell
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground

Prediction proof
----------------

``algorn verify DIR`` runs ``verify/amplifier.sp`` on the emitted
``if_amp`` at every corner of the limits file and prints each predicted
figure of the sizing beside its simulated value. The capacitor nodes are
driven by ideal sources at 0.25 V, so the bench adds no pole, and each
output carries the spec's 1 pF. The bench reads the gm of the pair and
second-stage devices from ``.op``. Its ``.ac`` gives the OTA's own gain as
the differential output over the pair's differential gate-source voltage,
whose 0 dB crossing is compared with the sizer's two-pole unity-gain
frequency with the nulling resistor, the loop closed and loaded as in the
slice. The closed-loop response gives the amplifier's bandwidth alone, and
the same response times the kernel pole of the sizing gives the IF bandwidth
that the sizer predicts.

A judged pair holds when the prediction lies within 20 % of the simulated
figure. The judged pairs are the gm of ``xip``, ``xin``, ``xdp``, ``xdn``,
``xop`` and ``xon`` and the unity-gain frequency at tt, and the IF bandwidth
at ss_hot, where the network's share of the tail current is least (design
review AC-1). The others are printed only. A run that fails, a figure that
is not printed, a missing view or kit file and a corner missing from the
limits file end the command with exit code 1, as does a judged pair outside
20 %. ``.ci/run`` calls ``make verify``.

.. list-table:: ``make verify`` at commit 703edd4
   :header-rows: 1

   * - Corner
     - Figure
     - Predicted
     - Simulated
     - Error
     - Judged
   * - tt
     - gm of ``xip``, ``xin`` (mS)
     - 2.060
     - 2.000
     - +3.0 %
     - yes
   * - tt
     - gm of ``xdp``, ``xdn`` (mS)
     - 4.488
     - 4.490
     - -0.0 %
     - yes
   * - tt
     - gm of ``xop``, ``xon`` (mS)
     - 1.625
     - 1.612
     - +0.8 %
     - yes
   * - tt
     - unity-gain frequency (MHz)
     - 841.9
     - 784.3
     - +7.3 %
     - yes
   * - tt
     - amplifier bandwidth (MHz)
     - 91.6
     - 89.2
     - +2.7 %
     - no
   * - tt
     - IF bandwidth with the kernel pole (MHz)
     - 37.11
     - 36.76
     - +0.9 %
     - no
   * - tt
     - ``ibias_cm`` (uA)
     - 10.0
     - 11.49
     - -12.9 %
     - no
   * - ss_hot
     - IF bandwidth with the kernel pole (MHz)
     - 30.16
     - 29.94
     - +0.7 %
     - yes
   * - ss_hot
     - unity-gain frequency (MHz)
     - 713.0
     - 661.5
     - +7.8 %
     - no
   * - ff_cold
     - unity-gain frequency (MHz)
     - 900.1
     - 845.4
     - +6.5 %
     - no
   * - ff_cold
     - IF bandwidth with the kernel pole (MHz)
     - 44.80
     - 44.30
     - +1.1 %
     - no

Supply current and input common mode agree within 1.8 % at every corner,
and the tail current within 2.6 %. ``ibias_cm`` is 13 % under its simulated
value. The sizer gives it the mirror ratio of ``xpcm``, one 3.5 um finger
beside the 21 um finger of the diode, and so narrow a finger carries more
than its width's share of the current (design review SZ-6). The proof is
tested with predictions doubled or halved in a copy of the sizing, and each
fails under its own name (``tests/verify.rs``).

The figures of a sign-off report are not read by ``verify`` yet.
