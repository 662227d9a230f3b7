v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
L 4 -60 -160 1220 -160 {dash=8}
L 4 1220 -160 1220 440 {dash=8}
L 4 1220 440 -60 440 {dash=8}
L 4 -60 440 -60 -160 {dash=8}
L 4 1240 -160 2900 -160 {dash=8}
L 4 2900 -160 2900 440 {dash=8}
L 4 2900 440 1240 440 {dash=8}
L 4 1240 440 1240 -160 {dash=8}
L 4 -60 480 1220 480 {dash=8}
L 4 1220 480 1220 1460 {dash=8}
L 4 1220 1460 -60 1460 {dash=8}
L 4 -60 1460 -60 480 {dash=8}
L 4 1240 480 2900 480 {dash=8}
L 4 2900 480 2900 2180 {dash=8}
L 4 2900 2180 1240 2180 {dash=8}
L 4 1240 2180 1240 480 {dash=8}
N 0 0 1060 0 {lab=VDD}
N 0 300 1060 300 {lab=VSS}
N 220 50 220 0 {lab=VDD}
N 220 230 220 300 {lab=VSS}
N 220 80 240 80 {lab=VDD}
N 240 80 240 50 {lab=VDD}
N 240 50 220 50 {lab=VDD}
N 220 200 240 200 {lab=VSS}
N 240 200 240 230 {lab=VSS}
N 240 230 220 230 {lab=VSS}
N 220 110 220 140 {lab=ENB}
N 220 140 220 170 {lab=ENB}
N 180 80 160 80 {lab=EN}
N 160 80 160 200 {lab=EN}
N 160 200 180 200 {lab=EN}
N 0 140 160 140 {lab=EN}
N 400 50 400 0 {lab=VDD}
N 400 230 400 300 {lab=VSS}
N 400 80 420 80 {lab=VDD}
N 420 80 420 50 {lab=VDD}
N 420 50 400 50 {lab=VDD}
N 400 200 420 200 {lab=VSS}
N 420 200 420 230 {lab=VSS}
N 420 230 400 230 {lab=VSS}
N 400 110 400 140 {lab=ENP}
N 400 140 400 170 {lab=ENP}
N 360 80 340 80 {lab=ENB}
N 340 80 340 200 {lab=ENB}
N 340 200 360 200 {lab=ENB}
N 220 140 340 140 {lab=ENB}
N 400 140 480 140 {lab=ENP}
N 720 50 720 0 {lab=VDD}
N 720 230 720 300 {lab=VSS}
N 720 80 740 80 {lab=VDD}
N 740 80 740 50 {lab=VDD}
N 740 50 720 50 {lab=VDD}
N 720 200 740 200 {lab=VSS}
N 740 200 740 230 {lab=VSS}
N 740 230 720 230 {lab=VSS}
N 720 110 720 140 {lab=ENI}
N 720 140 720 170 {lab=ENI}
N 680 80 660 80 {lab=ENB}
N 660 80 660 200 {lab=ENB}
N 660 200 680 200 {lab=ENB}
N 620 140 660 140 {lab=ENB}
N 720 140 800 140 {lab=ENI}
N 1040 50 1040 0 {lab=VDD}
N 1040 230 1040 300 {lab=VSS}
N 1040 80 1060 80 {lab=VDD}
N 1060 80 1060 50 {lab=VDD}
N 1060 50 1040 50 {lab=VDD}
N 1040 200 1060 200 {lab=VSS}
N 1060 200 1060 230 {lab=VSS}
N 1060 230 1040 230 {lab=VSS}
N 1040 110 1040 140 {lab=VCAS}
N 1040 140 1040 170 {lab=VCAS}
N 1000 80 980 80 {lab=ENB}
N 980 80 980 200 {lab=ENB}
N 980 200 1000 200 {lab=ENB}
N 940 140 980 140 {lab=ENB}
N 1040 140 1120 140 {lab=VCAS}
N 1340 0 2760 0 {lab=VDD}
N 1340 300 2760 300 {lab=VSS}
N 1460 50 1460 0 {lab=VDD}
N 1460 80 1480 80 {lab=VDD}
N 1480 80 1480 50 {lab=VDD}
N 1480 50 1460 50 {lab=VDD}
N 1420 80 1400 80 {lab=ENP}
N 1460 110 1460 160 {lab=PL}
N 1660 250 1660 300 {lab=VSS}
N 1660 220 1680 220 {lab=VSS}
N 1680 220 1680 250 {lab=VSS}
N 1680 250 1660 250 {lab=VSS}
N 1660 190 1660 150 {lab=IREF}
N 1620 220 1600 220 {lab=ENB}
N 1840 250 1840 300 {lab=VSS}
N 1840 220 1860 220 {lab=VSS}
N 1860 220 1860 250 {lab=VSS}
N 1860 250 1840 250 {lab=VSS}
N 1840 190 1840 150 {lab=R1}
N 1800 220 1780 220 {lab=ENB}
N 2020 250 2020 300 {lab=VSS}
N 2020 220 2040 220 {lab=VSS}
N 2040 220 2040 250 {lab=VSS}
N 2040 250 2020 250 {lab=VSS}
N 2020 190 2020 150 {lab=R2}
N 1980 220 1960 220 {lab=ENB}
N 2200 250 2200 300 {lab=VSS}
N 2200 220 2220 220 {lab=VSS}
N 2220 220 2220 250 {lab=VSS}
N 2220 250 2200 250 {lab=VSS}
N 2200 190 2200 150 {lab=RO}
N 2160 220 2140 220 {lab=ENB}
N 2380 250 2380 300 {lab=VSS}
N 2380 220 2400 220 {lab=VSS}
N 2400 220 2400 250 {lab=VSS}
N 2400 250 2380 250 {lab=VSS}
N 2380 190 2380 150 {lab=G1}
N 2340 220 2320 220 {lab=ENB}
N 2560 250 2560 300 {lab=VSS}
N 2560 220 2580 220 {lab=VSS}
N 2580 220 2580 250 {lab=VSS}
N 2580 250 2560 250 {lab=VSS}
N 2560 190 2560 150 {lab=G2}
N 2520 220 2500 220 {lab=ENB}
N 2740 250 2740 300 {lab=VSS}
N 2740 220 2760 220 {lab=VSS}
N 2760 220 2760 250 {lab=VSS}
N 2760 250 2740 250 {lab=VSS}
N 2740 190 2740 150 {lab=GO}
N 2700 220 2680 220 {lab=ENB}
N 40 640 1100 640 {lab=VDD}
N 40 1280 1100 1280 {lab=VSS}
N 0 940 220 940 {lab=IREF}
N 220 940 220 1010 {lab=IREF}
N 260 1040 300 1040 {lab=IREF}
N 300 1040 380 1040 {lab=IREF}
N 300 1040 300 970 {lab=IREF}
N 300 970 220 970 {lab=IREF}
N 220 1040 160 1040 {lab=VSS}
N 420 1040 480 1040 {lab=VSS}
N 220 1210 220 1280 {lab=VSS}
N 220 1180 240 1180 {lab=VSS}
N 240 1180 240 1210 {lab=VSS}
N 240 1210 220 1210 {lab=VSS}
N 180 1180 140 1180 {lab=ENP}
N 220 1070 220 1150 {lab=NF0}
N 420 1210 420 1280 {lab=VSS}
N 420 1180 440 1180 {lab=VSS}
N 440 1180 440 1210 {lab=VSS}
N 440 1210 420 1210 {lab=VSS}
N 380 1180 340 1180 {lab=ENP}
N 420 1070 420 1150 {lab=NF1}
N 420 710 420 640 {lab=VDD}
N 420 740 440 740 {lab=VDD}
N 440 740 440 710 {lab=VDD}
N 440 710 420 710 {lab=VDD}
N 380 740 360 740 {lab=PL}
N 360 740 360 820 {lab=PL}
N 620 710 620 640 {lab=VDD}
N 620 740 640 740 {lab=VDD}
N 640 740 640 710 {lab=VDD}
N 640 710 620 710 {lab=VDD}
N 580 740 560 740 {lab=PL}
N 560 740 560 820 {lab=PL}
N 820 710 820 640 {lab=VDD}
N 820 740 840 740 {lab=VDD}
N 840 740 840 710 {lab=VDD}
N 840 710 820 710 {lab=VDD}
N 780 740 760 740 {lab=PL}
N 760 740 760 820 {lab=PL}
N 1020 710 1020 640 {lab=VDD}
N 1020 740 1040 740 {lab=VDD}
N 1040 740 1040 710 {lab=VDD}
N 1040 710 1020 710 {lab=VDD}
N 980 740 960 740 {lab=PL}
N 960 740 960 820 {lab=PL}
N 360 820 960 820 {lab=PL}
N 420 770 420 820 {lab=PL}
N 420 820 420 1010 {lab=PL}
N 620 770 620 890 {lab=R1}
N 620 890 620 1010 {lab=R1}
N 580 1040 560 1040 {lab=R1}
N 560 1040 560 960 {lab=R1}
N 560 960 620 960 {lab=R1}
N 620 890 700 890 {lab=R1}
N 620 1070 620 1280 {lab=VSS}
N 620 1040 640 1040 {lab=VSS}
N 640 1040 640 1070 {lab=VSS}
N 640 1070 620 1070 {lab=VSS}
N 820 770 820 890 {lab=R2}
N 820 890 820 1010 {lab=R2}
N 780 1040 760 1040 {lab=R2}
N 760 1040 760 960 {lab=R2}
N 760 960 820 960 {lab=R2}
N 820 890 900 890 {lab=R2}
N 820 1070 820 1280 {lab=VSS}
N 820 1040 840 1040 {lab=VSS}
N 840 1040 840 1070 {lab=VSS}
N 840 1070 820 1070 {lab=VSS}
N 1020 770 1020 890 {lab=RO}
N 1020 890 1020 1010 {lab=RO}
N 980 1040 960 1040 {lab=RO}
N 960 1040 960 960 {lab=RO}
N 960 960 1020 960 {lab=RO}
N 1020 890 1100 890 {lab=RO}
N 1020 1040 1080 1040 {lab=VSS}
N 1020 1210 1020 1280 {lab=VSS}
N 1020 1180 1040 1180 {lab=VSS}
N 1040 1180 1040 1210 {lab=VSS}
N 1040 1210 1020 1210 {lab=VSS}
N 980 1180 940 1180 {lab=ENI}
N 1020 1070 1020 1150 {lab=SO}
N 1340 640 2760 640 {lab=VDD}
N 1340 940 2760 940 {lab=VSS}
N 1400 720 1400 680 {lab=ENP}
N 1400 780 1400 820 {lab=D}
N 1400 880 1400 940 {lab=VSS}
N 1620 900 1620 940 {lab=VSS}
N 1620 870 1640 870 {lab=VSS}
N 1640 870 1640 900 {lab=VSS}
N 1640 900 1620 900 {lab=VSS}
N 1580 870 1560 870 {lab=ENB}
N 1800 690 1800 640 {lab=VDD}
N 1800 870 1800 940 {lab=VSS}
N 1800 720 1820 720 {lab=VDD}
N 1820 720 1820 690 {lab=VDD}
N 1820 690 1800 690 {lab=VDD}
N 1800 840 1820 840 {lab=VSS}
N 1820 840 1820 870 {lab=VSS}
N 1820 870 1800 870 {lab=VSS}
N 1800 750 1800 780 {lab=DLYB}
N 1800 780 1800 810 {lab=DLYB}
N 1760 720 1740 720 {lab=D}
N 1740 720 1740 840 {lab=D}
N 1740 840 1760 840 {lab=D}
N 1400 780 1740 780 {lab=D}
N 1620 840 1620 780 {lab=D}
N 1960 690 1960 640 {lab=VDD}
N 1960 870 1960 940 {lab=VSS}
N 1960 720 1980 720 {lab=VDD}
N 1980 720 1980 690 {lab=VDD}
N 1980 690 1960 690 {lab=VDD}
N 1960 840 1980 840 {lab=VSS}
N 1980 840 1980 870 {lab=VSS}
N 1980 870 1960 870 {lab=VSS}
N 1960 750 1960 780 {lab=DLY}
N 1960 780 1960 810 {lab=DLY}
N 1920 720 1900 720 {lab=DLYB}
N 1900 720 1900 840 {lab=DLYB}
N 1900 840 1920 840 {lab=DLYB}
N 1800 780 1900 780 {lab=DLYB}
N 2160 670 2160 640 {lab=VDD}
N 2160 700 2180 700 {lab=VDD}
N 2180 700 2180 670 {lab=VDD}
N 2180 670 2160 670 {lab=VDD}
N 2120 700 2100 700 {lab=ENB}
N 2160 780 2220 780 {lab=VDD}
N 2160 730 2160 750 {lab=NA}
N 2160 920 2160 940 {lab=VSS}
N 2160 890 2180 890 {lab=VSS}
N 2180 890 2180 920 {lab=VSS}
N 2180 920 2160 920 {lab=VSS}
N 2360 920 2360 940 {lab=VSS}
N 2360 890 2340 890 {lab=VSS}
N 2340 890 2340 920 {lab=VSS}
N 2340 920 2360 920 {lab=VSS}
N 2400 890 2440 890 {lab=ENB}
N 1960 780 2120 780 {lab=DLY}
N 2080 780 2080 890 {lab=DLY}
N 2080 890 2120 890 {lab=DLY}
N 2160 810 2160 840 {lab=PRE}
N 2160 840 2160 860 {lab=PRE}
N 2160 840 2360 840 {lab=PRE}
N 2360 840 2360 860 {lab=PRE}
N 2560 690 2560 640 {lab=VDD}
N 2560 870 2560 940 {lab=VSS}
N 2560 720 2580 720 {lab=VDD}
N 2580 720 2580 690 {lab=VDD}
N 2580 690 2560 690 {lab=VDD}
N 2560 840 2580 840 {lab=VSS}
N 2580 840 2580 870 {lab=VSS}
N 2580 870 2560 870 {lab=VSS}
N 2560 750 2560 780 {lab=PREB}
N 2560 780 2560 810 {lab=PREB}
N 2520 720 2500 720 {lab=PRE}
N 2500 720 2500 840 {lab=PRE}
N 2500 840 2520 840 {lab=PRE}
N 2360 840 2500 840 {lab=PRE}
N 2740 690 2740 640 {lab=VDD}
N 2740 870 2740 940 {lab=VSS}
N 2740 720 2760 720 {lab=VDD}
N 2760 720 2760 690 {lab=VDD}
N 2760 690 2740 690 {lab=VDD}
N 2740 840 2760 840 {lab=VSS}
N 2760 840 2760 870 {lab=VSS}
N 2760 870 2740 870 {lab=VSS}
N 2740 750 2740 780 {lab=PREC}
N 2740 780 2740 810 {lab=PREC}
N 2700 720 2680 720 {lab=PREB}
N 2680 720 2680 840 {lab=PREB}
N 2680 840 2700 840 {lab=PREB}
N 2560 780 2680 780 {lab=PREB}
N 2740 780 2820 780 {lab=PREC}
N 1340 1060 2760 1060 {lab=VDD}
N 1340 1560 2760 1560 {lab=VSS}
N 1480 1110 1480 1060 {lab=VDD}
N 1480 1140 1500 1140 {lab=VDD}
N 1500 1140 1500 1110 {lab=VDD}
N 1500 1110 1480 1110 {lab=VDD}
N 1440 1140 1400 1140 {lab=PRE}
N 1480 1300 1540 1300 {lab=VSS}
N 1440 1300 1400 1300 {lab=PRE}
N 1480 1330 1480 1380 {lab=PL}
N 1480 1170 1480 1220 {lab=PG}
N 1480 1220 1480 1270 {lab=PG}
N 1780 1110 1780 1060 {lab=VDD}
N 1780 1140 1800 1140 {lab=VDD}
N 1800 1140 1800 1110 {lab=VDD}
N 1800 1110 1780 1110 {lab=VDD}
N 1740 1140 1720 1140 {lab=PG}
N 1720 1140 1720 1220 {lab=PG}
N 2280 1110 2280 1060 {lab=VDD}
N 2280 1140 2300 1140 {lab=VDD}
N 2300 1140 2300 1110 {lab=VDD}
N 2300 1110 2280 1110 {lab=VDD}
N 2240 1140 2220 1140 {lab=PG}
N 2220 1140 2220 1220 {lab=PG}
N 2720 1110 2720 1060 {lab=VDD}
N 2720 1140 2740 1140 {lab=VDD}
N 2740 1140 2740 1110 {lab=VDD}
N 2740 1110 2720 1110 {lab=VDD}
N 2680 1140 2660 1140 {lab=PG}
N 2660 1140 2660 1220 {lab=PG}
N 1480 1220 2660 1220 {lab=PG}
C {iopin.sym} 0 940 0 1 {name=p1 lab=IREF}
C {iopin.sym} 0 140 0 1 {name=p2 lab=EN}
C {iopin.sym} 800 140 0 0 {name=p3 lab=ENI}
C {iopin.sym} 1120 140 0 0 {name=p4 lab=VCAS}
C {iopin.sym} 700 890 0 0 {name=p5 lab=R1}
C {iopin.sym} 900 890 0 0 {name=p6 lab=R2}
C {iopin.sym} 1100 890 0 0 {name=p7 lab=RO}
C {iopin.sym} 1880 1240 0 0 {name=p8 lab=G1}
C {iopin.sym} 2380 1240 0 0 {name=p9 lab=G2}
C {iopin.sym} 2820 1240 0 0 {name=p10 lab=GO}
C {iopin.sym} 0 0 0 1 {name=p11 lab=VDD}
C {iopin.sym} 0 300 0 1 {name=p12 lab=VSS}
T {Enable buffers} -45 -150 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 80 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 280 140 0 0 {name=l1 lab=ENB}
C {lab_pin.sym} 480 140 0 1 {name=l2 lab=ENP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 80 0 0 {name=MPI3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MNI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 140 0 0 {name=l3 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 80 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 200 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 140 0 0 {name=l4 lab=ENB}
T {MNI1, MPI1: W 1u/2u,
drives the power-down gates} 100 330 0 0 0.2 0.2 {}
T {MNI2, MPI2: internal enable,
footers and one-shot} 380 330 0 0 0.2 0.2 {}
T {MNI3, MPI3: ENI: 50 fF of
footer gates in 1 ns} 660 330 0 0 0.2 0.2 {}
T {MNI4, MPI4: VCAS: 0.6 pF
bypass in about 2 ns} 940 330 0 0 0.2 0.2 {}
T {Power-down switches} 1255 -150 0 0 0.4 0.4 {layer=4}
C {lab_pin.sym} 1340 0 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 1340 300 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 80 0 0 {name=MPUL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 80 0 0 {name=l7 lab=ENP}
C {lab_pin.sym} 1460 160 0 1 {name=l8 lab=PL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 220 0 0 {name=MPDI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 150 0 1 {name=l9 lab=IREF}
C {lab_pin.sym} 1600 220 0 0 {name=l10 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 220 0 0 {name=MPDR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 150 0 1 {name=l11 lab=R1}
C {lab_pin.sym} 1780 220 0 0 {name=l12 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 220 0 0 {name=MPDR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 150 0 1 {name=l13 lab=R2}
C {lab_pin.sym} 1960 220 0 0 {name=l14 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 220 0 0 {name=MPDRO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 150 0 1 {name=l15 lab=RO}
C {lab_pin.sym} 2140 220 0 0 {name=l16 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 220 0 0 {name=MPDG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 150 0 1 {name=l17 lab=G1}
C {lab_pin.sym} 2320 220 0 0 {name=l18 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 220 0 0 {name=MPDG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2560 150 0 1 {name=l19 lab=G2}
C {lab_pin.sym} 2500 220 0 0 {name=l20 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 220 0 0 {name=MPDGO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 150 0 1 {name=l21 lab=GO}
C {lab_pin.sym} 2680 220 0 0 {name=l22 lab=ENB}
T {MPUL: parks the line at VDD in power-down} 1340 330 0 0 0.2 0.2 {}
T {MPDI: holds IREF low in power-down} 1600 360 0 0 0.2 0.2 {}
T {IREF master and mirrors} -45 490 0 0 0.4 0.4 {layer=4}
C {lab_pin.sym} 40 640 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 40 1280 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1040 0 1 {name=MN0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=MN1 l=1u w=9.25u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1040 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 480 1040 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1180 0 0 {name=MFN0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1180 0 0 {name=l27 lab=ENP}
C {lab_pin.sym} 220 1110 0 1 {name=l28 lab=NF0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1180 0 0 {name=MFN1 l=0.13u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1180 0 0 {name=l29 lab=ENP}
C {lab_pin.sym} 420 1110 0 1 {name=l30 lab=NF1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 740 0 0 {name=MPD0 l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 740 0 0 {name=MP1 l=0.5u w=14u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 740 0 0 {name=MP2 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 740 0 0 {name=MPO l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 500 820 0 0 {name=l31 lab=PL}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=MR1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MR2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1040 0 0 {name=MRO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1040 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1180 0 0 {name=MFO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1180 0 0 {name=l33 lab=ENI}
C {lab_pin.sym} 1020 1110 0 1 {name=l34 lab=SO}
T {MPD0: line diode, 4 units
of 2u/0.5u at 12.5 uA} 300 570 0 0 0.2 0.2 {}
T {MP1: 7 units, 87.5 uA} 580 590 0 0 0.2 0.2 {}
T {MP2: 6 units, 75 uA} 780 590 0 0 0.2 0.2 {}
T {MPO: 6 units, 75 uA} 980 590 0 0 0.2 0.2 {}
T {MN0: master, 2 fingers 2u/1u, 20 uA
MFN0: footer, same density as MFN1} -40 1310 0 0 0.2 0.2 {}
T {MN1: 5 fingers of 1.85u, 50 uA: narrowed for
its higher drain voltage; MFN1: footer} -40 1360 0 0 0.2 0.2 {}
T {MR1: one finger of M1
MR2: one finger of M2} 560 1310 0 0 0.2 0.2 {}
T {MRO: one finger of the sink
MFO: one finger of the sink footer} 860 1310 0 0 0.2 0.2 {}
T {One-shot and precharge clamps} 1255 490 0 0 0.4 0.4 {layer=4}
C {lab_pin.sym} 1340 640 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1340 940 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 750 0 0 {name=RD w=0.5u l=125u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 680 0 1 {name=l37 lab=ENP}
C {sg13g2_pr/cap_cmim.sym} 1400 850 0 0 {name=CD model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 870 0 0 {name=MRD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 870 0 0 {name=l38 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 720 0 0 {name=MPI5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 840 0 0 {name=MNI5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1680 780 0 0 {name=l39 lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 720 0 0 {name=MPI6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 840 0 0 {name=MNI6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1860 780 0 0 {name=l40 lab=DLYB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 700 0 0 {name=MPA l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 700 0 0 {name=l41 lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 780 0 0 {name=MPB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 780 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2160 740 0 1 {name=l43 lab=NA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 890 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 890 0 1 {name=MNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 890 0 1 {name=l44 lab=ENB}
C {lab_wire.sym} 2040 780 0 0 {name=l45 lab=DLY}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 720 0 0 {name=MPI8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 840 0 0 {name=MNI8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2440 840 0 0 {name=l46 lab=PRE}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 720 0 0 {name=MPI9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 840 0 0 {name=MNI9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2620 780 0 0 {name=l47 lab=PREB}
C {lab_pin.sym} 2820 780 0 1 {name=l48 lab=PREC}
T {RD: 125u of rppd, about 65 kohm; CD: 0.6 pF. The window is about RD CD ln 2:
25.6 ns at ff_cold to 39.6 ns at ss_cold (31.7 ns at tt), set by the kit's resistor and MIM corners.
MRD resets the delay node.} 1260 560 0 0 0.2 0.2 {}
T {MNI5, MPI5: 1u/2u, a balanced inverter: trips at 0.51 to 0.52 VDD
at every corner, so the window's end follows neither threshold nor the supply} 1720 590 0 0 0.2 0.2 {}
T {MNA: NOR of ENB and DLY,
PRE marks the window} 2120 970 0 0 0.2 0.2 {}
T {MNI8, MPI8: 2u/6u, so that PREB turns the
clamps off as MPUG turns the sources off} 2440 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1340 1060 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1340 1560 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1140 0 0 {name=MPUG l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1140 0 0 {name=l51 lab=PRE}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1300 0 0 {name=MTG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 1300 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1400 1300 0 0 {name=l53 lab=PRE}
C {lab_pin.sym} 1480 1380 0 1 {name=l54 lab=PL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1140 0 0 {name=MPP1 l=0.5u w=28u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 1140 0 0 {name=MPP2 l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1140 0 0 {name=MPPO l=0.5u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 1600 1220 0 0 {name=l55 lab=PG}
T {MTG, MTGP: tie the source gates to the line
during the window; the PMOS half passes the line's
high level at the enable edge, where the NMOS alone lags
MPUG: 3u, then parks them at VDD, no drain switch;
at 8u the sources turned off before the clamps
and the clamps pulled the nodes 1 to 4 mV low} 1340 1590 0 0 0.2 0.2 {}
N 1780 1170 1780 1240 {lab=G1}
N 1780 1240 1880 1240 {lab=G1}
N 1780 1240 1780 1450 {lab=G1}
N 2280 1170 2280 1240 {lab=G2}
N 2280 1240 2380 1240 {lab=G2}
N 2280 1240 2280 1260 {lab=G2}
N 2280 1260 2280 1450 {lab=G2}
N 2280 1260 2140 1260 {lab=G2}
N 2720 1170 2720 1240 {lab=GO}
N 2720 1240 2820 1240 {lab=GO}
N 2720 1240 2720 1390 {lab=GO}
N 1780 1510 1780 1560 {lab=VSS}
N 1780 1480 1800 1480 {lab=VSS}
N 1800 1480 1800 1510 {lab=VSS}
N 1800 1510 1780 1510 {lab=VSS}
N 1740 1480 1720 1480 {lab=GC1}
N 2280 1510 2280 1560 {lab=VSS}
N 2280 1480 2300 1480 {lab=VSS}
N 2300 1480 2300 1510 {lab=VSS}
N 2300 1510 2280 1510 {lab=VSS}
N 2240 1480 2220 1480 {lab=GC2}
N 2140 1320 2140 1340 {lab=GN2}
N 2060 1460 2060 1560 {lab=VSS}
N 2060 1400 2060 1380 {lab=GC2}
N 2720 1420 2760 1420 {lab=VSS}
N 2720 1450 2750 1450 {lab=XO}
N 2680 1420 2660 1420 {lab=GCO}
N 2720 1510 2720 1560 {lab=VSS}
N 2720 1480 2740 1480 {lab=VSS}
N 2740 1480 2740 1510 {lab=VSS}
N 2740 1510 2720 1510 {lab=VSS}
N 2680 1480 2660 1480 {lab=ENI}
N 1580 1760 1600 1760 {lab=VSS}
N 1700 1760 1720 1760 {lab=VDD}
N 1840 1760 1860 1760 {lab=VSS}
N 2080 1760 2100 1760 {lab=VSS}
N 2200 1760 2220 1760 {lab=VDD}
N 2340 1760 2360 1760 {lab=VSS}
N 2520 1760 2540 1760 {lab=VSS}
N 2640 1760 2660 1760 {lab=VDD}
N 2780 1760 2800 1760 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1480 0 0 {name=MC1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1480 0 0 {name=l101 lab=GC1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1480 0 0 {name=MC2 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1480 0 0 {name=l102 lab=GC2}
C {sg13g2_pr/rppd.sym} 2140 1290 0 0 {name=RC2 w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 1340 0 0 {name=l103 lab=GN2}
C {sg13g2_pr/cap_cmim.sym} 2060 1430 0 0 {name=CC2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 2060 1380 0 0 {name=l104 lab=GC2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1420 0 0 {name=MCO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2760 1420 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2660 1420 0 0 {name=l106 lab=GCO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1480 0 0 {name=MFCO l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 1480 0 0 {name=l107 lab=ENI}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1730 0 1 {name=l108 lab=G1}
C {lab_pin.sym} 1540 1760 0 0 {name=l109 lab=PREC}
C {lab_pin.sym} 1580 1790 0 1 {name=l110 lab=GC1}
C {lab_pin.sym} 1600 1760 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1760 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l112 lab=G1}
C {lab_pin.sym} 1660 1760 0 0 {name=l113 lab=PREB}
C {lab_pin.sym} 1700 1790 0 1 {name=l114 lab=GC1}
C {lab_pin.sym} 1720 1760 0 1 {name=l115 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 1760 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1730 0 1 {name=l116 lab=GC1}
C {lab_pin.sym} 1800 1760 0 0 {name=l117 lab=PREB}
C {lab_pin.sym} 1840 1790 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1860 1760 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 1760 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1730 0 1 {name=l120 lab=GN2}
C {lab_pin.sym} 2040 1760 0 0 {name=l121 lab=PREC}
C {lab_pin.sym} 2080 1790 0 1 {name=l122 lab=GC2}
C {lab_pin.sym} 2100 1760 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 1760 0 0 {name=MSP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 1730 0 1 {name=l124 lab=GN2}
C {lab_pin.sym} 2160 1760 0 0 {name=l125 lab=PREB}
C {lab_pin.sym} 2200 1790 0 1 {name=l126 lab=GC2}
C {lab_pin.sym} 2220 1760 0 1 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1760 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1730 0 1 {name=l128 lab=GC2}
C {lab_pin.sym} 2300 1760 0 0 {name=l129 lab=PREB}
C {lab_pin.sym} 2340 1790 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 2360 1760 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1760 0 0 {name=MSO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1730 0 1 {name=l132 lab=GO}
C {lab_pin.sym} 2480 1760 0 0 {name=l133 lab=PREC}
C {lab_pin.sym} 2520 1790 0 1 {name=l134 lab=GCO}
C {lab_pin.sym} 2540 1760 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 1760 0 0 {name=MSPO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 1730 0 1 {name=l136 lab=GO}
C {lab_pin.sym} 2600 1760 0 0 {name=l137 lab=PREB}
C {lab_pin.sym} 2640 1790 0 1 {name=l138 lab=GCO}
C {lab_pin.sym} 2660 1760 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 1760 0 0 {name=MKO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 1730 0 1 {name=l140 lab=GCO}
C {lab_pin.sym} 2740 1760 0 0 {name=l141 lab=PREB}
C {lab_pin.sym} 2780 1790 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2800 1760 0 1 {name=l143 lab=VSS}
T {MPP1: 14 units, 175 uA
MC1: two fingers of M1 at 2x current,
source at VSS and drain on G1, as MR1} 1720 1590 0 0 0.2 0.2 {}
T {MPP2: 6 units, 75 uA
MC2: one finger of M2 at 1x current, as MR2
RC2, CC2: 5 kohm and 54 fF, a 0.3 ns low-pass, so
the clamp holds G2 at DC but hardly loads the 4 GHz signal} 2020 1590 0 0 0.2 0.2 {}
T {MPPO: 6 units, 75 uA
MCO, MFCO: one sink finger over one
footer finger, as MRO over MFO} 2560 1590 0 0 0.2 0.2 {}
T {Each clamp is a replica at the same density and drain voltage, with nothing in series:
it holds its node at the replica's level at every corner, so the end of the window moves no node.
MS, MSP: the clamp's gate joins its node through a transmission gate while PRE is high;
the NMOS passes the low levels, the PMOS the high ones at ss_cold. MSP2 is 8u so that MC2's gate keeps up.
MK: pulls the clamp's gate to VSS after the window; a gate switch carries no current, so no drop.} 1340 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 2750 1450 0 1 {name=l151 lab=XO}
N 1420 1470 1440 1470 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1470 0 0 {name=MTGP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1440 0 1 {name=l152 lab=PG}
C {lab_pin.sym} 1420 1500 0 1 {name=l153 lab=PL}
C {lab_pin.sym} 1380 1470 0 0 {name=l154 lab=PREB}
C {lab_pin.sym} 1440 1470 0 1 {name=l155 lab=VDD}
