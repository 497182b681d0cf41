* ------------------------------------------------------------------------------
* coil.spice  Lumped coil, Q of 10 at 2.44 GHz
* ------------------------------------------------------------------------------

.subckt coil a b l=1n

* series loss for Q = 10 at 2.44 GHz
L1  a  n  {l}
R1  n  b  {2*3.14159265*2.44e9*l/10}

.ends coil
