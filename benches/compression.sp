TAUNA input compression at 4 GHz, a stepped power sweep in one transient, test state off
.include board.spice

.param step=4n settle=1.5n

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 0
rtm1 tm1_drv tm1 1k
rtin tin 0 50

* TONE
* Available power from -30 to 0 dBm in 2 dB steps, one step every 4 ns. The open-circuit
* peak behind 50 ohm is sqrt(8 * 50 * P), 20 mV at -30 dBm.
venv env 0 pwl(0 20m 4n 20m 4.1n 25.18m 8n 25.18m 8.1n 31.70m 12n 31.70m 12.1n 39.91m
+ 16n 39.91m 16.1n 50.24m 20n 50.24m 20.1n 63.25m 24n 63.25m 24.1n 79.62m
+ 28n 79.62m 28.1n 100.2m 32n 100.2m 32.1n 126.2m 36n 126.2m 36.1n 158.9m
+ 40n 158.9m 40.1n 200m 44n 200m 44.1n 251.8m 48n 251.8m 48.1n 317.0m
+ 52n 317.0m 52.1n 399.1m 56n 399.1m 56.1n 502.4m 60n 502.4m 60.1n 632.5m)
btone tone 0 v = v(env) * sin(2 * pi * 4g * time)
rsrc tone rfin 50
rload rfout 0 50

* Fundamental at rfout by its in-phase and quadrature products
bin_phase ip 0 v = v(rfout) * sin(2 * pi * 4g * time)
bquadrature qp 0 v = v(rfout) * cos(2 * pi * 4g * time)

.control
tran 5p 64n 0 5p
let level = 0
while level < 16
  let start = level * 4n + 1.5n
  let stop = start + 2.5n
  meas tran in_phase integ v(ip) from=$&start to=$&stop
  meas tran quadrature integ v(qp) from=$&start to=$&stop
  let amplitude = 2 / 2.5n * sqrt(in_phase^2 + quadrature^2)
  let pin_dbm = -30 + 2 * level
  let pout_dbm = 10 * log10(amplitude^2 / 100 / 1m)
  echo "sweep_point $&pin_dbm $&pout_dbm"
  let level = level + 1
end
.endc
.end
