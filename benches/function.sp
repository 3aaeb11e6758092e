TAUNA whole circuit with the decoder cells, test state off, -30 dBm at 4 GHz
.include board.spice

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 pwl(0 0 1n 0)
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 pwl(0 0 1n 0)
rtm1 tm1_drv tm1 1k
rtin tin 0 50

* -30 dBm available: 20 mV peak open circuit behind 50 ohm
vtone tone 0 sin(0 20m 4g)
rsrc tone rfin 50
rload rfout 0 50

.tran 10p 25n
* 40 whole periods once the match has settled
.meas tran vout_rms rms v(rfout) from=15n to=25n
.meas tran gain_db param='10 * log10(vout_rms^2 / 50 / 1e-6)'
.meas tran loop_on_v avg v(xboard.xdut.loop_on) from=15n to=25n
.end
