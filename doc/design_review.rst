Design review
=============

The plan was reviewed against the specification and its locked limits before any
design work, in three passes (ordinary operation; limits, errors and state changes;
the budgets), and a second time later by reading the plan and the specification.
Nothing was simulated in either review, so the figures in the failing cases
were worked by hand from the plan. Each finding below was then taken to the
design, and the last column names the bench or test in this project that now shows
it. Benches are in ``benches/`` and run through ``signoff``. A row of the project's
own is a ``[[spec]]`` entry in ``signoff/tauna.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The loopback reads S21/(1 + S11), and bounding only \|S11\| lets two
       corners that both meet it leave several dB of residual after calibration.
     - The complex shift of S11 at 4 GHz is budgeted, with tt centred between
       ss_hot and ff_cold.
     - The sparam bench prints s11_re_4g, s11_im_4g and one_plus_s11_4g_db at
       every corner, beside loopback.error_db.
   * - R2
     - serious
     - In the reference setting the idle through tap sits on rfout, 8 to 14 dB
       above rfin, and 30 dB of isolation leaves up to 0.9 dB of error.
     - Series-shunt-series taps with at least 45 dB of isolation.
     - The isolation bench drives the idle tap's node and prints isolation_db and
       isolation_ref_db (own rows tap_isolation, tap_isolation_ref).
   * - R3
     - fatal
     - With the detector biased only in the loopback codes, V0 had no valid state,
       and enabling it at the start of the tone-off segment left a large unsettled
       error.
     - V0 is read in the reference setting with the tone gated off, and the
       transient starts at that operating point.
     - The loopback bench prints v0_drift_uv, vr_drift_uv, vt_drift_uv, the
       detector load drop and the detector current in the V0 and Vt windows
       (4.72 and 4.82 uA in ``signoff sim signoff/tauna.toml loopback --corner
       tt`` on commit 4e524d0).
   * - R4
     - serious
     - A monitor with a grounded source and a drain at another voltage than M1's
       read 1:60 to 1:77.
     - M4 is M1/100 with an M2/100 cascode that is also its switch. With the bond
       wire's loss modelled as in case 1 below, M1's source has milliohms at DC, so
       M4's source is grounded like M3's.
     - The monitor bench prints 100 I(imon)/I(M1) in percent (own row
       monitor_ratio, 90 to 110) and the ratio I(M1)/I(imon).
   * - R5
     - serious
     - Standard cells have no pull-down, so open pins left the test state
       undefined.
     - Pull-downs are kit devices in tauna_core (circuits/pulldown.spice).
     - The function_open bench leaves tm0 and tm1 open (own row
       function_open_pins at tt and ff_cold). The logic bench releases tm0 and
       tm1 onto pulled-down nets and counts every unknown output on the RTL and
       on the gate netlist (locked row logic_reset).
   * - R6
     - serious
     - Cc of 0.5 pF and a cmim-first tap gave readings under 1 mV with no term for
       numerical error.
     - Cc of 1 pF, S_inj of at most 25 ohm, the series switch first in each tap,
       tap transfer of at least 0.65 and readings of at least 0.5 mV.
     - The injection bench prints rfin_amp_mv (own rows loopback_rfin and
       loopback_rfin_fast_hot), and the loopback bench prints reading_ref_mv and
       reading_thru_mv (own rows). The sparam bench prints cin_test_ff and cout_test_ff. The step
       and tolerance halving is recorded in the design notes.
   * - R7
     - serious
     - A meter-loaded RC average needed about 1.2 million points a run.
     - An internal RC average of 20 to 50 ns and an on-chip follower.
     - Own row loopback_points (at most 200 thousand). Points and CPU time at tt
       are recorded in the design notes.
   * - R8
     - serious
     - ngspice takes the source's noise at the corner temperature, so a noise
       figure read at 85 C is low.
     - The source resistor is noiseless and its 290 K noise is added by hand.
     - The noise bench reads a matched 6 dB attenuator by the same method against
       its known noise figure at the corner temperature (own row noise_method).
   * - R9
     - minor
     - A 1 nH bond wire with M1 at gm/ID 12 left S21 near 9 dB.
     - Lbond is a design value (0.7 nH), and M1 runs near gm/ID 8.
     - The sparam bench at tt.
   * - R10
     - minor
     - The resonance of Lbond with the src pad could not be settled by hand.
     - The stability sweep runs at 100 points a decade.
     - The stability rows at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Holding the bond wire's 4 GHz loss down to DC gave it 2.5 ohm where a real
       wire has about 0.05 ohm, and mirror resistors then matched a resistance that
       silicon does not have. On silicon M1 would carry about 15 mA and the monitor
       would read 1:124.
     - models/bondwire.spice gives the wire its Q of 10 at 4 GHz through a
       parallel resistor and its own 50 mohm per nH at DC. The Rbond resistors
       under M3 and M4 are left out.
     - Own rows cascode_current (at most 14 mA) and monitor_ratio, on benches whose
       bond wire has no fictitious DC loss.
   * - 2
     - serious
     - An .ac S21 taken in the reference setting sees the coupler on rfin and reads
       about 2 dB below the operating S21, and K then hides the difference at
       typical.
     - The loopback deck holds tm1 at 0 for its .ac run, so S21 is taken in the
       off state at each corner and seed, and K is derived from that value.
     - The loopback bench (s21_ac_db in the off state) and
       scripts/derive_k.py.
   * - 3
     - serious
     - The tap switches on rfin and rfout need 0 V DC, so a biased neighbour
       stage would starve the first series switch and collapse the reading.
     - The port table in the README says that rfin, rfout and tin must be at
       0 V DC in loopback, with an external DC block and DC return where the
       neighbouring stage is biased.
     - No bench applies a biased neighbour. The requirement stands in the port
       table.

Review of the layout, model, logic and fault plan
-------------------------------------------------

After the first cut met its rows on the schematic, the plan for the parts still to
come was reviewed once more by reading the plan, the specification, the circuits
as built and the sign-off manual (S1 to S5, S7). S6, S8, S9 and S10 came from runs
of the built circuit: a 1 to 9 GHz S-parameter sweep at tt, ss_hot and ff_cold, and
the noise bench's deck with a one-point contribution summary at tt. Figures in the
failing cases are those of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - A layout fault that draws M4 with twice its fingers at the same total width
       passes LVS, since LVS merges parallel fingers by total width.
     - The planted slip is a copied finger: M4 drawn as two fingers of its own
       width, twice the monitor device.
     - The [[fault]] of signoff/tauna_core.toml (tests/faults/m4_copied_finger.patch,
       fails = lvs).
   * - S2
     - serious
     - The 15 pF decap was one 100 by 100 um cmim (MIM.g allows 75 by 75 um), and
       Rload was rppd 0.4 um long (Rppd.e needs 0.5 um).
     - The decap is two 70 by 70 um cmim, and Rload is rppd 23 by 0.5 um (8.7 ohm),
       in schematic and layout.
     - DRC and LVS of the drawn core in signoff/tauna_core.toml.
   * - S3
     - serious
     - Rload typed ten times too large collapses the bias, so the refitted model
       follows the transistors and its compression row need not fail.
     - The second circuit fault uses up the output headroom while the stage stays
       biased.
     - Not covered. The model bench refits the model at every corner. Three kinds
       of slip were run at tt: Rload retyped at 3 to 7.7 times its value, M2 typed
       2 to 10 times narrower, and Rshunt 3 to 10 times longer. The best,
       -9.41 dBm (model refitted at tt on the schematic), is 12.6 dB short of the
       limit, since the stage compresses where its signal current nears its bias
       and its gain falls with its swing (design notes, headroom fault). The fault
       stays in signoff/pending as fault_headroom.
   * - S4
     - serious
     - A 3.36 um monitor finger beside M1's 3 um fingers gives a mismatch sigma near
       5% and no mismatch row looked at it.
     - M1 is 100 fingers of 3.36 um, M4 one of them and M3 two. M3 got a cascode
       (one of M2's fingers) so that the 1:50 mirror holds 12 mA.
     - Own rows cascode_current_mismatch and monitor_ratio_mismatch over 20
       fixed-seed samples, and the stretch row monitor_spread (sigma).
   * - S5
     - serious
     - The isolation, transfer and loading figures came from the detector and
       coupler alone, which have no layout of their own.
     - The isolation bench drives the whole core and takes the path through the
       amplifier out by superposition. The loading bench drives the whole core
       with C1 and C2 bootstrapped. det_in is drawn short, beside the second series
       switches.
     - Rows tap_isolation, tap_isolation_ref, tap_transfer_ref,
       tap_transfer_thru and loading_rfin on the extracted core. rfout's loading
       figure is printed and recorded in the README.
   * - S6
     - serious
     - rfin and rfout had no DC path on chip, and \|delta\| at 10 MHz was 0.99966.
     - Each port returns to vss through 4.7 kohm of rppd.
     - Row stability_delta at every corner. The cost in noise figure is recorded
       in the design notes.
   * - S7
     - serious
     - The input compression was known only from the model, which comes last.
     - A stepped transistor power sweep at 4 GHz runs at every corner.
     - Own row p1db_transistors, from the model bench's transistor power sweep
       (benches/compression.sp), which also feeds the model's fit.
   * - S8
     - minor
     - The cascode M2 adds more than half as much output noise as M1 at 4 GHz,
       mostly through the casc node's capacitance.
     - M2 is 100 fingers of 1.68 um drawn straight above M1, and each of M1's casc
       strips runs up into M2's. casc extracts 70.7 fF (commit b33034b), of which
       about 66 fF lies inside the two devices.
     - The noise figure on the schematic and on the extracted core, in the README,
       and the casc note in the design notes.
   * - S9
     - serious
     - The load peaked near 2.5 GHz, with S21 falling 4.5 dB across the band and
       S22 above -4.2 dB.
     - A 300 ohm rppd across Lload, Lload 2.9 nH and C2 0.86 pF.
     - Own rows s22 and s21_ripple at every corner, with their stretch rows.
   * - S10
     - minor
     - The supply bond wire and the decap resonate near 1.3 GHz, with a spike in
       S21.
     - 8.7 ohm of rppd in series with one half of the decap.
     - The sparam bench's 1 to 9 GHz sweep (s21_below_band_max_db), K at every
       corner, and the design notes.

The drawn core in its package
-----------------------------

Once every row met on the extracted core, the circuits, benches, layout script,
model fit and documents were read again, and the extracted core was run on variants
of the benches' board that differ only in the package (sparam and stability at tt,
ss_hot and ff_cold). P5 and P6 concern the model and the planted fault that moves a
model figure. Figures in the failing cases are extracted, on the stage as it was
before the fixes, unless marked.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - Every bench tied vss to the ideal ground, while the decap and Lb's bypass
       return the drain and gate currents through it. With vss on two 0.7 nH
       down-bonds K fell from 6.0 to 1.37 at 2.3 GHz (tt) and S22 to -7.88 dB at
       ss_hot. On the whole package with one down-bond K was 1.10 at tt and 1.01 at
       ff_cold.
     - The board holds the stated package, vss on its down-bonds as well as src and
       vdd. Lb at 7.1 nH moves its resonance with C1 from near 2.2 GHz to near
       1.45 GHz, away from K's dip, so the ground return needs no damping of its
       own.
     - Rows stability_k and stability_delta on the package at every corner, and the
       own row stability_k_one_down_bond (vss on one 0.7 nH down-bond) at every
       corner. Design notes, the stage in its package.
   * - P2
     - serious
     - rfin and rfout reached the 50 ohm ports through their pads only. With 0.5 nH
       on each RF pin S21 fell to 7.95 dB at ss_hot, and on the whole package to
       7.45 dB with S11 at -9.45 dB. Retuning C1 and C2 alone gave back about
       0.8 dB.
     - The input wire is the series arm with C1 and the output wire joins C2's
       L-match. C1, C2, Rshunt, Rload, Lg and Lb were re-centred on the package,
       with M1's current unchanged.
     - Rows s21, s11, s22 and s21_ripple on the package at every corner.
   * - P3
     - serious
     - Lbond had no tolerance. S21 at ss_hot moved by -0.41 dB per +0.1 nH.
     - Lbond is stated as 0.7 nH +-0.1 nH, a condition of use in the datasheet.
     - Own rows s21_lbond and s11_lbond at 0.6 and 0.8 nH at every corner.
   * - P4
     - serious
     - The bond wires' loss was a parallel resistor set for Q = 10 at 4 GHz, so
       their Q fell as 1/f and damped the Lbond resonance that the stability sweep
       exists to see. The same wire with its loss in series read S21 0.35 dB lower
       at ss_hot.
     - Every wire carries its DC resistance and its 4 GHz loss in series. A small
       inductor across the loss shorts it below about 100 MHz, so DC sees only the
       metal.
     - The stability and sparam rows on the package (models/bondwire.spice).
   * - P5
     - serious
     - The model's rows agreed with the transistors by construction: v_sat was
       bisected until the tanh law's 1 dB point equalled the transistors', gain_db
       was the sweep's lowest point, and the model's scale forced its S21 at 4 GHz
       to gain_db. Nothing compared the model off 4 GHz or away from the 1 dB point,
       and its IIP3 followed from the tanh law alone.
     - The law is fitted by least squares over every sweep point up to about 3 dB
       of compression, and its 1 dB point is read back from the compiled model's
       own sweep. The tanh law missed the sweep's shape (0.12 dB rms, 1 dB point
       0.7 dB low at tt, extracted), so it gained a knee term, v_sat tanh(u + knee
       u^3). One noise voltage missed the transistors' noise figure by 0.44 dB at
       3.1 GHz (model against extracted; both runs named in the design notes), so
       the model has a noise voltage and a noise current, as the architecture's
       Model section states. A transistor two-tone at tt stands beside the model's.
     - Own rows model_ip1db, model_s21_band and model_nf_band on the model bench at
       every corner; ``make iip3`` and ``make iip3-transistors`` in the datasheet;
       design notes, the model against the transistors.
   * - P6
     - serious
     - No single slip moved the model's ip1db_dbm from about -7 dBm to -22 dBm:
       seventeen slips of three kinds reached -9.41 dBm at best (model refitted on
       the schematic), and a mirror reference typed 10 and 30 times too wide
       starves M1 into a stage that expands (schematic; runs named in the design
       notes, headroom fault). The stage compresses where its signal current nears its bias.
     - The circuit fault is a load slip that the refitted model follows: Rshunt
       typed with an extra zero in its width (w=20u, about 32 ohm across Lload),
       in the schematic and so in the drawing. The model's own lowest S21 in band is
       an own row of at least 8 dB.
     - The [[fault]] entry tests/faults/rshunt_width_slip.patch with fails on
       model_s21_min; the headroom and starvation records in the design notes.
   * - P7
     - minor
     - M4 and M3 were PCells of their own beside M1, each its own active island, so
       M4's one finger had a diffusion edge on both sides while M1's inner fingers
       have none. The monitor's worst mismatch sample read 90.6% against 90%.
     - M1 is drawn as two halves of 50 fingers with M3 and M4 between them, in one
       continuous diffusion, each finger of M3 and M4 with a gate on either side.
       The dummy fingers are in the schematic.
     - LVS of the drawn core, and the planted fault of a copied M4 finger, which
       LVS still refuses. The models carry no stress terms, so the monitor's
       mismatch row cannot show the gain.

The stage on two inductor laws, and the plan for protection and a gain step
---------------------------------------------------------------------------

The landed design was read again with its CI logs, and the review's own decks moved
the package and the inductors' loss beyond what the benches stated. Figures in the
failing cases are extracted, on the stage as it was before the fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - Q1
     - serious
     - The model's comparison rows read the points that its fits had read. The noise
       figure was fitted on the 37 points from 3.1 to 4.9 GHz and compared on the
       same 37, so nf_band_error_db was -0.0738 at ff_cold where the fit's own
       residual was 0.0738. The band shape and the law were compared where they were
       fitted.
     - The fits read the odd multiples of 50 MHz and the comparisons the points
       100 MHz apart between them. The noise is also compared from 2.5 to 3.0 and
       5.0 to 5.5 GHz. The law is fitted at 4 GHz alone and its 1 dB point compared
       at 3.1 and 4.9 GHz against short transistor sweeps there. What a fit read is
       named a fit residual.
     - Own rows model_s21_band, model_nf_band, model_nf_outside, model_ip1db and
       model_ip1db_fit_residual at every corner; the tests of the held-out points in
       tests/test_model_fit.py; design notes, the model compared where it was not
       fitted.
   * - Q2
     - serious
     - The model's output was a fixed 50 ohm source against the transistors' S22 of
       about 0.35, so into a VSWR 2 load the two gains could differ by about 1 dB.
     - An output network (parallel R, L, C and series C, L) fitted to the
       transistors' S22. The datasheet states the loads that the model serves.
     - Own rows model_gain_25ohm and model_gain_100ohm at every corner, from .ac load
       cases in the same S-parameter runs.
   * - Q3
     - serious
     - K and the flatness rested on the inductors' 4 GHz loss held down to DC. With a
       constant Q of 10 and vss on one down-bond, K fell to 1.05 at 1.86 GHz
       (ss_cold) and the ripple grew to 3.43 dB.
     - A second loss law, a Q near 10 from 10 MHz to 20 GHz as a fitted R-L network,
       chosen by one parameter through the whole IP. Lb's cold end returns through
       30 ohm, Lg is 2.6 nH and Lload 2.95 nH.
     - Own rows stability_k_constant_q, stability_k_margin,
       stability_k_margin_constant_q, s21_constant_q, s11_constant_q and
       s21_ripple_constant_q at every corner; design notes, inductors on a
       constant-Q law.
   * - Q4
     - serious
     - A clean clone's .ci/run took 33 minutes. The 24 loopback transients took three
       quarters of the spec stage's CPU, and the load-slip fault reran the whole
       model bench at every corner.
     - Loopback windows of 8 tone periods on shorter settling, a light model bench
       for model_s21_min and its fault, and the typical benches side by side in
       ``make``.
     - .ci/run on a clean clone, timed; design notes, loopback windows of 8 tone
       periods and CI time on eight cores.
   * - Q5
     - minor
     - The datasheet gave tin, tm0, tm1, vdet, imon and iref a bond wire that no
       bench had.
     - Every pin is bonded in the package subcircuit.
     - The loopback and injection benches; design notes, every pin bonded.
   * - Q6
     - minor
     - K's lowest value sat at the 20 GHz end of the sweep and was still falling.
     - The sweep runs to 80 GHz. K tends to 1 there as the two-port becomes a
       lossless passive network, and own rows ask for 1.1 up to 20 GHz.
     - Rows stability_k and stability_k_margin; design notes, stability swept past
       the gain.
   * - Q7
     - minor
     - The no_lb_bypass patch applied only with fuzz, largest() and in_band() had no
       test with unequal values in both orders, every deck logged a vmax warning
       from the follower's bias pair, and no wire load sat between the core and the
       off-core inductors.
     - The patch rebuilt for the present bias, tests of both functions, the
       operating point started with gmin stepping, and 10 fF on each net to the
       spirals.
     - The faults check's patch log; tests/test_model_bench.py; the deck logs;
       design notes, warnings from the follower's bias pair.

The plan's protection and gain step were reviewed before any design work on them. The
protection (E1, E2, E4) has since been built; the gain step (E3, E5) has not.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - A 2 kV zap from vdd to vss peaks at 1.22 A after 18 ns. With a 100 ns trigger
       the clamp lets go before the 100 pF has discharged, and vdd reaches 7.45 V
       at 594 ns. A 1 us trigger holds 1.95 V but draws 0.65 A on a 1 us supply
       ramp at ff_cold.
     - The clamp row reads the highest vdd to vss voltage over the whole discharge,
       to 1.5 us. The trigger lasts about 1 us with the fastest supply ramp stated
       as 20 us, or holds once fired. The ramp gets its own row.
     - Own rows clamp_hbm_vdd (at tt; ``make hbm`` at every corner), clamp_ramp and
       clamp_leakage at every corner; the planted fault of the trigger resistor's w and l
       swapped; design notes, rail clamp.
   * - E2
     - serious
     - The kit's ESD diodes carry 5.7 and 8.3 ohm, so a zap on rfin leaves +12.3 V
       on the pad and across the reference tap's switch. The other taps, S_inj, the
       pull-downs and the monitor see the same.
     - A row on the highest voltage across any device behind each zapped pad, at the
       oxide limit. A series rppd and a second small pair of diodes ahead of every
       switch and pull-down that a pad reaches.
     - Own rows hbm_rfin to hbm_imon at tt, the zaps on rfin, rfout and tin open on the
       pending list at 12.1 V; the tap transfer and rfin amplitude rows with the series
       resistors in place; design notes, pin protection and the stage with its pad
       diodes.
   * - E3
     - serious
     - A steering device of 3 x M2 from casc to vdd steps S21 by 10.6 dB but takes
       the low-gain S11 to -7.78 dB against -7 dB, and moves S11 at 4 GHz by 0.14.
     - The steering device is sized in packaged runs at every corner before it is
       drawn, with the low-gain S11 row and the S11 shift in the low-gain loopback
       budget, and its gate on a decoupled node of its own.
     - Planned: the gain-step and low-gain S11 rows at every corner, and S21 and NF
       in high gain against the stage without the steering.
   * - E4
     - serious
     - The low-gain loopback at every corner and sample would add about 20 minutes to
       CI, and ten pins of four zaps on the extracted core 60 to 100 CPU-minutes.
     - HBM zaps on a deck of the protection, the clamp, the decap and the devices at
       each pad, at tt, with every zap as a make target. The low-gain loopback at tt
       and ss_cold without mismatch samples.
     - The HBM bench's 28 zaps at tt (176 s of CPU) and the vdd zap; .ci/run on a clean
       clone, timed (design notes, CI time with the protection).
   * - E5
     - serious
     - A gain change that settles in 100 ns spills into the next MB-OFDM symbol.
     - The gain pin may switch between symbols, and S21 settles within 0.5 dB 60 ns
       after the edge (a gate line of about 11 ns).
     - Planned: a gain-change transient at tt with a 4 GHz tone.

Gaps found on the die with its protection
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 25

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - minor
     - The detector's flicker noise, which no transient shows, spreads one loopback
       measurement by 1.03 dB at ss_hot (extracted, ``.ci/run`` of 73ffc8e).
     - The datasheet states one measurement's sigma and the measurements to average.
     - Stated rows loopback_noise_sigma and loopback_noise_measurements.
   * - L2
     - minor
     - The documents claimed S21 with the 0.8 nH source wire everywhere. x_ss_hot_bcs
       reads 7.72 dB on the constant-Q law (extracted, circuits of e5a2c69).
     - Claims narrowed to the rows run, and the case listed.
     - signoff/pending, crossing_s21_lbond; design notes, source wire at 0.8 nH at
       the crossings.
