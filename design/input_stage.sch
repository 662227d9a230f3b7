v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=RFIN}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=G1}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
T {M1: 40 fingers of 4u/0.13u, gm1 33 mS (gm1 Rs 1.65) at 3.2 mA, the match with node A near 400 ohm} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RFIN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
