* Lumped on-chip inductor, Q of 10 at 4 GHz
.subckt inductor_q10 a b l=1n
* Series loss set at 4 GHz and held down to DC, which overstates the DC drop of Lload
lmain a mid {l}
rloss mid b {2*3.14159265*4e9*l/10}
.ends inductor_q10
