Design notes
============

Each design failure met while building TAUNA is kept here with its cause and fix.
Figures are schematic, from the runs named beside them.

Load resistor twice its drawn value
-----------------------------------

The first amplifier drew Rload as rppd of 10 um by 0.385 um for 10 ohm, and the
drain sat at 0.87 V at tt in the deck that the match was searched with (a scratch
deck, not kept), a drop of 0.33 V against the 0.30 V budget. The cause
was rppd's head resistance, about 70 ohm um at each pair of contacts, which made
the resistor 17 ohm. Rload was then drawn 20 um wide and 0.4 um long (8.7 ohm), and
the drop was 0.28 V at tt and 0.26 V at ss_cold (drain_v of the power bench in
``signoff run signoff/tauna.toml`` on commit 14b079c). Rppd.e asks for a length of at
least 0.5 um, so from commit a1ae38e Rload was 23 um by 0.5 um for the same 8.7 ohm.
On the package it is 27 um by 0.5 um (7.4 ohm), see the stage in its package.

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
- After ``noise`` the current plot holds the integrated noise, so ``onoise_spectrum`` is
  not found there. The loopback deck first sets the plot to ``noise1``, which holds the
  spectrum.

Detector polarity
-----------------

The nMOS detector read through a pMOS follower moves vdet down with tone power,
and the first converter refused readings below V0. The gain formula needs only
that both readings move the same way from V0, so the converter now accepts either
sign and refuses a zero or mixed-sign pair (tests/test_loopback.py).

Detector reading halved by its own output resistance
----------------------------------------------------

The first detector put its 10/0.5 um square-law device straight under the 196 kohm
rppd load. In weak inversion that device's output resistance is near 160 kohm,
so the load shared its signal current and the reading came out about half of the
square-law value. A 40/1 um cascode, its gate on the detector bias, now holds the
detector drain at 66 to 85 mV, and the load takes the whole current change (a
transient of the detector block alone at each corner, in a scratch deck not kept).

Idle tap leaking through its gate line
--------------------------------------

With the series-shunt-series tap alone, the idle through tap reached det_in at
only 50 dB below rfout once its gates were driven from 2 kohm, as a standard cell
drives them (an .ac run of the detector block in a scratch deck, not kept). The signal crossed the first switch's overlap into the gate line and
left through the second switch's overlap. A 150 fF cmim on each tap's gate line
holds it at AC ground, and the isolation bench, which drives the gates from the
decoder cells, now reads 72.7 dB at tt (``signoff sim signoff/tauna.toml isolation
--corner tt``).

Isolation bench with ideal gate drive
-------------------------------------

The first isolation bench drove the tap gates from ideal sources and read
154.6 dB at tt (``signoff sim signoff/tauna.toml isolation --corner tt``). An
ideal source holds a gate line at AC ground whatever leaks into it, so the
figure said nothing about the chip. The bench now drives the gates from the
decoder cells through their 1 kohm pin drivers, as the whole circuit does, and
reads 72.7 dB at tt and 70.1 dB at ss_cold (``signoff run signoff/tauna.toml`` on
commit 14b079c).

Loopback windows and numerical error
------------------------------------

The first loopback transient ran 495 ns with a 4 ps step, 123,766 time points at
about 1.4 ms of CPU a point, so one run took near 3 minutes. The detector block then
showed that the slowest corner needs 141 ns after the tone turns on (ss_cold) and
186 ns after the switch (ss_hot) to settle to 1% of Vr - V0. The windows now start
150 ns after the tone and 225 ns after the switch, and the run stops at 425 ns. (since
shortened, see the detector's average and the CI time below).

Halving the step and reltol then moved Vt - V0 by 2.5% under Gear integration
(18.19 mV at 8 ps and reltol 1e-4, 18.64 mV at 4 ps and 5e-5). Gear damps the
4 GHz swing at rfout, and the through reading follows the swing squared. The
trapezoidal rule does not damp it. All benches now run with the default trapezoidal
rule and reltol 1e-4, and the loopback step is 10 ps (25 points a tone period).

The halving was run once at tt on the deck that signoff writes, with ngspice
alone:

.. list-table::
   :header-rows: 1

   * - Setting
     - Vr - V0 (mV)
     - Vt - V0 (mV)
     - Time points
     - CPU (s)
   * - trapezoidal, 10 ps, reltol 1e-4 (the bench)
     - -1.0696
     - -18.605
     - 43,190
     - 75.9
   * - trapezoidal, 5 ps, reltol 5e-5
     - -1.0747
     - -18.758
     - 85,017
     - 152.8
   * - Gear, 8 ps, reltol 1e-4 (before)
     - -1.0790
     - -18.188
     - 60,051
     - 121.5
   * - Gear, 4 ps, reltol 5e-5
     - -1.0751
     - -18.639
     - 106,460
     - 179.6

Halving moves the bench's Vr - V0 by 0.47% and Vt - V0 by 0.82%, both inside the
1% budget. One tt run takes 43,190 time points and 75.9 s of CPU, inside the
plan's 200 thousand points and 90 s. The CPU time is measured with ``/usr/bin/time``
on ngspice alone. The two Gear rows are those of the whole ``signoff sim`` call.

Load peaking below the band
---------------------------

The first load put 8.7 ohm in series with a 5.8 nH Lload, and the drain tank
resonated near 2.5 GHz. A 1 to 9 GHz sweep at tt showed S21 falling from 15.2 dB
at 3.1 GHz to 10.7 dB at 4.9 GHz and S22 of -4.2 to -1.8 dB in band. A resistor
across Lload now sets the real part at the drain without a DC drop, and Lload with
C2 matches it to 50 ohm. Lload, Rshunt and C2 were swept at all four corners in a
scratch script (not kept) that edits the deck signoff writes for the sparam bench.
The choice is Lload 2.9 nH, Rshunt 300 ohm (rppd 2 by 2 um) and C2 0.86 pF
(cmim 24 by 24 um). In ``signoff run signoff/tauna.toml`` on commit 8d3d21d
(schematic) S21 is at least 9.07 dB (ss_hot), its ripple at most 1.69 dB and S22 at
most -8.86 dB (ss_cold) at every corner.

Output match against the capacitor corners
------------------------------------------

A first choice (Lload 3.0 nH, Rshunt 400 ohm, C2 22 um) met S22 at tt and ss_hot
only. At ff_cold, where cmim is 10% small, S22 reached -7.36 dB, and a C2 large
enough for ff_cold detuned the wcs corners. The match Q was lowered with a 300 ohm
Rshunt, which costs about 0.3 dB of S21 and holds S22 under -8.8 dB at every corner.
The stretch rows (S22 at most -10 dB, ripple at most 1 dB) stay missed on the
schematic.

Mirror reference at M1's drain voltage
--------------------------------------

With M1 as 100 fingers of 3.36 um and M3 as two of them, the mirror is 1:50. M3's
drain sat on its gate at 0.67 V while M1's drain (casc) sat at 0.35 V (ss_hot), and
M1 carried 10.7 mA at tt instead of 12 mA (``signoff sim signoff/tauna.toml power
--corner tt`` on the working tree before the fix). M3 now has a cascode M3c, one of
M2's fingers with its gate on vdd, so M3 sees M1's drain voltage. M1 carries 12.02 to
12.22 mA over the corners and 10.8 to 13.2 mA over the 20 mismatch samples at tt
(commit 8d3d21d).

DC returns on rfin and rfout
----------------------------

rfin and rfout now return to vss through 4.7 kohm of rppd (0.5 by 9 um). The cost
and the gain in \|delta\| were taken from the noise and stability benches with and
without the two resistors, in a scratch copy of the tree, at each corner with
``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Corner
     - NF max, without (dB)
     - NF max, with (dB)
     - \|delta\| max, without
     - \|delta\| max, with
   * - tt
     - 1.898
     - 1.944
     - 0.99965
     - 0.95809
   * - ss_hot
     - 2.219
     - 2.265
     - 0.99967
     - 0.96206
   * - ss_cold
     - 1.515
     - 1.551
     - 0.99966
     - 0.96143
   * - ff_cold
     - 1.558
     - 1.601
     - 0.99964
     - 0.95339

These runs were made before the mirror cascode was added (M1 at 10.7 mA) and with
the first load choice (Lload 3.0 nH, Rshunt 400 ohm, C2 22 um).

Supply resonance below the band
-------------------------------

The 1 nH supply bond wire and the 15 pF decap resonate near 1.3 GHz. With both
halves of the decap straight to vss, the 1 to 9 GHz sweep at tt shows S21 rising
from -9.2 dB at 1.45 GHz to +0.4 dB at 1.25 GHz, and K has its lowest value at
1.29 GHz. With 8.7 ohm of rppd in series with one half, S21 climbs smoothly through
-5.8 dB at 1.25 GHz and K's lowest value moves to 8.1 GHz (``signoff sim
signoff/tauna.toml sparam`` and ``stability`` at tt, with and without Rdamp, in a
scratch copy of the tree).

Idle reference tap on the whole core
------------------------------------

Once the isolation bench drove the whole core instead of the detector alone, the
idle reference tap in the through setting read 37.1 dB at tt against the 45 dB
row (``signoff sim signoff/tauna.toml isolation --corner tt`` on the working tree).
The bench solves for the two port transfers by superposition, so the path from rfin
through the amplifier and out of rfout is not in the figure. With the supply bond
wire replaced by a short, the same deck read 73.1 dB. The cause was the amplifier's
drain current bouncing vdd on its bond wire. The selected tap's gates sit at vdd
through a decoder cell, and the bounce crossed their overlap capacitance into det_in.
The gate-line decaps grew from 150 fF to 2 pF, and the row reads 53.4 dB at ff_cold,
its worst corner (commit 8d3d21d, schematic). 1 pF gave 46.0 dB at ff_cold.

Layout of the core
------------------

The core is drawn by ``scripts/draw_core.py`` from the kit's PCells, one device at a
time, with hand-placed rows and hand-set routes. Each failure below was met while
drawing it and was cleared in the script. The checks are those of ``signoff run
signoff/tauna_core.toml``.

- Vias at metal line ends had 0.01 um of enclosure (V1.c1, M2.c1). Every via array
  now keeps at least 0.05 um of metal on two opposite sides.
- Via arrays larger than 3 by 3 need 0.29 um between cuts (V2.b1, V3.b1). All arrays
  use a 0.48 um pitch.
- The Metal1 bar that joins the dummies' strips to the tie was as narrow as the gate
  bus (M1.b). It now spans all of the dummy's strips.
- Single-finger gate pads and the 0.3 um pulldown strips were under the minimum metal
  area (M2.d, M1.d). The pads reach 0.25 um past the finger, and the strip pad is
  grown over the channel.
- Metal wider than 30 um needs slits (Slt.c). The src trunk is 25 um wide on Metal3
  and Metal4.
- LVS found a DC return's tie reaching vss only through the substrate. Every tie now
  joins vss metal (the Metal5 ring and strap).
- LVS found no via on M4c's gate bus, so the port mon_on had no gate. Every gate bus
  gets its via.
- A Metal2-to-Metal4 via stack leaves a Metal3 square, and Metal3 routes through two
  of them shorted mid to rep_mid and vdet to loop_off. Those routes now pass clear.
- C_byp's Metal5 tab to the vss strap covered the vb via stack, a vb to vss short.
  The tab is narrower.
- KLayout does not write PCell variants of a library into the GDS ("nmos$1" was
  missing). Each variant is copied into a plain cell before writing.
- The PCell's bends parameter makes l the length of each segment, so an rppd of
  385 um with b = 9 read 3.86 mm in the LVS of a draft. The long detector resistors are drawn as equal
  straight pieces in series (xrload 9 by 42.78 um, xrrep 5 by 38.4 um, xravg 3 by
  32 um), which LVS merges.
- The 3 um drain bus (12 mA) first ran over Rshunt. Rshunt moved up by 2.5 um.

Mirror and monitor inside M1's diffusion
----------------------------------------

The first row drew M4, M3 and M1 as three PCells, each its own active island. M4's
one finger then had a diffusion edge on both sides and M3's two fingers had one
each, while M1's inner fingers have a gate on both sides. The 1:50 mirror and the
1:100 monitor assume that M3 and M4 match M1, so they now sit inside its diffusion.

M1 is drawn as two halves of 50 fingers, and M3 and M4 sit between them. Neighbours
share their outer strips, so the row from the first half to the second is one
continuous Activ. The middle of the row, left to right:

- one dummy finger from M1's outer src strip to M3's vss strip (xdummy_src)
- M3, two fingers with ref_drain inner
- one dummy finger from vss to vss (xdummy_mid)
- M4, one finger with its source on the left
- one dummy finger from M4's drain to a vss strip (xdummy_mon)
- one dummy finger from that strip to the second half's src strip (xdummy_src)

Every dummy gate is tied to vss. The dummies are in the schematic, xdummy_src in
the amplifier and the other two in the bias block. xdummy_mon leaks only the
off-state current of one 3.36 um finger from mon_drain. The two end dummies stay
separate islands as before. M2 is drawn as two halves straight over M1's, with M3c
and M4c over M3 and M4.

M3's and M4's gates are strapped above the row, so that their source strips and the
dummy gates can reach the tie below on one Metal1 sheet. iref and vb come up in
Metal2 over the first strip of each device. The halves' gates are joined in Metal4
under the middle, their casc columns in Metal3 across the gap between the rows, and
M2's second half reaches vdd in Metal1 over M4c's gate.

LVS merges the two halves of M1 and of M2 back into xm1 and xm2, and the two
fingers of xdummy_src into one device. ``signoff run signoff/tauna_core.toml`` ended
in SIGNOFF PASS, with DRC, LVS and the planted fault passing, on the working tree of
this change on top of commit eed9361. The planted fault of a copied M4 finger now
also displaces xdummy_mon, and LVS still refuses it. The monitor bench read 100.24%
at tt on the extracted core before and after the change (``signoff sim signoff/tauna.toml monitor --corner
tt --samples 0``). Magic writes no stress parameters, so the extracted netlist can't
show what the shared diffusion gains in silicon. Over the 20 mismatch samples the
monitor's lowest reading moved from 90.6% to 93.0% (extracted, ``.ci/run`` on commits
93dc58f and ddd2c34), but the extracted netlist now holds other devices in another
order, so the fixed seeds fall differently, and the move says nothing about the
layout.

The first build of this row had 98 Via3 width errors (V3.a). Drawing.cuts snapped
each cut's centre to the 5 nm grid, and where the drain bus's cut array was centred
off the grid the two edges of a cut rounded different ways. It now snaps each cut's
lower left corner and adds the exact size. Compared with the earlier GDS, nothing
outside the amplifier moved.
The planted fault's first lines said that LVS refuses xm4 on its size alone. The
copied finger now also takes the place of xdummy_mon, so the lines say that LVS
refuses it on size and on the device count.

Capacitance on casc
-------------------

The schematic carried a 5 fF estimate on casc. The first drawing extracted 75.6 fF,
of which 42 fF is to src and 23 fF to drain (``signoff extract
signoff/tauna_core.toml tauna_core`` on drafts of the drawing, not kept, as for the
other figures of this paragraph). Redrawing the straps so that no src or
drain metal crosses the casc strips took it to 74.4 fF. Two bare transistors of M1's
and M2's sizes, extracted alone, already give about 66 fF, from the side coupling of
the kit's source and drain strips inside each device. We kept the redrawn straps and
did not shrink them further, since they carry 12 mA.

M2 then became 100 fingers of 1.68 um (below), so its 50 inner strips stand straight
over M1's and each casc column runs up in Metal1, joined across the rows by one
minimum-width line. casc now extracts 70.7 fF and det_in 6.4 fF (``signoff extract
signoff/tauna_core.toml tauna_core`` on commit b33034b).

Current density in the cascode
------------------------------

The kit's nmos PCell leaves each source and drain strip as bare Metal1 about 0.16 um
wide, which the SG13G2 process specification (section 2.15, maximum current
densities at 105 C) rates at 0.36 mA. With M2 as 50 fingers of 3.36 um, each of its
strips carried 0.48 mA at 12 mA. M2 is now 100 fingers of 1.68 um, so every strip of
M1 and M2 carries at most 0.26 mA at 13.2 mA, the highest M1 current over the
mismatch samples. M3c became two of M2's fingers to keep the mirror at 1:50. A
check of the amplifier's wiring against the same table, worked by hand from the
drawing's widths and cut counts, found four more places over their limits, all fixed in the drawing: the drain bus had Via3 only over M2, the
drain's TopVia1 stack had 9 cuts (12.6 mA), Rload's lower head fed its via stack
sideways through 0.3 um of Metal1, and the src exit sat at the end of its bus. The
drain bus now runs at its limit, 13.2 mA in 3.3 um of Metal3 and Metal4.

Run time on the extracted core
------------------------------

Magic extracts every finger as its own transistor, so the core's netlist holds 270
MOS devices against about 50 in the schematic. The first 20 ns of the loopback deck at
tt took 13.6 s of CPU with ngspice alone, so a whole run takes about 290 s against 76 s
on the schematic. We tried a netlist with the parallel
fingers merged back into one device each, which the sign-off command accepts as the
project's own extraction. At tt it read S21 at 4 GHz of 11.75 dB against 10.56 dB
finger by finger, and S11 at most -12.5 dB against -16.4 dB. The sign-off manual
notes that RF transistors simulated finger by finger carry up to 20% more gate
capacitance, so the two netlists are different models of the same layout. We kept
Magic's finger-by-finger netlist, the more pessimistic of the two, and took the run
time.

The benches whose circuit is static (power and monitor) now run with a 100 ps step,
the whole-circuit and core gain benches with 10 ps instead of 2 ps, and the
compression sweep with 5 ps. The whole-circuit gain at tt moved from 10.559 dB at
2 ps to 10.534 dB at 10 ps on the extracted core (``signoff sim
signoff/tauna.toml function --corner tt``, before and after). The loopback bench
keeps its 10 ps step, which its numerical error needs, and its time limit is 30
minutes, since a cold corner runs about 12 ms a time point against 7 ms at tt.
The whole of ``.ci/run`` then took 2162 s on 8 cores (commit 6506057), over the
30-minute aim (since met, see the detector's average and the CI time).

rfin amplitude at the hot crossings
-----------------------------------

At the crossings x_ff_hot_lv and x_ss_hot_bcs the rfin amplitude in loopback came to
4.48 and 4.49 mV against the 4.5 mV own row, since S_inj has its highest resistance
hot and Cc is 10% small with best-case capacitors. Cc grew from 1.0 to 1.13 pF, and
the case became the own row loopback_rfin_fast_hot (doc/crossings.rst, schematic).

rfin amplitude on the extracted core
------------------------------------

The extracted core added about 8 fF on rfin and x, and the rfin amplitude in
loopback fell to 4.46 mV at ss_hot and 4.44 mV at tt at 85 C and 1.14 V, against
the 4.5 mV own rows (ss_hot from an interrupted ``signoff run signoff/tauna.toml`` on
commit f74dce6, the hot tt case from ``make calibrate`` on commit ec10ed3, both on
the extracted core). A small-signal deck of the injection path
(tin through S_inj and Cc to rfin, in the reference setting) matched the transient
within 0.3% and was used to compare fixes, each on a redrawn and extracted copy of
the core.

.. list-table::
   :header-rows: 1

   * - S_inj, Cc
     - rfin at ss_hot (mV)
     - rfin at ff, 85 C, 1.14 V (mV)
     - rfin loading at ss_hot (fF)
   * - 40 um, 1.13 pF (before)
     - 4.47
     -
     - 57.3
   * - 60 um, 1.13 pF
     - 4.73
     -
     - 70.1
   * - 50 um, 1.13 pF
     - 4.63
     - 4.47
     - 63.8
   * - 50 um, 1.65 pF
     - 4.83
     - 4.75
     - 68.8
   * - 40 um, 1.65 pF
     - 4.66
     - 4.60
     - 62.2
   * - 40 um, 2.06 pF (chosen)
     - 4.73
     - 4.69
     - 65.9

A wider switch buys amplitude with drain junction on x, which rfin sees through Cc,
so a larger Cc is the cheaper lever. Cc keeps its 27.5 um width, which the layout
leaves no room to widen, and grows to 50 um in height.

Inner nets of the extracted core
--------------------------------

The isolation and loopback benches first probed det_in and the detector's load as
``xboard.xdut.xcore.xdet.det_in``, which the extracted core does not have: Magic's
netlist is flat and names the net ``xdet_det_in``, and signoff renames such probes
only on a core placed at the deck's top level (``signoff sim`` of a scratch deck
with the core at the top, which it renamed, and of one with the core inside
``tauna``, which it did not). Both benches now use the extracted names, so they need
the drawn core.

Planted fault after the core was drawn
--------------------------------------

The Lb bypass fault patched only circuits/bias.spice. Once every row ran on the
extracted core, a schematic-only patch no longer changed what was simulated, and
its context lines broke when the wire-load estimates left bias.spice. The patch now
removes the bypass from the schematic and from the drawing, the fault rebuilds the
GDS first, and LVS of the patched copy still matches, so the s11 row catches it
(faults check of ``signoff run signoff/tauna.toml`` in CI on commit b33034b).

The detector's average and the CI time
--------------------------------------

A whole ``signoff run signoff/tauna.toml`` on commit 8f4c14c, in a clean clone, took
2602 s for its spec check (two more ngspice runs of ours shared the machine for part
of it). With eight runs at once a tt loopback on the extracted core took 523 to 718 s against about 290 s
alone, and the 25 loopback transients made most of the run. The rfin amplitude row
at ff_cold, 85 C and 1.14 V, a whole loopback run of its own, started 36 minutes in
and ran last.

Two ways to a cheaper time point were tried on that run's extracted tt deck, with
ngspice alone, and dropped. reltol 1e-3
moved Vr - V0 from 1.163 to 1.384 mV (19%) and saved no CPU, since the convergence
tolerance on vdet is then near the reading itself. Saving only the probed vectors
left the CPU time as it was. A time point takes 2.9 Newton iterations, 82% of the
time in loading the 308 transistors.

The settling sets the run's length. An AC current into the detector's drain showed
its pole (``ac`` on the extracted tt and corner decks, ngspice alone):

.. list-table::
   :header-rows: 1

   * - Average cap
     - tt (MHz)
     - ss_hot (MHz)
     - ss_cold (MHz)
     - ff_cold (MHz)
   * - 5.4 um, 45 fF (before)
     - 5.92
     - 5.12
     - 5.03
     - 6.83
   * - 2 um, 6 fF (chosen)
     - n/a
     - 7.42
     - 7.39
     - 9.49
   * - none
     - n/a
     - 7.99
     - 7.99
     - 10.13

The rest is the 196 kohm load against the drain node's own capacitance, which
already filters the 8 GHz ripple, so the cap went down to 2 um. Its TopMetal1
alone is narrower than TM1.a at that size, and the drawing now covers it with the
contact strip. With the 2 um cap in the extracted netlist of that run, its 425 ns
ss_hot and ss_cold decks (ngspice alone) settled to 1% of Vr - V0 in
99.7 ns after the tone and 143.0 ns after the switch at ss_hot, 100.8 and 134.6 ns
at ss_cold. The windows now start 115 ns after the tone and 165 ns after the switch,
V0 is read from 2 to 12 ns, and the run stops at 320 ns: 32,512 time points at tt.
The step and reltol are those of the halving record above, which was not repeated.
K was re-derived at tt (tauna/calibration.toml). On the extracted core the loopback
error read 0.250 dB
at ss_hot, -0.056 dB at ss_cold and -0.108 dB at ff_cold (``signoff sim
signoff/tauna.toml loopback --corner CORNER``, the tree of the calibration commit),
with window drifts of 3.3 uV at most.

The rfin amplitude needs no settled detector, so its rows now come from a short
bench, injection: the reference setting from the operating point, the tone from
2 ns, and two 5 ns windows at 17 and 27 ns, whose difference is an own row. At tt it
read 4.9945 mV against 4.9946 mV from the loopback bench, and 4.683 mV at the fast,
hot and low-supply condition (extracted, ``signoff sim signoff/tauna.toml injection``
at tt and ff_cold on the tree of commit d03fbb6). The two configurations now run side by side in
``make signoff``, so the drawn core's DRC and LVS use cores that the last loopback
runs leave idle.

A ``.ci/run`` of commit 5ffa173 in a fresh clone passed in 2003 s while other heavy
work shared the machine, so it proves nothing about time. On commit 93dc58f, with the
model, logic and flow benches added and the separate compression bench folded into
the model bench, ``.ci/run`` in a fresh clone with an empty HOME and nothing else
running passed in 1615 s on 8 cores. A tt loopback took 380 to 430 s there with eight
runs at once, for 32.5 thousand time points. A loopback run alone was not timed after
the change. At three quarters of the points of the 290 s run above it would still
take over the plan's 3 minutes.

The same circuits and benches vary from run to run: ``.ci/run`` took 1616 s on
commit db4a774 and 1740 s on commit b951cb3 (docs only changed between them), each in
a fresh clone with an empty HOME and no other run of ours beside it; the machine's
load from other work was not recorded. The second run is 60 s inside the 30-minute
aim, so a bench added later must pay for its time.

Decoder drivers on the decap lines
----------------------------------

thru_on and ref_on each carry a 2 pF decap on their gate line, 2.2 pF with the
switch gates, against the 1.2 pF Liberty limit of sg13g2_buf_4 at every corner. The
flow's repair upsized both drivers to sg13g2_buf_8 (``python3 -m tauna.flow_bench``,
6_final.v), and the simulation netlist from scripts/synth_decoder.ys kept buf_4. The
synthesis now puts a buf_8 on those two outputs too, so the benches simulate the
drivers that are routed. Our first chtype line selected the two wires one after the
other and changed only ref_on's driver, because a Yosys selection operator acts on
the last selection alone. The wires are now joined with %u first.

The stronger driver costs isolation. The 2 pF decap holds the selected tap's gate line
against the supply bounce through the driver's output resistance, and that
resistance halved. At ff_cold, extracted, the idle reference tap's isolation fell
from 55.2 to 49.1 dB and the idle through tap's from 68.5 to 62.1 dB (``signoff sim
signoff/tauna.toml isolation --corner ff_cold`` on the tree of commit 5ffa173, then
again with the synthesis script of commit 93dc58f), against the own rows' 45 dB. We
kept the buf_8, since the simulated drivers must be those that are routed.

Icarus on this machine
----------------------

/usr/bin holds an older Icarus whose vvp can't run the newer iverilog's output, so the
logic bench takes the vvp beside the iverilog that PATH gives. Icarus 13 takes no
array parameters and reads a string localparam as bits, and our first code walk
silently applied only the codes 00 and 01. The walk is now an array variable, and the
testbench withholds its end marker unless every one of the 16 steps between codes
was applied.

Decoder flow
------------

The stock flow routes the decoder in 80 to 88 s of wall time with one thread
(``python3 -m tauna.flow_bench`` and ``signoff sim signoff/tauna.toml flow``, before
commit 93dc58f), of which the steps take 33 to 35 s (clock tree synthesis alone 11 to 12 s, with no
clock). Both corners are timed with the one set of extraction rules that the
platform has, so the slow and fast runs read the same SPEF. The flow's own drc
target, which runs the kit's KLayout deck on the routed decoder alone, was run once
on a scratch flow run before commit 93dc58f and reported 15 density and fill errors
(13 with the flow's fill). route_violations does not count them, since fill is done
on the whole chip, and CI does not run that target. The virtual clock of 10 ns and the 2 ns input and 1 ns output budgets in
flow/mode_decoder/constraint.sdc are our own, for a tester that changes tm0 and tm1
at most once a vector.

Headroom fault
--------------

The second circuit fault was to be a slip that keeps the stage biased but uses up its
output headroom, so that the refitted model's ip1db_dbm falls below -22 dBm. We
retyped Rload (xrload, 8.7 ohm) at several values and ran the power and model benches
at tt on the schematic (``signoff sim`` with ``--schematic``, a scratch configuration
with the model bench):

.. list-table::
   :header-rows: 1

   * - xrload
     - Times nominal
     - M1 current (mA)
     - Drain (V)
     - Gain (dB)
     - ip1db (dBm)
   * - w=23u l=0.5u (design)
     - 1
     - 12.14
     - 1.008
     - 10.78
     - -6.40
   * - l=1.5u
     - 3
     - 12.08
     - 0.872
     - 10.08
     - -7.50
   * - w=5u
     - 4.6
     - 11.93
     - 0.638
     - 8.70
     - -9.34
   * - l=2.5u
     - 5
     - 12.01
     - 0.738
     - 9.44
     - -8.95
   * - w=4.5u
     - 5.1
     - 11.87
     - 0.588
     - 8.13
     - -8.57
   * - w=4u
     - 5.75
     - 11.76
     - 0.529
     - 7.21
     - -6.60
   * - l=3u
     - 6
     - 11.96
     - 0.672
     - 9.00
     - -9.41
   * - l=3.5u
     - 7
     - 11.90
     - 0.608
     - 8.37
     - -8.98
   * - w=3u
     - 7.7
     - 11.17
     - 0.377
     - 4.74
     - -2.88

On the extracted core at tt (the model bench on a patched copy of the tree of commit
93dc58f), l=3u gave -9.25 dBm from the model and -9.25 dBm from the transistors, with S21 at 4 GHz of 8.58 dB and 11.96 mA in M1. The drain's DC drop
first puts M2 at the edge of triode, where it still passes M1's current, and the
stage loses gain about as fast as it loses output swing. By the time M1 itself runs
out of drain voltage the gain has collapsed, so the input 1 dB point moves by 3 dB at
most and then rises again. No such slip comes within 12 dB of the limit, and the
fault stays on the pending list with these figures.

Two more kinds of slip were tried, each on a patched copy of the tree of commit db4a774
with ``signoff sim signoff/tauna.toml power model --corner tt --schematic``. Gain is
the transistors' S21 at 4 GHz and ip1db the refitted model's ip1db_dbm, both on the
schematic; the design reads 10.78 dB and -6.40 dBm in the runs of the table above.

M2 typed narrower (xm2 w, ng=100 kept). Its VGS rises and takes the drain voltage of
M1, which is the headroom of the cascode's lower device:

.. list-table::
   :header-rows: 1

   * - xm2 w
     - M1 current (mA)
     - Drain (V)
     - Gain (dB)
     - ip1db (dBm)
   * - 84u
     - 11.20
     - 1.023
     - 9.53
     - -7.27
   * - 56u
     - 10.34
     - 1.036
     - 8.06
     - -8.34
   * - 42u
     - 9.45
     - 1.050
     - 6.26
     - -7.45
   * - 33.6u
     - 8.60
     - 1.064
     - 4.37
     - -5.49
   * - 28u
     - 7.90
     - 1.075
     - 2.69
     - -4.02
   * - 16.8u
     - 6.66
     - 1.094
     - -1.01
     - -1.41

The current falls as soon as M1 leaves saturation, since the mirror fixes its VGS and
not its current, so below half width the slip no longer keeps the stage biased. Its
best point, 56u, reads -8.34 dBm.

Rshunt typed longer (xrshunt l, 300 ohm nominal), which raises the load's real part
and so the drain swing for a given current, with no DC change:

.. list-table::
   :header-rows: 1

   * - xrshunt l
     - Gain (dB)
     - ip1db (dBm)
   * - 6u
     - 11.97
     - -7.35
   * - 10u
     - 12.26
     - -7.61
   * - 20u
     - 12.49
     - -7.83

M1 carried 12.13 mA and the drain sat at 1.006 V in all three.

Why none comes near: at the design point the output 1 dB point is -6.40 + 10.78 - 1 =
3.4 dBm, 0.47 V peak or 9.3 mA peak into 50 ohm against 12.1 mA of bias, so the stage
compresses where its signal current nears its bias current, not at a voltage knee. For
ip1db_dbm to reach -22 dBm at about 10 dB of gain, the stage would have to compress
at an output near -13 dBm, some 70 mV peak at rfout, a swing about six times smaller
than now at every node, so the DC operating point would have to sit that close to a
knee while keeping its gain. With Rload or M2 retyped, the small-signal gain has
already fallen by as many dB as the compression point before the knee comes that
close. With Rshunt retyped, the 50 ohm port sets most of the load's real part, so the
gain rises by 1.7 dB at most and ip1db falls by about as much. The three kinds of slip, 17 values in all, reach -9.41 dBm
at best (Rload l=3u), 12.6 dB short of the limit.

Starving M1 is the other way to bring the compression point down, since the stage
compresses near its bias current. M3, the mirror's reference, was typed 10 and 30
times too wide (xm3 w=67.2u and w=201.6u), and the power and model benches ran at tt
on the schematic (``signoff sim signoff/tauna.toml power model --corner tt
--samples 0 --schematic`` on patched copies of the tree of commit 2e8494c):

.. list-table::
   :header-rows: 1

   * - xm3 w
     - M1 current (mA)
     - Gain at -30 dBm (dB)
     - Gain at 0 dBm (dB)
   * - 67.2u (10 times)
     - 0.73
     - 1.06
     - 5.00
   * - 201.6u (30 times)
     - 0.154
     - -10.67
     - 4.27

The starved stage expands instead of compressing: the tone's own rectification
lifts M1's mean current, by 3.94 and 14.94 dB of gain at 0 dBm, and the model bench
stops with "the sweep never compresses by 1 dB", as it must. The design review
(third round, P6) records an earlier pair of such runs with 1.44 and 0.56 mA and
+1.9 and +6.3 dB. No slip moves the model's ip1db_dbm to the limit, so the circuit
fault that must move a model figure is a load slip that the refitted model follows,
caught by the model's own S21 (the model against the transistors, below).

The stage in its package
------------------------

Until commit e934a7b every bench's board tied the core's vss to the ideal ground,
brought rfin and rfout to the 50 ohm ports through their pads alone, and gave the
bond wires their loss as a parallel resistor. benches/package.spice now holds the
stated package (architecture, Package): M1's source on one 0.7 nH wire (lbond), vss on
two 0.7 nH down-bonds in parallel (lvss, 0.35 nH), vdd on 1 nH, and 0.5 nH between
each RF pad and its port. Every wire has its DC resistance (50 mohm per nH) and the
loss that gives Q = 10 at 4 GHz in series. That loss sits across a small inductor
that shorts it below about 100 MHz, so the DC drops stay those of the metal.

On this board the stage as it was read S21 of 8.42 to 11.91 dB at tt, a ripple of
3.49 dB, S11 at most -10.50 dB and S22 at most -8.61 dB (``signoff sim
signoff/tauna.toml sparam --corner tt`` on the extracted core, working tree before
the re-centring). The same extracted deck at ss_hot, in a scratch script (not kept) that
edits the deck signoff writes, read S21 from 7.86 dB, S11 -9.81 dB and S22 -8.16 dB. With
vss on one down-bond, K fell to 0.94 at tt and 0.84 at ff_cold, both near 2.4 GHz
(same script, extracted).
On the schematic at tt, S21 peaked near 3.2 GHz and fell by 3 dB to 4.9 GHz, while S11
was still lowest near 4 GHz.

The same scratch script searched C1, C2, Rshunt, Rload, Lg, Lb and Lload on the
extracted netlist, one value at a time in steps of 12% down to 1.5%, keeping the
worst of the margins to S21, ripple, S11, S22 and K at tt, ss_hot and ff_cold, and
K at tt and ff_cold with one down-bond. M1's current stays at 12.1 mA, since the
mismatch row already reads 13.11 mA against 14 mA. The rounded result:

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - Now
   * - C1
     - 30 um, 1.35 pF
     - 33.5 um, 1.69 pF
   * - C2
     - 24 um, 0.86 pF
     - 19.6 um, 0.58 pF
   * - Rshunt
     - 2 by 2 um, 294 ohm
     - 2 by 2.2 um, 319 ohm
   * - Rload
     - 23 by 0.5 um, 8.7 ohm
     - 27 by 0.5 um, 7.4 ohm
   * - Lg
     - 3.5 nH
     - 2.8 nH
   * - Lb
     - 3.8 nH
     - 7.1 nH
   * - Lload
     - 2.9 nH
     - 2.9 nH

Lb alone at 7.1 nH took K with one down-bond at ff_cold from 0.84 (2.4 GHz) to 1.23
at the end of the sweep, and Lg, C1 or the output parts alone did not (scratch
script, earlier extraction with the new values typed in). Lb and C1 resonate near
2.2 GHz at the old values and near 1.45 GHz at the new ones (by hand), and K's dip
sat near the first, where the stage still had gain and its input was mismatched.
Moving that resonance further below the band was enough, so the ground return got
no damping of its own.

On commit e934a7b (``signoff sim signoff/tauna.toml sparam`` and ``stability`` at each
corner, with ``--at lbond=0.6n,0.8n`` and ``--at lvss=0.7n``, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 min (dB)
     - Ripple (dB)
     - S11 max (dB)
     - S22 max (dB)
     - K min
     - S21 min, lbond 0.8 nH (dB)
     - S11 max, lbond 0.8 nH (dB)
     - K min, one down-bond
   * - tt
     - 9.24
     - 2.04
     - -11.25
     - -9.56
     - 1.225
     - 8.77
     - -10.27
     - 1.203
   * - ss_hot
     - 8.79
     - 2.11
     - -11.22
     - -9.07
     - 1.196
     - 8.34
     - -10.36
     - 1.178
   * - ss_cold
     - 9.40
     - 2.10
     - -10.99
     - -8.91
     - 1.200
     - 8.92
     - -9.98
     - 1.182
   * - ff_cold
     - 9.44
     - 1.91
     - -11.50
     - -8.78
     - 1.259
     - 8.97
     - -10.46
     - 1.232

At lbond 0.6 nH S21 is 0.5 dB higher and S11 1 dB lower at every corner. K has its
lowest value at the sweep's upper end (20 GHz) at every corner. A scratch sweep to
60 GHz on the earlier extraction with the new values typed in read K of at least
1.12 at tt and ff_cold, with either vss return, although the lumped wires mean little
there. The noise figure, extracted, is at most 2.16 dB (ss_hot) and 1.56 dB at 4 GHz and
tt (``signoff sim signoff/tauna.toml noise`` at each corner on the working tree of
commit e934a7b).

Rload into the rfout column
---------------------------

Rload widened to 27 um at its old place reached over the Metal5 column that takes
rfout up to the through tap, and the via stack on its vdd head shorted the two, so
extraction refused the core ("the ports rfout and vdd are shorted"). Rload moved 4 um
to the left, where its left edge is where it was before it widened. ``signoff run
signoff/tauna_core.toml --only drc,lvs`` then passed.

Isolation read against the die's vss
------------------------------------

The isolation bench solves for the transfers from each pad to det_in. On the package
its first run read 26.5 dB for the idle through tap and 13.6 dB for the idle reference
tap at tt, against 45 dB. The voltages were taken from the board's ground, while the
die's vss now moves with the current in its down-bonds, and the detector's gate sees
det_in against vss. With every voltage of the solve taken from the die's vss the
extracted core reads 69.2 and 54.7 dB, with transfers of 0.749 for both taps (``signoff sim
signoff/tauna.toml isolation --corner tt``, tree of commit e934a7b).

The loading bench still drives the core's pads from an ideal source, since it
measures the capacitance that the test circuitry adds on the die, which the package
does not change.

With the package and the three spread rows, ``.ci/run`` in a fresh clone of commit
ddd2c34 with an empty HOME took 1204 s on 8 cores and ended in SIGNOFF PASS on both
configurations.

Loopback constant on the package
--------------------------------

With K = -0.2444 dB from the old board, the loopback error of the extracted core on
the package read
-2.97 dB at tt, -2.56 dB at ss_hot, -2.78 dB at ss_cold and -3.30 dB at ff_cold
(``signoff sim signoff/tauna.toml loopback`` at each corner on the tree of commit
e934a7b), against 2 dB. The taps read the die's pads while S21 is taken at the
package pins, and the RF wires and pads now lie between the two. K absorbs that
difference at tt and is now 2.721 dB (``make calibrate``, its second step on the log
of that tt run). The same runs' readings with the new K give -0.34 to 0.41 dB over
the corners, a spread of 0.74 dB against 0.37 dB on the old board. With the source wire at 0.6 and 0.8 nH the error at
tt reads 0.32 and -0.27 dB (``signoff sim ... loopback --corner tt --at
lbond=0.6n,0.8n``, commit 53a1cf2).

``make calibrate`` used to stop on signoff's exit status, which is not zero while
the loopback row misses, so it could not re-derive the K that makes the row hold. It
now leaves that status aside, and derive_k.py still refuses a log without its four
readings.

The model against the transistors
---------------------------------

Until commit 2e8494c the model bench bisected v_sat until the tanh law's 1 dB point
equalled the transistors', took gain_db from the sweep's lowest point and scaled
the model so that its S21 at 4 GHz was gain_db, so its rows agreed with the
transistors by construction. The law is now fitted by least squares over every
sweep point compressed by up to 3.5 dB, and the model's 1 dB point, its S21 across
the band and its noise figure across the band are read from the compiled model's
own runs and set against the transistors' as own rows. Three failures came out of
that.

- tanh alone could not follow the sweep. On the extracted core's sweep at tt (the
  model bench of ``make iip3`` on the tree of commit 53a1cf2, refitted in a scratch
  script, not kept, that called the fit functions), the least-squares tanh missed by
  0.12 dB rms and by 0.2 dB near 1 dB of compression, and its 1 dB point came out at
  -7.11 dBm against the transistors' -6.43 dBm. The stage holds its gain longer and
  then bends harder than tanh. The law is now v_sat tanh(u + knee u^3) with u the
  small-signal amplitude at the load over v_sat. knee = 0 is tanh, and knee is held
  below 1/3, where the cubic term would vanish and the law would expand at small
  signals. On the same sweep it fits to 0.019 dB rms with knee 0.21, and its 1 dB
  point is -6.34 dBm. A Rapp amplifier of smoothness 3 bends harder than the law
  can, and its 1 dB point comes out 0.4 to 0.6 dB low; tests/test_model_fit.py keeps
  that case as a listed miss.
- One noise voltage could not follow the noise figure across the band. In series
  with the port voltage it adds vn^2 / (k T0 Z0 \|1 + S11\|^2) to F - 1, which follows
  the input match, so the model's figure rose from 1.19 dB at 3.1 GHz to 1.85 dB at
  4.9 GHz while the transistors' .noise is U-shaped, 1.63 dB at 3.1 GHz, 1.56 dB near
  3.7 GHz and 1.75 dB at 4.9 GHz: 0.44 dB apart at 3.1 GHz (model against extracted
  core, the two noise decks of that same ``make iip3`` model bench run on the tree of
  commit 53a1cf2; the transistor deck was run again by hand from its folder, because
  both decks had written the same noise_band.txt). The model now holds a noise voltage and an
  uncorrelated noise current into the port, as the architecture's Model section
  describes. From a 50 ohm source the current adds in^2 Z0 / (4 k T0) at every
  frequency, and both are fitted by least squares, neither negative, to the
  transistors' figure from 3.1 to 4.9 GHz. Each noise deck now writes a table of its
  own name.
- Under the Rshunt slip the band shape ran away. With the slip planted in a copy of
  commit 332084c (``signoff sim signoff/tauna.toml model --corner tt --samples 0``,
  extracted core), the fit at tt put the first band-pass section at 1.22 GHz with a Q
  of 1.1e56: far from the fitted window a section of any Q only tilts the response in
  dB, so nothing held the Q, and the compiled model would have held a resonator of
  1e-66 F. The centres are now held between 1 and 15 GHz and the Qs between 0.2 and
  10. Under the slip the first section sits at those bounds (1 GHz, Q 10) at every
  corner and the model still follows the transistors' S21 within 0.27 dB in band.

The drawing script placed the peak pin label just right of Rshunt's upper head,
which for the 20 um slip landed off the via that carries the net, and LVS of the
slipped copy refused the port peak. The label now sits on the centre of that via;
the slipped copy then passed DRC and LVS (``signoff run signoff/tauna_core.toml
--only lvs,drc``), as did the design.

The own rows at each corner (``signoff sim signoff/tauna.toml model --samples 0 -j 4``
on the working tree that became commit 2e8494c, extracted core; differences are the
model's less the transistors'):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model ip1db (dBm)
     - Transistors' ip1db (dBm)
     - S21 in band, largest difference (dB)
     - Noise figure in band, largest difference (dB)
     - Model's lowest S21 in band (dB)
   * - tt
     - -6.33
     - -6.43
     - -0.21
     - -0.09
     - 9.26
   * - ss_hot
     - -6.84
     - -6.88
     - -0.14
     - -0.12
     - 8.82
   * - ss_cold
     - -7.25
     - -7.27
     - -0.22
     - -0.08
     - 9.42
   * - ff_cold
     - -6.49
     - -6.65
     - -0.25
     - -0.07
     - 9.46

With tests/faults/rshunt_width_slip.patch applied to a copy of the same tree (the
same command), the model's lowest S21 in band read 2.17 dB at tt, 2.15 dB at ss_hot,
2.51 dB at ss_cold and 1.89 dB at ff_cold, against 2.26, 2.18, 2.77 and 1.99 dB from
the transistors, so the row model_s21_min fails at every corner while the model
still follows the slipped stage (its 1 dB point within 0.03 dB, S21 within 0.27 dB
and noise within 0.24 dB of the transistors'). Each corner's model bench took 82 to
137 s. In CI the fault's run puts the four corners side by side: the faults check of
``.ci/run`` in a fresh clone of commit 426f281 with an empty HOME took 222 s against
7 s before, and the whole run 1503 s on 8 cores, inside the 30 minutes, ending in
SIGNOFF PASS on both configurations with nothing pending.

The two-tone of the transistors (``make iip3-transistors`` on the tree of commit
2e8494c: tones at 3.95 and 4.05 GHz, -30, -25 and -20 dBm each, on the extracted core
at tt with the header and netlist of the model bench's own tt run) reads an input IP3
of 4.84 dBm, 5.15, 4.97 and 4.39 dBm at the three levels, with a product slope of
3.14. The model fitted in the same run (``make iip3``, same tones and levels) reads
4.19 dBm, 4.35 to 3.97 dBm, with a slope of 3.07, so the model's IP3 is 0.65 dB
below the transistors'. The knee term is what brings them this close: the tanh law
fitted by least squares had a cubic term about twice as large, and the earlier tanh
forced through the 1 dB point read 2.6 dBm. Both extrapolations lean a little with
level, the transistors' more, since the products at -20 dBm already hold fifth-order
parts.

A transistor deck run by hand outside ``signoff`` stops on "Unknown model type
psp103va", since the kit's MOS models are OSDI modules that signoff's start-up file
loads. scripts/iip3.py therefore loads every module under the kit's ngspice/osdi
folder with ``pre_osdi`` in its own decks, and includes the header and netlist that
the model bench wrote.

Two planted faults drawn side by side
-------------------------------------

With the Rshunt slip, two planted faults of signoff/tauna.toml rebuild the drawn
core, and signoff builds them in parallel. ``.ci/run`` in a fresh clone of commit
0fc5ffe ended in SIGNOFF FAIL (rc 2): the build of no_lb_bypass stopped in the kit's
PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'". The
library writes each PCell module to a file of fixed name in the temporary folder,
imports it and deletes it, so a second drawing running at the same moment deletes
the first one's file. The two CI runs before it (commits 426f281 and 6ba0c83) had
passed with the same two faults, and nine drawings run three at a time by hand did
not hit the window. scripts/draw_core.py now gives each run a temporary folder of its
own before it loads the library; the drawn core is unchanged (same cells, shapes,
labels and areas as before the change).

Inductors on a constant-Q law
-----------------------------

The spirals and wires had one loss law, their 4 GHz series loss held down to DC, and K
and the flatness rested on it. How a spiral's loss falls below the band and rises above
it is not known here, so models/inductor_q10.spice took a second law (commit 3c24ec4):
a DC resistance and R-L sections fitted to a Q near 10 from 10 MHz to 20 GHz, chosen by
the parameter inductor_law through the whole IP. On that law the damping of Lb at the
Lb-C1 resonance fell, K's lowest point sat near 1.9 GHz, and the ripple grew.

We took the stage back to both laws in steps. Each step ran ``signoff sim
signoff/tauna.toml sparam``, ``noise`` and ``stability`` with ``--samples 0`` on the
extracted core in the package, all four corners, in a copy of the tree with that step
alone added. The worst corner is given, K with vss on one 0.7 nH down-bond.

.. list-table::
   :header-rows: 1

   * - step
     - S21 min
     - ripple
     - ripple, constant Q
     - S11 max
     - NF max
     - K to 20 GHz, constant Q
   * - every pin bonded, wire loads, Lg 2.8 nH, Lload 2.9 nH
     - 8.69 (ss_hot)
     - 2.16
     - 2.78 (ss_cold)
     - -11.00 (ss_cold)
     - 2.19
     - 1.121 at 1.82 GHz (ss_cold)
   * - Lb's cold end through 30 ohm
     - not read
     - not read
     - not read
     - not read
     - not read
     - 1.245 at 20 GHz
   * - Lg 2.6 nH
     - 8.59 (ss_hot)
     - 1.69
     - 2.20
     - -11.35
     - 2.47
     - not read
   * - Lload 2.95 nH (commit d2c681e)
     - 8.60 (ss_hot)
     - 1.74
     - 2.26 (ss_hot)
     - -11.37 (ss_hot)
     - 2.47 (ss_hot)
     - 1.255 at 20 GHz (ss_hot)

The 30 ohm rppd sits between Lb's cold end and its bypass (vbias), so Lb is damped at
every frequency whatever its own loss, and the dip near 1.9 GHz is gone on both laws. It
is a shunt loss at the input, and the noise figure at 4 GHz (tt) rose from 1.57 to
1.81 dB. Lg then went from 2.8 to 2.6 nH to take the ripple on the constant-Q law back
under 2.5 dB, and Lload from 2.9 to 2.95 nH for a little more S21 at ss_hot with the
0.8 nH source wire (8.101 to 8.112 dB), at the cost of 0.03 dB of S22 at its worst corner
(-8.484 to -8.450 dB). The last row was repeated on commit f9376f3 with the same command: S21 8.597 dB
(ss_hot), S11 -11.37 dB, S22 -8.450 dB (ss_cold), ripple 1.739 dB, S21 with the 0.8 nH
source wire 8.112 dB (ss_hot), and on the constant-Q law S21 8.450 dB, S11 -11.15 dB and
ripple 2.265 dB (ss_hot). NF is 2.465 dB at most (ss_hot) and 1.806 dB at 4 GHz (tt). K
from 10 MHz to 20 GHz is at least 1.175 on the first law and 1.255 on the second (ss_hot),
where the rows ask for 1.1.

Every pin bonded and wires to the spirals
-----------------------------------------

The datasheet gave tin, tm0, tm1, vdet, imon and iref a bond wire each, which no bench
had. tin carries the 4 GHz tester tone. The package subcircuit now bonds every pin with
1 nH, and tin's 80 fF pad moved into it with the others. The top level also carries
10 fF on tee, gate, vb, drain and peak for the runs of about 100 um of 10 um TopMetal2 to
the spirals beside the core. Both are in the first row of the table above. The tone
now passes a wire, and K was taken again once the loopback windows had changed as well
(``make calibrate`` on commit 130c95b): 2.756 dB against 2.721 dB.

Stability swept past the gain
-----------------------------

K was still falling at the 20 GHz end of the sweep (1.18 to 1.26). The sweep now runs to
80 GHz. K never turns there: on every corner, both laws and both down-bonds its lowest
value is 1.0145 to 1.0156 at 79.4 GHz (``signoff sim signoff/tauna.toml stability
--samples 0`` on commit b702231). We read why in the ss_hot deck with vss on one
down-bond, rerun by hand with a few more measures: S21 is -4.2 dB at 20 GHz, at most
-3.9 dB above it (at 23.4 GHz) and -15.4 dB at 40 GHz, where K is 1.031, and the
Edwards-Sinsky factor's lowest value is 1.004 at 79.4 GHz. Above 40 GHz the lumped wires
and spirals hold only their fixed loss, so the two-port tends to a lossless passive
network, whose K is 1. The rows on the whole sweep keep K above 1, and two own rows ask
for 1.1 from 10 MHz to 20 GHz on both laws, where the stage still has gain. K falls
steadily above 8 GHz, so those rows read the 20 GHz end.

A cascode gate node for S22, not taken
--------------------------------------

M2's gate on a node of its own (vcas, 10 kohm rppd from vdd and 10 pF cmim to the die's
vss) lets the cascode's gate impedance shape the output. We ran ``signoff sim
signoff/tauna.toml sparam --schematic --samples 0`` on the circuits of commit d2c681e
with and without it:

.. list-table::
   :header-rows: 1

   * - row, worst corner
     - M2's gate on vdd
     - M2's gate on vcas
   * - S21 min
     - 9.042 (ss_hot)
     - 8.784 (ss_hot)
   * - S22 max
     - -7.810 (ff_cold)
     - -8.449 (ff_cold)
   * - S21 min, 0.8 nH source wire
     - 8.509 (ss_hot)
     - 8.263 (ss_hot)
   * - S21 min, constant Q
     - 8.899 (ss_hot)
     - 8.646 (ss_hot)
   * - ripple, constant Q
     - 2.002 (ss_hot)
     - 2.160 (ss_cold)

S22 gains 0.6 dB on the schematic, and S21 loses 0.25 dB on every case. On the extracted
core S21 with the 0.8 nH source wire is 8.11 dB at ss_hot, so that loss takes it under
the 8 dB of the specification, while S22 already holds on the extracted core (-8.45 dB).
M2's gate stays on the die's vdd.

Warnings from the follower's bias pair
--------------------------------------

Every deck logged "V(i1,c) voltage is greater than specified by vmax" from the rppd of the
detector's follower reference (X23 of the extracted core), four to forty times a run. The
rppd's vmax is 9.9e9 V, so this was no circuit voltage. When idle, follower_bias and
follower_low reach vdd and vss only through MOS channels, which carry nothing at the
operating point's zero first guess, and the first direct Newton step threw the pair far
off. A 10 Mohm resistor to vss on the pair removed the warning in a hand-run deck, but
would draw current when idle, and a PMOS pull-up on follower_low did not remove it.
The benches now start the operating point with gmin stepping (``.option noopiter``).
``signoff sim`` of sparam, power, noise and monitor at tt gave the same figures to the
last printed digit with and without the option, and no warning with it.

The model compared where it was not fitted
------------------------------------------

The model's comparison rows read the same points that its fits had read, so a row
such as model_nf_band could only repeat the fit's own residual. The fits now read
the odd multiples of 50 MHz (3.15, 3.25 GHz and so on) and the comparisons the points
100 MHz apart between them (3.1, 3.2 ... 4.9 GHz, 4 GHz among them). The noise figure is
also compared from 2.5 to 3.0 and 5.0 to 5.5 GHz, outside the band that its fit
reads. What a fit did read is printed as a fit residual under a name that says so.

Three changes to the model came with it.

- The output is no longer a fixed 50 ohm source. A drain current drives a parallel R,
  L and C and then a series C and L to the pin, like Rshunt, Lload and C2 with the
  output wire, and that network is fitted to the transistors' S22. The S-parameter
  decks of both the model and the transistors then run .ac at 4 GHz with port 2 set to
  25 and 100 ohm (VSWR 2 either side), and the bench refuses a load case that differs
  by more than 0.01 dB from the gain that the same run's S21 and S22 give.
- The compressive law acts at the gate, ahead of the band shape and the output
  network. The transistors' input 1 dB point moves with frequency much more than S21
  does: at tt it is -7.53 dBm at 3.1 GHz, -6.00 dBm at 4 GHz and -4.30 dBm at 4.9 GHz,
  while S21 is 10.44, 10.33 and 9.05 dB. A law on the output amplitude would move the
  1 dB point only with S21, so it would read about -6.1 dBm at 3.1 GHz, some 1.4 dB
  away from the transistors (worked from these figures, not run). M1's gate swing
  follows the input network's voltage gain, which is highest low in the band.
- The noise has three uncorrelated sources, a current into the port, a current into
  the tee node (the shunt inductor's loss and the bias network) and a voltage added to
  the gate's. Each has its own frequency law through the fitted input network. At all
  four corners the fit leaves the port current at zero.

Each corner's figures (``signoff sim signoff/tauna.toml model model_small_signal
--samples 0 -j 2`` on the working tree that became commit 130c95b, extracted core;
differences are the model's less the transistors', in dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 dB point at 3.1 and 4.9 GHz
     - 1 dB point at 4 GHz (fit residual)
     - S21 in band
     - NF in band
     - NF outside
     - gain into 25 ohm
     - gain into 100 ohm
   * - tt
     - -0.34
     - 0.11
     - 0.043
     - -0.052
     - -0.207
     - -0.026
     - 0.016
   * - ss_hot
     - 0.23
     - 0.05
     - 0.048
     - -0.062
     - -0.240
     - -0.028
     - 0.019
   * - ss_cold
     - 0.34
     - 0.03
     - -0.053
     - -0.043
     - -0.168
     - -0.030
     - 0.021
   * - ff_cold
     - -0.74
     - 0.16
     - 0.039
     - -0.042
     - -0.188
     - -0.025
     - 0.016

The largest miss is the 1 dB point at 3.1 GHz at ff_cold, -8.04 dBm against -7.30 dBm.
The model's S22 is within 0.016 of the transistors' on the held-out points in band,
which moves the gain into any load on the VSWR 2 circle by at most 0.045 dB more than
the transistors' gain moves.

The law's two edge sweeps are short: -30 dBm and three levels 3 dB apart that bracket
the transistors' 1 dB point by at least 1.5 dB at every corner. The 4 GHz sweep went
from 16 levels of 4 ns to 10 levels of 3 ns, dropping 0 dBm (4.0 to 4.6 dB compressed,
past what the law's fit reads). On the four corners its levels moved by 0.003 dB at
most and the transistors' 1 dB point by 0.007 dB at most (the model bench of commit
fb480e6 against that of the working tree above, same command).

model_s21_min and the load-slip fault now read a light bench, model_small_signal. It
takes the small-signal gain from a transient at -30 dBm and the S-parameters, refits
the response and runs the model's own S-parameters. Its gain_db is 0.003 to 0.004 dB
below the full bench's, which takes the fitted law's small-signal end. The four corners
took 23 s of CPU with the slip planted,
against 310 s for the full model bench at the four corners on commit fb480e6. With the
slip the model's lowest S21 in band read 1.73 dB (ff_cold) to 2.46 dB, so
model_s21_min still fails at every corner.

Loopback windows of 8 tone periods
----------------------------------

The loopback transients were the longest runs of CI. The tone now starts at 3 ns and
the switch at 110 ns, each reading averages 2 ns (8 periods), and the run stops at
258 ns instead of 320 ns. We measured the settling on decks that signoff had written
for the new bench (ngspice alone, switch moved to 250 ns, run to 450 ns, vdet averaged
over one period):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled to 1% of Vr - V0 after the tone (ns)
     - Settled to 1% of Vr - V0 after the switch (ns)
     - Reading 105 ns after the tone, against settled
   * - tt
     - 88.7
     - 121.6
     - -0.38%
   * - ss_hot
     - 100.1
     - 135.4
     - -0.75%
   * - ss_cold
     - 101.4
     - 81.5
     - -0.80%

Vr is read from 105 ns after the tone and Vt from 145 ns after the switch, and
tests/test_loopback.py holds the deck's windows to those settling times.
Against the 320 ns bench (``signoff sim signoff/tauna.toml loopback --corner CORNER
-j 1``, eight runs at once, on commit fb480e6 and on it with the new windows), the
readings moved by 0.38% at most (Vr - V0 at ss_hot), the rfin and rfout amplitudes by
0.02% and the loopback error by 0.02 dB at most, at tt, ss_hot, ss_cold and the first
two mismatch samples. One run took 148 s of CPU against 170 s, for 27,037 time points
against 33,471 at tt. The step is set by the truncation error and not by the 10 ps
limit: with a 25 ps limit a tt run took 163 s and moved Vr - V0 by 1.7%, and a 1 Tohm
shunt on every node changed neither the time points nor the CPU time.

CI time on eight cores
----------------------

``.ci/run`` of commit 8ad7bce in a fresh clone with an empty HOME, nothing else of ours
running, passed in 782 s on 8 cores, with SIGNOFF PASS on both configurations. Its
processes took 5232 s of user and 52 s of system CPU time (``/usr/bin/time -v``), 88
CPU-minutes, against about 224 CPU-minutes and 33 minutes that the review found for a
clone of commit bfb9187. The stages,
from the times of the files that each one wrote:

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
   * - packages, decoder netlist and model
     - 6
   * - drawing the core
     - 1
   * - pytest and the layout-rule script
     - 22
   * - both configurations side by side
     - 753
   * - of which the spec check of tauna
     - 732
   * - of which the faults check of tauna
     - 20
   * - of which the checks of tauna_core
     - 65

CPU time was taken for the whole run only. The loopback bench is still the longest
run: 24 transients of about 150 s of CPU each when eight run at once (loopback
windows above), some 60 CPU-minutes, two thirds of the whole. The load-slip fault now runs the light model bench, 23 s of CPU over the four
corners. We did not find why that clone took 224 CPU-minutes. The loopback
windows (22 s of CPU a run) and the light bench (about 290 s over the four corners)
account for about 14 of them, and the rest was not repeated on that commit.

``make typical``, which ``make`` runs, now starts the benches side by side, the
loopback and the model bench first. In the same clone it took 141 s of wall time and
367 s of CPU, against about 115 s for the loopback bench alone.

Rail clamp
----------

The clamp is an RC trigger (0.97 Mohm rppd, 1.95 pF) into three inverters and a 1200 um
sg13_lv NMOS from vdd to vss. A 2 kV HBM zap from vdd to vss (100 pF, 1.5 kohm, 7.5 uH,
die unpowered in its package) peaks at 1.22 A near 19 ns and decays in about 145 ns. The
row reads vdd to vss over the whole discharge, to 1.5 us, because a clamp that lets go
early leaves the rest of the 100 pF's charge on the 15 pF decap.

- A trigger of about 0.1 us let go and vdd reached 6.03 V at 438 ns. About 0.47 us held
  until 1.5 us but vdd crept to 2.30 V there. About 0.94 us read 1.72 V, and the RC was
  doubled from there for margin (1.5 to 2.3 us over the corners).
- A strong last pull-down (6 by 0.13 um) on the big gate switched the clamp off within
  nanoseconds after a 1 us supply ramp. The 1 nH vdd wire kicked vdd up, the trigger fired
  again, and the clamp oscillated on the supply for good, 0.24 A on average 25 us later at
  tt. A 0.5 by 2 um pull-down turns it off more slowly, and the clamp then draws 0.079 uA.
- A trigger this long conducts on a fast supply ramp, 14.2 mA at tt and 20.6 mA at ss_hot
  for 10 us. The datasheet therefore states 20 us as the fastest ramp.

Each of these ran the clamp of commit 32c7b32 with that one value changed in a copy
(``signoff sim signoff/tauna.toml hbm_vdd`` or ``powerup --at tramp=...`` at the corner
named). On commit 32c7b32 itself
(``signoff sim signoff/tauna.toml hbm_vdd powerup --samples 0``) the zap reads 1.72 V at tt,
the 20 us ramp draws 1.18 mA at most (ss_hot) and the clamp leaks 0.099 uA at most
(ss_hot). The trigger resistor typed with w and l swapped (the planted fault) reads
6.83 V at tt.

The clamp is drawn as a cell of its own by scripts/draw_clamp.py and signed off through
Magic in its own configuration. The 1900 um trigger resistor is 20 straight pieces of 95 um
in series, in the schematic as in the drawing. The extra heads were not simulated apart; the
zap reads 1.722 V at tt on the extracted clamp as on the schematic. The big NMOS is four kit
cells of 30 fingers under one Metal1 gate line, and vdd and vss run as TopMetal1 rails across
the whole cell for the zap's 1.22 A. Only the rails were sized for that current: the vias, the source
and drain sheets and the fingers' strips were not checked against a pulse rating, which the
project's layout-rule script does not hold. On the whole IP with the extracted clamp
(``signoff sim signoff/tauna.toml hbm_vdd powerup`` on commit e5af1d5) the 20 us ramp draws 1.31 mA at most
(ss_hot).

Pin protection
--------------

Every pad but src carries the kit's diodevdd_2kv and diodevss_2kv. Their 8.3 and 5.7 ohm of
series resistance leave a zapped pad near +12 V or -8 V, so a series rppd separates each
pad from the devices behind it. The DC pins (tm0, tm1, iref, vdet, imon) have a second kit
pair on the core side of 200 ohm to 1 kohm. The kit's small diodes were tried there first.
With dantenna on the core side of tin and the DC pins, the monitor bench's transient stopped with
"timestep too small" at 0.27 ns (whole IP, schematic protection, tt), with Gear
integration, gmin 1e-10 or a 1 Tohm rshunt alike, and ran once the dantennas were left out.
On the tap feeds and tin only a dpantenna stays, so that the resistor in series can stay
small: 100 ohm ahead of each tap switch, sized against the tap transfer's margin at ss_cold,
and 10 ohm ahead of S_inj, in series with its 16 ohm and the tester's 50 ohm.

The HBM bench zaps one pin at a time against the vss pins and against the vdd pin, each
polarity, with the protection, the clamp and the core's blocks as schematics in the package.
Its figure is the highest voltage across any sg13_lv MOS of the deck, gate to drain, source
or bulk and drain to source, over the whole discharge. On commit 5b662d5 (``signoff sim
signoff/tauna.toml hbm --corner tt --samples 0``, 28 zaps, 176 s of CPU) the DC pins read
2.67 to 2.77 V against 3.0 V. The positive zaps on rfin, rfout and tin read 12.1 V, across
the tap switches and S_inj's gate, and the negative zap on rfin 4.28 V across S_inj, whose
drain reaches rfin through Cc with no diode. The kit's small diodes carry only
microamps, so they cannot hold the tap nodes, and a full kit pair there would load the taps'
isolation and rfin's capacitance. Those three rows stay on the pending list.

The stage with its pad diodes
-----------------------------

The kit pair on rfin and rfout first went in on the circuits of commit 877bc6a, in a copy of
the tree with the pairs placed in tauna.spice (``signoff sim signoff/tauna.toml sparam noise
stability --samples 0``, extracted core). S21, S11, S22 and the ripple held, and the noise
figure at 4 GHz rose by 0.025 dB at tt, but K with vss on one down-bond fell to 0.994 at
6.9 GHz (ss_cold). We traced it on hand-run copies of that ss_cold deck:

- The rfout pair did it, and neither diode alone: with rfout's pair alone K was 0.897, with
  rfin's alone 1.158, and 55 fF from rfout to the die's vss in place of the pair gave 0.974
  (30 fF gave 1.140). The extra capacitance from rfout to the die's vss and vdd, which bounce
  on the one down-bond, carries the output back to the input (S12 at 6.9 GHz rose from
  -19.9 to -17.5 dB).
- The same pair referred to the board's ground read 1.186, and a 0.1 nH vdd wire 1.288. On the
  schematic core the pair left K at 1.168, so the drawn core's own capacitance from the drain
  and rfout to the rails takes part: leaving out drain to vdd (12.6 fF), drain to vss
  (11.5 fF) or rfout to vss (8.8 fF) from the extracted netlist gave 1.074, 1.065 and 1.050.
- M2's gate on a node of its own (10 kohm from vdd, 2 to 10 pF to the die's vss) restored
  1.145 to 1.148, but cost 0.54 dB of S21 at ss_hot on the schematic, which the 8.5 dB goal
  with the protection could not pay.
- A shorter Lload lowers the drain's impedance to the rails at 7 GHz. In the same copy, Lload
  of 2.7 nH gave K 1.123 but S22 -7.07 dB at ff_cold, and C2 of 20.5 um with it brought S22
  back to -8.36 dB with K at 1.137.

With the drawn protection cell in the whole IP (about 91 fF on rfin and rfout with its
wiring, 100 ohm ahead of each tap) Lload went to 2.8 nH, C2 stays at 20.5 um, and S_inj's
series resistor went from 10 to 5 ohm, which the rfin amplitude needed (4.47 mV at ss_hot
with 10 ohm). On the working tree that became commit 4a3871d (``signoff sim
signoff/tauna.toml`` with every bench but the loopback and the model, ``--samples 0``):

.. list-table::
   :header-rows: 1

   * - row, worst corner
     - before the protection (commit 8ad7bce, CI)
     - with it
   * - S21
     - 8.597 (ss_hot)
     - 8.559 (ss_hot)
   * - S11
     - -11.37 (ss_hot)
     - -10.49 (ss_hot)
   * - S22
     - -8.45 (ss_cold)
     - -8.90 (ff_cold)
   * - S21 with the 0.8 nH source wire
     - 8.112 (ss_hot)
     - 8.028 (ss_hot)
   * - S21 on the constant-Q law
     - 8.450 (ss_hot)
     - 8.384 (ss_hot)
   * - K to 20 GHz, one down-bond, both laws
     - 1.175 (ss_hot)
     - 1.210 (ss_hot)
   * - NF at 4 GHz, tt
     - 1.806
     - 1.863
   * - tap transfer
     - 0.716 (ss_cold)
     - 0.665 (ss_cold)
   * - rfin amplitude
     - 5.229 mV (ss_hot)
     - 4.690 mV (ss_hot)

The monitor bench, which had stopped with dantennas in the protection, passes (99.8 to
100.1%). The protection's own cost in noise figure at 4 GHz and tt is 0.052 dB (1.863 against
1.811 dB for a copy of the tree whose top level joins each pad straight to the core,
``make protection-cost`` on the circuits of commit 08b8a9c). K was re-derived at tt (``make calibrate`` on commit 4a3871d): 2.784 dB.

With the pads' diodes the model's noise, fitted from 3.1 to 4.9 GHz, fell 0.32 dB under the
transistors' outside the band at ss_hot (the model bench on commit 4a3871d), since its
three sources gave too flat a curve. A fourth source, a current into the node between Lg and
the gate capacitance, brings the worst difference outside the band to -0.208 dB and in band to
-0.041 dB at ss_hot (the model bench on commit c83a1c0).

CI time with the protection
---------------------------

``.ci/run`` of commit fbd9640 in a fresh clone with an empty HOME, nothing else of ours
running, passed in 726 s on 8 cores. Its processes took 4692 s of user and 55 s of system CPU
time, 79 CPU-minutes. The whole IP ends in SIGNOFF OPEN with its misses on the pending list,
the protection cell in SIGNOFF OPEN with its two capacitance rows, and the drawn core in
SIGNOFF PASS. The stages, from the times of the files that each one wrote:

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall time (s)
   * - packages, decoder netlist and model
     - 6
   * - drawing the core and the protection
     - 2
   * - KLayout-PEX's virtual environment and the protection's extraction
     - 23
   * - pytest and the layout-rule script on both cells
     - 64
   * - the three configurations side by side
     - 631
   * - of which the spec check of tauna
     - 614
   * - of which the faults check of tauna
     - 17
   * - of which the protection and the core, to their last report
     - 33

The HBM bench's 28 zaps at tt took 176 s of CPU in a run of their own (commit 5b662d5). The run's CPU time fell from 88 to 79
CPU-minutes against commit 8ad7bce although the HBM and clamp benches joined; we did not
split the run's CPU time by bench, so the cause was not found.

The clamp then joined the whole IP as its extracted cell. ``.ci/run`` of commit 4e82306 in a
fresh clone with an empty HOME, nothing else of ours running, passed in 1262 s on 8 cores,
with 7961 s of user and 68 s of system CPU time, 134 CPU-minutes. Its four configurations ran
side by side for 1163 s, the spec check of tauna for 1132 s. Magic extracts the clamp's
120 fingers and 20 resistor pieces one by one, and every bench of the whole IP carries them:
the loopback transients took 199 to 410 s each from their decks' times, against about 150 s
before. The run stays inside 25 minutes and 150 CPU-minutes. Simulating the clamp from its
schematic in the whole IP, with its drawing judged in its own configuration, is the lever if a
later bench needs the room.

``.ci/run`` of commit 73ffc8e in a fresh clone with an empty HOME passed in 1977 s on 8 cores,
over the 25-minute budget, with the spec check of tauna at 1796 s. Its 24 loopback transients
took 418 to 546 s each from their folders' times, against 199 to 410 s in the run of commit
4e82306, and the HBM zaps ran behind them. The loopback deck's .noise run, new in that commit,
is not the cause: the tt deck of that run took 342 s with it and 355 s without it, the two run
side by side here. ``.ci/run`` of commit e3999e5, the same way, passed in 1766 s with
12643 s of user and 102 s of system CPU time, 212 CPU-minutes against the 150 of the budget,
the spec check of tauna at 1571 s and the loopback transients at 354 to 470 s each. We did not
find why the transients ran slower than in the run of commit 4e82306. Both budgets stay open on
the pending list (ci_time).

Monitor mismatch after the protection joined
--------------------------------------------

With the protection in the whole IP the monitor's mismatch row missed: sample 6 read 88.9%
against 90% (``.ci/run`` of commit c83a1c0, extracted), and the 20 samples spread with a
sigma of 3.71% (``signoff sim signoff/tauna.toml monitor --corner tt --samples 20`` on commit
80286ca, where the two trials below also ran). Before,
the same row read 92.7 to 105.4% with a sigma of 3.16% (``.ci/run`` of commit 8ad7bce). The
readings of each sample changed completely, not by a common shift, so the fixed-seed draws
fell on the devices differently once the protection's extracted devices joined the netlist.
Neither the imon resistor (500 or 100 ohm: 88.9 and 89.0% for that sample) nor the clamp
(the same 20 readings without it) moved that sample. The cause is the monitor's one-finger
M4, whose spread near 3.5% lets a set of 20 samples hold one reading past 10%. Widening M4
changes the monitor's ratio and its place in M1's diffusion, so the row stays on the pending
list with this figure until the monitor is redrawn.

Source wire at 0.8 nH at the crossings
--------------------------------------

With the protection in place, S21 with the source wire at 0.8 nH misses 8 dB at two
crossings. We ran the sparam bench with ``signoff sim`` and ``--at lbond=0.8n`` on the
circuits of commit e5a2c69, with the core, protection and clamp extracted. It reads
7.892 dB at x_ss_hot_bcs on the first law, and 7.719 dB there and 7.895 dB at x_ff_hot_lv
on the constant-Q law. ss_hot on the constant-Q law reads 7.852 dB. The extra 0.1 nH of
degeneration costs about 0.55 dB at 4 GHz (9.449 to 8.903 dB at x_ss_hot_bcs), and the
hot corners at 1.14 V start with the least gain. The constant-Q law's larger loss above
the band takes 0.15 to 0.17 dB more. The CI row on the first law holds at the four
corners, down to 8.029 dB at ss_hot (``.ci/run`` of commit 73ffc8e). The specification's
S21 row holds on the stated 0.7 nH wire, so the case is not mended. The datasheet keeps
its spread claim to the rows run, and the case stays on the pending list
(crossing_s21_lbond).
