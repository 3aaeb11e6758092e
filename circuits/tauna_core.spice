.subckt tauna_core rfin tee gate src drain peak rfout rfin_tap rfout_tap vb iref tin vdet imon tm0 tm1
+ loop_on loop_off thru_on thru_off ref_on ref_off mon_on vdd vss
xamp rfin tee gate src drain peak rfout vdd vss amplifier
xbias iref vb imon mon_on vdd vss bias
xcpl tin rfin loop_on vdd vss coupler
xdet rfin_tap rfout_tap vdet ref_on ref_off thru_on thru_off loop_on loop_off vdd vss detector
xpull tm0 tm1 vdd vss pulldown
.ends tauna_core
