.subckt amplifier rfin tee gate src drain peak rfout vdd vss
* INPUT DC BLOCK, SERIES ARM OF THE TEE
* With Lb it lifts 50 ohm to the gate branch's real part, omega_T Lbond near 130 ohm
xc1 rfin tee cap_cmim w=30u l=30u $ 1.35 pF

* CASCODE PAIR
* Sized at gm/ID 8.7 at 0.13 um, 35 uA/um, VGS 0.63 V, fT 29 GHz (gm/ID table, tt, VDS 0.6 V).
* 336 um carries 11.8 mA, and its Cgs resonates with Lg + Lbond near 4 GHz.
xm1 casc gate src vss sg13_lv_nmos w=336u l=0.13u ng=112 as=64.74p ad=63.84p ps=385.2u pd=378.6u
* Half of M1 to keep drain capacitance low, gm/ID 6.5 at 70 uA/um. Its VGS leaves M1 0.30 V at ss_cold.
xm2 drain vdd casc vss sg13_lv_nmos w=168u l=0.13u ng=56 as=32.82p ad=31.92p ps=195.9u pd=189.3u

* SHUNT-PEAKED LOAD AND OUTPUT COUPLING
* 8.7 ohm plus Lload's 14.6 ohm keeps the drop at 0.28 V for M2's headroom
xrload peak vdd vss rppd w=20u l=0.4u
xc2 drain rfout cap_cmim w=25.8u l=25.8u $ 1.0 pF

* SUPPLY DECOUPLING
* Holds vdd against the supply bond wire
xcdec vdd vss cap_cmim w=100u l=100u $ 15 pF

* WIRE-LOAD ESTIMATES
xcw_rfin rfin vss cparasitic c=15f
xcw_tee tee vss cparasitic c=10f
xcw_gate gate vss cparasitic c=10f
xcw_src src vss cparasitic c=15f
xcw_casc casc vss cparasitic c=5f
xcw_drain drain vss cparasitic c=10f
xcw_rfout rfout vss cparasitic c=15f
.ends amplifier
