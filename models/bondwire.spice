* Package bond wire, Q of 10 at 4 GHz, loss in series
.subckt bondwire a b l=0.7n
* The wire's DC resistance (a 1 nH wire is about 1 mm of gold, near 50 mohm) plus the loss
* that sets Q = 10 at 4 GHz. That loss sits across a shunt inductor that shorts it below
* about 100 MHz, so DC sees only the metal while the loss stays in series above the band.
lwire a mid {l}
rdc mid ac {0.05*l/1n}
rac ac b {2*3.14159265*4e9*l/10}
lac ac b {4e9*l/10/100e6}
.ends bondwire
