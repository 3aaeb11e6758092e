TAUNA detector taps: isolation of the idle tap and transfer of the selected one at 4 GHz
.include board.spice

* The detector alone, so the amplifier's reverse path does not mix into the
* idle tap's leak. Each tap node sits behind 50 ohm || 50 ohm, as rfin does.
vsup vsup 0 {vdd}
xdet rfin rfout vdet ref_on ref_off thru_on thru_off loop_on loop_off vsup 0 detector
rmeter vdet 0 10meg
cmeter vdet 0 10p

* REFERENCE SETTING
* The decoder cells drive the tap gates, so the gate lines have their real impedance
xdec tm0 tm1 loop_on loop_off thru_on thru_off ref_on ref_off mon_on vsup 0 mode_decoder
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 {vdd}
rtm1 tm1_drv tm1 1k

vin_ref src_ref 0 dc 0 ac 0
rin_ref src_ref rfin 25
vin_thru src_thru 0 dc 0 ac 1
rin_thru src_thru rfout 25

.control
op
let supply = v(vsup)
set supply_v = $&supply

* Idle through tap, driven from rfout
ac lin 1 4g 4g
let isolation_db = -db(v(xdet.det_in) / v(rfout))
print isolation_db

* Selected reference tap, driven from rfin
alter vin_thru ac = 0
alter vin_ref ac = 1
ac lin 1 4g 4g
let tap_ref_gain = mag(v(xdet.det_in) / v(rfin))
print tap_ref_gain

* Through setting: idle reference tap and selected through tap
alter vtm0 dc = $supply_v
alter vtm1 dc = 0
ac lin 1 4g 4g
let isolation_ref_db = -db(v(xdet.det_in) / v(rfin))
print isolation_ref_db
alter vin_ref ac = 0
alter vin_thru ac = 1
ac lin 1 4g 4g
let tap_thru_gain = mag(v(xdet.det_in) / v(rfout))
print tap_thru_gain
.endc
.end
