v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=ENI}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VCAS}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=R1}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=R2}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=RO}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=G1}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=G2}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=GO}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {MNI1: W 1u/2u: drives the power-down gates} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ENP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {MNI2: internal enable, footers and one-shot} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=ENP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=ENI}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSS}
T {MNI3: ENI: 50 fF of footer gates in 1 ns} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=ENI}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=VCAS}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
T {MNI4: VCAS: 0.6 pF bypass in about 2 ns} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l29 lab=VCAS}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 420 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MPDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=IREF}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=VSS}
T {MPDI: holds IREF low in power-down} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=IREF}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=IREF}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=NF0}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=VSS}
T {MN0: master, 2 fingers 2u/1u, 20 uA} 1260 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MFN0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=NF0}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=ENP}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=VSS}
T {MFN0: footer, same density as MFN1} 1660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN1 l=1u w=9.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=PL}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=IREF}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=NF1}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=VSS}
T {MN1: 5 fingers of 1.85u, 50 uA: narrowed for its higher drain voltage} 2060 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MFN1 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=NF1}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=ENP}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=VSS}
T {MFN1: footer} 60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPD0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l53 lab=PL}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=PL}
C {lab_pin.sym} 420 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=VDD}
T {MPD0: line diode, 4 units of 2u/0.5u at 12.5 uA} 460 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPUL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l57 lab=PL}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=ENP}
C {lab_pin.sym} 820 370 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=VDD}
T {MPUL: parks the line at VDD in power-down} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MP1 l=0.5u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l61 lab=R1}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=PL}
C {lab_pin.sym} 1220 370 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=VDD}
T {MP1: 7 units, 87.5 uA} 1260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP2 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l65 lab=R2}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=PL}
C {lab_pin.sym} 1620 370 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=VDD}
T {MP2: 6 units, 75 uA} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPO l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l69 lab=RO}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=PL}
C {lab_pin.sym} 2020 370 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=VDD}
T {MPO: 6 units, 75 uA} 2060 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=R1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=R1}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=VSS}
T {MR1: one finger of M1} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MR2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=R2}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=R2}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=VSS}
T {MR2: one finger of M2} 460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MRO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=RO}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=RO}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=SO}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=VSS}
T {MRO: one finger of the sink} 860 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MFO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=SO}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=ENI}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=VSS}
T {MFO: one finger of the sink footer} 1260 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MPDR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=R1}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MPDR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=R2}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 2020 630 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MPDRO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=RO}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MPDG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=G1}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MPDG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=G2}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=ENB}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MPDGO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=GO}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=ENB}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=RD w=0.5u l=100u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 1 {name=l113 lab=ENP}
C {lab_pin.sym} 1600 830 0 1 {name=l114 lab=D}
T {RD: about 53 kohm, with CD the window} 1660 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l115 lab=D}
C {lab_pin.sym} 2000 830 0 1 {name=l116 lab=VSS}
T {CD: 0.6 pF, window about 30 ns} 2060 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MRD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l117 lab=D}
C {lab_pin.sym} -20 1000 0 0 {name=l118 lab=ENB}
C {lab_pin.sym} 20 1030 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l120 lab=VSS}
T {MRD: resets the delay node} 60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l121 lab=DLYB}
C {lab_pin.sym} 380 1000 0 0 {name=l122 lab=D}
C {lab_pin.sym} 420 1030 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l124 lab=VSS}
T {MNI5: strong PMOS trips near VDD-Vtp, offsets the RC corners} 460 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPI5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l125 lab=DLYB}
C {lab_pin.sym} 780 1000 0 0 {name=l126 lab=D}
C {lab_pin.sym} 820 970 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 820 1000 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MNI6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l129 lab=DLY}
C {lab_pin.sym} 1180 1000 0 0 {name=l130 lab=DLYB}
C {lab_pin.sym} 1220 1030 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l133 lab=DLY}
C {lab_pin.sym} 1580 1000 0 0 {name=l134 lab=DLYB}
C {lab_pin.sym} 1620 970 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 1620 1000 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l137 lab=PRE}
C {lab_pin.sym} 1980 1000 0 0 {name=l138 lab=ENB}
C {lab_pin.sym} 2020 1030 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l140 lab=VSS}
T {MNA: NOR of ENB and DLY, PRE marks the window} 2060 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l141 lab=PRE}
C {lab_pin.sym} -20 1200 0 0 {name=l142 lab=DLY}
C {lab_pin.sym} 20 1230 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPA l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l145 lab=NA}
C {lab_pin.sym} 380 1200 0 0 {name=l146 lab=ENB}
C {lab_pin.sym} 420 1170 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 420 1200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l149 lab=PRE}
C {lab_pin.sym} 780 1200 0 0 {name=l150 lab=DLY}
C {lab_pin.sym} 820 1170 0 1 {name=l151 lab=NA}
C {lab_pin.sym} 820 1200 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MTG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l153 lab=PG}
C {lab_pin.sym} 1180 1200 0 0 {name=l154 lab=PRE}
C {lab_pin.sym} 1220 1230 0 1 {name=l155 lab=PL}
C {lab_pin.sym} 1220 1200 0 1 {name=l156 lab=VSS}
T {MTG: ties the source gates to the line during the window} 1260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPUG l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l157 lab=PG}
C {lab_pin.sym} 1580 1200 0 0 {name=l158 lab=PRE}
C {lab_pin.sym} 1620 1170 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 1620 1200 0 1 {name=l160 lab=VDD}
T {MPUG: then parks them at VDD, no drain switch} 1660 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPP1 l=0.5u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l161 lab=G1}
C {lab_pin.sym} 1980 1200 0 0 {name=l162 lab=PG}
C {lab_pin.sym} 2020 1170 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 2020 1200 0 1 {name=l164 lab=VDD}
T {MPP1: 14 units, 175 uA} 2060 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPP2 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l165 lab=G2}
C {lab_pin.sym} -20 1400 0 0 {name=l166 lab=PG}
C {lab_pin.sym} 20 1370 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l168 lab=VDD}
T {MPP2: 6 units, 75 uA} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1400 0 0 {name=MPPO l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1430 0 1 {name=l169 lab=GO}
C {lab_pin.sym} 380 1400 0 0 {name=l170 lab=PG}
C {lab_pin.sym} 420 1370 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 420 1400 0 1 {name=l172 lab=VDD}
T {MPPO: 6 units, 75 uA} 460 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNI8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l173 lab=PREB}
C {lab_pin.sym} 780 1400 0 0 {name=l174 lab=PRE}
C {lab_pin.sym} 820 1430 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=MPI8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1430 0 1 {name=l177 lab=PREB}
C {lab_pin.sym} 1180 1400 0 0 {name=l178 lab=PRE}
C {lab_pin.sym} 1220 1370 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 1400 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNI9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l181 lab=PREC}
C {lab_pin.sym} 1580 1400 0 0 {name=l182 lab=PREB}
C {lab_pin.sym} 1620 1430 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1620 1400 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPI9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l185 lab=PREC}
C {lab_pin.sym} 1980 1400 0 0 {name=l186 lab=PREB}
C {lab_pin.sym} 2020 1370 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 2020 1400 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MC1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l189 lab=X1}
C {lab_pin.sym} -20 1600 0 0 {name=l190 lab=G1}
C {lab_pin.sym} 20 1630 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l192 lab=VSS}
T {MC1: two fingers of M1 at 2x current} 60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l193 lab=G1}
C {lab_pin.sym} 380 1600 0 0 {name=l194 lab=PREC}
C {lab_pin.sym} 420 1630 0 1 {name=l195 lab=X1}
C {lab_pin.sym} 420 1600 0 1 {name=l196 lab=VSS}
T {MS1: wide, so the clamp keeps its drain voltage} 460 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MC2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 1 {name=l197 lab=X2}
C {lab_pin.sym} 780 1600 0 0 {name=l198 lab=GC2}
C {lab_pin.sym} 820 1630 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l200 lab=VSS}
T {MC2: one finger of M2 at 1x current} 860 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RC2 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 1 {name=l400 lab=G2}
C {lab_pin.sym} 800 1830 0 1 {name=l401 lab=GC2}
T {RC2, CC2: 10 kohm and 54 fF, a 0.6 ns low-pass into the clamp's gate. The clamp then holds G2 at DC but no longer loads the 4 GHz signal there, which took 0.7 dB of gain until the precharge window ended.} 860 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=CC2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l402 lab=GC2}
C {lab_pin.sym} 1200 1830 0 1 {name=l403 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l201 lab=G2}
C {lab_pin.sym} 1180 1600 0 0 {name=l202 lab=PREC}
C {lab_pin.sym} 1220 1630 0 1 {name=l203 lab=X2}
C {lab_pin.sym} 1220 1600 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=MCO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l205 lab=GO}
C {lab_pin.sym} 1580 1600 0 0 {name=l206 lab=GO}
C {lab_pin.sym} 1620 1630 0 1 {name=l207 lab=XO}
C {lab_pin.sym} 1620 1600 0 1 {name=l208 lab=VSS}
T {MCO: one sink finger at 1x current} 1660 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MFCO l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l209 lab=XO}
C {lab_pin.sym} 1980 1600 0 0 {name=l210 lab=PREC}
C {lab_pin.sym} 2020 1630 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 2020 1600 0 1 {name=l212 lab=VSS}
T {MFCO: one footer finger, gated by PREC} 2060 1550 0 0 0.2 0.2 {}
