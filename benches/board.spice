* Package and tester around tauna
.include ../circuits/tauna.spice
.include package.spice

.subckt board rfin_pin rfout_pin tin_pin tm0_pin tm1_pin vdet imon vsup
xdut rfin rfout src tin_pin vdet imon iref tm0_pin tm1_pin vdd vss tauna inductor_law={inductor_law}
xpkg rfin_pin rfout_pin rfin rfout src vdd vss vsup package

* TEST PADS
xpad_tin tin_pin vss cparasitic c=80f

* TESTER LOADS AND REFERENCE
ibias vsup iref 240u
rmeter vdet 0 10meg
cmeter vdet 0 10p
rimon vsup imon 2k
.ends board
