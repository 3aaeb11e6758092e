Protection, RF pad capacitance at 0 V
.include ../circuits/protection.spice

vsup vdd 0 {vdd}
vrfin rfin 0 dc 0 ac 1
vrfout rfout 0 dc 0 ac 0
rtin tin 0 10meg
rtm0 tm0 0 10meg
rtm1 tm1 0 10meg
riref iref 0 10meg
rvdet vdet 0 10meg
rimon imon 0 10meg
rrfin_tap rfin_tap 0 10meg
rrfout_tap rfout_tap 0 10meg
rtin_core tin_core 0 10meg
rtm0_core tm0_core 0 10meg
rtm1_core tm1_core 0 10meg
riref_core iref_core 0 10meg
rvdet_core vdet_core 0 10meg
rimon_core imon_core 0 10meg
xdut rfin rfout tin tm0 tm1 iref vdet imon rfin_tap rfout_tap tin_core tm0_core tm1_core iref_core vdet_core imon_core vdd 0 protection

.control
ac lin 1 100meg 100meg
let rfin_cap_ff = -imag(i(vrfin)) / (2 * pi * 100e6) * 1e15
print rfin_cap_ff

* one pad driven at a time, the other held at AC ground
alter @vrfin[acmag] = 0
alter @vrfout[acmag] = 1
ac lin 1 100meg 100meg
let rfout_cap_ff = -imag(i(vrfout)) / (2 * pi * 100e6) * 1e15
print rfout_cap_ff
.endc
.end
