* Package and tester around tauna
.include ../circuits/tauna.spice
.include ../models/bondwire.spice

.subckt board rfin_pin rfout_pin tin_pin tm0_pin tm1_pin vdet imon vsup lbond=0.7n
xdut rfin_pin rfout_pin src tin_pin vdet imon iref tm0_pin tm1_pin vdd 0 tauna

* PADS
* The kit's bondpad model is empty, so 80 fF estimates stand in
xpad_rfin rfin_pin 0 cparasitic c=80f
xpad_rfout rfout_pin 0 cparasitic c=80f
xpad_tin tin_pin 0 cparasitic c=80f
xpad_src src 0 cparasitic c=80f

* BOND WIRES
xbw_src src src_gnd bondwire l={lbond}
vsense_src src_gnd 0 0 $ M1's current
xbw_vdd vsup vdd bondwire l=1n

* TESTER LOADS AND REFERENCE
ibias vsup iref 240u
rmeter vdet 0 10meg
cmeter vdet 0 10p
rimon vsup imon 2k
.ends board
