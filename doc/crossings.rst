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

The last run was ``make -j4 crossings`` on commit 53a1cf2, every bench on the
extracted core in the stated package. Every block kept working at every crossing,
and every row held except the stretch rows for S22 (-10 dB) and S21 ripple (1 dB),
which are missed at every locked corner too. That run predates the protection cell.
On the current die the S21 row with the source wire at 0.8 nH fails at x_ss_hot_bcs
(7.892 dB on the first law, 7.719 dB on the constant-Q law) and at x_ff_hot_lv on
the constant-Q law (7.895 dB), and it is listed in signoff/pending (sparam bench,
``signoff sim`` with ``--at lbond=0.8n`` on commit e5a2c69's circuits, extracted). In the run on
commit 53a1cf2 the lowest S21 is 8.64 dB at x_ss_hot_bcs, and K is at least 1.19
with vss on one down-bond. The loopback figures:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loopback error (dB)
     - \|Vr - V0\| (mV)
     - \|Vt - V0\| (mV)
     - Largest window drift (uV)
     - rfin amplitude (mV)
   * - x_ss_cold_hv
     - 0.009
     - 3.82
     - 25.9
     - 7.2
     - 5.72
   * - x_ff_hot_lv
     - -0.077
     - 1.01
     - 5.58
     - 0.4
     - 5.20
   * - x_ss_hot_bcs
     - -0.115
     - 1.11
     - 5.88
     - 0.6
     - 5.18
   * - x_ff_cold_wcs
     - 0.176
     - 3.74
     - 26.2
     - 6.1
     - 5.67

.. include:: crossings_table.rst

Earlier runs
------------

The first crossing run, on the schematic with wire-load estimates, missed one own
row. With the tester tone at -30 dBm, the rfin amplitude in loopback came to 4.48 mV
at x_ff_hot_lv and 4.49 mV at x_ss_hot_bcs against 4.5 mV. Both corners are hot,
where S_inj has its highest resistance, with best-case capacitors, where Cc is 10%
small. Cc grew from 1.0 to 1.13 pF, and the two loopback runs then read 4.60 mV at
both corners. The case is kept as the own row loopback_rfin_fast_hot, which runs
the short injection bench at ff_cold's transistors and passives at 85 C and 1.14 V,
the same corner as x_ff_hot_lv. On the extracted core the amplitude fell short
again, and Cc is now 2.06 pF (design notes, rfin amplitude on the extracted core).
