TAUNA rail clamp, supply ramp at the fastest stated rate, and the clamp's leakage after it
.include ../circuits/clamp.spice
.include ../models/bondwire.spice

* The fastest supply ramp stated in the datasheet, 0 to vdd
.param tramp=20u

* SUPPLY
* The supply ramps at 1 us and reaches the die through the package's 1 nH vdd wire; vss sits on
* two 0.7 nH down-bonds
vsup vsup 0 pwl(0 0 1u 0 {1u + tramp} {vdd})
xbw_vdd vsup vdd bondwire l=1n
xbw_vss_a vss 0 bondwire l=0.7n
xbw_vss_b vss 0 bondwire l=0.7n

* DIE
* The clamp and the 15 pF decap exactly as in circuits/amplifier.spice
vsense_clamp vdd vdd_clamp 0 $ the clamp's current
xclamp vdd_clamp vss clamp
xcdec_a vdd vss cap_cmim w=70u l=70u
xcdec_b vdd damp cap_cmim w=70u l=70u
xrdamp damp vss vss rppd w=23u l=0.5u

* The trigger's RC is at most 2.3 us, so 25 us after the ramp its node has settled to 2e-5 of vdd.
.tran 10n {31u + tramp}
.meas tran ramp_peak_a max i(vsense_clamp) from=0 to={11u + tramp}
.meas tran ramp_peak_ma param='ramp_peak_a * 1e3'
.meas tran leak_a avg i(vsense_clamp) from={26u + tramp} to={31u + tramp}
.meas tran leak_ua param='leak_a * 1e6'
.meas tran vdd_end_v find par('v(vdd)-v(vss)') at={30u + tramp}
.end
