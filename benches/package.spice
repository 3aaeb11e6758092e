* Stated package around the die, between the die's pads and the board
.include ../models/bondwire.spice

* Package spread rows set these through signoff's at key
.param lbond=0.7n lvss=0.35n

* Loss law of the lumped inductors, 0 or 1 (models/inductor_q10.spice), also set by rows
.param inductor_law=0

.subckt package rfin_pin rfout_pin rfin rfout src vdd vss vsup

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
.ends package
