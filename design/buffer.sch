v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=B}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=GO}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=ENI}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
T {M4: 40 fingers of 3u/0.13u, gm 25 mS at 2.6 mA, narrow to keep Rollett K above 1 at ff_cold} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M4 l=0.13u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {M5: 40 fingers of 5u/0.13u, sink of 3 mA from a 75 uA replica} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=GO}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=FOOT}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
T {M6: 40 fingers of 5u/0.13u at minimum length, footer that stops the sink's leakage} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M6 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=FOOT}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=ENI}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
