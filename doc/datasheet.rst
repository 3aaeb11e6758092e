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
(7.1 nH) and Lload (2.8 nH) are external to the drawn core, each joined to it by about
10 fF of wire. They are modelled with a Q of 10 on two loss laws: the 4 GHz loss held
down to DC, and a Q near 10 from 10 MHz to 20 GHz. K, S21, S11 and the ripple are rows
on both. Every pin but src carries the kit's ESD diodes, and a rail clamp holds vdd to vss
(ESD below).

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
     - 240 uA reference current into the mirror diode, through 500 ohm of protection
   * - tm0, tm1
     - in
     - static test-state pins, CMOS levels, pulled down on chip
   * - tin
     - in
     - tester tone, one CW tone through 50 ohm, 0 V DC
   * - vdet
     - out
     - buffered detector output for a 10 Mohm, 10 pF voltmeter, through 200 ohm of protection
   * - imon
     - out
     - bias monitor current sink, I(M1)/100

A biased neighbouring stage on rfin or rfout needs an external DC block. The supply must
rise from 0 to vdd in 20 us or more: a faster ramp turns the rail clamp on (14.2 mA at tt
and 20.6 mA at ss_hot for 10 us on the clamp's schematic, against 1.31 mA at most for 20 us on
the drawn clamp).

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
     - 0.6 and 0.8 nH: S21 and S11 rows at the four corners on the first loss law. At
       0.8 nH S21 fails the 8 dB row at ss_hot on the constant-Q law, and at 85 C and
       1.14 V with slow transistors and best-case passives on both laws or with fast
       transistors on the constant-Q law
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

ESD
---

Every pin but src carries the kit's diodevdd_2kv (pad to vdd) and diodevss_2kv (vss to
pad), drawn beside the pads as a cell of its own (protection). src is bonded to the
paddle with vss, so no package zap lands between them. A series rppd separates each pad
from the devices behind it, and an RC-triggered rail clamp (a 1200 um sg13_lv NMOS with a
1.9 us trigger, drawn as the cell clamp) holds vdd to vss.

.. list-table::
   :header-rows: 1

   * - Pin
     - Protection
     - Highest MOS voltage in a 2 kV HBM zap, tt (V)
   * - rfin
     - kit pair; 100 ohm and a dpantenna ahead of the reference tap switch
     - 12.1 (positive against vss), over the 3.0 V limit
   * - rfout
     - kit pair; 100 ohm and a dpantenna ahead of the through tap switch
     - 12.1 (positive against vss), over the 3.0 V limit
   * - tin
     - kit pair; 5 ohm and a dpantenna ahead of S_inj
     - 12.2 (positive against vss), over the 3.0 V limit
   * - tm0, tm1
     - kit pair; 1 kohm and a second kit pair ahead of the pull-downs and the decoder
     - 2.67 (tm0)
   * - iref
     - kit pair; 500 ohm and a second kit pair ahead of the mirror
     - 2.72
   * - vdet
     - kit pair; 200 ohm and a second kit pair behind the follower
     - 2.71
   * - imon
     - kit pair; 500 ohm and a second kit pair behind the monitor cascode
     - 2.77
   * - vdd to vss
     - rail clamp
     - 1.72 V across the rails in a zap from vdd

Each figure is the highest over the zap's polarities and references (vss pins or vdd pin)
over the whole discharge, to 1.5 us: 100 pF at 2 kV, 1.5 kohm and 7.5 uH, the die unpowered
in its package, the core's blocks as schematics and the protection and clamp as extracted (row
hbm_<pin>, the run named at the head of the electrical table). ``make -j4 hbm`` on the
circuits of commit fbd9640 ran every zap at every corner. Its worst corner is ss_hot, where
the clamp holds 2.09 V, the DC pins read 2.95 (tm0) to 3.02 V (imon) with vdet and imon just
over 3.0 V, and rfin, rfout and tin read 12.3 to 12.4 V; ss_cold reads 2.85 to 2.90 V on the
DC pins and ff_cold 2.53 to 2.63 V. On the kit's models rfin, rfout and tin do not reach 2 kV: the kit's
diodes leave about 12 V on the pad, and the switches behind those pins have no secondary
diode that can carry a zap's current. Those rows are open. The kit's diode models are DC and
small-signal fits, not pulse (TLP) data, so these figures are estimates. CDM, machine model
and latch-up were not simulated.

The protection loads rfin and rfout with about 91 fF each at tt (94 fF at ss_hot) including
its wiring, against a 70 fF budget that is not met. The stage is matched with it in place, and
it costs 0.052 dB of noise figure at 4 GHz at tt (1.863 against 1.811 dB for the same stage
with each pad joined straight to the core, ``make protection-cost`` on commit 08b8a9c's
circuits).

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

The gain is G = 10 log10((Vt - V0) / (Vr - V0)) + K with K = 2.784 dB
(tauna/calibration.toml, derived at tt on the extracted core in the package, with the
protection in place, by ``make calibrate`` on commit 4a3871d). The detector's law and
the coupling cancel in the ratio. Each reading must be taken after vdet settles, at
least 105 ns after the tone starts and 145 ns after the switch to the through
setting on chip. The slowest corners settled to 1% of Vr - V0 in 101 and 135 ns (extracted,
before the protection, design notes). A tester's own settling is far longer. Vr - V0 reads
0.96 to 2.54 mV and Vt - V0 5.0 to 13.2 mV over the four corners (extracted, the run named at the
head of the electrical table). The crossings (doc/crossings.rst) were run before the
protection, when they read down to 1.01 and 5.58 mV at fast transistors, 85 C and 1.14 V.

The readings carry the flicker noise of the detector device and its bias replica, 116 to
137 uV/rtHz at 1 Hz on vdet over the four corners (reference setting, tone off). We take
each reading as a 20 ms average, with the readings starting 50 ms apart in the order V0,
Vr, Vt. One such measurement gives the gain with a standard deviation of 1.03 dB at
ss_hot, the worst corner, where the error after calibration is 0.37 dB. The tester
therefore repeats the measurement 4 times back to back and takes the gain from the means
of the 4 readings of each kind. The standard deviation then falls to 0.51 dB at ss_hot,
and the error plus three standard deviations stays within 2 dB at every corner (1.90 dB
at ss_hot). tt needs 2 measurements, ss_cold and ff_cold one. The figures come from .noise
at vdet in the loopback bench, integrated over the readings' windows (rows
loopback_noise_sigma and loopback_noise_measurements of the run named at the head of the
electrical table, and tauna/detector_noise.py on that run's ss_hot spectrum for the mean
of 4). All of them are extracted. The noise with the tone on and in the through setting
is taken as that of V0.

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
L and a series RLC gate branch; a compressive law on the voltage across the gate
branch's C, v_sat tanh(u + knee u^3) with u scaled to the amplitude at a 50 ohm load at
4 GHz; two band-pass sections; and an output network of a parallel R, L and C driven
by the signal current, then a series C and L to the pin. Its noise is a current into
the port, a current into the tee node, a current into the node between Lg and the gate
capacitance and a voltage added to the gate's, uncorrelated.
There is no path from the output back to the input, so S12 is zero, and the law is
memoryless, so the model has no AM-PM.

The model serves a 50 ohm source and loads up to VSWR 2 in the band. Its gain into 25
and 100 ohm at 4 GHz is an own row at every corner (within 0.5 dB of the transistors'),
and its S22 follows the transistors' within 0.016 on the band's compared points, so the
gain into any load on the VSWR 2 circle moves at most 0.045 dB differently from theirs
(design notes, the model compared where it was not fitted).
Its S22 was fitted from 2.5 to 5.5 GHz only.

The model bench fits it at each corner on the extracted core. gain_db, v_sat and knee
come from the power sweep at 4 GHz, by least squares over every point compressed by up
to about 3.5 dB. The input network is fitted to S11 from 2.5 to 5.5 GHz, the output
network to S22 over the same span, the band shape to S21 from 2 to 7 GHz and the noise
sources to the noise figure from 3.1 to 4.9 GHz. Each of these reads only the odd
multiples of 50 MHz. The model's own runs are compared with the transistors' on the
points 100 MHz apart between them, which no fit read: its S21 across the band (within
0.5 dB), its noise figure across the band and from 2.5 to 3.0 and 5.0 to 5.5 GHz (within
0.3 dB), and its 1 dB point at 3.1 and 4.9 GHz against short transistor sweeps there
(within 1 dB). Its 1 dB point at 4 GHz is read from the sweep that the law was fitted
to, so that row is a fit residual. The fit at tt (``make iip3`` on the tree of commit
130c95b, its first step, before the protection and the fourth noise source):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - gain_db
     - 10.321
     - S21 at 4 GHz
   * - v_sat, knee
     - 0.544 V, 0.218
     - limit of the amplitude at a 50 ohm load at 4 GHz, and the knee of the law
   * - c_series, l_shunt
     - 0.935 pF, 4.634 nH
     - input network
   * - l_gate, c_gate, r_gate
     - 2.035 nH, 0.808 pF, 63.7 ohm
     - gate branch
   * - f_first, q_first
     - 7.362 GHz, 1.15
     - first band-pass section
   * - f_second, q_second
     - 2.655 GHz, 0.69
     - second band-pass section
   * - r_drain, l_drain, c_drain
     - 113.3 ohm, 2.704 nH, 0.305 pF
     - output network, at the drain
   * - c_out, l_out
     - 0.609 pF, 0.610 nH
     - output network, in series to the pin
   * - noise_current, noise_tee, noise_gate
     - 0, 8.61 pA/rtHz, 0.136 nV/rtHz
     - noise sources

The fit residuals at tt, in the same run, are 0.0045 rms on complex S11, 0.0088 rms
on complex S22, 0.035 dB rms on the S21 shape, 0.019 dB rms on the output power up to
about 3.5 dB of compression and at most 0.043 dB on the noise figure. The model's 1 dB
point at 4 GHz is -5.89 dBm against the transistors' -6.00 dBm, and at 3.1 and 4.9 GHz
-7.87 and -4.18 dBm against -7.53 and -4.30 dBm.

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
     - 4.81
     - 5.00 to 4.55
     - 0.992, 3.081
   * - transistors, extracted core
     - ``make iip3-transistors``
     - 5.39
     - 5.68 to 4.97
     - 0.993, 3.136

Both on the tree of commit 130c95b; the transistors' run uses the header and netlist
of the model bench's tt run that the model was fitted in. The model's IP3 is 0.58 dB
below the transistors'. Neither is part of CI.

Layout
------

The drawn core measures 225 by 245 um (``signoff run signoff/tauna_core.toml`` in
the same CI run, SIGNOFF PASS). The cascode pair sits in one row with the
mirror and the monitor device between its two halves, the detector beside its replica,
and the two taps as mirror images.

.. image:: layout.png
