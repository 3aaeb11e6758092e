TAUNA input compression at 4 GHz, a stepped power sweep in one transient, test state off
.include board.spice

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 0
rtm1 tm1_drv tm1 1k
rtin tin 0 50

* TONE
* -30 and -20 dBm, then -16 to -2 dBm in 2 dB steps, 3 ns a step. The open-circuit peak
* behind 50 ohm is sqrt(8 * 50 * P), 20 mV at -30 dBm. Each level is read over the last 2 ns
* of its step (8 periods). Against the earlier 16 levels of 4 ns from -30 to 0 dBm, the
* levels moved by 0.003 dB at most and the 1 dB point by 0.007 dB at most, at all four
* corners on the extracted core. 0 dBm was compressed by 4.0 to 4.6 dB, past the 3.5 dB
* that the law's fit reads, so the sweep stops at -2 dBm.
venv env 0 pwl(0 20m 3n 20m 3.1n 63.25m 6n 63.25m 6.1n 100.2m 9n 100.2m 9.1n 126.2m
+ 12n 126.2m 12.1n 158.9m 15n 158.9m 15.1n 200m 18n 200m 18.1n 251.8m 21n 251.8m
+ 21.1n 317.0m 24n 317.0m 24.1n 399.1m 27n 399.1m 27.1n 502.4m 30n 502.4m)
btone tone 0 v = v(env) * sin(2 * pi * 4g * time)
rsrc tone rfin 50
rload rfout 0 50

* Fundamental at rfout by its in-phase and quadrature products
bin_phase ip 0 v = v(rfout) * sin(2 * pi * 4g * time)
bquadrature qp 0 v = v(rfout) * cos(2 * pi * 4g * time)

.control
tran 5p 30n 0 5p
* compose reads its list as one expression, so each negative level stands in parentheses
compose pins values (-30) (-20) (-16) (-14) (-12) (-10) (-8) (-6) (-4) (-2)
let level = 0
while level < 10
  let start = level * 3n + 1n
  let stop = start + 2n
  meas tran in_phase integ v(ip) from=$&start to=$&stop
  meas tran quadrature integ v(qp) from=$&start to=$&stop
  let amplitude = 2 / 2n * sqrt(in_phase^2 + quadrature^2)
  let pin_dbm = pins[level]
  let pout_dbm = 10 * log10(amplitude^2 / 100 / 1m)
  echo "sweep_point $&pin_dbm $&pout_dbm"
  let level = level + 1
end
.endc
.end
