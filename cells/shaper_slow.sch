v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IS}
C {iopin.sym} -600 40 0 0 {name=p2 lab=IB}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VHALF}
C {ipin.sym} -600 120 0 0 {name=p4 lab=FILT_H}
C {ipin.sym} -600 160 0 0 {name=p5 lab=BIAS_EN_H}
C {opin.sym} -600 200 0 0 {name=p6 lab=SLOW}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 280 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB w=8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {bias diode, 2.5 uA per finger} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNBC w=8u l=0.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {self cascode, pin near 0.85 V} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNP w=8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=NP}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {pmos reference 10 uA} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MCP w=8u l=0.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {same stack as the diode, exact ratio at any PB} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPD w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {two long units, low gm/I for low noise} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MPFS w=3u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=NDC}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {follower bias 7.5 uA, holds NDC while IS is low in the wake} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MPF w=16u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 350 0 1 {name=l25 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 400 320 0 0 {name=l26 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 440 290 0 1 {name=l27 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 440 320 0 1 {name=l28 sig_type=std_logic lab=NDC}
T {DC return, weak inversion} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=CDC w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 290 3 0 {name=l29 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 840 350 1 0 {name=l30 sig_type=std_logic lab=VSSA}
T {holds NDC through large pulses} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=R1 w=0.5u l=40u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 290 3 0 {name=l31 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1260 350 1 0 {name=l32 sig_type=std_logic lab=NDC}
T {DC return, sets the long integrator} 1220 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 320 0 0 {name=C1 w=44u l=44u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1680 290 3 0 {name=l33 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1680 350 1 0 {name=l34 sig_type=std_logic lab=VSSA}
T {integrator} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RD w=1u l=30u b=0 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 610 3 0 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 0 670 1 0 {name=l36 sig_type=std_logic lab=SD}
T {degeneration, 0.4 V at the source current, lowers its noise and the servo gain} -40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MPS w=10u l=4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 670 0 1 {name=l37 sig_type=std_logic lab=IS}
C {lab_pin.sym} 400 640 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 610 0 1 {name=l39 sig_type=std_logic lab=SD}
C {lab_pin.sym} 440 640 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {25 uA into IS, 5 units, gate from the servo} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MSG w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 670 0 1 {name=l41 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 640 0 0 {name=l42 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 610 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 640 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {holds the source off in sleep} 800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MEP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 670 0 1 {name=l45 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 640 0 0 {name=l46 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1280 610 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 640 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {BIAS_EN_H complement} 1220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 640 0 0 {name=MEN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 610 0 1 {name=l49 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1660 640 0 0 {name=l50 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1700 670 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 640 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {BIAS_EN_H complement} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MSN w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 930 0 1 {name=l53 sig_type=std_logic lab=NDC}
C {lab_pin.sym} -20 960 0 0 {name=l54 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 990 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 960 0 1 {name=l56 sig_type=std_logic lab=VSSA}
T {rests NDC, and the cell node through R1, at VSSA in sleep} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 960 0 0 {name=MST w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 930 0 1 {name=l57 sig_type=std_logic lab=SVT}
C {lab_pin.sym} 400 960 0 0 {name=l58 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 990 0 1 {name=l59 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 960 0 1 {name=l60 sig_type=std_logic lab=VSSA}
T {rests the servo tail node in sleep} 380 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=RP w=0.5u l=38u b=1 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 930 3 0 {name=l61 sig_type=std_logic lab=PG}
C {lab_pin.sym} 840 990 1 0 {name=l62 sig_type=std_logic lab=SVC}
T {servo zero, proportional path through the source in the wake, 40k for damping} 800 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=CI w=36.5u l=36.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 930 3 0 {name=l63 sig_type=std_logic lab=SVC}
C {lab_pin.sym} 1260 990 1 0 {name=l64 sig_type=std_logic lab=VDDA}
T {2 pF, about 6 us once awake} 1220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=MA w=8u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 930 0 1 {name=l65 sig_type=std_logic lab=SVA}
C {lab_pin.sym} 1660 960 0 0 {name=l66 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1700 990 0 1 {name=l67 sig_type=std_logic lab=SVT}
C {lab_pin.sym} 1700 960 0 1 {name=l68 sig_type=std_logic lab=VSSA}
T {servo input pair, large area for offset} 1640 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MB w=8u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1250 0 1 {name=l69 sig_type=std_logic lab=SVB}
C {lab_pin.sym} -20 1280 0 0 {name=l70 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 20 1310 0 1 {name=l71 sig_type=std_logic lab=SVT}
C {lab_pin.sym} 20 1280 0 1 {name=l72 sig_type=std_logic lab=VSSA}
T {servo input pair} -40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=MDA w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1310 0 1 {name=l73 sig_type=std_logic lab=SVA}
C {lab_pin.sym} 400 1280 0 0 {name=l74 sig_type=std_logic lab=SVA}
C {lab_pin.sym} 440 1250 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1280 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {servo load, 1.5 uA awake, 30 uA in the wake} 380 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=MDB w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1310 0 1 {name=l77 sig_type=std_logic lab=SVB}
C {lab_pin.sym} 820 1280 0 0 {name=l78 sig_type=std_logic lab=SVB}
C {lab_pin.sym} 860 1250 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1280 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {servo load} 800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=MTA w=2.4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1250 0 1 {name=l81 sig_type=std_logic lab=SVT}
C {lab_pin.sym} 1240 1280 0 0 {name=l82 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 1310 0 1 {name=l83 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 1280 0 1 {name=l84 sig_type=std_logic lab=VSSA}
T {servo tail 3 uA} 1220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1280 0 0 {name=MTW w=48u l=2u ng=24 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1250 0 1 {name=l85 sig_type=std_logic lab=SVTW}
C {lab_pin.sym} 1660 1280 0 0 {name=l86 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1700 1310 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 1280 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {wake tail 60 uA, slews PG within the wake} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MTS w=12u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1570 0 1 {name=l89 sig_type=std_logic lab=SVT}
C {lab_pin.sym} -20 1600 0 0 {name=l90 sig_type=std_logic lab=FILTT}
C {lab_pin.sym} 20 1630 0 1 {name=l91 sig_type=std_logic lab=SVTW}
C {lab_pin.sym} 20 1600 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {fades the wake tail after the delayed FILT_H} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MOAA w=1.3u l=40u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1630 0 1 {name=l93 sig_type=std_logic lab=PG}
C {lab_pin.sym} 400 1600 0 0 {name=l94 sig_type=std_logic lab=SVA}
C {lab_pin.sym} 440 1570 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1600 0 1 {name=l96 sig_type=std_logic lab=VDDA}
T {awake output, about 1/400 of the load, widened to match the sink side} 380 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MOBA w=2u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1630 0 1 {name=l97 sig_type=std_logic lab=SVN}
C {lab_pin.sym} 820 1600 0 0 {name=l98 sig_type=std_logic lab=SVB}
C {lab_pin.sym} 860 1570 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1600 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {1/5 of the load} 800 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MNA1 w=4u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1570 0 1 {name=l101 sig_type=std_logic lab=SVN}
C {lab_pin.sym} 1240 1600 0 0 {name=l102 sig_type=std_logic lab=SVN}
C {lab_pin.sym} 1280 1630 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 1600 0 1 {name=l104 sig_type=std_logic lab=VSSA}
T {sink mirror input at 1/5} 1220 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MNA2 w=0.5u l=40u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1570 0 1 {name=l105 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1660 1600 0 0 {name=l106 sig_type=std_logic lab=SVN}
C {lab_pin.sym} 1700 1630 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 1600 0 1 {name=l108 sig_type=std_logic lab=VSSA}
T {1/80 of its input, 1/400 in all like the source side} 1640 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MOAW w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1950 0 1 {name=l109 sig_type=std_logic lab=SVO}
C {lab_pin.sym} -20 1920 0 0 {name=l110 sig_type=std_logic lab=SVA}
C {lab_pin.sym} 20 1890 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1920 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {wake output, unity} -40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=MOBW w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1950 0 1 {name=l113 sig_type=std_logic lab=SVW}
C {lab_pin.sym} 400 1920 0 0 {name=l114 sig_type=std_logic lab=SVB}
C {lab_pin.sym} 440 1890 0 1 {name=l115 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1920 0 1 {name=l116 sig_type=std_logic lab=VDDA}
T {wake output, unity} 380 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1920 0 0 {name=MNW1 w=4u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1890 0 1 {name=l117 sig_type=std_logic lab=SVW}
C {lab_pin.sym} 820 1920 0 0 {name=l118 sig_type=std_logic lab=SVW}
C {lab_pin.sym} 860 1950 0 1 {name=l119 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 1920 0 1 {name=l120 sig_type=std_logic lab=VSSA}
T {wake sink mirror} 800 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1920 0 0 {name=MNW2 w=4u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1890 0 1 {name=l121 sig_type=std_logic lab=SVO}
C {lab_pin.sym} 1240 1920 0 0 {name=l122 sig_type=std_logic lab=SVW}
C {lab_pin.sym} 1280 1950 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 1920 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {wake output, unity} 1220 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1920 0 0 {name=MTGN w=0.5u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1890 0 1 {name=l125 sig_type=std_logic lab=SVO}
C {lab_pin.sym} 1660 1920 0 0 {name=l126 sig_type=std_logic lab=FILTO}
C {lab_pin.sym} 1700 1950 0 1 {name=l127 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1700 1920 0 1 {name=l128 sig_type=std_logic lab=VSSA}
T {joins the wake output to PG until the delayed FILT_H} 1640 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MTGP w=1u l=1u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2270 0 1 {name=l129 sig_type=std_logic lab=SVO}
C {lab_pin.sym} -20 2240 0 0 {name=l130 sig_type=std_logic lab=FILTC}
C {lab_pin.sym} 20 2210 0 1 {name=l131 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 2240 0 1 {name=l132 sig_type=std_logic lab=VDDA}
T {joins the wake output to PG, long for low leakage} -40 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2240 0 0 {name=RDL w=0.5u l=47.5u b=7 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 2210 3 0 {name=l133 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 420 2270 1 0 {name=l134 sig_type=std_logic lab=FILTR}
T {delays FILT_H by about 0.15 us, past the copy step of the preamplifier} 380 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2240 0 0 {name=CDL w=27u l=27u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 2210 3 0 {name=l135 sig_type=std_logic lab=FILTR}
C {lab_pin.sym} 840 2270 1 0 {name=l136 sig_type=std_logic lab=VSSA}
T {delay, 1.1 pF with 200k} 800 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2240 0 0 {name=MFP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2270 0 1 {name=l137 sig_type=std_logic lab=FILTBD}
C {lab_pin.sym} 1240 2240 0 0 {name=l138 sig_type=std_logic lab=FILTR}
C {lab_pin.sym} 1280 2210 0 1 {name=l139 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 2240 0 1 {name=l140 sig_type=std_logic lab=VDDA}
T {delayed FILT_H complement} 1220 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2240 0 0 {name=MFN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 2210 0 1 {name=l141 sig_type=std_logic lab=FILTBD}
C {lab_pin.sym} 1660 2240 0 0 {name=l142 sig_type=std_logic lab=FILTR}
C {lab_pin.sym} 1700 2270 0 1 {name=l143 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 2240 0 1 {name=l144 sig_type=std_logic lab=VSSA}
T {delayed FILT_H complement} 1640 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2560 0 0 {name=RDT w=0.5u l=47.5u b=3 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2530 3 0 {name=l145 sig_type=std_logic lab=FILTBD}
C {lab_pin.sym} 0 2590 1 0 {name=l146 sig_type=std_logic lab=FILTT}
T {ramps the wake tail down over about 60 ns} -40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2560 0 0 {name=CDT w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 2530 3 0 {name=l147 sig_type=std_logic lab=FILTT}
C {lab_pin.sym} 420 2590 1 0 {name=l148 sig_type=std_logic lab=VSSA}
T {ramp, 0.6 pF with 100k} 380 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2560 0 0 {name=MFP2 w=4u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2590 0 1 {name=l149 sig_type=std_logic lab=FILTC}
C {lab_pin.sym} 820 2560 0 0 {name=l150 sig_type=std_logic lab=FILTT}
C {lab_pin.sym} 860 2530 0 1 {name=l151 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 2560 0 1 {name=l152 sig_type=std_logic lab=VDDA}
T {low threshold, opens the wake switch once the tail is off} 800 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2560 0 0 {name=MFN2 w=0.5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2530 0 1 {name=l153 sig_type=std_logic lab=FILTC}
C {lab_pin.sym} 1240 2560 0 0 {name=l154 sig_type=std_logic lab=FILTT}
C {lab_pin.sym} 1280 2590 0 1 {name=l155 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 2560 0 1 {name=l156 sig_type=std_logic lab=VSSA}
T {low threshold, long} 1220 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2560 0 0 {name=MFP3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 2590 0 1 {name=l157 sig_type=std_logic lab=FILTO}
C {lab_pin.sym} 1660 2560 0 0 {name=l158 sig_type=std_logic lab=FILTC}
C {lab_pin.sym} 1700 2530 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 2560 0 1 {name=l160 sig_type=std_logic lab=VDDA}
T {wake switch drive} 1640 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=MFN3 w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2850 0 1 {name=l161 sig_type=std_logic lab=FILTO}
C {lab_pin.sym} -20 2880 0 0 {name=l162 sig_type=std_logic lab=FILTC}
C {lab_pin.sym} 20 2910 0 1 {name=l163 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 2880 0 1 {name=l164 sig_type=std_logic lab=VSSA}
T {wake switch drive} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2880 0 0 {name=RA w=0.5u l=13.1u b=4 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 2850 3 0 {name=l165 sig_type=std_logic lab=IS}
C {lab_pin.sym} 420 2910 1 0 {name=l166 sig_type=std_logic lab=NA}
T {first integrator stage} 380 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2880 0 0 {name=CA w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 2850 3 0 {name=l167 sig_type=std_logic lab=NA}
C {lab_pin.sym} 840 2910 1 0 {name=l168 sig_type=std_logic lab=VSSA}
T {first integrator stage} 800 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2880 0 0 {name=CC w=24u l=24u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 2850 3 0 {name=l169 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1260 2910 1 0 {name=l170 sig_type=std_logic lab=CA}
T {differentiator} 1220 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2880 0 0 {name=RS w=0.5u l=14.6u b=4 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1680 2850 3 0 {name=l171 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1680 2910 1 0 {name=l172 sig_type=std_logic lab=SUM}
T {differentiator, tau with CC} 1640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=RFB w=0.5u l=64u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3170 3 0 {name=l173 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 0 3230 1 0 {name=l174 sig_type=std_logic lab=SUM}
T {feedback, gain} -40 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3200 0 0 {name=CFB w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 3170 3 0 {name=l175 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 420 3230 1 0 {name=l176 sig_type=std_logic lab=SUM}
T {second integrator, tau with RFB} 380 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3200 0 0 {name=MFB w=0.6u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3170 0 1 {name=l177 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 820 3200 0 0 {name=l178 sig_type=std_logic lab=FILTBD}
C {lab_pin.sym} 860 3230 0 1 {name=l179 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 860 3200 0 1 {name=l180 sig_type=std_logic lab=VSSA}
T {shorts the feedback resistor in the wake so CC charges through the amplifier, small for low charge} 800 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3200 0 0 {name=MFD w=0.3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3170 0 1 {name=l181 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1240 3200 0 0 {name=l182 sig_type=std_logic lab=FILTD}
C {lab_pin.sym} 1280 3230 0 1 {name=l183 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1280 3200 0 1 {name=l184 sig_type=std_logic lab=VSSA}
T {half-size dummy, takes back the charge of the bypass switch} 1220 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3200 0 0 {name=MFP4 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3230 0 1 {name=l185 sig_type=std_logic lab=FILTD}
C {lab_pin.sym} 1660 3200 0 0 {name=l186 sig_type=std_logic lab=FILTBD}
C {lab_pin.sym} 1700 3170 0 1 {name=l187 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 3200 0 1 {name=l188 sig_type=std_logic lab=VDDA}
T {dummy drive} 1640 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=MFN4 w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3490 0 1 {name=l189 sig_type=std_logic lab=FILTD}
C {lab_pin.sym} -20 3520 0 0 {name=l190 sig_type=std_logic lab=FILTBD}
C {lab_pin.sym} 20 3550 0 1 {name=l191 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 3520 0 1 {name=l192 sig_type=std_logic lab=VSSA}
T {dummy drive} -40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3520 0 0 {name=CX w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 3490 3 0 {name=l193 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 420 3550 1 0 {name=l194 sig_type=std_logic lab=VSSA}
T {limits the feedback factor at high frequency} 380 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3520 0 0 {name=MPT w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3550 0 1 {name=l195 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 820 3520 0 0 {name=l196 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 3490 0 1 {name=l197 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 3520 0 1 {name=l198 sig_type=std_logic lab=VDDA}
T {tail 10 uA} 800 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3520 0 0 {name=M1 w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3550 0 1 {name=l199 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1240 3520 0 0 {name=l200 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1280 3490 0 1 {name=l201 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 1280 3520 0 1 {name=l202 sig_type=std_logic lab=TAILP}
T {input pair, own well} 1220 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3520 0 0 {name=M2 w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3550 0 1 {name=l203 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1660 3520 0 0 {name=l204 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 1700 3490 0 1 {name=l205 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 1700 3520 0 1 {name=l206 sig_type=std_logic lab=TAILP}
T {input pair, own well} 1640 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3840 0 0 {name=M3 w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3810 0 1 {name=l207 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 3840 0 0 {name=l208 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 3870 0 1 {name=l209 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 3840 0 1 {name=l210 sig_type=std_logic lab=VSSA}
T {mirror, same density as the output stage} -40 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3840 0 0 {name=M4 w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3810 0 1 {name=l211 sig_type=std_logic lab=N1}
C {lab_pin.sym} 400 3840 0 0 {name=l212 sig_type=std_logic lab=D1}
C {lab_pin.sym} 440 3870 0 1 {name=l213 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 3840 0 1 {name=l214 sig_type=std_logic lab=VSSA}
T {mirror} 380 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3840 0 0 {name=M6 w=24u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3810 0 1 {name=l215 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 820 3840 0 0 {name=l216 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 3870 0 1 {name=l217 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 3840 0 1 {name=l218 sig_type=std_logic lab=VSSA}
T {output stage, 12 mirror units} 800 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3840 0 0 {name=M7 w=24u l=4u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3870 0 1 {name=l219 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 1240 3840 0 0 {name=l220 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 3810 0 1 {name=l221 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 3840 0 1 {name=l222 sig_type=std_logic lab=VDDA}
T {output stage load 60 uA} 1220 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3840 0 0 {name=CM w=16u l=16u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1680 3810 3 0 {name=l223 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1680 3870 1 0 {name=l224 sig_type=std_logic lab=MZ}
T {Miller compensation} 1640 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=RZ w=1u l=12u b=0 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 4130 3 0 {name=l225 sig_type=std_logic lab=MZ}
C {lab_pin.sym} 0 4190 1 0 {name=l226 sig_type=std_logic lab=SLOW}
T {moves the Miller zero into the left half plane} -40 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4160 0 0 {name=CP1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 4130 3 0 {name=l227 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 420 4190 1 0 {name=l228 sig_type=std_logic lab=VSSA}
T {summing node wire} 380 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4160 0 0 {name=CP2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 4130 3 0 {name=l229 sig_type=std_logic lab=IS}
C {lab_pin.sym} 840 4190 1 0 {name=l230 sig_type=std_logic lab=VSSA}
T {input wire} 800 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 4160 0 0 {name=CP3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 4130 3 0 {name=l231 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1260 4190 1 0 {name=l232 sig_type=std_logic lab=VSSA}
T {gate line} 1220 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 4160 0 0 {name=CP4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 4130 3 0 {name=l233 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 1680 4190 1 0 {name=l234 sig_type=std_logic lab=VSSA}
T {output wire} 1640 4220 0 0 0.2 0.2 {}
