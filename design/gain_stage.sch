v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -120 {lab=B}
N 20 -120 300 -120 {lab=B}
N -200 0 -20 0 {lab=VCAS}
N 20 30 20 110 {lab=CASCODE}
N -200 140 -20 140 {lab=G2}
N -200 240 100 240 {lab=VSS}
N 20 170 20 240 {lab=VSS}
N 20 0 100 0 {lab=VSS}
N 100 0 100 240 {lab=VSS}
N 20 140 100 140 {lab=VSS}
C {iopin.sym} 300 -120 0 0 {name=p1 lab=B}
C {iopin.sym} -200 140 0 1 {name=p2 lab=G2}
C {iopin.sym} -200 0 0 1 {name=p3 lab=VCAS}
C {iopin.sym} -200 240 0 1 {name=p4 lab=VSS}
T {Gain stage: cascode M2 and M3} -200 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=140u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=0.13u w=140u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=CASCODE}
T {M3: 40 fingers of 3.5u/0.13u
low V_GS leaves M2 0.4 V at ss_cold} 170 -30 0 0 0.2 0.2 {}
T {M2: 40 fingers of 3.5u/0.13u
gm2 30 mS at 3 mA} 170 110 0 0 0.2 0.2 {}
