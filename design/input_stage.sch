v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N 20 -30 20 -120 {lab=A}
N 20 -120 300 -120 {lab=A}
N -200 0 -20 0 {lab=G1}
N -200 100 20 100 {lab=RFIN}
N 20 100 20 30 {lab=RFIN}
N -200 200 100 200 {lab=VSS}
N 20 0 100 0 {lab=VSS}
N 100 0 100 200 {lab=VSS}
C {iopin.sym} 300 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -200 100 0 1 {name=p2 lab=RFIN}
C {iopin.sym} -200 0 0 1 {name=p3 lab=G1}
C {iopin.sym} -200 200 0 1 {name=p4 lab=VSS}
T {Input stage: common-gate M1} -200 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=160u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: 40 fingers of 4u/0.13u
gm1 33 mS at 3.2 mA, gm1 Rs 1.65
the match with node A near 400 ohm} 170 -30 0 0 0.2 0.2 {}
