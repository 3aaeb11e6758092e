TAUNA whole circuit with tm0 and tm1 left open, -30 dBm at 4 GHz
.include board.spice

* The pins see only the on-chip pull-downs
vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
rtin tin 0 50

vtone tone 0 sin(0 20m 4g)
rsrc tone rfin 50
rload rfout 0 50

.tran 10p 25n
.meas tran vout_rms rms v(rfout) from=15n to=25n
.meas tran gain_db param='10 * log10(vout_rms^2 / 50 / 1e-6)'
.meas tran tm0_v avg v(tm0) from=15n to=25n
.meas tran tm1_v avg v(tm1) from=15n to=25n
.meas tran loop_on_v avg v(xboard.xdut.loop_on) from=15n to=25n
.meas tran mon_on_v avg v(xboard.xdut.mon_on) from=15n to=25n
.end
