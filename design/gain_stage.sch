v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=B}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=G2}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=VCAS}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
T {M3: 40 fingers of 3.5u/0.13u, low V_GS leaves M2 0.4 V at ss_cold} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=140u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VCAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=CASCODE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M2: 40 fingers of 3.5u/0.13u, gm2 30 mS at 3 mA} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M2 l=0.13u w=140u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=CASCODE}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=G2}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
