.subckt protection rfin rfout tin tm0 tm1 iref vdet imon rfin_tap rfout_tap tin_core tm0_core tm1_core
+ iref_core vdet_core imon_core vdd vss

* PAD DIODES
* The kit's 2 kV pair on every pad but src. Their 8.3 and 5.7 ohm leave a zapped pad near +12 V
* or -8 V, so the series resistors below carry the core side.
xpad_vdd_rfin vdd rfin vss diodevdd_2kv
xpad_vss_rfin vdd rfin vss diodevss_2kv
xpad_vdd_rfout vdd rfout vss diodevdd_2kv
xpad_vss_rfout vdd rfout vss diodevss_2kv
xpad_vdd_tin vdd tin vss diodevdd_2kv
xpad_vss_tin vdd tin vss diodevss_2kv
xpad_vdd_tm0 vdd tm0 vss diodevdd_2kv
xpad_vss_tm0 vdd tm0 vss diodevss_2kv
xpad_vdd_tm1 vdd tm1 vss diodevdd_2kv
xpad_vss_tm1 vdd tm1 vss diodevss_2kv
xpad_vdd_iref vdd iref vss diodevdd_2kv
xpad_vss_iref vdd iref vss diodevss_2kv
xpad_vdd_vdet vdd vdet vss diodevdd_2kv
xpad_vss_vdet vdd vdet vss diodevss_2kv
xpad_vdd_imon vdd imon vss diodevdd_2kv
xpad_vss_imon vdd imon vss diodevss_2kv

* TAP FEEDS
* The dantenna to vss is left out of the RF nodes. Its model stops ngspice's zap transients
* (timestep too small), and the switch drains' own n+ junctions already face vss. The small
* dpantenna adds under 1 fF to the pad but carries only microamps, far from a zap's current.
xseries_rfin rfin rfin_tap vss rppd w=8u l=2.8u $ 100 ohm, the most that the tap transfer's margin at ss_cold allows
xcore_vdd_rfin rfin_tap vdd dpantenna w=0.78u l=0.78u
xseries_rfout rfout rfout_tap vss rppd w=8u l=2.8u $ as rfin
xcore_vdd_rfout rfout_tap vdd dpantenna w=0.78u l=0.78u

* INJECTION
xseries_tin tin tin_core vss rppd w=40u l=0.5u $ 5 ohm, in series with 50 + 16 ohm, so the rfin amplitude keeps its row
xcore_vdd_tin tin_core vdd dpantenna w=0.78u l=0.78u

* DC PINS
* A second kit pair, since only these diodes carry the 7 to 45 mA that a series resistor
* passes from a zapped pad. No resistor carries more than about 6 mA per um of its width.
xseries_tm0 tm0 tm0_core vss rppd w=4u l=15u $ 1 kohm, 15 mV at the pull-down's 15 uA
xcore_vdd_tm0 vdd tm0_core vss diodevdd_2kv
xcore_vss_tm0 vdd tm0_core vss diodevss_2kv
xseries_tm1 tm1 tm1_core vss rppd w=4u l=15u $ as tm0
xcore_vdd_tm1 vdd tm1_core vss diodevdd_2kv
xcore_vss_tm1 vdd tm1_core vss diodevss_2kv
xseries_iref iref iref_core vss rppd w=6u l=11.3u $ 500 ohm, 120 mV at 240 uA
xcore_vdd_iref vdd iref_core vss diodevdd_2kv
xcore_vss_iref vdd iref_core vss diodevss_2kv
xseries_vdet vdet vdet_core vss rppd w=8u l=6u $ 200 ohm, 2 ns into the meter's 10 pF
xcore_vdd_vdet vdd vdet_core vss diodevdd_2kv
xcore_vss_vdet vdd vdet_core vss diodevss_2kv
xseries_imon imon imon_core vss rppd w=6u l=11.3u $ 500 ohm, 60 mV at 120 uA
xcore_vdd_imon vdd imon_core vss diodevdd_2kv
xcore_vss_imon vdd imon_core vss diodevss_2kv
.ends protection
