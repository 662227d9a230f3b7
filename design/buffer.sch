v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
N -200 -120 20 -120 {lab=VDD}
N 20 -120 20 -30 {lab=VDD}
N -200 0 -20 0 {lab=B}
N 20 30 20 110 {lab=OUT}
N 20 70 300 70 {lab=OUT}
N -200 140 -20 140 {lab=GO}
N 20 170 20 250 {lab=FOOT}
N -200 280 -20 280 {lab=ENI}
N -200 380 100 380 {lab=VSS}
N 20 310 20 380 {lab=VSS}
N 20 0 100 0 {lab=VSS}
N 20 140 100 140 {lab=VSS}
N 20 280 100 280 {lab=VSS}
N 100 280 100 380 {lab=VSS}
C {iopin.sym} -200 0 0 1 {name=p1 lab=B}
C {iopin.sym} 300 70 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 140 0 1 {name=p3 lab=GO}
C {iopin.sym} -200 280 0 1 {name=p4 lab=ENI}
C {iopin.sym} -200 -120 0 1 {name=p5 lab=VDD}
C {iopin.sym} -200 380 0 1 {name=p6 lab=VSS}
T {Output buffer: source follower M4} -200 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M5 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M6 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l1 lab=FOOT}
C {lab_pin.sym} 100 0 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 100 140 0 1 {name=l3 lab=VSS}
T {M4: 40 fingers of 3u/0.13u, gm 25 mS at 2.6 mA
narrow to keep Rollett K above 1 at ff_cold} 170 -30 0 0 0.2 0.2 {}
T {M5: 40 fingers of 5u/0.13u
sink of 3 mA from a 75 uA replica} 170 110 0 0 0.2 0.2 {}
T {M6: 40 fingers of 5u/0.13u at minimum length
footer that stops the sink's leakage} 170 250 0 0 0.2 0.2 {}
