TAUNA HBM pin zap: 2 kV on one pin against the vss or vdd pins, die unpowered in its package
.include ../circuits/protection.spice
.include ../circuits/clamp.spice
.include ../circuits/amplifier.spice
.include ../circuits/bias.spice
.include ../circuits/coupler.spice
.include ../circuits/detector.spice
.include ../circuits/pulldown.spice
.include ../models/inductor_q10.spice
.include ../build/mode_decoder.spice
.include package.spice

* ZAP
* pin is 1 rfin, 2 rfout, 3 tin, 4 tm0, 5 iref, 6 vdet or 7 imon, polarity is 1 or -1, and
* against_vdd is 0 with the vss pins grounded or 1 with the vdd pin grounded.
.param pin=1 polarity=1 against_vdd=0

* DIE
* The core's blocks as schematics behind the protection, without the layout's parasitics,
* so that a zap runs in seconds
xprotection rfin rfout tin tm0 tm1 iref vdet imon rfin_tap rfout_tap tin_core tm0_core tm1_core
+ iref_core vdet_core imon_core vdd vss protection
xamp rfin tee gate src drain peak rfout vdd vss amplifier
xbias iref_core vb imon_core mon_on vdd vss bias
xcpl tin_core rfin loop_on vdd vss coupler
xdet rfin_tap rfout_tap vdet_core ref_on ref_off thru_on thru_off loop_on loop_off vdd vss detector
xpull tm0_core tm1_core vdd vss pulldown
xdec tm0_core tm1_core loop_on loop_off thru_on thru_off ref_on ref_off mon_on vdd vss mode_decoder
xlg tee gate inductor_q10 l=2.6n
xlb tee vb inductor_q10 l=7.1n
xlload drain peak inductor_q10 l=2.95n
xwire_tee tee vss cparasitic c=10f
xwire_gate gate vss cparasitic c=10f
xwire_vb vb vss cparasitic c=10f
xwire_drain drain vss cparasitic c=10f
xwire_peak peak vss cparasitic c=10f

* RAIL CLAMP
xclamp vdd vss clamp

* PACKAGE
* The package ties the paddle (vss and src) to node 0. For a zap against vdd the tester's
* ground is a node of its own, tied to the vdd pin alone, so the paddle floats against it.
xpkg rfin_pin rfout_pin rfin rfout src vdd vss vdd_pin
+ tin_pin tin tm0_pin tm0 tm1_pin tm1 vdet_pin vdet imon_pin imon iref_pin iref package

* HBM TESTER
* 100 pF, 1.5 kohm and 7.5 uH give 1.22 A peak into a short at 18 ns, 10 to 90% in 8.6 ns.
chbm charge tester 100p ic={polarity * 2k}
rhbm charge coil 1.5k
lhbm coil tip 7.5u
rreturn_vss tester 0 {against_vdd ? 1g : 100m}
rreturn_vdd tester vdd_pin {against_vdd ? 100m : 1g}

* PIN SELECTION
* The other pins float, each held to the tip by 1 Gohm.
rtip_rfin tip rfin_pin {pin == 1 ? 100m : 1g}
rtip_rfout tip rfout_pin {pin == 2 ? 100m : 1g}
rtip_tin tip tin_pin {pin == 3 ? 100m : 1g}
rtip_tm0 tip tm0_pin {pin == 4 ? 100m : 1g}
rtip_iref tip iref_pin {pin == 5 ? 100m : 1g}
rtip_vdet tip vdet_pin {pin == 6 ? 100m : 1g}
rtip_imon tip imon_pin {pin == 7 ? 100m : 1g}
rtip_tm1 tip tm1_pin 1g

.control
* mos_max_v comes from tauna.hbm, which reads every sg13_lv MOS of this deck from run.sp and
* their voltages from hbm.raw, to the end at 1.5 us.
tran 0.1n 1.5u 0 0.5n uic
let pin_peak_a = vecmax(abs(i(lhbm)))
let rail_max_v = vecmax(abs(v(vdd) - v(vss)))
print pin_peak_a rail_max_v
write hbm.raw
.endc
.end
