# TAUNA

TAUNA is a 3.1 to 4.9 GHz wideband low-noise amplifier IP for the receiver of a
multiband OFDM ultra-wideband radio on IHP SG13G2. It runs from 1.14 to 1.26 V on
sg13_lv MOS over -40 to 85 C, with a 50 ohm source and load. The amplifier is a
single cascode common-source stage with a fourth-order Tee bandpass input match.
The source bond wire degenerates M1, Lg and Lb resonate the gate reactance, and the
bias enters at the AC-ground end of Lb, so no resistor touches the gate. A loopback
circuit lets a tester measure the gain with one CW tone and a DC voltmeter.

```
 tin --- S_inj --- x --- Cc 2.06 pF -+
                                    |
 rfin ------------------------------+--- C1 --- tee --- Lg --- gate   M1 --- src --- Lbond --- ground
   |                                             |                    |
   |                                             Lb                   M2 (gate on vdd)
   |                              iref --- M3 --- vb (cmim)            |
   |                                                                 drain --- Lload || Rshunt --- Rload --- vdd
 tap_ref                                                               |
   |                                                                   C2
   |                                                                   |
   +----------------> det_in <------------------------------ tap_thru --- rfout
                        |
        square-law MOS, rppd load, RC average --- follower --- vdet
```

## Results

Every binding row of the specification is met on the extracted core at every corner
and over the mismatch samples, and both configurations end in SIGNOFF PASS. The limits are the specification's; a
limit marked (own) is a row of the project's configuration, and one marked (plan) is
a budget that no row holds. Each figure is the worst over the band or sweep that its
row names. The columns come from three runs:

- A: `signoff run signoff/tauna.toml` on commit 8d3d21d, schematic with wire-load
  estimates, before the core was drawn (M2 then 50 fingers of 3.36 um, Cc 1 pF, no
  loading row). Its figures are in build/signoff/tauna/spec/ of that run.
- B: `.ci/run` (`make check`) in a fresh clone of commit 93dc58f with an empty HOME,
  `signoff run signoff/tauna.toml`, which ended in SIGNOFF PASS. tauna_core is the
  netlist that Magic extracts from the drawn core, finger by finger, with its wiring
  capacitance; the decoder's standard cells and the lumped inductors stay SPICE, which
  is why signoff labels these rows "on the schematic". The model rows come from
  the Verilog-A model fitted at each corner. The whole of `.ci/run` took 1615 s on
  8 cores.
- C: `signoff run signoff/tauna_core.toml` in the same CI run: zero DRC errors, an
  LVS match and core_gain on the extracted core (SIGNOFF PASS).

| figure | limit | schematic, worst of four corners (A) | extracted tt (B) | extracted ss_hot (B) | extracted ss_cold (B) | extracted ff_cold (B) |
|---|---|---|---|---|---|---|
| S21, 3.1 to 4.9 GHz, lowest (dB) | at least 8 | 9.07 | 9.13 | 8.58 | 9.30 | 9.39 |
| S11, 3.1 to 4.9 GHz, highest (dB) | at most -7 | -21.1 | -16.5 | -15.8 | -16.5 | -16.0 |
| S22, 3.1 to 4.9 GHz, highest (dB) | at most -8 (own; stretch -10) | -8.86 | -9.32 | -8.53 | -8.29 | -9.71 |
| S21 ripple in band (dB) | at most 2.5 (own; stretch 1) | 1.69 | 1.83 | 1.99 | 1.92 | 1.68 |
| noise figure, 3.1 to 4.9 GHz, highest (dB) | at most 4.5 | 2.28 | 1.99 | 2.42 | 1.60 | 1.64 |
| noise figure at 4 GHz (dB) | stretch: at most 3.5 at tt | 1.72 | 1.79 |  |  |  |
| K, 10 MHz to 20 GHz, lowest | above 1 | 6.75 | 6.00 | 5.96 | 6.65 | 6.38 |
| \|delta\|, 10 MHz to 20 GHz, highest | below 1 | 0.9621 | 0.9581 | 0.9621 | 0.9614 | 0.9534 |
| supply power, test state off (mW) | at most 20 at tt | 14.85 | 14.85 |  |  |  |
| M1 current (mA) | at most 14 (own) | 12.22 | 12.14 | 12.09 | 12.03 | 12.21 |
| input 1 dB compression, model (dBm) | at least -22 |  | -6.4 | -6.8 | -7.2 | -6.6 |
| input 1 dB compression, transistor sweep (dBm) | at least -22 (own) | -7.1 | -6.4 | -6.8 | -7.2 | -6.6 |
| model S21 less transistor S21 at 4 GHz (dB) | within 0.5 |  | -0.0046 | -0.0058 | -0.0051 | -0.0039 |
| whole-circuit gain, -30 dBm at 4 GHz (dB) | at least 8 | 10.38 | 10.53 | 10.03 | 10.72 | 10.74 |
| the same with tm0 and tm1 open (dB) | at least 8 (own) | 10.81 | 10.53 |  |  | 10.74 |
| loopback error after K (dB) | within 2 | -0.14 to 0.08 | -0.01 | 0.25 | -0.06 | -0.12 |
| rfin amplitude in loopback (mV) | at least 4.5 (own) | 4.69 | 4.99 | 4.72 | 5.03 | 5.11 |
| \|Vr - V0\| (mV) | at least 0.5 (own) | 0.74 | 1.17 | 0.73 | 1.67 | 1.77 |
| \|Vt - V0\| (mV) | at least 0.5 (own) | 7.6 | 14.0 | 8.3 | 20.8 | 21.8 |
| idle through tap isolation at 4 GHz (dB) | at least 45 (own) | 66.0 | 66.4 | 69.3 | 67.7 | 62.1 |
| idle reference tap isolation at 4 GHz (dB) | at least 45 (own) | 53.4 | 54.4 | 58.4 | 56.4 | 49.1 |
| reference tap transfer at 4 GHz | at least 0.65 (own) | 0.721 | 0.748 | 0.734 | 0.716 | 0.739 |
| through tap transfer at 4 GHz | at least 0.65 (own) | 0.721 | 0.748 | 0.735 | 0.716 | 0.740 |
| capacitance on rfin, off, C1 bootstrapped (fF) | at most 70 (own) |  | 65.0 | 65.9 | 65.4 | 64.3 |
| monitor reading 100 I(imon)/I(M1) (%) | 90 to 110 (own) | 99.0 to 99.6 | 100.2 | 100.2 | 100.3 | 100.3 |
| drawn core alone, gain at 4 GHz (dB) | at least 8 |  | 10.53 (C) | 10.03 (C) | 10.72 (C) | 10.73 (C) |
| capacitance on rfout, off, C2 bootstrapped (fF) | (plan: 15 for the test circuitry alone) |  | 17.0 | 17.0 | 17.0 | 16.9 |
| S11 at 4 GHz | (plan: within 0.08 of tt) |  | -0.036 - j0.107 | -0.061 - j0.090 | -0.027 - j0.100 | -0.029 - j0.128 |

Over the 20 fixed-seed mismatch samples at tt (run B, extracted) the loopback error
spans -0.08 to 0.08 dB with a sigma of 0.044 dB (stretch row: at most 0.4 dB), the
monitor reads 90.6 to 103.4% with a sigma of 3.2%, and M1 carries 11.67 to 13.11 mA.
At ff with 85 C and 1.14 V the rfin amplitude is 4.68 mV (own row
loopback_rfin_fast_hot). The stretch rows for S22 (-10 dB) and S21 ripple (1 dB) are
missed at every corner, and stay printed. The noise figure at 4 GHz and tt rose from
1.72 dB on the schematic (A) to 1.79 dB extracted (B); the casc node, which the
review found to set much of M2's noise, extracts 70.7 fF (`signoff extract
signoff/tauna_core.toml tauna_core`, commit b33034b). The decoder's testbench reads no
failure and no unknown output on the RTL and the gate netlist, and the routed decoder
has 4.80 ns of setup slack, 0.34 ns of hold slack and no route violation (run B).

K = -0.2444 dB was derived from the tt loopback run on the extracted core
(`make calibrate` on the tree of commit d03fbb6). The decap-line drivers became buf_8
after that, and the tt loopback error reads -0.009 dB in run B. The rfin loading
figure holds the DC return, the plates' parasitics and the wiring as well as the test
circuitry, and rfout's does too, so neither resolves the plan's budget for the test
circuitry alone. The headroom fault is not built: three kinds of slip, recorded in the design notes, reach -9.41 dBm at best against the -22 dBm limit (model refitted at tt on the schematic, in the trial runs that the design notes list; `signoff/pending`).
The datasheet is in [doc/datasheet.rst](doc/datasheet.rst).

## Test states

The test state is set by two static pins, tm1 and tm0, decoded in SG13G2 standard
cells and pulled down on chip.

| tm1 tm0 | state | what is active |
|---|---|---|
| 0 0 | off (operating) | amplifier only; every RF row holds here |
| 0 1 | loopback, through | coupler, through tap, detector and follower |
| 1 0 | loopback, reference | coupler, reference tap, detector and follower |
| 1 1 | bias monitor | imon sinks I(M1)/100 |

The tester reads vdet three times: tone off in the reference setting (V0), tone on
in the reference setting (Vr) and tone on in the through setting (Vt). The gain is
G = 10 log10((Vt - V0)/(Vr - V0)) + K, where K is the constant in
`tauna/calibration.toml` (`python3 -m tauna.loopback` does the conversion).

## Ports

| port | direction | function |
|---|---|---|
| rfin | in | RF input, 50 ohm, AC-coupled to the amplifier by C1 |
| rfout | out | RF output, 50 ohm, AC-coupled from the amplifier by C2 |
| src | inout | source of M1, to the package bond wire and ground |
| vdd, vss | supply | 1.2 V nominal |
| iref | in | 240 uA reference current, sunk by the diode M3 |
| tm0, tm1 | in | static test-state pins, CMOS levels, pulled down on chip |
| tin | in | tester tone, one CW tone through 50 ohm |
| vdet | out | buffered detector output, for a 10 Mohm, 10 pF voltmeter |
| imon | out | bias monitor current sink, I(M1)/100 |

The tap switches sit directly on rfin and rfout, and the coupler's switch on tin.
rfin and rfout return to vss on chip through 4.7 kohm each, so they sit at 0 V DC
whatever the user's network. A biased neighbouring stage needs an external DC block,
and tin must be at 0 V DC in loopback.

## Layout

tauna_core holds every kit device of the IP: the cascode pair with the mirror and
monitor in M1's row, the coupling and decoupling capacitors, the detector with its
taps, the coupler and the pull-downs. It measures 225 by 245 um (55,125 um2, run C) and is
drawn by `scripts/draw_core.py` from the kit's PCells (`make layout`), with
`doc/layout.png` made from it by `scripts/plot_layout.py`. Lg, Lb and Lload stay
lumped models outside it, in circuits/tauna.spice. The decoder is placed and routed
apart from the core by the stock OpenROAD flow (`make flow`, 140 by 140 um die).

![tauna_core](doc/layout.png)

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys with
read_slang, OpenVAF, Icarus Verilog 13, the stock OpenROAD flow under `FLOW_HOME`,
Python 3.11 with pytest, gdstk, the klayout module and matplotlib, and `signoff`, the
sign-off command installed on the machine (`signoff help`). `signoff run` prints a verdict as its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list
in `signoff/pending`, which `make check` prints.

## Use

| command | what it does |
|---|---|
| `make` | installs the Python packages, builds the decoder netlist, draws the core and runs every bench at tt |
| `make check` | draws the core, runs the pytest tests and our own layout-rule measurement, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws tauna_core into `build/layout/tauna_core.gds` |
| `make layout-rules` | measures LU.b and the wide-metal spacing on the drawn core |
| `make calibrate` | derives K from the tt loopback run into `tauna/calibration.toml` |
| `make -j4 crossings` | every bench at the four crossing corners, outside CI (doc/crossings.rst) |
| `make doc/layout.png` | the layout plot |
| `make gmid` | the gm/ID table of sg13_lv_nmos in `build/gmid/` |
| `make logic` | the decoder's self-checking testbench and reset test, RTL and gate netlist, in Icarus |
| `make flow` | places and routes the decoder with the stock OpenROAD flow and times it at the slow and fast corners |
| `make datasheet RUN=...` | the datasheet's table and curves from the last `signoff run signoff/tauna.toml` |

`.ci/run` installs the packages it uses and calls `make check`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| models/ | the lumped inductor and bond-wire models |
| rtl/ | the test-state decoder in SystemVerilog |
| verif/ | the decoder's self-checking testbench |
| flow/ | the decoder's configuration and constraints for the stock OpenROAD flow |
| benches/ | plain ngspice decks, one per measured figure group |
| tauna/ | product Python: the gm/ID reader, the loopback converter, the compression point, the model fit, the logic and flow benches and our own layout-rule measurement |
| scripts/ | the core's drawing and plot, the gm/ID sweep, the K derivation, the decoder netlist writer and the crossings table |
| signoff/ | the sign-off configurations (the whole IP and the drawn core), the locked limits, the crossing corners and the pending list |
| tests/ | pytest tests, the project's own cases and the planted faults |
| doc/ | the datasheet with its curves, design review, design notes, crossings and the layout plot |
