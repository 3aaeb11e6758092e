TAUNA bias monitor, test state 11
.include board.spice

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 pwl(0 0 1n {vdd})
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 pwl(0 0 1n {vdd})
rtm1 tm1_drv tm1 1k
rtin tin 0 50
rsrc rfin 0 50
rload rfout 0 50

.tran 100p 60n
* imon sinks through its 2 kohm load from vsup; M1's current leaves through the src bond wire
.meas tran imon_ua avg par('(v(vsup) - v(imon)) / 2k * 1e6') from=40n to=60n
.meas tran m1_ma avg par('i(v.xboard.xpkg.vsense_src) * 1e3') from=40n to=60n
.meas tran ratio param='m1_ma * 1e3 / imon_ua'
* 100 I(imon) / I(M1) in percent
.meas tran reading_pct param='100 * 100 * imon_ua * 1e-3 / m1_ma'
.end
