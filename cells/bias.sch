v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=VREF}
C {ipin.sym} -600 40 0 0 {name=p2 lab=BIAS_EN_H}
C {ipin.sym} -600 80 0 0 {name=p3 lab=FILT_H}
C {opin.sym} -600 120 0 0 {name=p4 lab=IBP}
C {opin.sym} -600 160 0 0 {name=p5 lab=IBF}
C {opin.sym} -600 200 0 0 {name=p6 lab=IBS}
C {opin.sym} -600 240 0 0 {name=p7 lab=IBD}
C {opin.sym} -600 280 0 0 {name=p8 lab=IBT}
C {opin.sym} -600 320 0 0 {name=p9 lab=VREFF}
C {opin.sym} -600 360 0 0 {name=p10 lab=VHALF}
C {opin.sym} -600 400 0 0 {name=p11 lab=BIAS_OK_H}
C {iopin.sym} -600 440 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -600 480 0 0 {name=p13 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MTAIL w=1u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {OTA tail set by VREF itself, about 9 uA, no start-up needed} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MTEN w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=TS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {sleep switch in series with the tail} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MIA w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=OA}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {OTA pair, weak inversion} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MIB w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MLA w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {OTA load mirror} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MLB w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=CC w=18u l=18u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 290 3 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 350 1 0 {name=l26 sig_type=std_logic lab=VSSA}
T {dominant pole of the V-to-I loop, about 0.5 pF} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 320 0 0 {name=MREF w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 290 0 1 {name=l27 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 320 0 0 {name=l28 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 860 350 0 1 {name=l29 sig_type=std_logic lab=FB}
C {lab_pin.sym} 860 320 0 1 {name=l30 sig_type=std_logic lab=VSSA}
T {follower onto the reference resistor} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 320 0 0 {name=RREF w=1u l=230u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 290 3 0 {name=l31 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1260 350 1 0 {name=l32 sig_type=std_logic lab=VSSA}
T {I_REF = VREF / 60 kohm = 20 uA} 1220 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 320 0 0 {name=MOFF w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 290 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 320 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 350 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 320 0 1 {name=l36 sig_type=std_logic lab=VSSA}
T {holds the follower off in sleep} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPD w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 670 0 1 {name=l37 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 640 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 610 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 640 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {master mirror, two units of 10 uA} -40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MPD2 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 670 0 1 {name=l41 sig_type=std_logic lab=PG}
C {lab_pin.sym} 400 640 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 610 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 640 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MPUP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 670 0 1 {name=l45 sig_type=std_logic lab=PG}
C {lab_pin.sym} 820 640 0 0 {name=l46 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 610 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 640 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {mirror off in sleep} 800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MOP1 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 670 0 1 {name=l49 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1240 640 0 0 {name=l50 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 610 0 1 {name=l51 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 640 0 1 {name=l52 sig_type=std_logic lab=VDDA}
T {preamp reference, 40 uA} 1220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 640 0 0 {name=MOP2 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 670 0 1 {name=l53 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1660 640 0 0 {name=l54 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1700 610 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 640 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MOP3 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 990 0 1 {name=l57 sig_type=std_logic lab=IBP}
C {lab_pin.sym} -20 960 0 0 {name=l58 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 930 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 960 0 1 {name=l60 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=MOP4 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 990 0 1 {name=l61 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 400 960 0 0 {name=l62 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 930 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 960 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MOF w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 990 0 1 {name=l65 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 820 960 0 0 {name=l66 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 930 0 1 {name=l67 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 960 0 1 {name=l68 sig_type=std_logic lab=VDDA}
T {fast shaper, 10 uA} 800 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=MOS w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 990 0 1 {name=l69 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1240 960 0 0 {name=l70 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 930 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 960 0 1 {name=l72 sig_type=std_logic lab=VDDA}
T {slow shaper, 10 uA} 1220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=MOD w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 990 0 1 {name=l73 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 1660 960 0 0 {name=l74 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1700 930 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 960 0 1 {name=l76 sig_type=std_logic lab=VDDA}
T {discriminator, 10 uA} 1640 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MOT w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1310 0 1 {name=l77 sig_type=std_logic lab=IBT}
C {lab_pin.sym} -20 1280 0 0 {name=l78 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1250 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1280 0 1 {name=l80 sig_type=std_logic lab=VDDA}
T {track-and-hold, 10 uA} -40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=MOK w=2u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1310 0 1 {name=l81 sig_type=std_logic lab=OKN}
C {lab_pin.sym} 400 1280 0 0 {name=l82 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 1250 0 1 {name=l83 sig_type=std_logic lab=OKP}
C {lab_pin.sym} 440 1280 0 1 {name=l84 sig_type=std_logic lab=VDDA}
T {BIAS_OK sense, 5 uA} 380 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1280 0 0 {name=MOKL w=0.5u l=40u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1250 0 1 {name=l85 sig_type=std_logic lab=OKN}
C {lab_pin.sym} 820 1280 0 0 {name=l86 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1310 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 1280 0 1 {name=l88 sig_type=std_logic lab=VSSA}
T {weak pull-down, about 2 uA, low in sleep} 800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1280 0 0 {name=COK C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 1250 3 0 {name=l89 sig_type=std_logic lab=OKN}
C {lab_pin.sym} 1260 1310 1 0 {name=l90 sig_type=std_logic lab=VSSA}
T {wire} 1220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1280 0 0 {name=MK1P w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1310 0 1 {name=l91 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 1660 1280 0 0 {name=l92 sig_type=std_logic lab=OKN}
C {lab_pin.sym} 1700 1250 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 1280 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {BIAS_OK buffer} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=MK1N w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1570 0 1 {name=l95 sig_type=std_logic lab=OKB}
C {lab_pin.sym} -20 1600 0 0 {name=l96 sig_type=std_logic lab=OKN}
C {lab_pin.sym} 20 1630 0 1 {name=l97 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 1600 0 1 {name=l98 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MK2P w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1630 0 1 {name=l99 sig_type=std_logic lab=BIAS_OK_H}
C {lab_pin.sym} 400 1600 0 0 {name=l100 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 440 1570 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1600 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MK2N w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1570 0 1 {name=l103 sig_type=std_logic lab=BIAS_OK_H}
C {lab_pin.sym} 820 1600 0 0 {name=l104 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 860 1630 0 1 {name=l105 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 1600 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=MENP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1630 0 1 {name=l107 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 1600 0 0 {name=l108 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1280 1570 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1600 0 1 {name=l110 sig_type=std_logic lab=VDDA}
T {complement of BIAS_EN_H} 1220 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=MENN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1570 0 1 {name=l111 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1660 1600 0 0 {name=l112 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1700 1630 0 1 {name=l113 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 1600 0 1 {name=l114 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MFLP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1950 0 1 {name=l115 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} -20 1920 0 0 {name=l116 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 20 1890 0 1 {name=l117 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1920 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {complement of FILT_H} -40 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1920 0 0 {name=MFLN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1890 0 1 {name=l119 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 400 1920 0 0 {name=l120 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 440 1950 0 1 {name=l121 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 1920 0 1 {name=l122 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/rppd.sym} 840 1920 0 0 {name=RFR w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 1890 3 0 {name=l123 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 840 1950 1 0 {name=l124 sig_type=std_logic lab=VREFF}
T {VREF noise filter, about 200 kohm} 800 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1920 0 0 {name=CFR w=50u l=50u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 1890 3 0 {name=l125 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 1260 1950 1 0 {name=l126 sig_type=std_logic lab=VSSA}
T {VREF noise filter, about 4 pF} 1220 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1920 0 0 {name=MBYR w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1890 0 1 {name=l127 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1660 1920 0 0 {name=l128 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 1700 1950 0 1 {name=l129 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 1700 1920 0 1 {name=l130 sig_type=std_logic lab=VSSA}
T {bypasses the VREF filter while FILT_H is low} 1640 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=RD1 w=1u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 2210 3 0 {name=l131 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 0 2270 1 0 {name=l132 sig_type=std_logic lab=VH0}
T {VREF/2 divider, 100 kohm each} -40 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2240 0 0 {name=RD2 w=1u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 2210 3 0 {name=l133 sig_type=std_logic lab=VH0}
C {lab_pin.sym} 420 2270 1 0 {name=l134 sig_type=std_logic lab=DB}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2240 0 0 {name=MDEN w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2210 0 1 {name=l135 sig_type=std_logic lab=DB}
C {lab_pin.sym} 820 2240 0 0 {name=l136 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 2270 0 1 {name=l137 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 2240 0 1 {name=l138 sig_type=std_logic lab=VSSA}
T {divider off in sleep} 800 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 2240 0 0 {name=RFH w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 2210 3 0 {name=l139 sig_type=std_logic lab=VH0}
C {lab_pin.sym} 1260 2270 1 0 {name=l140 sig_type=std_logic lab=VHALF}
T {VHALF filter, about 200 kohm} 1220 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2240 0 0 {name=CFH w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1680 2210 3 0 {name=l141 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 1680 2270 1 0 {name=l142 sig_type=std_logic lab=VSSA}
T {VHALF filter, about 1 pF, small so the wake settles} 1640 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2560 0 0 {name=MBYH w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2530 0 1 {name=l143 sig_type=std_logic lab=VH0}
C {lab_pin.sym} -20 2560 0 0 {name=l144 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 20 2590 0 1 {name=l145 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 20 2560 0 1 {name=l146 sig_type=std_logic lab=VSSA}
T {bypasses the VHALF filter while FILT_H is low} -40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2560 0 0 {name=CPG C=50f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 2530 3 0 {name=l147 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 2590 1 0 {name=l148 sig_type=std_logic lab=VDDA}
T {mirror gate line} 380 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2560 0 0 {name=MOKV w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2530 0 1 {name=l149 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 2560 0 0 {name=l150 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 860 2590 0 1 {name=l151 sig_type=std_logic lab=OKP}
C {lab_pin.sym} 860 2560 0 1 {name=l152 sig_type=std_logic lab=VDDA}
T {BIAS_OK sense passes only while VDDA is above the trip} 800 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2560 0 0 {name=MDVS w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2530 0 1 {name=l153 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 2560 0 0 {name=l154 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 2590 0 1 {name=l155 sig_type=std_logic lab=DVT}
C {lab_pin.sym} 1280 2560 0 1 {name=l156 sig_type=std_logic lab=VDDA}
T {monitor divider off in sleep, about 1 kohm against 590 kohm} 1220 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2560 0 0 {name=RDH w=0.5u l=30u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1680 2530 3 0 {name=l157 sig_type=std_logic lab=DVT}
C {lab_pin.sym} 1680 2590 1 0 {name=l158 sig_type=std_logic lab=DVH}
T {hysteresis segment, 15.6 kohm, about 50 mV of VDDA} 1640 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=MHY w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2850 0 1 {name=l159 sig_type=std_logic lab=DVT}
C {lab_pin.sym} -20 2880 0 0 {name=l160 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 20 2910 0 1 {name=l161 sig_type=std_logic lab=DVH}
C {lab_pin.sym} 20 2880 0 1 {name=l162 sig_type=std_logic lab=VDDA}
T {shorts RDH once VDDA is good} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2880 0 0 {name=RDT1 w=0.5u l=315u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 2850 3 0 {name=l163 sig_type=std_logic lab=DVH}
C {lab_pin.sym} 420 2910 1 0 {name=l164 sig_type=std_logic lab=DVM}
T {upper divider, trip rising at VREF * 1140 / 480 = 2.85 V} 380 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 2880 0 0 {name=RDT2 w=0.5u l=315u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 2850 3 0 {name=l165 sig_type=std_logic lab=DVM}
C {lab_pin.sym} 840 2910 1 0 {name=l166 sig_type=std_logic lab=VTAP}
C {sg13g2_pr/rppd.sym} 1260 2880 0 0 {name=RDB1 w=0.5u l=240u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 2850 3 0 {name=l167 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1260 2910 1 0 {name=l168 sig_type=std_logic lab=DVB}
T {lower divider, same width and unit as the upper one for ratio matching} 1220 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2880 0 0 {name=RDB2 w=0.5u l=240u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1680 2850 3 0 {name=l169 sig_type=std_logic lab=DVB}
C {lab_pin.sym} 1680 2910 1 0 {name=l170 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=MCA w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3170 0 1 {name=l171 sig_type=std_logic lab=CDA}
C {lab_pin.sym} -20 3200 0 0 {name=l172 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 3230 0 1 {name=l173 sig_type=std_logic lab=CTL}
C {lab_pin.sym} 20 3200 0 1 {name=l174 sig_type=std_logic lab=VSSA}
T {monitor comparator pair, large area for a few mV of offset} -40 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3200 0 0 {name=MCB w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3170 0 1 {name=l175 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 400 3200 0 0 {name=l176 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 440 3230 0 1 {name=l177 sig_type=std_logic lab=CTL}
C {lab_pin.sym} 440 3200 0 1 {name=l178 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3200 0 0 {name=MCLA w=2u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3170 0 1 {name=l179 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 3200 0 0 {name=l180 sig_type=std_logic lab=CDA}
C {lab_pin.sym} 860 3230 0 1 {name=l181 sig_type=std_logic lab=CDA}
C {lab_pin.sym} 860 3200 0 1 {name=l182 sig_type=std_logic lab=VDDA}
T {comparator load, long so its mismatch counts little} 800 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3200 0 0 {name=MCLB w=2u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3170 0 1 {name=l183 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 3200 0 0 {name=l184 sig_type=std_logic lab=CDA}
C {lab_pin.sym} 1280 3230 0 1 {name=l185 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1280 3200 0 1 {name=l186 sig_type=std_logic lab=VDDA}
T {CMP high while VDDA is low} 1220 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3200 0 0 {name=MCEN w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3170 0 1 {name=l187 sig_type=std_logic lab=CTL}
C {lab_pin.sym} 1660 3200 0 0 {name=l188 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1700 3230 0 1 {name=l189 sig_type=std_logic lab=CTS}
C {lab_pin.sym} 1700 3200 0 1 {name=l190 sig_type=std_logic lab=VSSA}
T {comparator tail off in sleep} 1640 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3520 0 0 {name=MCT w=0.5u l=10u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3490 0 1 {name=l191 sig_type=std_logic lab=CTS}
C {lab_pin.sym} -20 3520 0 0 {name=l192 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 20 3550 0 1 {name=l193 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 3520 0 1 {name=l194 sig_type=std_logic lab=VSSA}
T {comparator tail from VREF, 0.6 to 0.9 uA, valid before I_REF flows} -40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3520 0 0 {name=MCDU w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3490 0 1 {name=l195 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 3520 0 0 {name=l196 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 440 3550 0 1 {name=l197 sig_type=std_logic lab=CDA}
C {lab_pin.sym} 440 3520 0 1 {name=l198 sig_type=std_logic lab=VDDA}
T {holds the comparator load off in sleep} 380 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3520 0 0 {name=MCMD w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3490 0 1 {name=l199 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 820 3520 0 0 {name=l200 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 3550 0 1 {name=l201 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 3520 0 1 {name=l202 sig_type=std_logic lab=VSSA}
T {CMP low in sleep, so MOKV keeps OKP at VDDA} 800 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3520 0 0 {name=MCZ w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3490 0 1 {name=l203 sig_type=std_logic lab=CTL}
C {lab_pin.sym} 1240 3520 0 0 {name=l204 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 3550 0 1 {name=l205 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1280 3520 0 1 {name=l206 sig_type=std_logic lab=VSSA}
T {ties the comparator tail to VREF in sleep, pair off with no current} 1220 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3520 0 0 {name=MTZ w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3490 0 1 {name=l207 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1660 3520 0 0 {name=l208 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 3550 0 1 {name=l209 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1700 3520 0 1 {name=l210 sig_type=std_logic lab=VSSA}
T {ties the OTA tail to VREF in sleep, pair off with no current} 1640 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3840 0 0 {name=MOAU w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3810 0 1 {name=l211 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 3840 0 0 {name=l212 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 20 3870 0 1 {name=l213 sig_type=std_logic lab=OA}
C {lab_pin.sym} 20 3840 0 1 {name=l214 sig_type=std_logic lab=VDDA}
T {holds the OTA load at VDDA in sleep} -40 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3840 0 0 {name=MZP w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3810 0 1 {name=l215 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 400 3840 0 0 {name=l216 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 440 3870 0 1 {name=l217 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 3840 0 1 {name=l218 sig_type=std_logic lab=VSSA}
T {bias outputs to VSSA in sleep, minimum size since they carry no current, on the unfiltered side of every consumer} 380 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3840 0 0 {name=MZF w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3810 0 1 {name=l219 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 820 3840 0 0 {name=l220 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 860 3870 0 1 {name=l221 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 3840 0 1 {name=l222 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3840 0 0 {name=MZS w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3810 0 1 {name=l223 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1240 3840 0 0 {name=l224 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 3870 0 1 {name=l225 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 3840 0 1 {name=l226 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3840 0 0 {name=MZD w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3810 0 1 {name=l227 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 1660 3840 0 0 {name=l228 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 3870 0 1 {name=l229 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 3840 0 1 {name=l230 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4160 0 0 {name=MZT w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4130 0 1 {name=l231 sig_type=std_logic lab=IBT}
C {lab_pin.sym} -20 4160 0 0 {name=l232 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 4190 0 1 {name=l233 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 4160 0 1 {name=l234 sig_type=std_logic lab=VSSA}
