TAUNA loopback: off-state S21 from .ac, then the three detector readings in one transient
.include board.spice

.param ton=3n tsw=110n

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board

* TEST-STATE PINS
* Reference setting (tm1 tm0 = 10) from the start, through setting (01) from tsw.
* voff_tm1 pulls tm1 to 0 for the .ac run, so S21 is taken in the off state.
vtm0 tm0_drv 0 pwl(0 0 {tsw} 0 {tsw + 1n} {vdd})
rtm0 tm0_drv tm0 1k
vtm1 tm1_src 0 pwl(0 {vdd} {tsw} {vdd} {tsw + 1n} 0)
voff_tm1 tm1_drv tm1_src {-vdd}
rtm1 tm1_drv tm1 1k

* TESTER TONE
* -30 dBm available from 50 ohm, gated off until ton
vtone tone 0 dc 0 sin(0 20m 4g {ton})
rtone tone tin 50

* LNA PORTS
* rfin keeps its 50 ohm source, which carries the .ac stimulus only
vrf rf_src 0 dc 0 ac 1
rrf rf_src rfin 50
rload rfout 0 50

.control
* OFF-STATE S21
ac lin 1 4g 4g
let s21_ac_db = db(2 * v(rfout))
print s21_ac_db

* DETECTOR NOISE
* Reference setting with the tone off, the state of V0. A tester's readings last milliseconds,
* so the detector's flicker noise sets their spread, and the transient below carries none.
alter voff_tm1 dc = 0
noise v(vdet) vrf dec 10 1m 10meg
setplot noise1
wrdata vdet_noise.txt onoise_spectrum
* Point 30 of the grid is 1 Hz
let vdet_noise_1hz_uv = onoise_spectrum[30] * 1e6
let vdet_noise_1hz_at = frequency[30]
print vdet_noise_1hz_uv vdet_noise_1hz_at

* READINGS
* Windows of 8 tone periods. Vr starts 105 ns after the tone and Vt 145 ns after the
* switch. At the slowest corners vdet settled to 1% of Vr - V0 in 101 ns after the tone
* (ss_cold) and to 1% of Vr - V0 in 135 ns after the switch (ss_hot).
tran 10p 258n 0 10p
meas tran v0 avg v(vdet) from=1n to=3n
meas tran vr avg v(vdet) from=108n to=110n
meas tran vt avg v(vdet) from=255n to=257n
meas tran v0_start find v(vdet) at=1n
meas tran v0_end find v(vdet) at=3n
meas tran vr_start find v(vdet) at=108n
meas tran vr_end find v(vdet) at=110n
meas tran vt_start find v(vdet) at=255n
meas tran vt_end find v(vdet) at=257n
let v0_drift_uv = (v0_end - v0_start) * 1e6
let vr_drift_uv = (vr_end - vr_start) * 1e6
let vt_drift_uv = (vt_end - vt_start) * 1e6
let reading_ref_mv = abs(vr - v0) * 1e3
let reading_thru_mv = abs(vt - v0) * 1e3
print v0_drift_uv vr_drift_uv vt_drift_uv reading_ref_mv reading_thru_mv
meas tran rfin_rms rms v(xboard.rfin) from=108n to=110n
meas tran rfout_rms rms v(rfout) from=255n to=257n
let rfin_amp_mv = rfin_rms * sqrt(2) * 1e3
let rfout_amp_mv = rfout_rms * sqrt(2) * 1e3
print rfin_amp_mv rfout_amp_mv
* Drop across the detector's rppd load, its current times the load. Inner nets go by their
* names in the extracted core, so the bench needs the drawn core.
meas tran det_top_v0 avg v(xboard.xdut.xcore.xdet_load_top) from=1n to=3n
meas tran det_drain_v0 avg v(xboard.xdut.xcore.xdet_drain) from=1n to=3n
meas tran det_top_vt avg v(xboard.xdut.xcore.xdet_load_top) from=255n to=257n
meas tran det_drain_vt avg v(xboard.xdut.xcore.xdet_drain) from=255n to=257n
let det_load_v0 = det_top_v0 - det_drain_v0
let det_load_vt = det_top_vt - det_drain_vt
* Current through the load at its drawn 196 kohm, which leaves out the resistor corner
let det_current_v0_ua = det_load_v0 / 196k * 1e6
let det_current_vt_ua = det_load_vt / 196k * 1e6
print det_load_v0 det_load_vt det_current_v0_ua det_current_vt_ua
let time_points = length(time)
print time_points
.endc
.end
