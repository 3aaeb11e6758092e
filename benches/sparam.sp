TAUNA two-port S-parameters, test state off
.include board.spice

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 0
rtm1 tm1_drv tm1 1k
rtin tin 0 50
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 37 3.1g 4.9g
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
let s22_db = db(s_2_2)
meas sp s21_min_db min s21_db
meas sp s21_max_db max s21_db
meas sp s11_max_db max s11_db
meas sp s22_max_db max s22_db
let s21_ripple_db = s21_max_db - s21_min_db
print s21_ripple_db
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let one_plus_s11_db = db(1 + s_1_1)
meas sp s11_re_4g find s11_re at=4g
meas sp s11_im_4g find s11_im at=4g
meas sp one_plus_s11_4g_db find one_plus_s11_db at=4g
meas sp s21_4g_db find s21_db at=4g

* WIDE SWEEP FOR THE DATASHEET
* Also shows the supply resonance of the bond wire with the decap below the band
sp lin 161 1g 9g
let s21_wide_db = db(s_2_1)
let s11_wide_db = db(s_1_1)
let s22_wide_db = db(s_2_2)
wrdata sparam_wide.txt s21_wide_db s11_wide_db s22_wide_db
meas sp s21_below_band_max_db max s21_wide_db from=1g to=2.5g
meas sp s21_peak_db max s21_wide_db
meas sp s21_peak_at max_at s21_wide_db

.endc
.end
