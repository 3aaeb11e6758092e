.subckt bias iref vb imon mon_on vdd vss
* MIRROR REFERENCE
* Two of M1's fingers under two of M2's, so M3 sits at M1's drain voltage and the 1:50 mirror
* holds 12 mA. With M3's drain on its gate, M1 carried 10.7 mA at tt.
xm3 ref_drain iref vss vss sg13_lv_nmos w=6.72u l=0.13u ng=2 as=2.285p ad=1.277p ps=14.8u pd=7.48u
xm3c iref vdd ref_drain vss sg13_lv_nmos w=3.36u l=0.13u ng=2 as=0.638p ad=1.142p ps=4.12u pd=8.08u $ M2/50, two of its fingers

* VB FILTER AND BYPASS
* 5.2k into 7.4 pF puts the pole near 4 MHz, so M3's noise never reaches the gate.
xrfilt iref vbias vss rppd w=1u l=20u
xcbyp vbias vss cap_cmim w=70u l=70u

* LB DAMPING
* Lb's cold end returns to the bypass through 30 ohm. It damps the Lb-C1 resonance below the
* band, which held K near 1.1 at 1.9 GHz when the inductors keep their Q of 10 down there,
* and it lowers the gain at the band's low edge. No DC flows, since only gates hang on vb.
xrdamp_lb vb vbias vss rppd w=6.7u l=0.5u $ 29.8 ohm, l at the Rppd.e minimum

* BIAS MONITOR
* M1/100 by width in one finger, with a grounded source, since Lbond has only milliohms at DC
xm4 mon_drain vbias vss vss sg13_lv_nmos w=3.36u l=0.13u ng=1 as=1.142p ad=1.142p ps=7.4u pd=7.4u
* M2/100 cascode holds M4's drain where M1's sits, and opens the monitor when mon_on is low
xm4c imon mon_on mon_drain vss sg13_lv_nmos w=1.68u l=0.13u ng=1 as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
xdummy_mid vss vss vss vss sg13_lv_nmos w=3.36u l=0.13u ng=1 $ gate off, between M3 and M4 in M1's diffusion
xdummy_mon mon_drain vss vss vss sg13_lv_nmos w=3.36u l=0.13u ng=1 $ gate off, beside M4's drain
.ends bias
