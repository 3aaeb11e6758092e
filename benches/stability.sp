TAUNA stability factors from 10 MHz to 80 GHz, test state off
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
* 100 points a decade resolve the Lbond resonance with the src pad. Above 40 GHz the gain is
* gone and the lumped wires and spirals keep only their fixed loss, so K falls slowly towards
* the 1 of a lossless passive network. The sweep stops at 80 GHz, past any use of these models.
* The margin is read up to 20 GHz, where S21 is still near -4 dB; K falls steadily above 8 GHz,
* so that figure sits at 20 GHz.
sp dec 100 10meg 80g
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let delta_mag = mag(delta)
let k_factor = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta_mag^2) / (2 * mag(s_1_2 * s_2_1))
meas sp k_min min k_factor
meas sp delta_max max delta_mag
meas sp k_min_at min_at k_factor
meas sp k_min_to_20g min k_factor from=10meg to=20g
meas sp k_min_to_20g_at min_at k_factor from=10meg to=20g
.endc
.end
