TAUNA rail clamp, 2 kV HBM zap from vdd to vss, die unpowered in its package
.include ../circuits/clamp.spice
.include ../models/bondwire.spice

* HBM TESTER
* 100 pF at 2 kV, switched at 1 ns onto 1.5 kohm and 7.5 uH in series. The series L alone sets
* the current's rise, 8.7 ns from 10 to 90%, to its peak of 1.22 A near 19 ns.
chbm hv 0 100p
.ic v(hv)=2000
shbm hv hv_sw ctl 0 swhbm
.model swhbm sw vt=0.5 vh=0.1 ron=10m roff=1e15
vctl ctl 0 pwl(0 0 1n 0 1.1n 1)
rhbm hv_sw hv_l 1.5k
lhbm hv_l vdd_pin 7.5u
vsense_hbm vdd_pin vdd_bond 0 $ the zap's current

* PACKAGE
* The die's vdd on its 1 nH wire, its vss on two 0.7 nH down-bonds to the board ground
xbw_vdd vdd_bond vdd bondwire l=1n
xbw_vss_a vss 0 bondwire l=0.7n
xbw_vss_b vss 0 bondwire l=0.7n

* DIE
* The clamp and the 15 pF decap exactly as in circuits/amplifier.spice; nothing else is powered
vsense_clamp vdd vdd_clamp 0 $ the clamp's current
xclamp vdd_clamp vss clamp
xcdec_a vdd vss cap_cmim w=70u l=70u
xcdec_b vdd damp cap_cmim w=70u l=70u
xrdamp damp vss vss rppd w=23u l=0.5u

* The current decays in 145 ns, so 1.5 us is ten time constants.
.tran 100p 1.5u
.meas tran vdd_max_v max par('v(vdd)-v(vss)') from=0 to=1.5u
.meas tran vdd_max_at max_at par('v(vdd)-v(vss)') from=0 to=1.5u
.meas tran vdd_max_at_ns param='vdd_max_at * 1e9'
.meas tran vdd_at_1us_v find par('v(vdd)-v(vss)') at=1u
.meas tran zap_peak_a max i(vsense_hbm)
.meas tran clamp_peak_a max i(vsense_clamp)
* The gate still at vdd at 1 us shows that the trigger still holds
.meas tran gate_at_1us_v find par('v(xclamp.gate)-v(vss)') at=1u
* The rise from 10 to 90% of the expected 1.22 A peak
.meas tran zap_rise_10 when i(vsense_hbm)=0.122 rise=1
.meas tran zap_rise_90 when i(vsense_hbm)=1.098 rise=1
.meas tran zap_rise_ns param='(zap_rise_90 - zap_rise_10) * 1e9'
.end
