v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=T}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=TRIM2}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=TRIM1}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=TRIM0}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ENI}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=VSS}
T {Trim drivers: TRIMx inverted to NBx (pull-up return), then to Bx (switch gate)} -400 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=NB0}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=TRIM0}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VSS}
T {MI0N: minimum inverter, static load} -340 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 0 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 0 0 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 40 30 0 1 {name=l7 lab=NB0}
C {lab_pin.sym} 40 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l9 lab=B0}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=NB0}
C {lab_pin.sym} 360 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=NB0}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=B0}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l17 lab=NB1}
C {lab_pin.sym} 960 0 0 0 {name=l18 lab=TRIM1}
C {lab_pin.sym} 1000 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1000 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=TRIM1}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=NB1}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 180 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 1 {name=l25 lab=B1}
C {lab_pin.sym} -320 180 0 0 {name=l26 lab=NB1}
C {lab_pin.sym} -280 210 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -280 180 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 180 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 150 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 0 180 0 0 {name=l30 lab=NB1}
C {lab_pin.sym} 40 210 0 1 {name=l31 lab=B1}
C {lab_pin.sym} 40 180 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 180 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 150 0 1 {name=l33 lab=NB2}
C {lab_pin.sym} 320 180 0 0 {name=l34 lab=TRIM2}
C {lab_pin.sym} 360 210 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 360 180 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 180 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 150 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 640 180 0 0 {name=l38 lab=TRIM2}
C {lab_pin.sym} 680 210 0 1 {name=l39 lab=NB2}
C {lab_pin.sym} 680 180 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 180 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 150 0 1 {name=l41 lab=B2}
C {lab_pin.sym} 960 180 0 0 {name=l42 lab=NB2}
C {lab_pin.sym} 1000 210 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1000 180 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 180 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 150 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 180 0 0 {name=l46 lab=NB2}
C {lab_pin.sym} 1320 210 0 1 {name=l47 lab=B2}
C {lab_pin.sym} 1320 180 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 360 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 330 0 1 {name=l49 lab=ENB}
C {lab_pin.sym} -320 360 0 0 {name=l50 lab=ENI}
C {lab_pin.sym} -280 390 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -280 360 0 1 {name=l52 lab=VSS}
T {MEN: inverse enable ENB} -340 410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 360 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 330 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 0 360 0 0 {name=l54 lab=ENI}
C {lab_pin.sym} 40 390 0 1 {name=l55 lab=ENB}
C {lab_pin.sym} 40 360 0 1 {name=l56 lab=VDD}
T {Trim bank from T to VSS. Each pull-up adds the same fixed capacitance to its bit, so the unit sizes are set for even steps in frequency, not binary areas} -400 640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -300 760 0 0 {name=CF model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} -300 730 0 1 {name=l57 lab=T}
C {lab_pin.sym} -300 790 0 1 {name=l58 lab=VSS}
T {CF: fixed 19.4 fF, set on the extracted leaf: code 4 at tt, 2 at ss, 6 at ff} -340 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 20 760 0 0 {name=C0 model=cap_cmim w=1.83u l=1.83u m=1 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l59 lab=T}
C {lab_pin.sym} 20 790 0 1 {name=l60 lab=D0}
T {C0: LSB 5.3 fF: a step near 90 MHz spans the corners with two codes to spare} -20 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 340 760 0 0 {name=C1A model=cap_cmim w=1.63u l=1.63u m=1 spiceprefix=X}
C {lab_pin.sym} 340 730 0 1 {name=l61 lab=T}
C {lab_pin.sym} 340 790 0 1 {name=l62 lab=D1}
T {C1A: bit 1, two units of 4.2 fF} 300 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 660 760 0 0 {name=C1B model=cap_cmim w=1.63u l=1.63u m=1 spiceprefix=X}
C {lab_pin.sym} 660 730 0 1 {name=l63 lab=T}
C {lab_pin.sym} 660 790 0 1 {name=l64 lab=D1}
C {sg13g2_pr/cap_cmim.sym} 980 760 0 0 {name=C2A model=cap_cmim w=1.49u l=1.49u m=1 spiceprefix=X}
C {lab_pin.sym} 980 730 0 1 {name=l65 lab=T}
C {lab_pin.sym} 980 790 0 1 {name=l66 lab=D2}
T {C2A: MSB, four units of 3.6 fF} 940 810 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 760 0 0 {name=C2B model=cap_cmim w=1.49u l=1.49u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 730 0 1 {name=l67 lab=T}
C {lab_pin.sym} 1300 790 0 1 {name=l68 lab=D2}
C {sg13g2_pr/cap_cmim.sym} -300 940 0 0 {name=C2C model=cap_cmim w=1.49u l=1.49u m=1 spiceprefix=X}
C {lab_pin.sym} -300 910 0 1 {name=l69 lab=T}
C {lab_pin.sym} -300 970 0 1 {name=l70 lab=D2}
C {sg13g2_pr/cap_cmim.sym} 20 940 0 0 {name=C2D model=cap_cmim w=1.49u l=1.49u m=1 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l71 lab=T}
C {lab_pin.sym} 20 970 0 1 {name=l72 lab=D2}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 940 0 0 {name=MS0 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 910 0 1 {name=l73 lab=D0}
C {lab_pin.sym} 320 940 0 0 {name=l74 lab=B0}
C {lab_pin.sym} 360 970 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 360 940 0 1 {name=l76 lab=VSS}
T {MS0: W 4u: Ron 180 ohm, weighs as the larger bits} 300 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 940 0 0 {name=MS1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 910 0 1 {name=l77 lab=D1}
C {lab_pin.sym} 640 940 0 0 {name=l78 lab=B1}
C {lab_pin.sym} 680 970 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 680 940 0 1 {name=l80 lab=VSS}
T {MS1: W 6u: Ron 120 ohm} 620 990 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 940 0 0 {name=MS2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 910 0 1 {name=l81 lab=D2}
C {lab_pin.sym} 960 940 0 0 {name=l82 lab=B2}
C {lab_pin.sym} 1000 970 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1000 940 0 1 {name=l84 lab=VSS}
T {MS2: W 12u: Ron 60 ohm} 940 990 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1300 940 0 0 {name=R0 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 910 0 1 {name=l85 lab=D0}
C {lab_pin.sym} 1300 970 0 1 {name=l86 lab=NB0}
T {R0: 100 kohm in rhigh, a fifth of the rppd length: a long pull-up is a distributed RC on D that costs notch depth} 1260 990 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} -300 1120 0 0 {name=R1 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1090 0 1 {name=l87 lab=D1}
C {lab_pin.sym} -300 1150 0 1 {name=l88 lab=NB1}
C {sg13g2_pr/rhigh.sym} 20 1120 0 0 {name=R2 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 1090 0 1 {name=l89 lab=D2}
C {lab_pin.sym} 20 1150 0 1 {name=l90 lab=NB2}
T {Cross-coupled pair across Lf and its code-following tail} -400 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1520 0 0 {name=M5 l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1490 0 1 {name=l91 lab=A}
C {lab_pin.sym} -320 1520 0 0 {name=l92 lab=T}
C {lab_pin.sym} -280 1550 0 1 {name=l93 lab=S}
C {lab_pin.sym} -280 1520 0 1 {name=l94 lab=VSS}
T {M5: W/L three loop units, G_n = gm/2 near 0.2 mS} -340 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1520 0 0 {name=M6 l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1490 0 1 {name=l95 lab=T}
C {lab_pin.sym} 0 1520 0 0 {name=l96 lab=A}
C {lab_pin.sym} 40 1550 0 1 {name=l97 lab=S}
C {lab_pin.sym} 40 1520 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1520 0 0 {name=MTB l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1490 0 1 {name=l99 lab=S}
C {lab_pin.sym} 320 1520 0 0 {name=l100 lab=VTG}
C {lab_pin.sym} 360 1550 0 1 {name=l101 lab=F}
C {lab_pin.sym} 360 1520 0 1 {name=l102 lab=VSS}
T {MTB: 16 tail units of 1u/2u at code 0: L 2u lowers the tail's gm and its noise into node A} 300 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1520 0 0 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1490 0 1 {name=l103 lab=S0}
C {lab_pin.sym} 640 1520 0 0 {name=l104 lab=B0}
C {lab_pin.sym} 680 1550 0 1 {name=l105 lab=S}
C {lab_pin.sym} 680 1520 0 1 {name=l106 lab=VSS}
T {MW0: code switch at the drain, keeps the mirror undegenerated} 620 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1520 0 0 {name=MT0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1490 0 1 {name=l107 lab=S0}
C {lab_pin.sym} 960 1520 0 0 {name=l108 lab=VTG}
C {lab_pin.sym} 1000 1550 0 1 {name=l109 lab=F}
C {lab_pin.sym} 1000 1520 0 1 {name=l110 lab=VSS}
T {MT0: one unit per code step follows G_loss} 940 1570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1520 0 0 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1490 0 1 {name=l111 lab=S1}
C {lab_pin.sym} 1280 1520 0 0 {name=l112 lab=B1}
C {lab_pin.sym} 1320 1550 0 1 {name=l113 lab=S}
C {lab_pin.sym} 1320 1520 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1700 0 0 {name=MT1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1670 0 1 {name=l115 lab=S1}
C {lab_pin.sym} -320 1700 0 0 {name=l116 lab=VTG}
C {lab_pin.sym} -280 1730 0 1 {name=l117 lab=F}
C {lab_pin.sym} -280 1700 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 1700 0 0 {name=MW2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1670 0 1 {name=l119 lab=S2}
C {lab_pin.sym} 0 1700 0 0 {name=l120 lab=B2}
C {lab_pin.sym} 40 1730 0 1 {name=l121 lab=S}
C {lab_pin.sym} 40 1700 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1700 0 0 {name=MT2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1670 0 1 {name=l123 lab=S2}
C {lab_pin.sym} 320 1700 0 0 {name=l124 lab=VTG}
C {lab_pin.sym} 360 1730 0 1 {name=l125 lab=F}
C {lab_pin.sym} 360 1700 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1700 0 0 {name=MF l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1670 0 1 {name=l127 lab=F}
C {lab_pin.sym} 640 1700 0 0 {name=l128 lab=ENI}
C {lab_pin.sym} 680 1730 0 1 {name=l129 lab=SENSE}
C {lab_pin.sym} 680 1700 0 1 {name=l130 lab=VSS}
T {MF: minimum-length footer: 15 mV at the largest tail, leaks least} 620 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1300 1700 0 0 {name=RSENSE w=4e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1670 0 1 {name=l302 lab=SENSE}
C {lab_pin.sym} 1300 1730 0 1 {name=l303 lab=VSS}
T {RSENSE: about 80 ohm, under 20 mV at the largest tail. The benches read the tail current across it, since extraction renames the devices.} 1260 1750 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 980 1700 0 0 {name=CFOOT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 980 1670 0 1 {name=l300 lab=F}
C {lab_pin.sym} 980 1730 0 1 {name=l301 lab=VSS}
T {CFOOT: 0.6 pF: holds the tail sources still at RF, so the footer's channel noise never reaches the pair} 940 1750 0 0 0.15 0.15 {}
T {Constant-gm loop: gm of MN1 = c / R_q, R_q scaled from Q w0 Lf} -400 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2100 0 0 {name=MP1 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2070 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} -320 2100 0 0 {name=l132 lab=VP}
C {lab_pin.sym} -280 2130 0 1 {name=l133 lab=VN}
C {lab_pin.sym} -280 2100 0 1 {name=l134 lab=VDD}
T {MP1: L 2u: mirror error from VDS kept small} -340 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 2100 0 0 {name=MP2 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 2070 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 0 2100 0 0 {name=l136 lab=VP}
C {lab_pin.sym} 40 2130 0 1 {name=l137 lab=VP}
C {lab_pin.sym} 40 2100 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 2100 0 0 {name=MP3 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 2070 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 320 2100 0 0 {name=l140 lab=VP}
C {lab_pin.sym} 360 2130 0 1 {name=l141 lab=VTG}
C {lab_pin.sym} 360 2100 0 1 {name=l142 lab=VDD}
T {MP3: copy of the loop current to the tail reference} 300 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2100 0 0 {name=MN1 l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2070 0 1 {name=l143 lab=VN}
C {lab_pin.sym} 640 2100 0 0 {name=l144 lab=VN}
C {lab_pin.sym} 680 2130 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 680 2100 0 1 {name=l146 lab=VSS}
T {MN1: W/L a third of the pair's at its current density, L 0.6u for matching} 620 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2100 0 0 {name=MN2A l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2070 0 1 {name=l147 lab=VP}
C {lab_pin.sym} 960 2100 0 0 {name=l148 lab=VN}
C {lab_pin.sym} 1000 2130 0 1 {name=l149 lab=SQ}
C {lab_pin.sym} 1000 2100 0 1 {name=l150 lab=VSS}
T {MN2A: K = 4 units} 940 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2100 0 0 {name=MN2B l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2070 0 1 {name=l151 lab=VP}
C {lab_pin.sym} 1280 2100 0 0 {name=l152 lab=VN}
C {lab_pin.sym} 1320 2130 0 1 {name=l153 lab=SQ}
C {lab_pin.sym} 1320 2100 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2280 0 0 {name=MN2C l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2250 0 1 {name=l155 lab=VP}
C {lab_pin.sym} -320 2280 0 0 {name=l156 lab=VN}
C {lab_pin.sym} -280 2310 0 1 {name=l157 lab=SQ}
C {lab_pin.sym} -280 2280 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 2280 0 0 {name=MN2D l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 2250 0 1 {name=l159 lab=VP}
C {lab_pin.sym} 0 2280 0 0 {name=l160 lab=VN}
C {lab_pin.sym} 40 2310 0 1 {name=l161 lab=SQ}
C {lab_pin.sym} 40 2280 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/rppd.sym} 340 2280 0 0 {name=RQ w=1e-6 l=25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 2250 0 1 {name=l163 lab=SQ}
C {lab_pin.sym} 340 2310 0 1 {name=l164 lab=VSS}
T {RQ: 6.5 kohm: k near 0.75 at tt; its path never opens} 300 2330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2280 0 0 {name=MND l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2250 0 1 {name=l165 lab=VTG}
C {lab_pin.sym} 640 2280 0 0 {name=l166 lab=VTG}
C {lab_pin.sym} 680 2310 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 680 2280 0 1 {name=l168 lab=VSS}
T {MND: three tail units: tail = 16/3 of the loop current at code 0} 620 2330 0 0 0.15 0.15 {}
T {Power-down and start-up} -400 2560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 2680 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 2650 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} -320 2680 0 0 {name=l170 lab=ENI}
C {lab_pin.sym} -280 2710 0 1 {name=l171 lab=VP}
C {lab_pin.sym} -280 2680 0 1 {name=l172 lab=VDD}
T {MPD1: pulls VP to VDD when ENI is low} -340 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 2680 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 2650 0 1 {name=l173 lab=VN}
C {lab_pin.sym} 0 2680 0 0 {name=l174 lab=ENB}
C {lab_pin.sym} 40 2710 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 40 2680 0 1 {name=l176 lab=VSS}
T {MPD2: holds the loop's gate line low} -20 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2680 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 2650 0 1 {name=l177 lab=VTG}
C {lab_pin.sym} 320 2680 0 0 {name=l178 lab=ENB}
C {lab_pin.sym} 360 2710 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 360 2680 0 1 {name=l180 lab=VSS}
T {MPD3: holds the tail gate line low} 300 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2680 0 0 {name=MSU1 l=5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2650 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 640 2680 0 0 {name=l182 lab=ENB}
C {lab_pin.sym} 680 2710 0 1 {name=l183 lab=X}
C {lab_pin.sym} 680 2680 0 1 {name=l184 lab=VDD}
T {MSU1: weak pull-up, about 1 uA} 620 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2680 0 0 {name=MSU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2650 0 1 {name=l185 lab=X}
C {lab_pin.sym} 960 2680 0 0 {name=l186 lab=VN}
C {lab_pin.sym} 1000 2710 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1000 2680 0 1 {name=l188 lab=VSS}
T {MSU2: releases start-up once VN rises} 940 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2680 0 0 {name=MSU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2650 0 1 {name=l189 lab=X}
C {lab_pin.sym} 1280 2680 0 0 {name=l190 lab=ENB}
C {lab_pin.sym} 1320 2710 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1320 2680 0 1 {name=l192 lab=VSS}
T {MSU3: no start-up current in power-down} 1260 2730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 2860 0 0 {name=MSU4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 2830 0 1 {name=l193 lab=VP}
C {lab_pin.sym} -320 2860 0 0 {name=l194 lab=X}
C {lab_pin.sym} -280 2890 0 1 {name=l195 lab=VN}
C {lab_pin.sym} -280 2860 0 1 {name=l196 lab=VSS}
T {MSU4: injects current from VP into VN while the loop is off} -340 2910 0 0 0.15 0.15 {}
