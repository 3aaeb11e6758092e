Crossings
=========

The locked corners pair slow transistors with worst-case passives and fast
transistors with best-case passives, each at one end of temperature and supply.
Every bench was run once more, outside CI, at four crossings of those ranges with
``make -j4 crossings``. The corners are in signoff/crossings/tauna_crossings.toml,
which includes the project's configuration and lies outside ``signoff/*.toml`` so
that CI does not run it.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - x_ss_cold_hv
     - ss
     - 1.26
     - -40
     - wcs
   * - x_ff_hot_lv
     - ff
     - 1.14
     - 85
     - bcs
   * - x_ss_hot_bcs
     - ss
     - 1.14
     - 85
     - bcs
   * - x_ff_cold_wcs
     - ff
     - 1.26
     - -40
     - wcs

Slow and cold at 1.14 V is the locked corner ss_cold, so slow and cold is taken
here at 1.26 V.

Results
-------

Every block kept working at every crossing. One own row was missed. With the
tester tone at -30 dBm, the rfin amplitude in loopback came to 4.48 mV at
x_ff_hot_lv and 4.49 mV at x_ss_hot_bcs against 4.5 mV. Both corners are hot, where
S_inj has its highest resistance, with best-case capacitors, where Cc is 10% small.
Cc grew from 1.0 to 1.13 pF (cmim 27.5 by 27.5 um), and the two loopback runs then
read 4.60 mV at both corners (``signoff sim signoff/crossings/tauna_crossings.toml
loopback --corner CORNER``). The case is kept as the own row
loopback_rfin_fast_hot, which now runs the short injection bench at ff_cold's
transistors and passives at 85 C and 1.14 V, the same corner as x_ff_hot_lv. On the extracted core
the amplitude fell short again, and Cc is now 2.06 pF (design notes, rfin amplitude
on the extracted core).

The stretch rows for S22 (-10 dB) and S21 ripple (1 dB) are missed at every
crossing as at every locked corner. The table below holds every row of the
schematic run before the Cc change. Figures are schematic, with wire-load
estimates, since the crossings were run before the core was drawn.

Loopback on the extracted core
------------------------------

After the detector's average cap went down to 2 um and the loopback windows moved
earlier (design notes, the detector's average and the CI time), the loopback and
injection benches were run again at the four crossings on the extracted core
(``signoff sim signoff/crossings/tauna_crossings.toml loopback --corner CORNER``,
then ``injection``, on the tree of commit d03fbb6, with K = -0.2444 dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - Loopback error (dB)
     - \|Vr - V0\| (mV)
     - \|Vt - V0\| (mV)
     - Largest window drift (uV)
     - rfin amplitude (mV)
   * - x_ss_cold_hv
     - -0.235
     - 2.260
     - 28.23
     - 4.2
     - 5.249
   * - x_ff_hot_lv
     - 0.224
     - 0.538
     - 6.03
     - 0.2
     - 4.683
   * - x_ss_hot_bcs
     - 0.262
     - 0.583
     - 6.34
     - 0.3
     - 4.647
   * - x_ff_cold_wcs
     - -0.126
     - 2.238
     - 28.68
     - 3.6
     - 5.202

Every loopback row held. The table below is the earlier schematic run.

.. include:: crossings_table.rst
