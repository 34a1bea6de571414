v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=FAST}
C {ipin.sym} -600 40 0 0 {name=p2 lab=VTH}
C {ipin.sym} -600 80 0 0 {name=p3 lab=EN_H}
C {ipin.sym} -600 120 0 0 {name=p4 lab=IB}
C {opin.sym} -600 160 0 0 {name=p5 lab=DISC_H}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MEN w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {opens the bias input in sleep} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNB w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {bias diode, 10 uA, wide so NB sits low enough to bias the cascodes} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNBZ w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {holds NB at ground in sleep} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MNR w=4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {5 uA into the pmos diode} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPB w=5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {pmos bias diode, unit of 5 uA} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPBZ w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {turns every pmos source off in sleep} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MPT w=25u l=2u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 350 0 1 {name=l25 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 320 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 290 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 320 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {tail, 25 uA} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MP1 w=80u l=1u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 350 0 1 {name=l29 sig_type=std_logic lab=X1}
C {lab_pin.sym} 820 320 0 0 {name=l30 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 860 290 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 320 0 1 {name=l32 sig_type=std_logic lab=TAIL}
T {wide for gm, 80 um2 of gate for a low offset, well tied to TAIL} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MP2 w=80u l=1u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l33 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1240 320 0 0 {name=l34 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1280 290 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 320 0 1 {name=l36 sig_type=std_logic lab=TAIL}
T {pair} 1220 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=MP1C w=30u l=0.5u ng=3 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 350 0 1 {name=l37 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1660 320 0 0 {name=l38 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1700 290 0 1 {name=l39 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1700 320 0 1 {name=l40 sig_type=std_logic lab=TAIL}
T {cascode on NB, keeps the pair drain capacitance off the load} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MP2C w=30u l=0.5u ng=3 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 670 0 1 {name=l41 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 640 0 0 {name=l42 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 610 0 1 {name=l43 sig_type=std_logic lab=X2}
C {lab_pin.sym} 20 640 0 1 {name=l44 sig_type=std_logic lab=TAIL}
T {cascode, N1 only sees small devices} -40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 640 0 0 {name=MN3 w=2u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 610 0 1 {name=l45 sig_type=std_logic lab=D1}
C {lab_pin.sym} 400 640 0 0 {name=l46 sig_type=std_logic lab=D1}
C {lab_pin.sym} 440 670 0 1 {name=l47 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 640 0 1 {name=l48 sig_type=std_logic lab=VSSA}
T {load, low gm for low offset} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=MN4 w=2u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 610 0 1 {name=l49 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 640 0 0 {name=l50 sig_type=std_logic lab=D1}
C {lab_pin.sym} 860 670 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 640 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {load mirror} 800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 640 0 0 {name=MNC w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 610 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 640 0 0 {name=l54 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 670 0 1 {name=l55 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1280 640 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {stops N1 about a threshold below D1, off near the trip point; fed from VDDA, since a clamp into TAIL made a second loop with no unique operating point} 1220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MNH1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 610 0 1 {name=l57 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1660 640 0 0 {name=l58 sig_type=std_logic lab=DISC_H}
C {lab_pin.sym} 1700 670 0 1 {name=l59 sig_type=std_logic lab=HY}
C {lab_pin.sym} 1700 640 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {on while the output is high} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MNH2 w=2u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 930 0 1 {name=l61 sig_type=std_logic lab=HY}
C {lab_pin.sym} -20 960 0 0 {name=l62 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 990 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 960 0 1 {name=l64 sig_type=std_logic lab=VSSA}
T {about 1.2 uA, falling threshold about 7 mV lower} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 960 0 0 {name=MN5 w=3u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 930 0 1 {name=l65 sig_type=std_logic lab=N2}
C {lab_pin.sym} 400 960 0 0 {name=l66 sig_type=std_logic lab=N1}
C {lab_pin.sym} 440 990 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 960 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {trips a little below D1, small gate for a fast N1} 380 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MP6 w=10u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 990 0 1 {name=l69 sig_type=std_logic lab=N2}
C {lab_pin.sym} 820 960 0 0 {name=l70 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 930 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 960 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {10 uA load} 800 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 960 0 0 {name=MN1Z w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 930 0 1 {name=l73 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1240 960 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 990 0 1 {name=l75 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 960 0 1 {name=l76 sig_type=std_logic lab=VSSA}
T {keeps MN5 off in sleep} 1220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=MP2Z w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 990 0 1 {name=l77 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1660 960 0 0 {name=l78 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1700 930 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 960 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {parks the inverter input high in sleep} 1640 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MPO w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1310 0 1 {name=l81 sig_type=std_logic lab=DISC_H}
C {lab_pin.sym} -20 1280 0 0 {name=l82 sig_type=std_logic lab=N2}
C {lab_pin.sym} 20 1250 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1280 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {output driver} -40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1280 0 0 {name=MNO w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1250 0 1 {name=l85 sig_type=std_logic lab=DISC_H}
C {lab_pin.sym} 400 1280 0 0 {name=l86 sig_type=std_logic lab=N2}
C {lab_pin.sym} 440 1310 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 1280 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {output driver} 380 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=MPE w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1310 0 1 {name=l89 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 1280 0 0 {name=l90 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 860 1250 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1280 0 1 {name=l92 sig_type=std_logic lab=VDDA}
T {enable complement} 800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=MNE w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1250 0 1 {name=l93 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 1280 0 0 {name=l94 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1280 1310 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 1280 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {enable complement} 1220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1280 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1250 3 0 {name=l97 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1680 1310 1 0 {name=l98 sig_type=std_logic lab=VSSA}
T {tail wire and pair wells} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1570 3 0 {name=l99 sig_type=std_logic lab=N1}
C {lab_pin.sym} 0 1630 1 0 {name=l100 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 420 1600 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 1570 3 0 {name=l101 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 1630 1 0 {name=l102 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 840 1600 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 1570 3 0 {name=l103 sig_type=std_logic lab=PB}
C {lab_pin.sym} 840 1630 1 0 {name=l104 sig_type=std_logic lab=VSSA}
T {bias line} 800 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1600 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1570 3 0 {name=l105 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1260 1630 1 0 {name=l106 sig_type=std_logic lab=VSSA}
T {bias line} 1220 1660 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 2240 0 0 {name=MIBZ w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2210 0 1 {name=l107 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 2240 0 0 {name=l108 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 2270 0 1 {name=l109 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 2240 0 1 {name=l110 sig_type=std_logic lab=VSSA}
T {bias input to VSSA in sleep, its series switch leaves it open} -40 2300 0 0 0.2 0.2 {}