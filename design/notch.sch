v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
L 4 -80 -200 1420 -200 {dash=8}
L 4 1420 -200 1420 1160 {dash=8}
L 4 1420 1160 -80 1160 {dash=8}
L 4 -80 1160 -80 -200 {dash=8}
L 4 1460 40 2280 40 {dash=8}
L 4 2280 40 2280 700 {dash=8}
L 4 2280 700 1460 700 {dash=8}
L 4 1460 700 1460 40 {dash=8}
L 4 -80 1220 1590 1220 {dash=8}
L 4 1590 1220 1590 2040 {dash=8}
L 4 1590 2040 -80 2040 {dash=8}
L 4 -80 2040 -80 1220 {dash=8}
L 4 1600 860 2300 860 {dash=8}
L 4 2300 860 2300 1215 {dash=8}
L 4 2300 1215 1600 1215 {dash=8}
L 4 1600 1215 1600 860 {dash=8}
L 4 1600 1225 3140 1225 {dash=8}
L 4 3140 1225 3140 2040 {dash=8}
L 4 3140 2040 1600 2040 {dash=8}
L 4 1600 2040 1600 1225 {dash=8}
N 0 0 400 0 {lab=VDD}
N 220 50 220 0 {lab=VDD}
N 220 230 220 300 {lab=VSS}
N 220 80 240 80 {lab=VDD}
N 240 80 240 50 {lab=VDD}
N 240 50 220 50 {lab=VDD}
N 220 200 240 200 {lab=VSS}
N 240 200 240 230 {lab=VSS}
N 240 230 220 230 {lab=VSS}
N 220 110 220 140 {lab=NB2}
N 220 140 220 170 {lab=NB2}
N 180 80 160 80 {lab=TRIM2}
N 160 80 160 200 {lab=TRIM2}
N 160 200 180 200 {lab=TRIM2}
N 0 140 160 140 {lab=TRIM2}
N 400 50 400 0 {lab=VDD}
N 400 230 400 300 {lab=VSS}
N 400 80 420 80 {lab=VDD}
N 420 80 420 50 {lab=VDD}
N 420 50 400 50 {lab=VDD}
N 400 200 420 200 {lab=VSS}
N 420 200 420 230 {lab=VSS}
N 420 230 400 230 {lab=VSS}
N 400 110 400 140 {lab=B2}
N 400 140 400 170 {lab=B2}
N 360 80 340 80 {lab=NB2}
N 340 80 340 200 {lab=NB2}
N 340 200 360 200 {lab=NB2}
N 220 140 340 140 {lab=NB2}
N 400 140 480 140 {lab=B2}
N 480 140 480 200 {lab=B2}
N 480 200 580 200 {lab=B2}
N 40 400 400 400 {lab=VDD}
N 220 450 220 400 {lab=VDD}
N 220 630 220 700 {lab=VSS}
N 220 480 240 480 {lab=VDD}
N 240 480 240 450 {lab=VDD}
N 240 450 220 450 {lab=VDD}
N 220 600 240 600 {lab=VSS}
N 240 600 240 630 {lab=VSS}
N 240 630 220 630 {lab=VSS}
N 220 510 220 540 {lab=NB1}
N 220 540 220 570 {lab=NB1}
N 180 480 160 480 {lab=TRIM1}
N 160 480 160 600 {lab=TRIM1}
N 160 600 180 600 {lab=TRIM1}
N 0 540 160 540 {lab=TRIM1}
N 400 450 400 400 {lab=VDD}
N 400 630 400 700 {lab=VSS}
N 400 480 420 480 {lab=VDD}
N 420 480 420 450 {lab=VDD}
N 420 450 400 450 {lab=VDD}
N 400 600 420 600 {lab=VSS}
N 420 600 420 630 {lab=VSS}
N 420 630 400 630 {lab=VSS}
N 400 510 400 540 {lab=B1}
N 400 540 400 570 {lab=B1}
N 360 480 340 480 {lab=NB1}
N 340 480 340 600 {lab=NB1}
N 340 600 360 600 {lab=NB1}
N 220 540 340 540 {lab=NB1}
N 400 540 480 540 {lab=B1}
N 480 540 480 600 {lab=B1}
N 480 600 580 600 {lab=B1}
N 40 800 400 800 {lab=VDD}
N 0 1100 1280 1100 {lab=VSS}
N 220 850 220 800 {lab=VDD}
N 220 1030 220 1100 {lab=VSS}
N 220 880 240 880 {lab=VDD}
N 240 880 240 850 {lab=VDD}
N 240 850 220 850 {lab=VDD}
N 220 1000 240 1000 {lab=VSS}
N 240 1000 240 1030 {lab=VSS}
N 240 1030 220 1030 {lab=VSS}
N 220 910 220 940 {lab=NB0}
N 220 940 220 970 {lab=NB0}
N 180 880 160 880 {lab=TRIM0}
N 160 880 160 1000 {lab=TRIM0}
N 160 1000 180 1000 {lab=TRIM0}
N 0 940 160 940 {lab=TRIM0}
N 400 850 400 800 {lab=VDD}
N 400 1030 400 1100 {lab=VSS}
N 400 880 420 880 {lab=VDD}
N 420 880 420 850 {lab=VDD}
N 420 850 400 850 {lab=VDD}
N 400 1000 420 1000 {lab=VSS}
N 420 1000 420 1030 {lab=VSS}
N 420 1030 400 1030 {lab=VSS}
N 400 910 400 940 {lab=B0}
N 400 940 400 970 {lab=B0}
N 360 880 340 880 {lab=NB0}
N 340 880 340 1000 {lab=NB0}
N 340 1000 360 1000 {lab=NB0}
N 220 940 340 940 {lab=NB0}
N 400 940 480 940 {lab=B0}
N 480 940 480 1000 {lab=B0}
N 480 1000 580 1000 {lab=B0}
N 1280 40 1280 1000 {lab=T}
N 1280 1060 1280 1100 {lab=VSS}
N 1540 150 2200 150 {lab=VDD}
N 1540 450 2200 450 {lab=VSS}
N 1660 200 1660 150 {lab=VDD}
N 1660 380 1660 450 {lab=VSS}
N 1660 230 1680 230 {lab=VDD}
N 1680 230 1680 200 {lab=VDD}
N 1680 200 1660 200 {lab=VDD}
N 1660 350 1680 350 {lab=VSS}
N 1680 350 1680 380 {lab=VSS}
N 1680 380 1660 380 {lab=VSS}
N 1660 260 1660 290 {lab=ENB}
N 1660 290 1660 320 {lab=ENB}
N 1620 230 1600 230 {lab=ENI}
N 1600 230 1600 350 {lab=ENI}
N 1600 350 1620 350 {lab=ENI}
N 1500 290 1600 290 {lab=ENI}
N 1660 290 1720 290 {lab=ENB}
N 1880 200 1880 150 {lab=VDD}
N 1880 230 1900 230 {lab=VDD}
N 1900 230 1900 200 {lab=VDD}
N 1900 200 1880 200 {lab=VDD}
N 1840 230 1820 230 {lab=ENI}
N 1880 260 1880 300 {lab=VP}
N 2000 420 2000 450 {lab=VSS}
N 2000 390 2020 390 {lab=VSS}
N 2020 390 2020 420 {lab=VSS}
N 2020 420 2000 420 {lab=VSS}
N 1960 390 1940 390 {lab=ENB}
N 2000 360 2000 320 {lab=VN}
N 2160 420 2160 450 {lab=VSS}
N 2160 390 2180 390 {lab=VSS}
N 2180 390 2180 420 {lab=VSS}
N 2180 420 2160 420 {lab=VSS}
N 2120 390 2100 390 {lab=ENB}
N 2160 360 2160 320 {lab=VTG}
N 40 1360 1500 1360 {lab=VDD}
N 40 1920 1500 1920 {lab=VSS}
N 120 1410 120 1360 {lab=VDD}
N 120 1440 140 1440 {lab=VDD}
N 140 1440 140 1410 {lab=VDD}
N 140 1410 120 1410 {lab=VDD}
N 80 1440 40 1440 {lab=ENB}
N 120 1690 120 1920 {lab=VSS}
N 120 1660 140 1660 {lab=VSS}
N 140 1660 140 1690 {lab=VSS}
N 140 1690 120 1690 {lab=VSS}
N 80 1660 40 1660 {lab=ENB}
N 340 1690 340 1920 {lab=VSS}
N 340 1660 320 1660 {lab=VSS}
N 320 1660 320 1690 {lab=VSS}
N 320 1690 340 1690 {lab=VSS}
N 120 1470 120 1520 {lab=X}
N 120 1520 120 1600 {lab=X}
N 120 1600 120 1630 {lab=X}
N 120 1600 340 1600 {lab=X}
N 340 1600 340 1630 {lab=X}
N 400 1520 460 1520 {lab=VSS}
N 360 1520 120 1520 {lab=X}
N 540 1410 540 1360 {lab=VDD}
N 540 1440 520 1440 {lab=VDD}
N 520 1440 520 1410 {lab=VDD}
N 520 1410 540 1410 {lab=VDD}
N 540 1690 540 1920 {lab=VSS}
N 540 1660 520 1660 {lab=VSS}
N 520 1660 520 1690 {lab=VSS}
N 520 1690 540 1690 {lab=VSS}
N 540 1470 540 1630 {lab=VN}
N 400 1550 540 1550 {lab=VN}
N 380 1660 420 1660 {lab=VTG}
N 580 1660 600 1660 {lab=VN}
N 540 1600 600 1600 {lab=VN}
N 600 1600 600 1840 {lab=VN}
N 740 1410 740 1360 {lab=VDD}
N 740 1440 760 1440 {lab=VDD}
N 760 1440 760 1410 {lab=VDD}
N 760 1410 740 1410 {lab=VDD}
N 580 1440 700 1440 {lab=VP}
N 640 1440 640 1520 {lab=VP}
N 400 1490 640 1490 {lab=VP}
N 640 1520 1440 1520 {lab=VP}
N 740 1470 740 1520 {lab=VP}
N 740 1520 740 1690 {lab=VP}
N 740 1760 800 1760 {lab=VSS}
N 740 1730 740 1690 {lab=VP}
N 700 1760 680 1760 {lab=VN}
N 680 1760 680 1840 {lab=VN}
N 740 1790 740 1810 {lab=SQ}
N 920 1760 980 1760 {lab=VSS}
N 920 1730 920 1690 {lab=VP}
N 880 1760 860 1760 {lab=VN}
N 860 1760 860 1840 {lab=VN}
N 920 1790 920 1810 {lab=SQ}
N 1100 1760 1160 1760 {lab=VSS}
N 1100 1730 1100 1690 {lab=VP}
N 1060 1760 1040 1760 {lab=VN}
N 1040 1760 1040 1840 {lab=VN}
N 1100 1790 1100 1810 {lab=SQ}
N 1280 1760 1340 1760 {lab=VSS}
N 1280 1730 1280 1690 {lab=VP}
N 1240 1760 1220 1760 {lab=VN}
N 1220 1760 1220 1840 {lab=VN}
N 1280 1790 1280 1810 {lab=SQ}
N 740 1690 1280 1690 {lab=VP}
N 600 1840 1220 1840 {lab=VN}
N 740 1810 1380 1810 {lab=SQ}
N 1380 1870 1380 1920 {lab=VSS}
N 1500 1410 1500 1360 {lab=VDD}
N 1500 1440 1520 1440 {lab=VDD}
N 1520 1440 1520 1410 {lab=VDD}
N 1520 1410 1500 1410 {lab=VDD}
N 1460 1440 1440 1440 {lab=VP}
N 1440 1440 1440 1520 {lab=VP}
N 1500 1790 1500 1920 {lab=VSS}
N 1500 1760 1520 1760 {lab=VSS}
N 1520 1760 1520 1790 {lab=VSS}
N 1520 1790 1500 1790 {lab=VSS}
N 1500 1470 1500 1730 {lab=VTG}
N 1460 1760 1440 1760 {lab=VTG}
N 1440 1760 1440 1660 {lab=VTG}
N 1440 1660 1500 1660 {lab=VTG}
N 1500 1600 1740 1600 {lab=VTG}
N 1700 1120 1620 1120 {lab=VSS}
N 1900 1120 1960 1120 {lab=VSS}
N 1280 1000 1820 1000 {lab=T}
N 1400 940 1400 1000 {lab=T}
N 1700 1090 1700 1000 {lab=T}
N 1860 1120 1820 1120 {lab=T}
N 1820 1120 1820 1000 {lab=T}
N 1780 1040 2400 1040 {lab=A}
N 1740 1120 1780 1120 {lab=A}
N 1780 1120 1780 1040 {lab=A}
N 1900 1090 1900 1040 {lab=A}
N 1700 1150 1700 1200 {lab=S}
N 1900 1150 1900 1200 {lab=S}
N 1800 1480 1860 1480 {lab=VSS}
N 1800 1450 1800 1200 {lab=S}
N 1760 1480 1740 1480 {lab=VTG}
N 1740 1480 1740 1600 {lab=VTG}
N 1800 1510 1800 1560 {lab=F}
N 2020 1340 2080 1340 {lab=VSS}
N 2020 1480 2080 1480 {lab=VSS}
N 2020 1310 2020 1200 {lab=S}
N 1980 1340 1940 1340 {lab=B0}
N 2020 1370 2020 1450 {lab=S0}
N 1980 1480 1960 1480 {lab=VTG}
N 1960 1480 1960 1600 {lab=VTG}
N 2020 1510 2020 1560 {lab=F}
N 2280 1340 2340 1340 {lab=VSS}
N 2280 1480 2340 1480 {lab=VSS}
N 2280 1310 2280 1200 {lab=S}
N 2240 1340 2200 1340 {lab=B1}
N 2280 1370 2280 1450 {lab=S1}
N 2240 1480 2220 1480 {lab=VTG}
N 2220 1480 2220 1600 {lab=VTG}
N 2280 1510 2280 1560 {lab=F}
N 2540 1340 2600 1340 {lab=VSS}
N 2540 1480 2600 1480 {lab=VSS}
N 2540 1310 2540 1200 {lab=S}
N 2500 1340 2460 1340 {lab=B2}
N 2540 1370 2540 1450 {lab=S2}
N 2500 1480 2480 1480 {lab=VTG}
N 2480 1480 2480 1600 {lab=VTG}
N 2540 1510 2540 1560 {lab=F}
N 1700 1200 2540 1200 {lab=S}
N 1740 1600 2480 1600 {lab=VTG}
N 2760 1630 2760 1560 {lab=F}
N 2720 1660 2680 1660 {lab=ENI}
N 2760 1660 2820 1660 {lab=VSS}
N 2760 1690 2760 1720 {lab=SENSE}
N 1800 1560 2940 1560 {lab=F}
N 2940 1560 2940 1630 {lab=F}
N 2760 1780 2760 1820 {lab=VSS}
N 2940 1690 2940 1820 {lab=VSS}
N 2720 1820 2940 1820 {lab=VSS}
C {iopin.sym} 2400 1040 0 0 {name=p1 lab=A}
C {iopin.sym} 1400 940 0 0 {name=p2 lab=T}
C {iopin.sym} 0 140 0 1 {name=p3 lab=TRIM2}
C {iopin.sym} 0 540 0 1 {name=p4 lab=TRIM1}
C {iopin.sym} 0 940 0 1 {name=p5 lab=TRIM0}
C {iopin.sym} 1500 290 0 1 {name=p6 lab=ENI}
C {iopin.sym} 0 0 0 1 {name=p7 lab=VDD}
C {iopin.sym} 0 1100 0 1 {name=p8 lab=VSS}
T {Trim bank and switch drivers} -65 -190 0 0 0.4 0.4 {layer=4}
T {TRIMx is inverted to NBx, the pull-up return, then to Bx, the switch gate. Minimum inverters, static load.
The bank hangs from T to VSS as seven identical unit cells, one for bit 0, two for bit 1 and four for bit 2, so the bits weigh 1 : 2 : 4.} -60 -150 0 0 0.2 0.2 {}
T {Unit cell, the same in every bit:
MS: 6u in two 3 um fingers, Ron about 120 ohm;
its off drain capacitance in series leaves the unit
about 0.4 of its capacitance as its step
R: 100 kohm in rhigh, returned to NBx, so it carries
no DC in either state; longer is a distributed RC
on D that costs notch depth
C: 1.45 um square, 3.4 fF: each unit adds about
1.5 fF at T, a notch step near 80 MHz} 780 850 0 0 0.2 0.2 {}
T {CF: fixed 11.0 fF, set on the extracted leaf:
code 4 at tt, 2 at ss, 6 at ff} 780 1110 0 0 0.2 0.2 {}
N 40 300 1130 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MS2A l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 230 620 300 {lab=VSS}
N 620 200 640 200 {lab=VSS}
N 640 200 640 230 {lab=VSS}
N 640 230 620 230 {lab=VSS}
N 620 170 620 140 {lab=D2A}
N 620 140 680 140 {lab=D2A}
N 680 140 740 140 {lab=D2A}
C {lab_wire.sym} 650 140 0 0 {name=l300 lab=D2A}
C {sg13g2_pr/rhigh.sym} 680 170 0 0 {name=R2A w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 200 0 1 {name=l301 lab=NB2}
C {sg13g2_pr/cap_cmim.sym} 740 110 0 0 {name=C2A model=cap_cmim w=1.45u l=1.45u m=1 spiceprefix=X}
N 740 80 740 40 {lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 200 0 0 {name=MS2B l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 790 230 790 300 {lab=VSS}
N 790 200 810 200 {lab=VSS}
N 810 200 810 230 {lab=VSS}
N 810 230 790 230 {lab=VSS}
C {lab_pin.sym} 750 200 0 0 {name=l302 lab=B2}
N 790 170 790 140 {lab=D2B}
N 790 140 850 140 {lab=D2B}
N 850 140 910 140 {lab=D2B}
C {lab_wire.sym} 820 140 0 0 {name=l303 lab=D2B}
C {sg13g2_pr/rhigh.sym} 850 170 0 0 {name=R2B w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 200 0 1 {name=l304 lab=NB2}
C {sg13g2_pr/cap_cmim.sym} 910 110 0 0 {name=C2B model=cap_cmim w=1.45u l=1.45u m=1 spiceprefix=X}
N 910 80 910 40 {lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=MS2C l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 960 230 960 300 {lab=VSS}
N 960 200 980 200 {lab=VSS}
N 980 200 980 230 {lab=VSS}
N 980 230 960 230 {lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l305 lab=B2}
N 960 170 960 140 {lab=D2C}
N 960 140 1020 140 {lab=D2C}
N 1020 140 1080 140 {lab=D2C}
C {lab_wire.sym} 990 140 0 0 {name=l306 lab=D2C}
C {sg13g2_pr/rhigh.sym} 1020 170 0 0 {name=R2C w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 200 0 1 {name=l307 lab=NB2}
C {sg13g2_pr/cap_cmim.sym} 1080 110 0 0 {name=C2C model=cap_cmim w=1.45u l=1.45u m=1 spiceprefix=X}
N 1080 80 1080 40 {lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 1110 200 0 0 {name=MS2D l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1130 230 1130 300 {lab=VSS}
N 1130 200 1150 200 {lab=VSS}
N 1150 200 1150 230 {lab=VSS}
N 1150 230 1130 230 {lab=VSS}
C {lab_pin.sym} 1090 200 0 0 {name=l308 lab=B2}
N 1130 170 1130 140 {lab=D2D}
N 1130 140 1190 140 {lab=D2D}
N 1190 140 1250 140 {lab=D2D}
C {lab_wire.sym} 1160 140 0 0 {name=l309 lab=D2D}
C {sg13g2_pr/rhigh.sym} 1190 170 0 0 {name=R2D w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1190 200 0 1 {name=l310 lab=NB2}
C {sg13g2_pr/cap_cmim.sym} 1250 110 0 0 {name=C2D model=cap_cmim w=1.45u l=1.45u m=1 spiceprefix=X}
N 1250 80 1250 40 {lab=T}
N 740 40 1280 40 {lab=T}
N 40 700 790 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MS1A l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 630 620 700 {lab=VSS}
N 620 600 640 600 {lab=VSS}
N 640 600 640 630 {lab=VSS}
N 640 630 620 630 {lab=VSS}
N 620 570 620 540 {lab=D1A}
N 620 540 680 540 {lab=D1A}
N 680 540 740 540 {lab=D1A}
C {lab_wire.sym} 650 540 0 0 {name=l311 lab=D1A}
C {sg13g2_pr/rhigh.sym} 680 570 0 0 {name=R1A w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 600 0 1 {name=l312 lab=NB1}
C {sg13g2_pr/cap_cmim.sym} 740 510 0 0 {name=C1A model=cap_cmim w=1.45u l=1.45u m=1 spiceprefix=X}
N 740 480 740 440 {lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 600 0 0 {name=MS1B l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 790 630 790 700 {lab=VSS}
N 790 600 810 600 {lab=VSS}
N 810 600 810 630 {lab=VSS}
N 810 630 790 630 {lab=VSS}
C {lab_pin.sym} 750 600 0 0 {name=l313 lab=B1}
N 790 570 790 540 {lab=D1B}
N 790 540 850 540 {lab=D1B}
N 850 540 910 540 {lab=D1B}
C {lab_wire.sym} 820 540 0 0 {name=l314 lab=D1B}
C {sg13g2_pr/rhigh.sym} 850 570 0 0 {name=R1B w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 600 0 1 {name=l315 lab=NB1}
C {sg13g2_pr/cap_cmim.sym} 910 510 0 0 {name=C1B model=cap_cmim w=1.45u l=1.45u m=1 spiceprefix=X}
N 910 480 910 440 {lab=T}
N 740 440 1280 440 {lab=T}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MS0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 620 1030 620 1100 {lab=VSS}
N 620 1000 640 1000 {lab=VSS}
N 640 1000 640 1030 {lab=VSS}
N 640 1030 620 1030 {lab=VSS}
N 620 970 620 940 {lab=D0}
N 620 940 680 940 {lab=D0}
N 680 940 740 940 {lab=D0}
C {lab_wire.sym} 650 940 0 0 {name=l316 lab=D0}
C {sg13g2_pr/rhigh.sym} 680 970 0 0 {name=R0 w=0.5e-6 l=36.8e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 1000 0 1 {name=l317 lab=NB0}
C {sg13g2_pr/cap_cmim.sym} 740 910 0 0 {name=C0 model=cap_cmim w=1.45u l=1.45u m=1 spiceprefix=X}
N 740 880 740 840 {lab=T}
N 740 840 1280 840 {lab=T}
C {sg13g2_pr/cap_cmim.sym} 1280 1030 0 0 {name=CF model=cap_cmim w=2.65u l=2.65u m=1 spiceprefix=X}
C {lab_wire.sym} 530 200 0 0 {name=l3 lab=B2}
C {lab_wire.sym} 530 600 0 0 {name=l9 lab=B1}
C {lab_wire.sym} 530 1000 0 0 {name=l14 lab=B0}
C {lab_pin.sym} 40 300 0 0 {name=l1 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 80 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 200 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 280 140 0 0 {name=l2 lab=NB2}
C {lab_pin.sym} 40 400 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 40 700 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 480 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 480 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 600 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 280 540 0 0 {name=l8 lab=NB1}
C {lab_pin.sym} 40 800 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 880 0 0 {name=MB0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1000 0 0 {name=MB0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 280 940 0 0 {name=l13 lab=NB0}
T {Power-down} 1475 50 0 0 0.4 0.4 {layer=4}
C {lab_pin.sym} 1540 150 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1540 450 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 230 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 350 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 290 0 1 {name=l19 lab=ENB}
T {MEN, MEP: inverse enable ENB} 1520 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 230 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l20 lab=ENI}
C {lab_pin.sym} 1880 300 0 1 {name=l21 lab=VP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 390 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 390 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 2000 320 0 1 {name=l23 lab=VN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 390 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 390 0 0 {name=l24 lab=ENB}
C {lab_pin.sym} 2160 320 0 1 {name=l25 lab=VTG}
T {MPD1: pulls VP to VDD when ENI is low
MPD2: holds the loop's gate line low
MPD3: holds the tail gate line low} 1520 540 0 0 0.2 0.2 {}
T {Constant-gm loop with R_q and start-up} -65 1230 0 0 0.4 0.4 {layer=4}
T {gm of MN1 = c / R_q, R_q scaled from Q w0 Lf} -60 1275 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 1360 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 40 1920 0 0 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1440 0 0 {name=MSU1 l=0.7u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 1440 0 0 {name=l28 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1660 0 0 {name=MSU3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 1660 0 0 {name=l29 lab=ENB}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1660 0 1 {name=MSU2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 230 1600 0 0 {name=l30 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1520 0 0 {name=MSU4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1520 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1440 0 1 {name=MP1 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1660 0 1 {name=MN1 l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 580 1600 0 0 {name=l32 lab=VN}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1440 0 0 {name=MP2 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 820 1520 0 0 {name=l33 lab=VP}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1760 0 0 {name=MN2A l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1760 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=MN2B l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1760 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1760 0 0 {name=MN2C l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1760 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1760 0 0 {name=MN2D l=0.6u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1760 0 1 {name=l37 lab=VSS}
C {sg13g2_pr/rppd.sym} 1380 1840 0 0 {name=RQ w=1e-6 l=30.4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_wire.sym} 1330 1810 0 0 {name=l38 lab=SQ}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1440 0 0 {name=MP3 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1760 0 0 {name=MND l=2u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1570 1600 0 0 {name=l39 lab=VTG}
T {MSU1: 0.5u/0.7u pull-up on X, which lifts X within about 3 ns of the enable
MSU2: 4u/0.5u, its gate on the tail gate line VTG, not on VN: a copy of MN1 would cap the injection
at MSU1's current. It releases the start-up once the tail turns on and holds X at least 80 mV
under VN at every corner, so that MSU4 is off and the loop's levels are its own
MSU3: no start-up current in power-down
MSU4: 4u, injects current from VP into VN while X is high} -60 1960 0 0 0.2 0.2 {}
T {MP1: L 2u: mirror error from VDS kept small
MN1: W/L a third of the pair's at its current density, L 0.6u for matching
MN2A to MN2D: K = 4 units} 560 1960 0 0 0.2 0.2 {}
T {RQ: 7.9 kohm, scaled with Lf: k from 0.4 at ss_hot to 0.8 at ff_cold (notch block bench); its path never opens
MP3: copy of the loop current to the tail reference
MND: three tail units: tail = 16/3 of the loop current at code 0} 1140 1960 0 0 0.2 0.2 {}
T {Cross-coupled pair across Lf} 1615 870 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1120 0 1 {name=M6 l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1120 0 0 {name=M5 l=0.3u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1120 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1960 1120 0 1 {name=l41 lab=VSS}
C {lab_wire.sym} 1350 1000 0 0 {name=l42 lab=T}
T {M5, M6: W/L three loop units,
G_n = gm/2 near 0.2 mS} 2000 1080 0 0 0.2 0.2 {}
T {Code-following tail} 1615 1235 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 1480 0 0 {name=MTB l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1480 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1340 2 1 {name=MW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1480 0 0 {name=MT0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1340 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2080 1480 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1940 1340 0 0 {name=l46 lab=B0}
C {lab_pin.sym} 2020 1410 0 1 {name=l47 lab=S0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1340 2 1 {name=MW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 1480 0 0 {name=MT1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 1340 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2340 1480 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2200 1340 0 0 {name=l50 lab=B1}
C {lab_pin.sym} 2280 1410 0 1 {name=l51 lab=S1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1340 2 1 {name=MW2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1480 0 0 {name=MT2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 1340 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2600 1480 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 2460 1340 0 0 {name=l54 lab=B2}
C {lab_pin.sym} 2540 1410 0 1 {name=l55 lab=S2}
C {lab_wire.sym} 1750 1200 0 0 {name=l56 lab=S}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1660 0 0 {name=MF l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 1660 0 0 {name=l57 lab=ENI}
C {lab_pin.sym} 2820 1660 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/rppd.sym} 2760 1750 0 0 {name=RSENSE w=4e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2760 1720 0 0 {name=l59 lab=SENSE}
C {sg13g2_pr/cap_cmim.sym} 2940 1660 0 0 {name=CFOOT model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_wire.sym} 2860 1560 0 0 {name=l60 lab=F}
C {lab_pin.sym} 2720 1820 0 0 {name=l61 lab=VSS}
T {MTB: 16 tail units of 1u/2u at code 0: L 2u lowers the tail's gm and its noise into node A
MW0 to MW2: code switches at the drain, keep the mirror undegenerated
MT0 to MT2: one unit per code step, follows G_loss} 1620 1880 0 0 0.2 0.2 {}
T {MF: minimum-length footer: 15 mV at the largest tail, leaks least
RSENSE: about 80 ohm, under 20 mV at the largest tail; the benches read
the tail current across it, since extraction renames the devices
CFOOT: 0.6 pF: holds the tail sources still at RF, so the
footer's channel noise never reaches the pair} 2440 1880 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1660 0 1 {name=l200 lab=VTG}
