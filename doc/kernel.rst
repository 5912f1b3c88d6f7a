Kernel command
==============

``algorn kernel`` computes the bandwidth, loss and noise factor of one
switched-RC kernel, the loop of source, switch and baseband capacitor that
every mixer path of the slice forms. The sizer will use it to size the
baseband capacitors. It follows Switched-RC Beamforming Receivers in Advanced
CMOS, section 3.1.3 and appendix A.2.

Usage
-----

You give the source resistance on each side, the switch on-resistance, the
duty cycle and the capacitor. The LO defaults to 200 MHz and the kernel to DI::

    algorn kernel --rs 50 --ron 5 --duty 0.25 --c 65p [--flo 200M] [--kind di|se]

For the 65-nm receiver of the thesis it prints::

    kind = di
    loop_resistance = 55 ohm
    rc_bandwidth = 44.52 MHz
    region_ratio = 0.3497
    region = mixing
    pole_closed_form = 22.26 MHz
    pole_exact = 22.26 MHz
    loss_exact = 0.91 dB
    conversion_loss = 0.91 dB
    noise_factor = 1.33 dB
    noise_figure_thesis = 1.9 dB (the 65-nm receiver with 5 ohm switches, for comparison only)

Resistances, the capacitor and the LO take SPICE prefixes with or without a
unit (``65p``, ``65pF``, ``200M``, ``200MHz``). The duty cycle is a plain
number. A value out of range, a garbled number or a value in the wrong unit is
refused with exit code 2 and a message that names the argument, and nothing is
written to standard output.

.. list-table::
   :header-rows: 1

   * - Argument
     - Accepted range
   * - ``--rs``, ``--ron``
     - above zero. An ideal switch is given as a small value such as ``1m``.
   * - ``--c``, ``--flo``
     - above zero
   * - ``--duty``
     - (0, 0.5] for the DI kernel, (0, 1) for the SE kernel
   * - ``--kind``
     - ``di`` or ``se``

The capacitor is also refused when it puts the closed-form pole below 2.2e-11
of the LO, because the exact transfer resolves the IF only in steps of 2.2e-16
of the LO.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Source in the thesis
   * - ``loop_resistance``
     - ``R = Rs + Ron``
     - section 3.1.2
   * - ``rc_bandwidth``
     - ``frc = 1 / (2 pi R C)``
     - section 3.1.3
   * - ``region_ratio``, ``region``
     - ``Gamma = D Ts / (R C)``, mixing below 2, sampling at 2 and above
     - section 3.1.3
   * - ``pole_closed_form``
     - ``D / (pi R C)`` for DI, ``D / (2 pi R C)`` for SE
     - section 3.2.1 and section 3.1.3
   * - ``pole_exact``
     - lowest IF at which ``|H_-1|`` is 3 dB (half power) below its value at
       zero IF
     - section 3.1.3 and appendix A.2
   * - ``loss_exact``
     - ``-20 log10 |H_-1|`` at zero IF
     - section 3.1.3 and appendix A.2
   * - ``conversion_loss``
     - ``-20 log10(sinc(D))``
     - section 3.1.6
   * - ``noise_factor``
     - ``(1 + Ron / Rs) / sinc^2(D)``, for a polyphase mixer whose phases
       fill the period
     - section 3.1.6
   * - ``noise_figure_thesis``
     - the 1.9 dB that the thesis quotes for its receiver, printed only for
       comparison with ``noise_factor``
     - section 3.2.1

The region line adds a note when ``Gamma`` lies between 1 and 4, within a
factor of two of the border, where neither the mixing nor the sampling
approximation holds well. At ``Gamma`` = 2 the closed-form DI pole is 1.3 %
below the exact one, and at 4 it is 6 % above.

The exact transfer is evaluated from the closed forms of section 3.1.3
(equations 3.8 to 3.10 for SE, 3.14 to 3.16 for DI), without truncating any
sum. The exact pole is found by stepping up in frequency by 0.2 % from far
below the closed-form pole and then halving the bracket 60 times.

Normalisation of the DI kernel
------------------------------

The thesis draws the DI kernel with ``+Vi/2`` and ``-Vi/2`` on its two
switches (figure 3.7c). Equation 3.14 is the voltage of that one capacitor, and
it reaches only ``sinc(D) / 2`` at low IF. Equation 3.17 and the 0.91 dB loss
refer instead to the differential output of the pair of kernels that a
differential source drives (``C0`` against ``C180`` in ``iq_mixer``), which is
twice that voltage. ``algorn kernel`` reports the pair, so its DI figures read
directly as the loss from the source EMF to the differential I or Q voltage.

Appendix A.2 repeats equation 3.14 with a holding interval of ``1 - D``
(equation A.40). The holding interval of the DI kernel is ``1/2 - D``, as in
equation 3.14. The crate's unit tests compare the closed forms with a second
calculation that solves the switched RC interval by interval and takes the
Fourier coefficient at the output frequency, and the two agree to 1e-9 at six
kernels, four harmonics and six frequencies.

Proof against ngspice
---------------------

Two decks, ``tests/cases/kernel_di.sp`` and ``tests/cases/kernel_se.sp``, build
the kernels of figure 3.7 from ideal ``sw`` switches (on-resistance ``Ron``,
off-resistance 1 Tohm, 1 ps edges), a source with 50 ohm on each side and the
capacitor. For every IF tone the deck runs one transient with the source at LO
+ IF, waits 20 times the sum of ``R C / D`` and one LO period, and takes the IF component of the
capacitor voltage over a window of whole IF and LO periods. The DI deck doubles
the capacitor voltage to give the pair output.

Each point runs a tone at 1 MHz for the loss and a sweep of 24 tones for the
pole. The pole is interpolated in dB between the two tones that bracket the
3 dB drop from the 1 MHz gain. The tones lie at odd multiples of half the tone
step, and the step divides half the LO, so no tone falls on a multiple of the
LO (or of half the LO, for SE), where an alias would share its bin. Every point
uses ``Rs`` = 50 ohm, ``Ron`` = 5 ohm, D = 0.25 and a 200 MHz LO. The test
fails when ngspice is missing, when a run ends in an error, or when a figure
is missing or garbled.

.. list-table:: Pole and loss, ngspice against ``algorn kernel``
   :header-rows: 1

   * - Point
     - ``Gamma``
     - Pole, ngspice
     - Pole, exact
     - Pole, closed form
     - Loss at 1 MHz, ngspice
     - Loss, exact
   * - DI, 65 pF
     - 0.350
     - 22.31 MHz
     - 22.26 MHz (+0.2 %)
     - 22.26 MHz (+0.2 %)
     - 0.924 dB
     - 0.91 dB (+1.5 %)
   * - DI, 2.84 pF
     - 8.003
     - 341.07 MHz
     - 341.50 MHz (-0.1 %)
     - 509.50 MHz (-33.1 %)
     - 0.908 dB
     - 0.91 dB (-0.2 %)
   * - SE, 65 pF
     - 0.350
     - 11.22 MHz
     - 11.13 MHz (+0.8 %)
     - 11.13 MHz (+0.8 %)
     - 0.948 dB
     - 0.91 dB (+4.1 %)
   * - SE, 2.84 pF
     - 8.003
     - 118.91 MHz
     - 119.20 MHz (-0.2 %)
     - 254.70 MHz (-53.3 %)
     - 0.606 dB
     - 0.62 dB (-2.3 %)

Run: ``make kernel-proof`` at commit fedf692, 18.9 s of wall time for the
four points on one thread. The percentages are ngspice against the command.

Both regions agree within 1 % on the pole, against the limit of 10 %. In the
sampling region the closed form misses the simulated pole by 33 % (DI) and
53 % (SE), so the proof tells the exact transfer from the closed form. The loss
is read at 1 MHz, where the response has already fallen a little, which is
why the SE point in the mixing region reads 0.035 dB above the zero-IF value.
Tone by tone, ngspice and the exact transfer agree within 0.061 % at every
one of the 96 tones. ``make kernel-proof`` prints every tone.
