Design notes
============

Each design failure met while building TAUNA is kept here with its cause and fix.
Figures are schematic, from the runs named beside them.

Load resistor twice its drawn value
-----------------------------------

The first amplifier drew Rload as rppd of 10 um by 0.385 um for 10 ohm, and the
drain sat at 0.87 V at tt, a drop of 0.33 V against the 0.30 V budget. The cause
was rppd's head resistance, about 70 ohm um at each pair of contacts, which made
the resistor 17 ohm. Rload is now 20 um wide and 0.4 um long (8.7 ohm), and the drop
is 0.28 V at tt and 0.26 V at ss_cold (amplifier tuning runs at tt, ss_cold).

Monitor ratio after M1 was widened
----------------------------------

M1 grew from 100 to 112 fingers, so that 240 uA through the 1:56 mirror gives
about 12 mA. M4 stayed one 3 um finger, and the monitor read I(M1)/I(imon) = 112.
M4 is now one finger of 3.36 um (M1/100 by width) with a 1.68 um cascode (M2/100),
and the monitor bench reads 98.2 at tt, 98.0 at ss_cold, 98.0 at ff_cold and 98.4
at ss_hot (``signoff sim signoff/tauna.toml monitor`` at each corner).

Noise bench counted its load
----------------------------

The first noise bench read the matched 6 dB attenuator at 9.14 dB against its
known 6.11 dB at 27 C. The cause was the 50 ohm load resistor, whose noise
ngspice refers to the input like the device's own. A two-port's noise figure leaves
out its load, so the load resistors are noiseless (``noisy=0``) like the source's.
The attenuator then reads within 1e-4 dB of its known figure at 27 C and at 85 C
(``signoff sim signoff/tauna.toml noise`` at tt and ss_hot).

Control-block traps in ngspice
------------------------------

- ``meas`` does not run on a noise plot, so the noise bench takes the highest
  figure with ``vecmax`` and the 4 GHz point by its index on the 50 MHz grid.
- A vector made after ``op`` is not visible from a later plot, so ``$&name`` fails
  after an ``.ac`` run. The supply is copied into a control variable right after
  ``op``.
- A one-point ``.ac`` gives a scalar, and indexing it with ``[0]`` is an error.

Detector polarity
-----------------

The nMOS detector read through a pMOS follower moves vdet down with tone power,
and the first converter refused readings below V0. The gain formula needs only
that both readings move the same way from V0, so the converter now accepts either
sign and refuses a zero or mixed-sign pair (tests/test_loopback.py).

Loopback run time
-----------------

The first loopback transient ran 495 ns with a 4 ps step, 123,766 time points at
about 1.4 ms a point, so one run took near 3 minutes of CPU. The windows now
settle for what 1% of the smallest reading needs (5 time constants after the tone
turns on, 7.5 after the switch), and the step is 8 ps (31 points a tone period).
