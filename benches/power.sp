TAUNA supply power in a transient, test state off
.include board.spice

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 pwl(0 0 1n 0)
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 pwl(0 0 1n 0)
rtm1 tm1_drv tm1 1k
rtin tin 0 50
rsrc rfin 0 50
rload rfout 0 50

.tran 100p 60n
* Supply current includes iref, which the bench draws from vsup
.meas tran supply_ma avg par('-i(vsup) * 1e3') from=40n to=60n
.meas tran supply_mw param='supply_ma * vdd'
.meas tran m1_ma avg par('i(v.xboard.xpkg.vsense_src) * 1e3') from=40n to=60n
.meas tran drain_v avg v(xboard.xdut.drain) from=40n to=60n
.end
