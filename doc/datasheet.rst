TAUNA datasheet
===============

TAUNA is a 3.1 to 4.9 GHz wideband low-noise amplifier IP for the receiver of a
multiband OFDM ultra-wideband radio on IHP SG13G2. It runs from 1.14 to 1.26 V on
sg13_lv MOS over -40 to 85 C, between a 50 ohm source and a 50 ohm load, and draws
14.86 mW at tt (extracted, in the run named at the head of the electrical table). A loopback circuit on the same die lets a production tester measure the
gain with one CW tone and a DC voltmeter.

Block diagram
-------------

::

   tin --- S_inj --- Cc 2.06 pF ---+
                                   |
   rfin ---------------------------+--- C1 --- tee --- Lg --- gate   M1 --- src --- bond wire --- ground
     |                                          |                    |
     |                                          Lb                   M2 (gate on vdd)
     |                          iref --- M3 --- vb                   |
     |                                                             drain --- Lload || Rshunt --- Rload --- vdd
   reference tap                                                     |
     |                                                               C2
     |                                                               |
     +--------------> det_in <----------------------- through tap --- rfout
                         |
        square-law MOS, rppd load, RC average --- follower --- vdet

   tm0, tm1 --- decoder (SG13G2 standard cells) --- tap, coupler, detector and monitor switches

The amplifier is one cascode common-source stage. Its input match is a fourth-order
Tee bandpass: the source bond wire degenerates M1 and resonates with C1, and Lg and
Lb resonate the gate reactance. The bias enters at the AC-ground end of Lb, so no
resistor touches the gate. That end returns to the bias bypass through 30 ohm, which
damps the Lb-C1 resonance below the band. The load is Lload with a 319 ohm shunt and
Rload, and C2 with the output bond wire completes the output match. Lg (2.6 nH), Lb
(7.1 nH) and Lload (2.95 nH) are external to the drawn core, each joined to it by about
10 fF of wire. They are modelled with a Q of 10 on two loss laws: the 4 GHz loss held
down to DC, and a Q near 10 from 10 MHz to 20 GHz. K, S21, S11 and the ripple are rows
on both.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rfin
     - in
     - RF input, 50 ohm, AC-coupled to the amplifier by C1, 4.7 kohm DC return on chip
   * - rfout
     - out
     - RF output, 50 ohm, AC-coupled by C2, 4.7 kohm DC return on chip
   * - src
     - inout
     - source of M1, to the paddle through its own 0.7 nH bond wire
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.14 to 1.26 V
   * - iref
     - in
     - 240 uA reference current into the mirror diode
   * - tm0, tm1
     - in
     - static test-state pins, CMOS levels, pulled down on chip
   * - tin
     - in
     - tester tone, one CW tone through 50 ohm, 0 V DC
   * - vdet
     - out
     - buffered detector output for a 10 Mohm, 10 pF voltmeter
   * - imon
     - out
     - bias monitor current sink, I(M1)/100

A biased neighbouring stage on rfin or rfout needs an external DC block.

Package
-------

Every figure holds at the package pins with the die bonded as below, and the bonds
are a condition of use. The input wire is part of the input match and the output
wire part of the output match.

::

          board                 package                     die
   rfin  ---- 50 ohm ---- pin ---- 0.5 nH ---- pad 80 fF ---- C1 ...
   rfout ---- 50 ohm ---- pin ---- 0.5 nH ---- pad 80 fF ---- C2 ...
                         paddle --- 0.7 nH +-0.1 nH ---- pad 80 fF ---- src (M1)
                         paddle --- 2 x 0.7 nH in parallel ----------- vss
   supply -------------- pin ---- 1 nH ------------------------------ vdd (15 pF on chip)

.. list-table::
   :header-rows: 1

   * - Net
     - Bond
     - Spread covered
   * - rfin, rfout
     - one wire each, 0.5 nH, from the 50 ohm port to an 80 fF pad
     -
   * - src
     - one wire, 0.7 nH, to the grounded paddle
     - 0.6 and 0.8 nH: S21 and S11 rows at every corner
   * - vss
     - two down-bonds of 0.7 nH to the paddle (0.35 nH)
     - one down-bond (0.7 nH): K row at every corner
   * - vdd
     - one wire, 1 nH
     -
   * - tin
     - one wire, 1 nH, to an 80 fF pad
     -
   * - tm0, tm1, vdet, imon, iref
     - one wire each, 1 nH
     -

Every wire is simulated with about 50 mohm per nH of DC resistance and, in series,
the loss that gives it a Q of 10 at 4 GHz. Every pin's wire is in every bench. M1's source must have its own wire. A
shared wire adds the rest of the die's current to the degeneration and was not run.

Test states
-----------

.. list-table::
   :header-rows: 1

   * - tm1 tm0
     - State
     - Active
   * - 0 0
     - off (operating)
     - amplifier only. Every RF figure below is taken here.
   * - 0 1
     - loopback, through
     - coupler, through tap, detector and follower
   * - 1 0
     - loopback, reference
     - coupler, reference tap, detector and follower
   * - 1 1
     - bias monitor
     - imon sinks I(M1)/100

Open test pins read 0, so an unconnected part operates.

Reading the loopback gain
-------------------------

The tester drives tin with a -30 dBm tone at 4 GHz from 50 ohm, terminates rfin and
rfout in 50 ohm, and reads vdet three times:

- V0 in the reference setting with the tone off,
- Vr in the reference setting with the tone on,
- Vt in the through setting with the tone on.

The gain is G = 10 log10((Vt - V0) / (Vr - V0)) + K with K = 2.721 dB
(tauna/calibration.toml, derived at tt on the extracted core in the package by
``make calibrate`` on commit e934a7b). The detector's law and
the coupling cancel in the ratio. Each reading must be taken after vdet settles, at
least 115 ns after the tone starts and 165 ns after the switch to the through
setting on chip, which the slowest corners need with about 15% to spare (extracted,
design notes). A tester's own settling is far longer. Vr - V0 reads 1.27 to 3.26 mV
and Vt - V0 7.8 to 19.7 mV over the four corners (extracted, the run named at the
head of the electrical table), and down to 1.01 and 5.58 mV at fast transistors,
85 C and 1.14 V (extracted, doc/crossings.rst).

Electrical characteristics
--------------------------

Each figure is the worst over the four sign-off corners (tt 1.2 V 27 C; ss 1.14 V
85 C and -40 C with worst-case passives; ff 1.26 V -40 C with best-case passives)
unless the row names one. "extracted" means the drawn core as Magic extracts it,
finger by finger with its wiring capacitance, with the decoder's standard cells and
the lumped inductors in SPICE. "model" means the Verilog-A model fitted at the same
corner. A limit marked (own) is a row that we added to the specification's.

.. include:: datasheet_table.rst

Curves
------

S21 and S11 from 1 to 9 GHz at the four corners, extracted (the band is shaded):

.. image:: plots/sparameters.png

Noise figure across the band at the four corners, extracted:

.. image:: plots/noise.png

Gain against input power at 4 GHz and tt, the model beside the extracted transistor
sweep:

.. image:: plots/compression.png

Loopback error over the 20 fixed-seed mismatch samples at tt, extracted:

.. image:: plots/loopback_mismatch.png

The curves and the table come from the run named at the head of the table, made by
``scripts/datasheet.py`` (``make datasheet``).

Model
-----

models/tauna.va is a two-port Verilog-A model for system simulation, compiled by
OpenVAF (``make build/tauna.osdi``). It holds the input match as a series C, a shunt
L and a series RLC gate branch; the gain at 4 GHz with two band-pass sections for the
response near the band; a compressive law at the output, v_sat tanh(u + knee u^3) of
the small-signal amplitude u at the load over v_sat; and an input-referred noise
voltage in series with the port voltage and an uncorrelated noise current into the
port. The output is a 50 ohm source with no path back to the input, so S22 and S12
are not modelled, and the law is memoryless, so the model has no AM-PM.

The model bench fits it at each corner from the extracted core's power sweep at
4 GHz, its S-parameters from 2 to 7 GHz and its .noise from 3.1 to 4.9 GHz. gain_db
comes from the small-signal end of the power sweep, not from the S21 that the model
is then compared with. v_sat and knee are fitted by least squares over every sweep
point compressed by up to about 3 dB, not forced through the transistors' 1 dB
point, and the noise voltage and current by least squares on the noise figure across
the band. The model's own runs are then set against the transistors' where the fit
did not force them to agree: its 1 dB point (within 1 dB), its S21 across the band
(within 0.5 dB) and its noise figure across the band (within 0.3 dB), own rows at
every corner in the table above. The fit at tt (``make iip3`` on the tree of commit
2e8494c, its first step):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - gain_db
     - 10.664
     - S21 at 4 GHz
   * - v_sat, knee
     - 0.542 V, 0.212
     - limit of the output amplitude into 50 ohm, and the knee of the law
   * - c_series, l_shunt
     - 1.084 pF, 5.098 nH
     - input network
   * - l_gate, c_gate, r_gate
     - 2.284 nH, 0.664 pF, 65.3 ohm
     - gate branch
   * - f_first, q_first
     - 2.625 GHz, 0.95
     - first band-pass section
   * - f_second, q_second
     - 5.124 GHz, 1.25
     - second band-pass section
   * - noise_voltage, noise_current
     - 0.126 nV/rtHz, 11.0 pA/rtHz
     - input-referred noise

The fit's errors against the extracted core at tt, in the same run, are 0.0066 rms
on complex S11 from 2.5 to 5.5 GHz, 0.14 dB rms on the S21 shape from 2 to 7 GHz,
0.019 dB rms on the output power up to about 3 dB of compression and at most 0.09 dB
on the noise figure from 3.1 to 4.9 GHz. The model's 1 dB point is -6.33 dBm (model)
against the transistors' -6.43 dBm (extracted).

Third-order intercept at tt, with tones at 3.95 and 4.05 GHz and -30, -25 and
-20 dBm each, read from the spectrum of the output:

.. list-table::
   :header-rows: 1

   * - Source
     - Command
     - Input IP3 (dBm)
     - Over the three levels (dBm)
     - Slopes
   * - model, fitted on the extracted core
     - ``make iip3``
     - 4.19
     - 4.35 to 3.97
     - 0.991, 3.067
   * - transistors, extracted core
     - ``make iip3-transistors``
     - 4.84
     - 5.15 to 4.39
     - 0.992, 3.143

Both on the tree of commit 2e8494c; the transistors' run uses the header and netlist
of the model bench's tt run that the model was fitted in. The model's IP3 is 0.65 dB
below the transistors'. Neither is part of CI.

Layout
------

The drawn core measures 225 by 245 um (``signoff run signoff/tauna_core.toml`` in
the same CI run, SIGNOFF PASS). The cascode pair sits in one row with the
mirror and the monitor device between its two halves, the detector beside its replica,
and the two taps as mirror images.

.. image:: layout.png
