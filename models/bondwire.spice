* Package bond wire, Q of 10 at 4 GHz with the wire's own DC resistance
.subckt bondwire a b l=0.7n
* Loss as a parallel resistor, so the 4 GHz Q is 10 while DC sees only the metal.
* A 1 nH wire is about 1 mm of gold, near 50 mohm.
lwire a mid {l}
rpar a mid {10*2*3.14159265*4e9*l}
rdc mid b {0.05*l/1n}
.ends bondwire
