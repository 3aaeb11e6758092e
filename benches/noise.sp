TAUNA noise figure from .noise, test state off
.include board.spice

vsup vsup 0 {vdd}
xboard rfin rfout tin tm0 tm1 vdet imon vsup board
vtm0 tm0_drv 0 0
rtm0 tm0_drv tm0 1k
vtm1 tm1_drv 0 0
rtm1 tm1_drv tm1 1k
rtin tin 0 50
rload rfout 0 50 noisy=0

* SOURCE AT 290 K
* The source resistor is noiseless and its 290 K noise is added by hand,
* since ngspice would take it at the corner temperature. The load is noiseless
* too, because a two-port's noise figure leaves out its load.
vs vs_in 0 dc 0 ac 1
rs vs_in rfin 50 noisy=0

* ATTENUATOR OF KNOWN NOISE FIGURE
* A matched 6 dB pad at the corner temperature, read by the same method.
* Its noise figure is 1 + (L - 1) T / 290.
va va_in 0 dc 0 ac 1
ra_src va_in a_in 50 noisy=0
ra_shunt1 a_in 0 150.47
ra_series a_in a_out 37.35
ra_shunt2 a_out 0 150.47
ra_load a_out 0 50 noisy=0
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

.control
set kb = 1.380649e-23
op
let att_nf_known_db = 10 * log10(1 + (3.9811 - 1) * v(tkelvin) / 290)
print att_nf_known_db

noise v(rfout) vs lin 37 3.1g 4.9g
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * $kb * 290 * 50))
let nf_max_db = vecmax(nf_db)
* Point 18 of the 50 MHz grid is 4.0 GHz
let nf_4ghz_db = nf_db[18]
let nf_4ghz_at = frequency[18]
print nf_max_db nf_4ghz_db nf_4ghz_at
wrdata noise_band.txt nf_db

noise v(a_out) va lin 1 4g 4g
setplot noise3
let att_nf = 10 * log10(1 + inoise_spectrum^2 / (4 * $kb * 290 * 50))
let att_nf_db = att_nf
let att_nf_error_db = att_nf_db - op1.att_nf_known_db
print att_nf_db att_nf_error_db
.endc
.end
