v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -760 -80 -440 300 {dash=8 fill=0}
T {PORTS} -740 -65 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=FAST}
C {ipin.sym} -600 40 0 0 {name=p2 lab=VTH}
C {ipin.sym} -600 80 0 0 {name=p3 lab=EN_H}
C {ipin.sym} -600 120 0 0 {name=p4 lab=IB}
C {opin.sym} -600 160 0 0 {name=p5 lab=DISC_H}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 90 0 0 {name=MEN w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {opens the bias input in sleep} -83 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 330 0 0 {name=MNB w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {bias diode, 10 uA, wide so NB sits
low enough to bias the cascodes} -135 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1410 0 0 {name=MNBZ w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {holds NB at ground in sleep} 315 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 330 0 0 {name=MNR w=4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {5 uA into the pmos diode} 265 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 90 0 0 {name=MPB w=5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {pmos bias diode, unit of 5 uA} 265 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 210 1230 0 0 {name=MPBZ w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {turns every pmos source off in
sleep} 325 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 90 0 0 {name=MPT w=25u l=2u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
T {tail, 25 uA} 775 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 330 0 0 {name=MP1 w=80u l=1u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
T {wide for gm, 80 um2 of gate for a
low offset, well tied to TAIL} 775 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1090 330 0 0 {name=MP2 w=80u l=1u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
T {pair} 1205 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 570 0 0 {name=MP1C w=30u l=0.5u ng=3 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode on NB, keeps the pair
drain capacitance off the load} 827 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1090 570 0 0 {name=MP2C w=30u l=0.5u ng=3 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode, N1 only sees small
devices} 1257 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 810 0 0 {name=MN3 w=2u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {load, low gm for low offset} 775 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1090 810 0 0 {name=MN4 w=2u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {load mirror} 1205 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1490 570 0 0 {name=MNC w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {stops N1 about a threshold below
D1, off near the trip point; fed
from VDDA, since a clamp into TAIL
made a second loop with no unique
operating point} 1657 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 570 0 0 {name=MNH1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {on while the output is high} 2147 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 810 0 0 {name=MNH2 w=2u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {about 1.2 uA, falling threshold
about 7 mV lower} 2095 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2510 330 0 0 {name=MN5 w=3u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {trips a little below D1, small
gate for a fast N1} 2625 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2510 90 0 0 {name=MP6 w=10u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {10 uA load} 2625 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1410 0 0 {name=MN1Z w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {keeps MN5 off in sleep} 1015 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1230 0 0 {name=MP2Z w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {parks the inverter input high in
sleep} 675 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 90 0 0 {name=MPO w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {output driver} 2995 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 330 0 0 {name=MNO w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {output driver} 2995 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 1200 0 0 {name=MPE w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {enable complement} -135 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 1440 0 0 {name=MNE w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {enable complement} -135 1415 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 1200 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
T {tail wire and pair wells} 1410 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1610 1200 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1750 1200 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1890 1200 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
T {bias line} 1980 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2090 1200 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
T {bias line} 2180 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 1410 0 0 {name=MIBZ w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {bias input to VSSA in sleep, its
series switch leaves it open} 655 1385 0 0 0.2 0.2 {}
B 4 -360 -80 470 470 {dash=8 fill=0}
T {BIAS} -340 -65 0 0 0.4 0.4 {}
B 4 550 -80 2340 950 {dash=8 fill=0}
T {INPUT PAIR, CASCODES AND LOAD} 570 -65 0 0 0.4 0.4 {}
B 4 2420 -80 3110 440 {dash=8 fill=0}
T {GAIN STAGE AND OUTPUT DRIVER} 2440 -65 0 0 0.4 0.4 {}
B 4 -360 1030 0 1550 {dash=8 fill=0}
T {ENABLE COMPLEMENT} -340 1045 0 0 0.4 0.4 {}
B 4 80 1030 1180 1550 {dash=8 fill=0}
T {SLEEP SWITCHES} 100 1045 0 0 0.4 0.4 {}
B 4 1260 1030 2280 1310 {dash=8 fill=0}
T {WIRE LOADS} 1280 1045 0 0 0.4 0.4 {}
N -230 120 -230 300 {lab=NB}
N 170 120 170 300 {lab=PB}
N -230 330 -230 360 {lab=VSSA}
N 170 90 170 60 {lab=VDDA}
N 170 330 170 360 {lab=VSSA}
N 130 90 130 150 {lab=PB}
N 130 150 170 150 {lab=PB}
N -270 330 -270 270 {lab=NB}
N -270 270 -230 270 {lab=NB}
N -270 330 -270 420 {lab=NB}
N 130 330 130 420 {lab=NB}
N -270 420 130 420 {lab=NB}
N -230 60 -230 30 {lab=IB}
N -230 270 -210 270 {lab=NB}
N -230 90 -150 90 {lab=VSSA}
N -230 360 -230 390 {lab=VSSA}
N 170 60 170 30 {lab=VDDA}
N 170 150 190 150 {lab=PB}
N 170 360 170 390 {lab=VSSA}
C {lab_pin.sym} -230 30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -210 270 0 1 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -270 90 0 0 {name=l3 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} -150 90 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -230 390 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 170 30 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 190 150 0 1 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 170 390 0 1 {name=l8 sig_type=std_logic lab=VSSA}
N 680 120 680 300 {lab=TAIL}
N 680 360 680 540 {lab=X1}
N 680 600 680 780 {lab=D1}
N 1110 360 1110 540 {lab=X2}
N 1110 600 1110 780 {lab=N1}
N 2000 600 2000 780 {lab=HY}
N 680 90 680 60 {lab=VDDA}
N 680 330 680 300 {lab=TAIL}
N 680 810 680 840 {lab=VSSA}
N 1110 330 1110 300 {lab=TAIL}
N 1110 810 1110 840 {lab=VSSA}
N 2000 810 2000 840 {lab=VSSA}
N 1110 300 1110 270 {lab=TAIL}
N 680 270 1110 270 {lab=TAIL}
N 1510 600 1510 630 {lab=N1}
N 1110 630 1510 630 {lab=N1}
N 640 810 640 750 {lab=D1}
N 640 750 680 750 {lab=D1}
N 640 810 640 900 {lab=D1}
N 1070 810 1070 900 {lab=D1}
N 640 900 1070 900 {lab=D1}
N 680 60 680 30 {lab=VDDA}
N 1110 270 1130 270 {lab=TAIL}
N 680 750 700 750 {lab=D1}
N 680 570 760 570 {lab=TAIL}
N 680 840 680 870 {lab=VSSA}
N 1510 630 1530 630 {lab=N1}
N 1110 570 1190 570 {lab=TAIL}
N 1110 840 1110 870 {lab=VSSA}
N 1510 540 1510 510 {lab=VDDA}
N 1510 570 1590 570 {lab=VSSA}
N 2000 540 2000 510 {lab=D1}
N 2000 570 2080 570 {lab=VSSA}
N 2000 840 2000 870 {lab=VSSA}
C {lab_pin.sym} 680 30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1130 270 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 90 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 680 450 0 1 {name=l12 sig_type=std_logic lab=X1}
C {lab_pin.sym} 640 330 0 0 {name=l13 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 700 750 0 1 {name=l14 sig_type=std_logic lab=D1}
C {lab_pin.sym} 640 570 0 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 760 570 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 870 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1110 450 0 1 {name=l18 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1070 330 0 0 {name=l19 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1530 630 0 1 {name=l20 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1070 570 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1190 570 0 1 {name=l22 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1110 870 0 1 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1510 510 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1470 570 0 0 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1590 570 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2000 510 0 1 {name=l27 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2000 690 0 1 {name=l28 sig_type=std_logic lab=HY}
C {lab_pin.sym} 1960 570 0 0 {name=l29 sig_type=std_logic lab=DISC_H}
C {lab_pin.sym} 2080 570 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2000 870 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1960 810 0 0 {name=l32 sig_type=std_logic lab=NB}
N 2530 120 2530 300 {lab=N2}
N 2900 120 2900 300 {lab=DISC_H}
N 2860 90 2860 330 {lab=N2}
N 2530 90 2530 60 {lab=VDDA}
N 2530 330 2530 360 {lab=VSSA}
N 2900 90 2900 60 {lab=VDDA}
N 2900 330 2900 360 {lab=VSSA}
N 2530 60 2530 30 {lab=VDDA}
N 2530 360 2530 390 {lab=VSSA}
N 2900 60 2900 30 {lab=VDDA}
N 2900 360 2900 390 {lab=VSSA}
C {lab_pin.sym} 2530 30 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2530 210 0 1 {name=l34 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2490 90 0 0 {name=l35 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2530 390 0 1 {name=l36 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2490 330 0 0 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2900 30 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2900 210 0 1 {name=l39 sig_type=std_logic lab=DISC_H}
C {lab_pin.sym} 2860 90 0 0 {name=l40 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2900 390 0 1 {name=l41 sig_type=std_logic lab=VSSA}
N -230 1230 -230 1410 {lab=ENB}
N -270 1200 -270 1440 {lab=EN_H}
N -230 1200 -230 1170 {lab=VDDA}
N -230 1440 -230 1470 {lab=VSSA}
N -230 1170 -230 1140 {lab=VDDA}
N -230 1470 -230 1500 {lab=VSSA}
C {lab_pin.sym} -230 1140 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -230 1320 0 1 {name=l43 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -270 1200 0 0 {name=l44 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} -230 1500 0 1 {name=l45 sig_type=std_logic lab=VSSA}
N 230 1230 230 1200 {lab=VDDA}
N 580 1230 580 1200 {lab=VDDA}
N 220 1410 220 1440 {lab=VSSA}
N 560 1410 560 1440 {lab=VSSA}
N 920 1410 920 1440 {lab=VSSA}
N 190 1230 190 1140 {lab=EN_H}
N 540 1230 540 1140 {lab=EN_H}
N 190 1140 540 1140 {lab=EN_H}
N 180 1410 180 1500 {lab=ENB}
N 520 1410 520 1500 {lab=ENB}
N 880 1410 880 1500 {lab=ENB}
N 180 1500 520 1500 {lab=ENB}
N 520 1500 880 1500 {lab=ENB}
N 230 1200 230 1170 {lab=VDDA}
N 230 1260 230 1290 {lab=PB}
N 170 1140 190 1140 {lab=EN_H}
N 580 1200 580 1170 {lab=VDDA}
N 580 1260 580 1290 {lab=N2}
N 220 1380 220 1350 {lab=NB}
N 220 1440 220 1470 {lab=VSSA}
N 160 1500 180 1500 {lab=ENB}
N 560 1380 560 1350 {lab=IB}
N 560 1440 560 1470 {lab=VSSA}
N 920 1380 920 1350 {lab=N1}
N 920 1440 920 1470 {lab=VSSA}
C {lab_pin.sym} 230 1170 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 230 1290 0 1 {name=l47 sig_type=std_logic lab=PB}
C {lab_pin.sym} 170 1140 0 0 {name=l48 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 580 1170 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 580 1290 0 1 {name=l50 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 1350 0 1 {name=l51 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 1470 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 1500 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 560 1350 0 1 {name=l54 sig_type=std_logic lab=IB}
C {lab_pin.sym} 560 1470 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 920 1350 0 1 {name=l56 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 1470 0 1 {name=l57 sig_type=std_logic lab=VSSA}
N 1320 1170 1320 1140 {lab=TAIL}
N 1320 1230 1320 1260 {lab=VSSA}
N 1610 1170 1610 1140 {lab=N1}
N 1610 1230 1610 1260 {lab=VSSA}
N 1750 1170 1750 1140 {lab=N2}
N 1750 1230 1750 1260 {lab=VSSA}
N 1890 1170 1890 1140 {lab=PB}
N 1890 1230 1890 1260 {lab=VSSA}
N 2090 1170 2090 1140 {lab=NB}
N 2090 1230 2090 1260 {lab=VSSA}
C {lab_pin.sym} 1320 1140 0 1 {name=l58 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1320 1260 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1610 1140 0 1 {name=l60 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1610 1260 0 1 {name=l61 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1750 1140 0 1 {name=l62 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1750 1260 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1890 1140 0 1 {name=l64 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1890 1260 0 1 {name=l65 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2090 1140 0 1 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2090 1260 0 1 {name=l67 sig_type=std_logic lab=VSSA}
