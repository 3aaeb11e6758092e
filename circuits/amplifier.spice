.subckt amplifier rfin tee gate src drain peak rfout vdd vss
* INPUT DC BLOCK, SERIES ARM OF THE TEE
* With the 0.5 nH input wire and Lb it lifts 50 ohm to the gate branch's real part,
* omega_T Lbond near 130 ohm
xc1 rfin tee cap_cmim w=33.5u l=33.5u $ 1.69 pF

* CASCODE PAIR
* Sized at gm/ID 8.7 at 0.13 um, 35 uA/um, VGS 0.63 V, fT 29 GHz (gm/ID table, tt, VDS 0.6 V).
* 336 um carries 12.1 mA, and its Cgs resonates with Lg + Lbond in the band.
* 100 fingers of 3.36 um, so the mirror and monitor are whole fingers of it. Drains inner.
xm1 casc gate src vss sg13_lv_nmos w=336u l=0.13u ng=100 as=64.85p ad=63.84p ps=381.3u pd=374u
* Half of M1 to keep drain capacitance low, gm/ID 6.5 at 70 uA/um. Its VGS leaves M1 0.30 V at ss_cold.
* 100 fingers of 1.68 um, so each Metal1 strip carries 0.24 mA, under the kit's 0.36 mA.
xm2 drain vdd casc vss sg13_lv_nmos w=168u l=0.13u ng=100 as=31.92p ad=32.4p ps=206u pd=210u $ casc on the 50 inner strips, over M1's drains
xdummy_src src vss vss vss sg13_lv_nmos w=6.72u l=0.13u ng=2 $ gate off, one finger between each half of M1 and the mirror

* SHUNT-PEAKED LOAD AND OUTPUT MATCH
* Rload keeps the DC drop low for M2's headroom. Rshunt across Lload sets the real part at
* the drain without a DC drop, and Lload with C2 matches it to 50 ohm across the band.
xrload peak vdd vss rppd w=27u l=0.5u $ 7.4 ohm, l at the Rppd.e minimum
xrshunt drain peak vss rppd w=2u l=2.2u $ 319 ohm, Q of the load about 2 over the band
xc2 drain rfout cap_cmim w=20.5u l=20.5u $ 0.63 pF, with the 0.5 nH output wire the series arm of the L-match

* DC RETURNS ON THE PORTS
* Keep the tap switches at 0 V whatever the user's network. 4.7 kohm each costs about 0.05 dB of NF.
xrret_in rfin vss vss rppd w=0.5u l=9u
xrret_out rfout vss vss rppd w=0.5u l=9u

* SUPPLY DECOUPLING
* 15 pF split under the MIM.g area limit. Rdamp in series with one half damps the
* resonance of the supply bond wire with the decap near 1.3 GHz (sqrt(L/C) about 8 ohm).
xcdec_a vdd vss cap_cmim w=70u l=70u $ 7.4 pF
xcdec_b vdd damp cap_cmim w=70u l=70u $ 7.4 pF
xrdamp damp vss vss rppd w=23u l=0.5u $ 8.7 ohm
.ends amplifier
