TAUNA drawn core alone, test state off, -30 dBm at 4 GHz
.include ../circuits/tauna_core.spice
.include ../models/inductor_q10.spice
.include ../models/bondwire.spice

vsup vsup 0 {vdd}
xcore rfin tee gate src drain peak rfout vb iref tin vdet imon tm0 tm1
+ loop_on loop_off thru_on thru_off ref_on ref_off mon_on vdd 0 tauna_core

* INDUCTORS OUTSIDE THE CORE
xlg tee gate inductor_q10 l=3.5n
xlb tee vb inductor_q10 l=3.8n
xlload drain peak inductor_q10 l=2.9n

* PADS AND BOND WIRES
xpad_rfin rfin 0 cparasitic c=80f
xpad_rfout rfout 0 cparasitic c=80f
xpad_tin tin 0 cparasitic c=80f
xpad_src src 0 cparasitic c=80f
xbw_src src 0 bondwire l=0.7n
xbw_vdd vsup vdd bondwire l=1n

* TESTER
ibias vsup iref 240u
rmeter vdet 0 10meg
cmeter vdet 0 10p
rimon vsup imon 2k
rtm0 tm0 0 1k
rtm1 tm1 0 1k
rtin tin 0 50

* DECODER OUTPUTS AT THEIR OFF-STATE LEVELS
* The decoder is not part of the core, so its outputs are driven through 1 kohm
rloop_on loop_on 0 1k
rloop_off loop_off vsup 1k
rthru_on thru_on 0 1k
rthru_off thru_off vsup 1k
rref_on ref_on 0 1k
rref_off ref_off vsup 1k
rmon_on mon_on 0 1k

vtone tone 0 sin(0 20m 4g)
rsrc tone rfin 50
rload rfout 0 50

.tran 10p 25n
.meas tran vout_rms rms v(rfout) from=15n to=25n
.meas tran gain_db param='10 * log10(vout_rms^2 / 50 / 1e-6)'
.end
