* Coil model with aluminium series resistance

* The series loss follows the kit's metal temperature coefficient from its value at 27 C, where the coil's Q is q.
* Loaded ahead of the benches' own coil model, so ngspice keeps this definition and ignores the later one.
.subckt coil p n l=1n f0=4g q=10
L1 p mid {l}
R1 mid n {6.283185307*f0*l/(2*q)} tc1=3.53e-3
R2 p n {2*q*6.283185307*f0*l}
.ends coil
