.subckt detector rfin_tap rfout_tap vdet ref_on ref_off thru_on thru_off loop_on loop_off vdd vss

* REFERENCE TAP
xs1ref rfin_tap ref_on ref_front vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 140 to 210 ohm, 3 fF junction idle
xshref ref_front ref_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; idle shunt
xctref ref_back ref_front cap_cmim w=12.9u l=12.9u ; 250 fF, bottom plate on front
xs2ref det_in ref_on ref_back vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 320 ohm at bias, ss_cold

* THROUGH TAP
xs1thru rfout_tap thru_on thru_front vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; same as reference tap
xshthru thru_front thru_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xctthru thru_back thru_front cap_cmim w=12.9u l=12.9u
xs2thru det_in thru_on thru_back vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* TAP GATE DECOUPLING
* The idle tap leaks from its node through the S1 overlap, its gate line and the S2 overlap into det_in.
* The selected tap's gates sit at vdd through a decoder cell, and the amplifier's drain current bounces
* vdd on its bond wire. 2 pF on each gate line against the cell's output resistance keeps both
* leaks 50 dB down at 4 GHz.
xcdref ref_on vss cap_cmim w=36u l=36u ; 2 pF
xcdthru thru_on vss cap_cmim w=36u l=36u ; 2 pF

* GATE BIAS
* The replica is the detector pair at twice the width with half the load, so the detector drain
* sits at the gate bias (0.27 V typical, 0.36 V at ss_cold) and leaves headroom for the follower.
xmbias bias_top loop_off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; enable, 5 mV drop
xrrep bias_top bias vss rppd w=0.5u l=192u ; 98 kohm, half of load
xmrepcas bias bias rep_mid vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 2x cascode
xmrep rep_mid bias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 2x detector, 9.5 uA
xrgate bias det_in vss rppd w=0.5u l=19u ; 10 kohm, no loss at 4 GHz
* Hold the idle back plates at the gate bias, so a tap that closes does not pull charge from det_in.
xrrefback bias ref_back vss rppd w=0.5u l=19u
xrthruback bias thru_back vss rppd w=0.5u l=19u

* SQUARE-LAW DETECTOR
xmload load_top loop_off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enable, half of bias enable
xrload load_top drain vss rppd w=0.5u l=385u ; 196 kohm, 0.78 to 0.98 V drop
* Md alone has an output resistance near the load (low VA in weak inversion), which halved the reading.
xmcas drain bias mid vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; cascode, Md drain 66 to 85 mV
xmdet mid det_in vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 4.7 uA, gm/Id 21 to 31

* AVERAGE
xravg drain average vss rppd w=0.5u l=96u ; 49 kohm, ripple pole with the follower's gate
* The drain node's own 80 fF against the 196 kohm load already filters the 8 GHz ripple, so the
* average cap is kept small: tau 16 to 22 ns extracted against 23 to 31 ns at 5.4 um.
xcavg average vss cap_cmim w=2u l=2u ; 6 fF

* FOLLOWER
xmfol vss average vdet vdet sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 1.6 to 2.7 mS, body on source
xmsrc vdet follower_bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 100 to 170 uA, 4:1 mirror
xmdiode follower_bias follower_bias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrfol follower_bias follower_low vss rppd w=0.5u l=31u ; 27 to 43 uA reference
xmfolen follower_low loop_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enable
xmfoloff follower_bias loop_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror off when idle

.ends detector
