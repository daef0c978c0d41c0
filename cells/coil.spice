* Lumped coil, Q = 10 at 1.95 GHz

* The series loss stays at DC, so a choke drops its DC current times the same resistance.
.subckt coil a b l=1n
L1 a loss {l}
R1 loss b {2*3.14159265*1.95e9*l/10}
.ends coil
