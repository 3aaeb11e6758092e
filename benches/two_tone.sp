TAUNA two tones at 3.95 and 4.05 GHz, test state off; scripts/iip3.py sets the level and runs it
.include board.spice

* Each tone's open-circuit peak behind 50 ohm is sqrt(8 * 50 * P); scripts/iip3.py alters amplitude
.param amplitude=1m

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 0
rtm1 tm1_drv tm1 1k
rtin tin 0 50

btone tone 0 v = {amplitude} * (sin(2 * pi * 3.95g * time) + sin(2 * pi * 4.05g * time))
rsrc tone rfin 50
rload rfout 0 50
.end
