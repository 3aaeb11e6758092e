.subckt clamp vdd vss
* RC-TRIGGERED RAIL CLAMP
* A fast rise of vdd leaves trig low, three inverters drive the big NMOS's gate to vdd, and it
* sinks the HBM current at under 2.1 V. A supply ramp slower than the RC keeps trig near vdd, so
* the gate stays low: 20 us from 0 to vdd is the fastest ramp stated.

* TRIGGER
* RC of 1.9 us (1.5 to 2.3 us over the corners) holds the gate over the whole 150 ns decay of a
* 2 kV zap. With 100 ns the clamp let go while the 100 pF still held charge, which then pumped
* vdd up on the decap to 6 V; with 0.47 us vdd still crept to 2.2 V at 1.5 us.
* The 0.97 Mohm at minimum width is 20 straight pieces of 95 um in series, as drawn: the RC's
* length costs less area in the resistor than in the MIM. Their 19 inner pairs of heads add 0.3%.
xrtrig1 vdd trig1 vss rppd w=0.5u l=95u
xrtrig2 trig1 trig2 vss rppd w=0.5u l=95u
xrtrig3 trig2 trig3 vss rppd w=0.5u l=95u
xrtrig4 trig3 trig4 vss rppd w=0.5u l=95u
xrtrig5 trig4 trig5 vss rppd w=0.5u l=95u
xrtrig6 trig5 trig6 vss rppd w=0.5u l=95u
xrtrig7 trig6 trig7 vss rppd w=0.5u l=95u
xrtrig8 trig7 trig8 vss rppd w=0.5u l=95u
xrtrig9 trig8 trig9 vss rppd w=0.5u l=95u
xrtrig10 trig9 trig10 vss rppd w=0.5u l=95u
xrtrig11 trig10 trig11 vss rppd w=0.5u l=95u
xrtrig12 trig11 trig12 vss rppd w=0.5u l=95u
xrtrig13 trig12 trig13 vss rppd w=0.5u l=95u
xrtrig14 trig13 trig14 vss rppd w=0.5u l=95u
xrtrig15 trig14 trig15 vss rppd w=0.5u l=95u
xrtrig16 trig15 trig16 vss rppd w=0.5u l=95u
xrtrig17 trig16 trig17 vss rppd w=0.5u l=95u
xrtrig18 trig17 trig18 vss rppd w=0.5u l=95u
xrtrig19 trig18 trig19 vss rppd w=0.5u l=95u
xrtrig20 trig19 trig vss rppd w=0.5u l=95u
xctrig trig vss cap_cmim w=36u l=36u $ 1.95 pF, under the 75 um MIM limit in one piece

* DRIVER CHAIN
* Each stage is sized for its edge in a zap: inv1 pulls up, inv2 pulls down, inv3 pulls the big
* gate up. The other device of each stage is small, which also keeps the chain's leakage low.
xmp1 n1 trig vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4:1 over xmn1 lifts inv1's threshold, so trig must rise further to end the pulse
xmn1 n1 trig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ idle in a zap
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ idle in a zap; holds inv3's input high in operation
xmn2 n2 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pulls inv3's 60 um PMOS gate down within the zap's first ns
xmp3 gate n2 vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u $ charges the big gate to vdd while the zap current still rises
* A strong pull-down switched 0.5 A off within ns after a 1 or 2 us supply ramp: the 1 nH vdd wire
* kicked vdd up, the trigger fired again, and the clamp oscillated on the supply for good.
* This one takes 0.2 us to turn the clamp off, and still holds the gate at vss in operation.
xmn3 gate n2 vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak on purpose: a slow turn-off gives the wire no kick

* CLAMP DEVICE
* With its gate at vdd it carries 1.3 mA/um at 2 V (tt, 0.95 at ss_hot). Minimum length leaks
* least too in this kit: 0.06 nA/um at tt, 3.3 nA/um at ff and 85 C.
xmclamp vdd gate vss vss sg13_lv_nmos w=1200u l=0.13u ng=120 as=231p ad=228p ps=1266.2u pd=1245.6u $ 1.22 A at 1.72 V at tt and 2.09 V at ss_hot, under 3 V with room for the supply wiring's drop; 120 fingers of 10 um, drains inner, 10 mA a finger
.ends clamp
