TAUNA detector taps on the whole core: isolation of the idle tap and transfer of the selected one at 4 GHz
.include board.spice

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 {vdd}
rtm1 tm1_drv tm1 1k
rtin tin 0 50

* Both ports have their 50 ohm, and each carries a source for one of the two runs
vin src_in 0 dc 0 ac 1
rin src_in rfin 50
vout src_out 0 dc 0 ac 0
rout src_out rfout 50

* det_in goes by its name in the extracted core (xdet/det_in becomes xdet_det_in), since signoff
* renames probes only on a core placed at the deck's top level. The bench needs the drawn core.

* SUPERPOSITION
* det_in = T v(rfin) + L v(rfout) at the die's pads, with T and L the transfers with the other pad shorted.
* Every voltage is taken from the die's vss, which moves on its down-bonds, because the detector's gate
* is referred to it.
* Driving each port in turn gives two equations, so the path from one port through the
* amplifier into the other port's tap drops out of both figures.
.control
op
let supply = v(vsup)
set supply_v = $&supply

* Reference setting
ac lin 1 4g 4g
let in_a = v(xboard.rfin) - v(xboard.vss)
let out_a = v(xboard.rfout) - v(xboard.vss)
let det_a = v(xboard.xdut.xcore.xdet_det_in) - v(xboard.vss)
alter vin ac = 0
alter vout ac = 1
ac lin 1 4g 4g
let in_b = v(xboard.rfin) - v(xboard.vss)
let out_b = v(xboard.rfout) - v(xboard.vss)
let det_b = v(xboard.xdut.xcore.xdet_det_in) - v(xboard.vss)
let determinant = ac1.in_a * out_b - ac1.out_a * in_b
let from_rfin = (ac1.det_a * out_b - det_b * ac1.out_a) / determinant
let from_rfout = (ac1.in_a * det_b - in_b * ac1.det_a) / determinant
let tap_ref_gain = mag(from_rfin)
let isolation_db = -db(from_rfout)
print tap_ref_gain isolation_db

* Through setting
alter vtm0 dc = $supply_v
alter vtm1 dc = 0
alter vin ac = 1
alter vout ac = 0
ac lin 1 4g 4g
let in_a = v(xboard.rfin) - v(xboard.vss)
let out_a = v(xboard.rfout) - v(xboard.vss)
let det_a = v(xboard.xdut.xcore.xdet_det_in) - v(xboard.vss)
alter vin ac = 0
alter vout ac = 1
ac lin 1 4g 4g
let in_b = v(xboard.rfin) - v(xboard.vss)
let out_b = v(xboard.rfout) - v(xboard.vss)
let det_b = v(xboard.xdut.xcore.xdet_det_in) - v(xboard.vss)
let determinant = ac3.in_a * out_b - ac3.out_a * in_b
let from_rfin = (ac3.det_a * out_b - det_b * ac3.out_a) / determinant
let from_rfout = (ac3.in_a * det_b - in_b * ac3.det_a) / determinant
let tap_thru_gain = mag(from_rfout)
let isolation_ref_db = -db(from_rfin)
print tap_thru_gain isolation_ref_db
.endc
.end
