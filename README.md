# TAUNA

TAUNA is a 3.1 to 4.9 GHz wideband low-noise amplifier IP for the receiver of a
multiband OFDM ultra-wideband radio on IHP SG13G2. It runs from 1.14 to 1.26 V on
sg13_lv MOS over -40 to 85 C, with a 50 ohm source and load. The amplifier is a
single cascode common-source stage with a fourth-order Tee bandpass input match.
The source bond wire degenerates M1, Lg and Lb resonate the gate reactance, and the
bias enters at the AC-ground end of Lb, so no resistor touches the gate. A loopback
circuit lets a tester measure the gain with one CW tone and a DC voltmeter.

```
 tin --- S_inj --- x --- Cc 1 pF ---+
                                    |
 rfin ------------------------------+--- C1 --- tee --- Lg --- gate   M1 --- src --- Lbond --- ground
   |                                             |                    |
   |                                             Lb                   M2 (gate on vdd)
   |                              iref --- M3 --- vb (cmim)            |
   |                                                                 drain --- Lload --- Rload --- vdd
 tap_ref                                                               |
   |                                                                   C2
   |                                                                   |
   +----------------> det_in <------------------------------ tap_thru --- rfout
                        |
        square-law MOS, rppd load, RC average --- follower --- vdet
```

## Results

Every figure below is schematic, with junction areas and wire-load estimates.
The binding limits are the specification's. A limit marked (own) is a row of the
project's configuration, and one marked (plan) is a budget that no row holds.
Each figure is the worst over the band or sweep that its row names. All come from
one run of `signoff run signoff/tauna.toml` (by `make check` in `.ci/run`, in a fresh
clone of commit 14b079c on 2026-12-23), whose logs are in
`build/signoff/tauna/spec/`. The mismatch column is the loopback bench's 20
fixed-seed samples at tt in the same run.

| figure (schematic) | limit | tt | ss_hot | ss_cold | ff_cold | mismatch, 20 samples |
|---|---|---|---|---|---|---|
| S21, 3.1 to 4.9 GHz, lowest (dB) | at least 8 | 10.66 | 9.99 | 10.62 | 11.09 | |
| S11, 3.1 to 4.9 GHz, highest (dB) | at most -7 | -22.6 | -22.4 | -22.3 | -21.5 | |
| S11 at 4 GHz | (plan: within 0.08 of tt) | 0.024 - j0.064 | 0.006 - j0.055 | 0.024 - j0.060 | 0.023 - j0.080 | |
| 20 log\|1 + S11\| at 4 GHz (dB) | | 0.226 | 0.061 | 0.220 | 0.222 | |
| noise figure, 3.1 to 4.9 GHz, highest (dB) | at most 4.5 | 1.70 | 1.99 | 1.35 | 1.39 | |
| noise figure at 4 GHz (dB) | stretch: at most 3.5 at tt | 1.45 | 1.77 | 1.18 | 1.15 | |
| K, 10 MHz to 20 GHz, lowest | above 1 | 1.64 | 1.73 | 1.75 | 1.60 | |
| \|delta\|, 10 MHz to 20 GHz, highest | below 1 | 0.99965 | 0.99966 | 0.99966 | 0.99964 | |
| supply power, test state off (mW) | at most 20 at tt | 14.49 | 12.94 | 12.74 | 16.06 | |
| M1 current (mA) | (plan: at most 14) | 11.83 | 11.11 | 10.94 | 12.51 | |
| whole-circuit gain, -30 dBm at 4 GHz (dB) | at least 8 | 12.74 | 12.06 | 12.68 | 13.22 | |
| the same with tm0 and tm1 open (dB) | at least 8 (own) | 12.74 | | | 13.22 | |
| loopback error after K (dB) | within 2 | 0 (K is set here) | 0.16 | 0.01 | -0.02 | -0.14 to 0.06, sigma 0.059 (stretch: at most 0.4) |
| rfin amplitude in loopback (mV) | at least 4.5 (own) | 4.75 | 4.59 | 4.80 | 4.74 | |
| \|Vr - V0\| (mV) | at least 0.5 (own) | 1.07 | 0.71 | 1.56 | 1.53 | |
| \|Vt - V0\| (mV) | at least 0.5 (own) | 18.6 | 10.9 | 26.7 | 29.6 | |
| idle tap isolation at 4 GHz (dB) | at least 45 (own) | 72.7 | 71.0 | 70.1 | 73.8 | |
| tap transfer at 4 GHz | at least 0.65 (own) | 0.754 | 0.743 | 0.722 | 0.744 | |
| monitor reading 100 I(imon)/I(M1) (%) | 90 to 110 (own) | 101.9 | 101.6 | 102.0 | 102.0 | |
| monitor ratio I(M1)/I(imon) | | 98.2 | 98.4 | 98.0 | 98.0 | |
| test circuitry on rfin, off (fF) | (plan: at most 70) | 36.0 | 37.3 | 36.9 | 35.0 | |
| test circuitry on rfout, off (fF) | (plan: at most 15) | 4.9 | 5.2 | 5.1 | 4.7 | |

The monitor reading in percent was added to the monitor bench after that run.
Its figures are from `signoff sim signoff/tauna.toml monitor --corner CORNER` at each
corner on the commit that added it, and they are the inverse of the ratio row.

K = 0.344 dB was derived from the tt run of the loopback bench (`make calibrate`),
so the tt loopback error is zero by construction. Input compression, the model's
agreement with the transistors, and the decoder's testbench and flow rows are not
built yet and stand in `signoff/pending`.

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
In loopback, rfin, rfout and tin must therefore be at 0 V DC. Where a neighbouring
stage is biased, it needs an external DC block and a DC return to ground.

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Yosys with
read_slang, Python 3.11 with pytest, and `signoff`, the sign-off command installed on
the machine (`signoff help`). `signoff run` prints a verdict as its last line, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list
in `signoff/pending`, which `make check` prints.

## Use

| command | what it does |
|---|---|
| `make` | installs pytest, builds the decoder netlist and runs every bench at tt |
| `make check` | the pytest tests, then `signoff run` on every configuration in `signoff/` |
| `make gmid` | the gm/ID table of sg13_lv_nmos in `build/gmid/` |

`.ci/run` installs the packages it uses and calls `make check`.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE |
| models/ | the lumped inductor and bond-wire models |
| rtl/ | the test-state decoder in SystemVerilog |
| benches/ | plain ngspice decks, one per measured figure group |
| tauna/ | product Python: the gm/ID reader and the loopback converter |
| scripts/ | the gm/ID sweep, the K derivation and the decoder netlist writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the project's own cases and the planted faults |
| doc/ | design review and design notes |
