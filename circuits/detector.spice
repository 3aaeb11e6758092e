.subckt detector rfin rfout vdet ref_on ref_off thru_on thru_off loop_on loop_off vdd vss

* REFERENCE TAP
xs1ref rfin ref_on ref_front vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xshref ref_front ref_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xctref ref_back ref_front cap_cmim w=12.9u l=12.9u
xs2ref det_in ref_on ref_back vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* THROUGH TAP
xs1thru rfout thru_on thru_front vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xshthru thru_front thru_off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xctthru thru_back thru_front cap_cmim w=12.9u l=12.9u
xs2thru det_in thru_on thru_back vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* TAP GATE LINES
xcdref ref_on vss cap_cmim w=10u l=10u
xcdthru thru_on vss cap_cmim w=10u l=10u

* GATE BIAS
xmbias bias_top loop_off vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrrep bias_top bias vss rppd w=0.5u l=192u
xmrepcas bias bias rep_mid vss sg13_lv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xmrep rep_mid bias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xrgate bias det_in vss rppd w=0.5u l=19u
xrrefback bias ref_back vss rppd w=0.5u l=19u
xrthruback bias thru_back vss rppd w=0.5u l=19u

* SQUARE-LAW DETECTOR
xrload vdd drain vss rppd w=0.5u l=385u
xmcas drain bias mid vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmdet mid det_in vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* AVERAGE
xravg drain average vss rppd w=0.5u l=96u
xcavg average vss cap_cmim w=5.4u l=5.4u

* FOLLOWER
xmfol vss average vdet vdet sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmsrc vdet follower_bias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmdiode follower_bias follower_bias vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrfol follower_bias follower_low vss rppd w=0.5u l=46u
xmfolen follower_low loop_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfoloff follower_bias loop_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
xcwdet det_in vss cparasitic c=3f
xcwrb ref_back vss cparasitic c=2f
xcwtb thru_back vss cparasitic c=2f

.ends detector
