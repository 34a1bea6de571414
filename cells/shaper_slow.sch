v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IS}
C {iopin.sym} -600 40 0 0 {name=p2 lab=IB}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VHALF}
C {ipin.sym} -640 80 0 0 {name=p9 lab=VREFF}
C {ipin.sym} -600 120 0 0 {name=p4 lab=FILT_H}
C {ipin.sym} -640 120 0 0 {name=p8 lab=BIAS_EN_H}
C {opin.sym} -600 160 0 0 {name=p5 lab=SLOW}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VSSA}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNP w=20u l=2u ng=10 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=NP}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {reference sink, 25 uA from IB} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MCP w=20u l=0.5u ng=10 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {same stack as the diode, exact ratio at any PB} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPD w=10u l=4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {reference diode at 25 uA, the size of MPS: 1:1, so its noise counts once; the other PB mirrors keep their current density} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=CF w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 290 3 0 {name=l27 sig_type=std_logic lab=PX}
C {lab_pin.sym} 840 350 1 0 {name=l28 sig_type=std_logic lab=VDDA}
T {servo integrator to VDDA, so a drift of PB does not reach PG; the wake stage slews it from the sleep level in about 0.1 us; about 0.94 pF: PI zero at RP*CF = 60 ns, so the wake loop has settled at FILT_H at slow_cold; hold loop about 1 us} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MPS w=10u l=4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l29 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1240 320 0 0 {name=l30 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 290 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 320 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {25 uA into IS, 5 units} 1220 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=MPFS w=2u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 350 0 1 {name=l33 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 1660 320 0 0 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 290 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 320 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {follower bias 5 uA} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPF w=16u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 640 0 0 {name=l38 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 20 610 0 1 {name=l39 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 20 640 0 1 {name=l40 sig_type=std_logic lab=NDC}
T {DC return follower from VREFF, about 1.86 V like the fast one: the servo pair and the slow copy stay saturated} -40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 640 0 0 {name=CDC w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 610 3 0 {name=l49 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 1260 670 1 0 {name=l50 sig_type=std_logic lab=VSSA}
T {holds NDC through large pulses} 1220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R1 w=0.5u l=40u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 930 3 0 {name=l55 sig_type=std_logic lab=IS}
C {lab_pin.sym} 0 990 1 0 {name=l56 sig_type=std_logic lab=NDC}
T {DC return, sets the long integrator} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 960 0 0 {name=C1 w=44u l=44u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 930 3 0 {name=l57 sig_type=std_logic lab=IS}
C {lab_pin.sym} 420 990 1 0 {name=l58 sig_type=std_logic lab=VSSA}
T {integrator} 380 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=RA w=0.5u l=13.1u b=4 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 930 3 0 {name=l59 sig_type=std_logic lab=IS}
C {lab_pin.sym} 840 990 1 0 {name=l60 sig_type=std_logic lab=NA}
T {first integrator stage} 800 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=CA w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 930 3 0 {name=l61 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1260 990 1 0 {name=l62 sig_type=std_logic lab=VSSA}
T {first integrator stage} 1220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 960 0 0 {name=CC w=24u l=24u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1680 930 3 0 {name=l63 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1680 990 1 0 {name=l64 sig_type=std_logic lab=CA}
T {differentiator} 1640 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=RS w=0.5u l=14.6u b=4 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 1250 3 0 {name=l65 sig_type=std_logic lab=CA}
C {lab_pin.sym} 0 1310 1 0 {name=l66 sig_type=std_logic lab=SUM}
T {differentiator, tau with CC} -40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1280 0 0 {name=RFB w=0.5u l=64u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 1250 3 0 {name=l67 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 420 1310 1 0 {name=l68 sig_type=std_logic lab=SUM}
T {feedback, gain} 380 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1280 0 0 {name=CFB w=8u l=8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 1250 3 0 {name=l69 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 840 1310 1 0 {name=l70 sig_type=std_logic lab=SUM}
T {second integrator, tau with RFB} 800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1280 0 0 {name=CX w=10u l=10u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 1250 3 0 {name=l71 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1260 1310 1 0 {name=l72 sig_type=std_logic lab=VSSA}
T {limits the feedback factor at high frequency} 1220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1280 0 0 {name=MPT w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1310 0 1 {name=l73 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 1660 1280 0 0 {name=l74 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 1250 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 1280 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {tail 10 uA} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M1 w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1630 0 1 {name=l77 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 1600 0 0 {name=l78 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 1570 0 1 {name=l79 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 20 1600 0 1 {name=l80 sig_type=std_logic lab=TAILP}
T {input pair, own well} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=M2 w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1630 0 1 {name=l81 sig_type=std_logic lab=N1}
C {lab_pin.sym} 400 1600 0 0 {name=l82 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 440 1570 0 1 {name=l83 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} 440 1600 0 1 {name=l84 sig_type=std_logic lab=TAILP}
T {input pair, own well} 380 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=M3 w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1570 0 1 {name=l85 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 1600 0 0 {name=l86 sig_type=std_logic lab=D1}
C {lab_pin.sym} 860 1630 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 1600 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {mirror, same density as the output stage} 800 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=M4 w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1570 0 1 {name=l89 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1240 1600 0 0 {name=l90 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 1630 0 1 {name=l91 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 1600 0 1 {name=l92 sig_type=std_logic lab=VSSA}
T {mirror} 1220 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=M6 w=24u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1570 0 1 {name=l93 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 1660 1600 0 0 {name=l94 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1700 1630 0 1 {name=l95 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 1600 0 1 {name=l96 sig_type=std_logic lab=VSSA}
T {output stage, 12 mirror units} 1640 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=M7 w=24u l=4u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1950 0 1 {name=l97 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} -20 1920 0 0 {name=l98 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1890 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1920 0 1 {name=l100 sig_type=std_logic lab=VDDA}
T {output stage load 60 uA} -40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1920 0 0 {name=CM w=16u l=16u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 1890 3 0 {name=l101 sig_type=std_logic lab=N1}
C {lab_pin.sym} 420 1950 1 0 {name=l102 sig_type=std_logic lab=MZ}
T {Miller compensation} 380 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 1920 0 0 {name=RZ w=1u l=12u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 1890 3 0 {name=l103 sig_type=std_logic lab=MZ}
C {lab_pin.sym} 840 1950 1 0 {name=l104 sig_type=std_logic lab=SLOW}
T {moves the Miller zero into the left half plane} 800 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1920 0 0 {name=CP1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1890 3 0 {name=l105 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1260 1950 1 0 {name=l106 sig_type=std_logic lab=VSSA}
T {summing node wire} 1220 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1920 0 0 {name=CP2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1890 3 0 {name=l107 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1680 1950 1 0 {name=l108 sig_type=std_logic lab=VSSA}
T {input wire} 1640 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2240 0 0 {name=CP3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2210 3 0 {name=l109 sig_type=std_logic lab=PG}
C {lab_pin.sym} 0 2270 1 0 {name=l110 sig_type=std_logic lab=VSSA}
T {gate line} -40 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2240 0 0 {name=CP4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 2210 3 0 {name=l111 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 420 2270 1 0 {name=l112 sig_type=std_logic lab=VSSA}
T {output wire} 380 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2560 0 0 {name=CPB w=58u l=58u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 2530 3 0 {name=l113 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 2590 1 0 {name=l114 sig_type=std_logic lab=VDDA}
T {about 5 pF on 1/gm of MPD: filters the reference for the amplifier and follower mirrors} -40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2560 0 0 {name=RP w=0.5u l=24.6u b=4 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 2530 3 0 {name=l115 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 2590 1 0 {name=l116 sig_type=std_logic lab=PX}
T {servo proportional path, about 64k: gp about 100 uS, crossover near 3.6 MHz on the cell} 380 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2560 0 0 {name=MSA w=4u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2530 0 1 {name=l117 sig_type=std_logic lab=OA}
C {lab_pin.sym} 820 2560 0 0 {name=l118 sig_type=std_logic lab=IS}
C {lab_pin.sym} 860 2590 0 1 {name=l119 sig_type=std_logic lab=TS}
C {lab_pin.sym} 860 2560 0 1 {name=l120 sig_type=std_logic lab=VSSA}
T {wake pair, 0.6 V overdrive at 8 uA: a wide input range, 27 uS} 800 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2560 0 0 {name=MSN w=4u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2530 0 1 {name=l121 sig_type=std_logic lab=WO}
C {lab_pin.sym} 1240 2560 0 0 {name=l122 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 1280 2590 0 1 {name=l123 sig_type=std_logic lab=TS}
C {lab_pin.sym} 1280 2560 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {wake pair, senses the DC return} 1220 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2560 0 0 {name=MLA w=4u l=8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 2590 0 1 {name=l125 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1660 2560 0 0 {name=l126 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1700 2530 0 1 {name=l127 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 2560 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {wake load diode, strong inversion like the pair so its offset counts little} 1640 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=MLB w=4u l=8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2910 0 1 {name=l129 sig_type=std_logic lab=WO}
C {lab_pin.sym} -20 2880 0 0 {name=l130 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 2850 0 1 {name=l131 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2880 0 1 {name=l132 sig_type=std_logic lab=VDDA}
T {wake load: the node above its return pushes PG up, less source current} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2880 0 0 {name=MTW w=12.8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 2850 0 1 {name=l133 sig_type=std_logic lab=TS}
C {lab_pin.sym} 400 2880 0 0 {name=l134 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 2910 0 1 {name=l135 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 2880 0 1 {name=l136 sig_type=std_logic lab=VSSA}
T {wake tail, 16 uA, always on: at FILT_H only the output is cut, so nothing in the stage moves} 380 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2880 0 0 {name=MOW w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2850 0 1 {name=l141 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1240 2880 0 0 {name=l142 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 1280 2910 0 1 {name=l143 sig_type=std_logic lab=WO}
C {lab_pin.sym} 1280 2880 0 1 {name=l144 sig_type=std_logic lab=VSSA}
T {cuts the wake output at FILT_H; the stage stays biased, so only this switch charge reaches CF} 1220 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2880 0 0 {name=MHA w=1u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 2850 0 1 {name=l145 sig_type=std_logic lab=HO}
C {lab_pin.sym} 1660 2880 0 0 {name=l146 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1700 2910 0 1 {name=l147 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1700 2880 0 1 {name=l148 sig_type=std_logic lab=VSSA}
T {hold pair, weak inversion at 3 nA; small, so its tail node settles and its edges couple little} 1640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=MHN w=1u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3170 0 1 {name=l149 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 3200 0 0 {name=l150 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 20 3230 0 1 {name=l151 sig_type=std_logic lab=TH}
C {lab_pin.sym} 20 3200 0 1 {name=l152 sig_type=std_logic lab=VSSA}
T {hold pair, senses the DC return} -40 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3200 0 0 {name=MHL w=1u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3230 0 1 {name=l153 sig_type=std_logic lab=HO}
C {lab_pin.sym} 400 3200 0 0 {name=l154 sig_type=std_logic lab=HO}
C {lab_pin.sym} 440 3170 0 1 {name=l155 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 3200 0 1 {name=l156 sig_type=std_logic lab=VDDA}
T {hold load diode, small: its pole at 3 nA stays far above the hold loop} 380 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3200 0 0 {name=MHM w=1u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3230 0 1 {name=l157 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 3200 0 0 {name=l158 sig_type=std_logic lab=HO}
C {lab_pin.sym} 860 3170 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 3200 0 1 {name=l160 sig_type=std_logic lab=VDDA}
T {hold load mirror into PG} 800 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3200 0 0 {name=MTN w=0.3u l=130u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3170 0 1 {name=l161 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1240 3200 0 0 {name=l162 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 3230 0 1 {name=l163 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 3200 0 1 {name=l164 sig_type=std_logic lab=VSSA}
T {hold tail, about 6 nA: hold loop of about 2 us} 1220 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3200 0 0 {name=MIP w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3230 0 1 {name=l165 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 1660 3200 0 0 {name=l166 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 1700 3170 0 1 {name=l167 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 3200 0 1 {name=l168 sig_type=std_logic lab=VDDA}
T {FILT_H inverter} 1640 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=MIN w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3490 0 1 {name=l169 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} -20 3520 0 0 {name=l170 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 20 3550 0 1 {name=l171 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 3520 0 1 {name=l172 sig_type=std_logic lab=VSSA}
T {FILT_H inverter} -40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3520 0 0 {name=MSL w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3550 0 1 {name=l173 sig_type=std_logic lab=PG}
C {lab_pin.sym} 400 3520 0 0 {name=l174 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 440 3490 0 1 {name=l175 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 3520 0 1 {name=l176 sig_type=std_logic lab=VDDA}
T {in sleep ties PG to the currentless reference: source off, and every wake starts from one state} 380 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3840 0 0 {name=MEP w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3870 0 1 {name=l177 sig_type=std_logic lab=EN_L}
C {lab_pin.sym} -20 3840 0 0 {name=l178 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 20 3810 0 1 {name=l179 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 3840 0 1 {name=l180 sig_type=std_logic lab=VDDA}
T {BIAS_EN_H inverter} -40 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3840 0 0 {name=MEN w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3810 0 1 {name=l181 sig_type=std_logic lab=EN_L}
C {lab_pin.sym} 400 3840 0 0 {name=l182 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 440 3870 0 1 {name=l183 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 3840 0 1 {name=l184 sig_type=std_logic lab=VSSA}
T {BIAS_EN_H inverter} 380 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3840 0 0 {name=MSZ w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3810 0 1 {name=l185 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 820 3840 0 0 {name=l186 sig_type=std_logic lab=EN_L}
C {lab_pin.sym} 860 3870 0 1 {name=l187 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 860 3840 0 1 {name=l188 sig_type=std_logic lab=VSSA}
T {in sleep holds SLOW, and through RFB the summing node, at the baseline, so CC needs no recharge at the wake} 800 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 4160 0 0 {name=MZO w=0.5u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 4190 0 1 {name=l193 sig_type=std_logic lab=WO}
C {lab_pin.sym} 400 4160 0 0 {name=l194 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 440 4130 0 1 {name=l195 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 4160 0 1 {name=l196 sig_type=std_logic lab=VDDA}
T {once awake takes the idle wake output to VDDA} 380 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4480 0 0 {name=MTB w=0.3u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4450 0 1 {name=l197 sig_type=std_logic lab=TH}
C {lab_pin.sym} -20 4480 0 0 {name=l198 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 4510 0 1 {name=l199 sig_type=std_logic lab=TB}
C {lab_pin.sym} 20 4480 0 1 {name=l200 sig_type=std_logic lab=VSSA}
T {hold tail boost, about 0.2 uA until FILT_H, so the hold stage is settled at the handover} -40 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4480 0 0 {name=MKB w=0.5u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 4450 0 1 {name=l201 sig_type=std_logic lab=TB}
C {lab_pin.sym} 400 4480 0 0 {name=l202 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 440 4510 0 1 {name=l203 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 4480 0 1 {name=l204 sig_type=std_logic lab=VSSA}
T {removes the boost at FILT_H} 380 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MSF w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4770 0 1 {name=l205 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} -20 4800 0 0 {name=l206 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 20 4830 0 1 {name=l207 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 4800 0 1 {name=l208 sig_type=std_logic lab=VSSA}
T {shorts RFB until FILT_H: the amplifier follows VHALF and recharges CC through the wake instead of railing} -40 4860 0 0 0.2 0.2 {}
