TAUNA off-state loading of the test circuitry on rfin and rfout, whole core
.include ../circuits/tauna_core.spice
* Gmin stepping first, as in board.spice for the follower's bias pair
.option noopiter

vsup vdd 0 {vdd}
* Taps tied to rfin and rfout, since the row is the test circuitry's own loading
xcore rfin tee gate src drain peak rfout rfin rfout vb iref tin vdet imon tm0 tm1
+ loop_on loop_off thru_on thru_off ref_on ref_off mon_on vdd 0 tauna_core

* BOOTSTRAPPED COUPLING CAPACITORS
* tee and drain follow their port, so C1 and C2 carry no current and the port sees only
* the test circuitry, the DC return, the plates' own parasitics and the wiring.
etee tee 0 rfin 0 1
edrain drain 0 rfout 0 1
rgate gate 0 1meg
rsrc src 0 1
iref vdd iref 240u
rtin tin 0 50
rmeter vdet 0 10meg
cmeter vdet 0 10p
rimon vdd imon 2k
rtm0 tm0 0 1k
rtm1 tm1 0 1k

* DECODER OUTPUTS AT THEIR OFF-STATE LEVELS
rloop_on loop_on 0 1k
rloop_off loop_off vdd 1k
rthru_on thru_on 0 1k
rthru_off thru_off vdd 1k
rref_on ref_on 0 1k
rref_off ref_off vdd 1k
rmon_on mon_on 0 1k

vrfin rfin 0 dc 0 ac 1
vrfout rfout 0 dc 0 ac 0

.control
ac lin 1 4g 4g
let rfin_off_ff = imag(-i(vrfin)) / (2 * pi * 4g) * 1e15
print rfin_off_ff
alter vrfin ac = 0
alter vrfout ac = 1
ac lin 1 4g 4g
let rfout_off_ff = imag(-i(vrfout)) / (2 * pi * 4g) * 1e15
print rfout_off_ff
.endc
.end
