.include tauna_core.spice
.include amplifier.spice
.include bias.spice
.include coupler.spice
.include detector.spice
.include pulldown.spice
.include protection.spice
.include clamp.spice
.include ../models/inductor_q10.spice
.include ../build/mode_decoder.spice

.subckt tauna rfin rfout src tin vdet imon iref tm0 tm1 vdd vss inductor_law=0
xcore rfin tee gate src drain peak rfout rfin_tap rfout_tap vb iref_core tin_core vdet_core imon_core
+ tm0_core tm1_core loop_on loop_off thru_on thru_off ref_on ref_off mon_on vdd vss tauna_core
xdec tm0_core tm1_core loop_on loop_off thru_on thru_off ref_on ref_off mon_on vdd vss mode_decoder

* PROTECTION
xesd rfin rfout tin tm0 tm1 iref vdet imon rfin_tap rfout_tap tin_core tm0_core tm1_core iref_core
+ vdet_core imon_core vdd vss protection
xclamp vdd vss clamp

* INDUCTORS OUTSIDE THE CORE
xlg tee gate inductor_q10 l=2.6n law={inductor_law}
xlb tee vb inductor_q10 l=7.1n law={inductor_law}
xlload drain peak inductor_q10 l=2.8n law={inductor_law}

* WIRES TO THE INDUCTORS
* The spirals sit beside the core. Each end runs about 100 um of 10 um TopMetal2, near 10 fF
* to the substrate with its fringe.
xwire_tee tee vss cparasitic c=10f
xwire_gate gate vss cparasitic c=10f
xwire_vb vb vss cparasitic c=10f
xwire_drain drain vss cparasitic c=10f
xwire_peak peak vss cparasitic c=10f
.ends tauna
