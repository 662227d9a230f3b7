* Coil model

* Series and parallel loss each give a Q of 2q at f0, so the coil's Q is q at f0 and lower on either side.
.subckt coil p n l=1n f0=4g q=10
L1 p mid {l}
R1 mid n {6.283185307*f0*l/(2*q)}
R2 p n {2*q*6.283185307*f0*l}
.ends coil
