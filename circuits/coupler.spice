.subckt coupler tin rfin loop_on vdd vss

* INJECTION SWITCH
xsinj x loop_on tin vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u ; 16 ohm at ss_cold, drain strips on x

* COUPLING CAPACITOR
xcc rfin x cap_cmim w=27.5u l=50u ; 2.06 pF, bottom plate on x

.ends coupler
