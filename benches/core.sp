TAUNA drawn core alone, test state off, -30 dBm at 4 GHz
.include ../circuits/tauna_core.spice
.include ../models/inductor_q10.spice
.include package.spice
* Gmin stepping first, as in board.spice for the follower's bias pair
.option noopiter

vsup vsup 0 {vdd}
xcore rfin tee gate src drain peak rfout rfin rfout vb iref tin vdet imon tm0 tm1
+ loop_on loop_off thru_on thru_off ref_on ref_off mon_on vdd vss tauna_core
xpkg rfin_pin rfout_pin rfin rfout src vdd vss vsup
+ tin_pin tin tm0_pin tm0 tm1_pin tm1 vdet_pin vdet imon_pin imon iref_pin iref package

* INDUCTORS OUTSIDE THE CORE
xlg tee gate inductor_q10 l=2.6n law={inductor_law}
xlb tee vb inductor_q10 l=7.1n law={inductor_law}
xlload drain peak inductor_q10 l=2.95n law={inductor_law}

* WIRES TO THE INDUCTORS
* The spirals sit beside the core. Each end runs about 100 um of 10 um TopMetal2, near 10 fF
* to the substrate with its fringe.
xwire_tee tee vss cparasitic c=10f
xwire_gate gate vss cparasitic c=10f
xwire_vb vb vss cparasitic c=10f
xwire_drain drain vss cparasitic c=10f
xwire_peak peak vss cparasitic c=10f

* TESTER
ibias vsup iref_pin 240u
rmeter vdet_pin 0 10meg
cmeter vdet_pin 0 10p
rimon vsup imon_pin 2k
rtm0 tm0_pin 0 1k
rtm1 tm1_pin 0 1k
rtin tin_pin 0 50

* DECODER OUTPUTS AT THEIR OFF-STATE LEVELS
* The decoder is not part of the core, so its outputs are driven through 1 kohm
rloop_on loop_on vss 1k
rloop_off loop_off vdd 1k
rthru_on thru_on vss 1k
rthru_off thru_off vdd 1k
rref_on ref_on vss 1k
rref_off ref_off vdd 1k
rmon_on mon_on vss 1k

vtone tone 0 sin(0 20m 4g)
rsrc tone rfin_pin 50
rload rfout_pin 0 50

.tran 10p 25n
.meas tran vout_rms rms v(rfout_pin) from=15n to=25n
.meas tran gain_db param='10 * log10(vout_rms^2 / 50 / 1e-6)'
.end
