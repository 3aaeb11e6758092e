* Stated package around the die, between the die's pads and the board
.include ../models/bondwire.spice

* Package spread rows set these through signoff's at key
.param lbond=0.7n lvss=0.35n

* Loss law of the lumped inductors, 0 or 1 (models/inductor_q10.spice), also set by rows
.param inductor_law=0

.subckt package rfin_pin rfout_pin rfin rfout src vdd vss vsup
+ tin_pin tin tm0_pin tm0 tm1_pin tm1 vdet_pin vdet imon_pin imon iref_pin iref

* RF PINS
* 0.5 nH of wire from each 50 ohm port to its pad. The kit's bondpad model is empty, so
* 80 fF to the die's substrate stands in for each pad.
xbw_rfin rfin_pin rfin bondwire l=0.5n
xpad_rfin rfin vss cparasitic c=80f
xbw_rfout rfout_pin rfout bondwire l=0.5n
xpad_rfout rfout vss cparasitic c=80f

* GROUND
* M1's source on its own wire to the paddle, the die's vss on two down-bonds in parallel
xpad_src src vss cparasitic c=80f
xbw_src src src_gnd bondwire l={lbond}
vsense_src src_gnd 0 0 $ M1's current
xbw_vss vss 0 bondwire l={lvss}

* SUPPLY
xbw_vdd vsup vdd bondwire l=1n

* TEST AND DC PINS
* One 1 nH wire each, as vdd's. tin carries the tester's 4 GHz tone, so its pad is kept too.
xbw_tin tin_pin tin bondwire l=1n
xpad_tin tin vss cparasitic c=80f
xbw_tm0 tm0_pin tm0 bondwire l=1n
xbw_tm1 tm1_pin tm1 bondwire l=1n
xbw_vdet vdet_pin vdet bondwire l=1n
xbw_imon imon_pin imon bondwire l=1n
xbw_iref iref_pin iref bondwire l=1n
.ends package
