* Package and tester around tauna
.include ../circuits/tauna.spice
.include package.spice

* OPERATING POINT
* The follower's bias pair reaches fixed nodes only through MOS channels, which carry nothing at
* the zero first guess, so a direct Newton step threw it past the rppd's vmax check (9.9e9 V).
* Gmin stepping first reaches the same operating point without the warning.
.option noopiter

.subckt board rfin_pin rfout_pin tin_pin tm0_pin tm1_pin vdet imon vsup
xdut rfin rfout src tin vdet_die imon_die iref tm0 tm1 vdd vss tauna inductor_law={inductor_law}
xpkg rfin_pin rfout_pin rfin rfout src vdd vss vsup
+ tin_pin tin tm0_pin tm0 tm1_pin tm1 vdet vdet_die imon imon_die iref_pin iref package

* TESTER LOADS AND REFERENCE
ibias vsup iref_pin 240u
rmeter vdet 0 10meg
cmeter vdet 0 10p
rimon vsup imon 2k
.ends board
