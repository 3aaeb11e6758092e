TAUNA injection: rfin amplitude with the -30 dBm tester tone, reference setting
.include board.spice

* The tone reaches rfin through S_inj and Cc in a few tone periods; only the detector behind
* the taps needs the loopback bench's long settling. So the rfin rows take this short run.

.param ton=2n

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board

* TEST-STATE PINS
* Reference setting (tm1 tm0 = 10) from the operating point on, as in the loopback bench
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 {vdd}
rtm1 tm1_drv tm1 1k

* TESTER TONE
* -30 dBm available from 50 ohm, gated off until ton
vtone tone 0 dc 0 sin(0 20m 4g {ton})
rtone tone tin 50

* LNA PORTS
rrf rfin 0 50
rload rfout 0 50

.control
* Two windows of 20 tone periods; their difference shows that rfin has settled.
tran 10p 32n 0 10p
meas tran rfin_rms_early rms v(xboard.rfin) from=17n to=22n
meas tran rfin_rms rms v(xboard.rfin) from=27n to=32n
let rfin_amp_mv = rfin_rms * sqrt(2) * 1e3
let rfin_settle_pct = (rfin_rms / rfin_rms_early - 1) * 100
print rfin_amp_mv rfin_settle_pct
.endc
.end
