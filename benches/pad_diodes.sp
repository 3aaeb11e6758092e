TAUNA pad protection: capacitance of the protection on rfin, rfout and tin at 4 GHz
.include ../circuits/protection.spice

vsup vdd 0 {vdd}
xprotection rfin rfout tin tm0 tm1 iref vdet imon rfin_tap rfout_tap tin_core tm0_core tm1_core
+ iref_core vdet_core imon_core vdd 0 protection

* RF pins at their 0 V, each driven in turn. The core side is left open, so each pin sees its
* pad diodes and, through the series rppd, the core-side diode and the rppd itself.
vrfin rfin 0 dc 0 ac 1
vrfout rfout 0 dc 0 ac 0
vtin tin 0 dc 0 ac 0

* DC PINS AT REST
rtm0 tm0 0 1k
rtm1 tm1 0 1k
riref iref 0 1meg
rvdet vdet 0 10meg
rimon imon 0 1meg

.control
op
ac lin 1 4g 4g
let rfin_diodes_ff = imag(-i(vrfin)) / (2 * pi * 4g) * 1e15
print rfin_diodes_ff
alter vrfin ac = 0
alter vrfout ac = 1
ac lin 1 4g 4g
let rfout_diodes_ff = imag(-i(vrfout)) / (2 * pi * 4g) * 1e15
print rfout_diodes_ff
alter vrfout ac = 0
alter vtin ac = 1
ac lin 1 4g 4g
let tin_diodes_ff = imag(-i(vtin)) / (2 * pi * 4g) * 1e15
print tin_diodes_ff
.endc
.end
