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

## Results

Every figure below is schematic, with junction areas and wire-load estimates, from
the run named in its column. The binding limits are the specification's.

RESULTS_TABLE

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
