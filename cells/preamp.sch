v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -600 40 0 0 {name=p2 lab=G_H0}
C {ipin.sym} -600 80 0 0 {name=p3 lab=G_H1}
C {ipin.sym} -600 120 0 0 {name=p4 lab=G_H2}
C {ipin.sym} -600 160 0 0 {name=p5 lab=G_H3}
C {ipin.sym} -600 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -600 240 0 0 {name=p7 lab=FILT_H}
C {ipin.sym} -600 280 0 0 {name=p8 lab=BIAS_EN_H}
C {opin.sym} -600 320 0 0 {name=p9 lab=IF}
C {opin.sym} -600 360 0 0 {name=p10 lab=IS}
C {iopin.sym} -600 400 0 0 {name=p11 lab=VDDA}
C {iopin.sym} -600 440 0 0 {name=p12 lab=VSSA}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RIN w=2u l=0.9u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 -30 3 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 30 1 0 {name=l2 sig_type=std_logic lab=X}
T {damps the input loop against 20 pF, about 150 ohm} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 0 0 0 {name=M2 w=300u l=0.4u ng=30 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 30 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 0 0 0 {name=l4 sig_type=std_logic lab=VB2F}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=X}
T {common gate of the input loop, moderate inversion for gm} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MCLAMP w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 30 0 1 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {holds IN at VDDA in sleep} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MU1 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 30 0 1 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 1240 0 0 0 {name=l12 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {mirror unit, I_B/8, strong inversion, Vov about 0.3 V} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MU2 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 30 0 1 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660 0 0 0 {name=l16 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MU3 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 350 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 320 0 0 {name=l20 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 320 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MU4 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 350 0 1 {name=l23 sig_type=std_logic lab=X}
C {lab_pin.sym} 400 320 0 0 {name=l24 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 290 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 320 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MU5 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 350 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 820 320 0 0 {name=l28 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 290 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 320 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MU6 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l31 sig_type=std_logic lab=X}
C {lab_pin.sym} 1240 320 0 0 {name=l32 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 290 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 320 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=MU7 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 350 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 1660 320 0 0 {name=l36 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 290 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 320 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MU8 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 640 0 0 {name=l40 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 610 0 1 {name=l41 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 640 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MU9 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 670 0 1 {name=l43 sig_type=std_logic lab=CU}
C {lab_pin.sym} 400 640 0 0 {name=l44 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 610 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 640 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MU10 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 670 0 1 {name=l47 sig_type=std_logic lab=CU}
C {lab_pin.sym} 820 640 0 0 {name=l48 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 610 0 1 {name=l49 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 640 0 1 {name=l50 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 640 0 0 {name=MU11 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 670 0 1 {name=l51 sig_type=std_logic lab=CU}
C {lab_pin.sym} 1240 640 0 0 {name=l52 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 610 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 640 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 640 0 0 {name=MU12 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 670 0 1 {name=l55 sig_type=std_logic lab=CU}
C {lab_pin.sym} 1660 640 0 0 {name=l56 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 610 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 640 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MU13 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 990 0 1 {name=l59 sig_type=std_logic lab=CU}
C {lab_pin.sym} -20 960 0 0 {name=l60 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 930 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 960 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 960 0 0 {name=MU14 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 990 0 1 {name=l63 sig_type=std_logic lab=CU}
C {lab_pin.sym} 400 960 0 0 {name=l64 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 930 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 960 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 960 0 0 {name=MU15 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 990 0 1 {name=l67 sig_type=std_logic lab=CU}
C {lab_pin.sym} 820 960 0 0 {name=l68 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 930 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 960 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 960 0 0 {name=MU16 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 990 0 1 {name=l71 sig_type=std_logic lab=CU}
C {lab_pin.sym} 1240 960 0 0 {name=l72 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 930 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 960 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 960 0 0 {name=MU17 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 990 0 1 {name=l75 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1660 960 0 0 {name=l76 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 930 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 960 0 1 {name=l78 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MU18 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1310 0 1 {name=l79 sig_type=std_logic lab=C3}
C {lab_pin.sym} -20 1280 0 0 {name=l80 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 1250 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1280 0 1 {name=l82 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=MU19 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1310 0 1 {name=l83 sig_type=std_logic lab=C3}
C {lab_pin.sym} 400 1280 0 0 {name=l84 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 1250 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1280 0 1 {name=l86 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=MU20 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1310 0 1 {name=l87 sig_type=std_logic lab=C3}
C {lab_pin.sym} 820 1280 0 0 {name=l88 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 1250 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1280 0 1 {name=l90 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1280 0 0 {name=MU21 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1310 0 1 {name=l91 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1240 1280 0 0 {name=l92 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 1250 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1280 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1280 0 0 {name=MU22 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1310 0 1 {name=l95 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1660 1280 0 0 {name=l96 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 1250 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 1280 0 1 {name=l98 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MU23 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1630 0 1 {name=l99 sig_type=std_logic lab=C3}
C {lab_pin.sym} -20 1600 0 0 {name=l100 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 1570 0 1 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1600 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MU24 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1630 0 1 {name=l103 sig_type=std_logic lab=C3}
C {lab_pin.sym} 400 1600 0 0 {name=l104 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 1570 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1600 0 1 {name=l106 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1600 0 0 {name=MU25 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1630 0 1 {name=l107 sig_type=std_logic lab=C2}
C {lab_pin.sym} 820 1600 0 0 {name=l108 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 1570 0 1 {name=l109 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1600 0 1 {name=l110 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1600 0 0 {name=MU26 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1630 0 1 {name=l111 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1240 1600 0 0 {name=l112 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 1570 0 1 {name=l113 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1600 0 1 {name=l114 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1600 0 0 {name=MU27 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1630 0 1 {name=l115 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1660 1600 0 0 {name=l116 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1700 1570 0 1 {name=l117 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 1600 0 1 {name=l118 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1920 0 0 {name=MU28 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1950 0 1 {name=l119 sig_type=std_logic lab=C2}
C {lab_pin.sym} -20 1920 0 0 {name=l120 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 1890 0 1 {name=l121 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1920 0 1 {name=l122 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1920 0 0 {name=MU29 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1950 0 1 {name=l123 sig_type=std_logic lab=C1}
C {lab_pin.sym} 400 1920 0 0 {name=l124 sig_type=std_logic lab=Y}
C {lab_pin.sym} 440 1890 0 1 {name=l125 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1920 0 1 {name=l126 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1920 0 0 {name=MU30 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1950 0 1 {name=l127 sig_type=std_logic lab=C1}
C {lab_pin.sym} 820 1920 0 0 {name=l128 sig_type=std_logic lab=Y}
C {lab_pin.sym} 860 1890 0 1 {name=l129 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1920 0 1 {name=l130 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1920 0 0 {name=MU31 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1950 0 1 {name=l131 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1240 1920 0 0 {name=l132 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 1890 0 1 {name=l133 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 1920 0 1 {name=l134 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1920 0 0 {name=MCU w=400u l=0.4u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1950 0 1 {name=l135 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1660 1920 0 0 {name=l136 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 1700 1890 0 1 {name=l137 sig_type=std_logic lab=CU}
C {lab_pin.sym} 1700 1920 0 1 {name=l138 sig_type=std_logic lab=VDDA}
T {unity cascode, wide so its Vsg barely moves at the full-scale peak} 1640 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=MC3 w=400u l=0.4u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2270 0 1 {name=l139 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 2240 0 0 {name=l140 sig_type=std_logic lab=GC3}
C {lab_pin.sym} 20 2210 0 1 {name=l141 sig_type=std_logic lab=C3}
C {lab_pin.sym} 20 2240 0 1 {name=l142 sig_type=std_logic lab=VDDA}
T {branch 8 cascode, switched at its gate} -40 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2240 0 0 {name=MC2 w=200u l=0.4u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 2270 0 1 {name=l143 sig_type=std_logic lab=D1}
C {lab_pin.sym} 400 2240 0 0 {name=l144 sig_type=std_logic lab=GC2}
C {lab_pin.sym} 440 2210 0 1 {name=l145 sig_type=std_logic lab=C2}
C {lab_pin.sym} 440 2240 0 1 {name=l146 sig_type=std_logic lab=VDDA}
T {branch 4 cascode} 380 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2240 0 0 {name=MC1 w=100u l=0.4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2270 0 1 {name=l147 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 2240 0 0 {name=l148 sig_type=std_logic lab=GC1}
C {lab_pin.sym} 860 2210 0 1 {name=l149 sig_type=std_logic lab=C1}
C {lab_pin.sym} 860 2240 0 1 {name=l150 sig_type=std_logic lab=VDDA}
T {branch 2 cascode} 800 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2240 0 0 {name=MC0 w=50u l=0.4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2270 0 1 {name=l151 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1240 2240 0 0 {name=l152 sig_type=std_logic lab=GC0}
C {lab_pin.sym} 1280 2210 0 1 {name=l153 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1280 2240 0 1 {name=l154 sig_type=std_logic lab=VDDA}
T {branch 1 cascode} 1220 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2240 0 0 {name=MSW0 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 2210 0 1 {name=l155 sig_type=std_logic lab=GC0}
C {lab_pin.sym} 1660 2240 0 0 {name=l156 sig_type=std_logic lab=G_H0}
C {lab_pin.sym} 1700 2270 0 1 {name=l157 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 1700 2240 0 1 {name=l158 sig_type=std_logic lab=VSSA}
T {passes the cascode bias when the bit is set} 1640 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2560 0 0 {name=MOFF0 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2590 0 1 {name=l159 sig_type=std_logic lab=GC0}
C {lab_pin.sym} -20 2560 0 0 {name=l160 sig_type=std_logic lab=G_H0}
C {lab_pin.sym} 20 2530 0 1 {name=l161 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 2560 0 1 {name=l162 sig_type=std_logic lab=VDDA}
T {cascode off when the bit is clear} -40 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 2560 0 0 {name=MSW1 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 2530 0 1 {name=l163 sig_type=std_logic lab=GC1}
C {lab_pin.sym} 400 2560 0 0 {name=l164 sig_type=std_logic lab=G_H1}
C {lab_pin.sym} 440 2590 0 1 {name=l165 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 440 2560 0 1 {name=l166 sig_type=std_logic lab=VSSA}
T {passes the cascode bias when the bit is set} 380 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2560 0 0 {name=MOFF1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2590 0 1 {name=l167 sig_type=std_logic lab=GC1}
C {lab_pin.sym} 820 2560 0 0 {name=l168 sig_type=std_logic lab=G_H1}
C {lab_pin.sym} 860 2530 0 1 {name=l169 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 2560 0 1 {name=l170 sig_type=std_logic lab=VDDA}
T {cascode off when the bit is clear} 800 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2560 0 0 {name=MSW2 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2530 0 1 {name=l171 sig_type=std_logic lab=GC2}
C {lab_pin.sym} 1240 2560 0 0 {name=l172 sig_type=std_logic lab=G_H2}
C {lab_pin.sym} 1280 2590 0 1 {name=l173 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 1280 2560 0 1 {name=l174 sig_type=std_logic lab=VSSA}
T {passes the cascode bias when the bit is set} 1220 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2560 0 0 {name=MOFF2 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 2590 0 1 {name=l175 sig_type=std_logic lab=GC2}
C {lab_pin.sym} 1660 2560 0 0 {name=l176 sig_type=std_logic lab=G_H2}
C {lab_pin.sym} 1700 2530 0 1 {name=l177 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 2560 0 1 {name=l178 sig_type=std_logic lab=VDDA}
T {cascode off when the bit is clear} 1640 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=MSW3 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2850 0 1 {name=l179 sig_type=std_logic lab=GC3}
C {lab_pin.sym} -20 2880 0 0 {name=l180 sig_type=std_logic lab=G_H3}
C {lab_pin.sym} 20 2910 0 1 {name=l181 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 20 2880 0 1 {name=l182 sig_type=std_logic lab=VSSA}
T {passes the cascode bias when the bit is set} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2880 0 0 {name=MOFF3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 2910 0 1 {name=l183 sig_type=std_logic lab=GC3}
C {lab_pin.sym} 400 2880 0 0 {name=l184 sig_type=std_logic lab=G_H3}
C {lab_pin.sym} 440 2850 0 1 {name=l185 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 2880 0 1 {name=l186 sig_type=std_logic lab=VDDA}
T {cascode off when the bit is clear} 380 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2880 0 0 {name=MN1A w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2850 0 1 {name=l187 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 2880 0 0 {name=l188 sig_type=std_logic lab=D1}
C {lab_pin.sym} 860 2910 0 1 {name=l189 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 2880 0 1 {name=l190 sig_type=std_logic lab=VSSA}
T {N1 unit, I_B/6, wide for the full-scale peak} 800 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 2880 0 0 {name=MN1B w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2850 0 1 {name=l191 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1240 2880 0 0 {name=l192 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1280 2910 0 1 {name=l193 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 2880 0 1 {name=l194 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2880 0 0 {name=MFA w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 2850 0 1 {name=l195 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1660 2880 0 0 {name=l196 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1700 2910 0 1 {name=l197 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 2880 0 1 {name=l198 sig_type=std_logic lab=VSSA}
T {fast copy x1} 1640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=MFB w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3170 0 1 {name=l199 sig_type=std_logic lab=IF}
C {lab_pin.sym} -20 3200 0 0 {name=l200 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 3230 0 1 {name=l201 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 3200 0 1 {name=l202 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3200 0 0 {name=MS w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3170 0 1 {name=l203 sig_type=std_logic lab=IS}
C {lab_pin.sym} 400 3200 0 0 {name=l204 sig_type=std_logic lab=D1}
C {lab_pin.sym} 440 3230 0 1 {name=l205 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 3200 0 1 {name=l206 sig_type=std_logic lab=VSSA}
T {slow copy x1/2} 380 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3200 0 0 {name=MB w=16u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3170 0 1 {name=l209 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1240 3200 0 0 {name=l210 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1280 3230 0 1 {name=l211 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1280 3200 0 1 {name=l212 sig_type=std_logic lab=VSSA}
T {reference diode for 40 uA, fast charge of the sink lines at wake} 1220 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3200 0 0 {name=RB w=2u l=67u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1680 3170 3 0 {name=l213 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1680 3230 1 0 {name=l214 sig_type=std_logic lab=VSSA}
T {0.35 V degeneration at 40 uA, leaves the pedestal sinks saturated at D1} 1640 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3520 0 0 {name=RF w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3490 3 0 {name=l215 sig_type=std_logic lab=IB}
C {lab_pin.sym} 0 3550 1 0 {name=l216 sig_type=std_logic lab=VBN}
T {line filter, about 200 kohm, 400 kHz with 2 pF} -40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3520 0 0 {name=CF w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 3490 3 0 {name=l217 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 420 3550 1 0 {name=l218 sig_type=std_logic lab=VSSA}
T {line filter, about 2 pF} 380 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3520 0 0 {name=MBYP w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3490 0 1 {name=l219 sig_type=std_logic lab=IB}
C {lab_pin.sym} 820 3520 0 0 {name=l220 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 860 3550 0 1 {name=l221 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 3520 0 1 {name=l222 sig_type=std_logic lab=VSSA}
T {bypasses the filter while FILT_H is low} 800 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3520 0 0 {name=MINVP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3550 0 1 {name=l223 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 1240 3520 0 0 {name=l224 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 1280 3490 0 1 {name=l225 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 3520 0 1 {name=l226 sig_type=std_logic lab=VDDA}
T {complement of FILT_H} 1220 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3520 0 0 {name=MINVN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3490 0 1 {name=l227 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 1660 3520 0 0 {name=l228 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 1700 3550 0 1 {name=l229 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 3520 0 1 {name=l230 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3840 0 0 {name=MSY w=60u l=4u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3810 0 1 {name=l231 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 3840 0 0 {name=l232 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 3870 0 1 {name=l233 sig_type=std_logic lab=SY}
C {lab_pin.sym} 20 3840 0 1 {name=l234 sig_type=std_logic lab=VSSA}
T {I_B sink at M1 gate, degenerated for noise} -40 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3840 0 0 {name=RSY w=4u l=36u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 3810 3 0 {name=l235 sig_type=std_logic lab=SY}
C {lab_pin.sym} 420 3870 1 0 {name=l236 sig_type=std_logic lab=VSSA}
T {0.35 V at 150 uA} 380 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3840 0 0 {name=MPU w=40u l=4u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3810 0 1 {name=l237 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 3840 0 0 {name=l238 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 3870 0 1 {name=l239 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 860 3840 0 1 {name=l240 sig_type=std_logic lab=VSSA}
T {removes 2/3 of the unity standing current} 800 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3840 0 0 {name=RPU w=3u l=40u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 3810 3 0 {name=l241 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 1260 3870 1 0 {name=l242 sig_type=std_logic lab=VSSA}
T {0.35 V at 100 uA} 1220 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3840 0 0 {name=MP3 w=60u l=4u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3810 0 1 {name=l243 sig_type=std_logic lab=PD3}
C {lab_pin.sym} 1660 3840 0 0 {name=l244 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 3870 0 1 {name=l245 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 1700 3840 0 1 {name=l246 sig_type=std_logic lab=VSSA}
T {pedestal of branch 8} 1640 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4160 0 0 {name=RP3 w=4u l=36u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 4130 3 0 {name=l247 sig_type=std_logic lab=SP3}
C {lab_pin.sym} 0 4190 1 0 {name=l248 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4160 0 0 {name=MPS3 w=15u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 4130 0 1 {name=l249 sig_type=std_logic lab=D1}
C {lab_pin.sym} 400 4160 0 0 {name=l250 sig_type=std_logic lab=G_H3}
C {lab_pin.sym} 440 4190 0 1 {name=l251 sig_type=std_logic lab=PD3}
C {lab_pin.sym} 440 4160 0 1 {name=l252 sig_type=std_logic lab=VSSA}
T {pedestal switch} 380 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4160 0 0 {name=MP2 w=30u l=4u ng=3 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 4130 0 1 {name=l253 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 820 4160 0 0 {name=l254 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 860 4190 0 1 {name=l255 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 860 4160 0 1 {name=l256 sig_type=std_logic lab=VSSA}
T {pedestal of branch 4} 800 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4160 0 0 {name=RP2 w=2u l=36u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 4130 3 0 {name=l257 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 1260 4190 1 0 {name=l258 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4160 0 0 {name=MPS2 w=7u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 4130 0 1 {name=l259 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1660 4160 0 0 {name=l260 sig_type=std_logic lab=G_H2}
C {lab_pin.sym} 1700 4190 0 1 {name=l261 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 1700 4160 0 1 {name=l262 sig_type=std_logic lab=VSSA}
T {pedestal switch} 1640 4220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4480 0 0 {name=MP1 w=16u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4450 0 1 {name=l263 sig_type=std_logic lab=PD1}
C {lab_pin.sym} -20 4480 0 0 {name=l264 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 4510 0 1 {name=l265 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 20 4480 0 1 {name=l266 sig_type=std_logic lab=VSSA}
T {pedestal of branch 2} -40 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 4480 0 0 {name=RP1 w=1u l=37u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 4450 3 0 {name=l267 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 420 4510 1 0 {name=l268 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4480 0 0 {name=MPS1 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 4450 0 1 {name=l269 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 4480 0 0 {name=l270 sig_type=std_logic lab=G_H1}
C {lab_pin.sym} 860 4510 0 1 {name=l271 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 860 4480 0 1 {name=l272 sig_type=std_logic lab=VSSA}
T {pedestal switch} 800 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 4480 0 0 {name=MP0 w=8u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 4450 0 1 {name=l273 sig_type=std_logic lab=PD0}
C {lab_pin.sym} 1240 4480 0 0 {name=l274 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1280 4510 0 1 {name=l275 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1280 4480 0 1 {name=l276 sig_type=std_logic lab=VSSA}
T {pedestal of branch 1} 1220 4540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 4480 0 0 {name=RP0 w=0.5u l=37u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1680 4450 3 0 {name=l277 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 1680 4510 1 0 {name=l278 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MPS0 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4770 0 1 {name=l279 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 4800 0 0 {name=l280 sig_type=std_logic lab=G_H0}
C {lab_pin.sym} 20 4830 0 1 {name=l281 sig_type=std_logic lab=PD0}
C {lab_pin.sym} 20 4800 0 1 {name=l282 sig_type=std_logic lab=VSSA}
T {pedestal switch} -40 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 4800 0 0 {name=MR2 w=80u l=0.4u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 4830 0 1 {name=l285 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 820 4800 0 0 {name=l286 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 860 4770 0 1 {name=l287 sig_type=std_logic lab=VR}
C {lab_pin.sym} 860 4800 0 1 {name=l288 sig_type=std_logic lab=VR}
T {replica of M2 at its current density, 40 uA} 800 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 4800 0 0 {name=RRC w=2u l=85u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 4770 3 0 {name=l289 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1260 4830 1 0 {name=l290 sig_type=std_logic lab=VBC}
T {output cascodes 0.45 V under VB2, keeps the copies saturated at the full-scale peak at fast_hot} 1220 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 4800 0 0 {name=MRS w=16u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 4770 0 1 {name=l291 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1660 4800 0 0 {name=l292 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1700 4830 0 1 {name=l293 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1700 4800 0 1 {name=l294 sig_type=std_logic lab=VSSA}
T {replica sink, 40 uA, slews the cascode lines at wake} 1640 4860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 5120 0 0 {name=RRS w=2u l=67u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 5090 3 0 {name=l295 sig_type=std_logic lab=SR}
C {lab_pin.sym} 0 5150 1 0 {name=l296 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/rppd.sym} 420 5120 0 0 {name=RB2 w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 5090 3 0 {name=l297 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 420 5150 1 0 {name=l298 sig_type=std_logic lab=VB2F}
T {VB2 noise filter, about 200 kohm} 380 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 5120 0 0 {name=CB2 w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 5090 3 0 {name=l299 sig_type=std_logic lab=VB2F}
C {lab_pin.sym} 840 5150 1 0 {name=l300 sig_type=std_logic lab=VSSA}
T {VB2 noise filter, about 2 pF} 800 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 5120 0 0 {name=MBYP2 w=4u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 5150 0 1 {name=l301 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1240 5120 0 0 {name=l302 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 1280 5090 0 1 {name=l303 sig_type=std_logic lab=VB2F}
C {lab_pin.sym} 1280 5120 0 1 {name=l304 sig_type=std_logic lab=VDDA}
T {bypasses the VB2 filter while FILT_H is low, PMOS because VB2 sits near VDDA in sleep} 1220 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 5120 0 0 {name=RBC w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1680 5090 3 0 {name=l305 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1680 5150 1 0 {name=l306 sig_type=std_logic lab=VBCF}
T {cascode bias filter} 1640 5180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5440 0 0 {name=CBC w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 5410 3 0 {name=l307 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 0 5470 1 0 {name=l308 sig_type=std_logic lab=VSSA}
T {cascode bias filter, about 2 pF} -40 5500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 5440 0 0 {name=MBYP3 w=4u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 5470 0 1 {name=l309 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 400 5440 0 0 {name=l310 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 440 5410 0 1 {name=l311 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 440 5440 0 1 {name=l312 sig_type=std_logic lab=VDDA}
T {bypasses the cascode filter while FILT_H is low} 380 5500 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 6080 0 0 {name=MRP w=160u l=1u ng=32 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 6110 0 1 {name=l313 sig_type=std_logic lab=VR}
C {lab_pin.sym} -20 6080 0 0 {name=l314 sig_type=std_logic lab=VR}
C {lab_pin.sym} 20 6050 0 1 {name=l315 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 6080 0 1 {name=l316 sig_type=std_logic lab=VDDA}
T {replica of M1 at 1/7.5 of its current density, so VDDA minus X follows the source-gate voltage of M1} -40 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6080 0 0 {name=MSLY w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 6110 0 1 {name=l317 sig_type=std_logic lab=Y}
C {lab_pin.sym} 400 6080 0 0 {name=l318 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 440 6050 0 1 {name=l319 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 6080 0 1 {name=l320 sig_type=std_logic lab=VDDA}
T {holds the mirror gate at VDDA in sleep} 380 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 6080 0 0 {name=MSLCU w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 6110 0 1 {name=l321 sig_type=std_logic lab=CU}
C {lab_pin.sym} 820 6080 0 0 {name=l322 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 6050 0 1 {name=l323 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 6080 0 1 {name=l324 sig_type=std_logic lab=VDDA}
T {array drain to VDDA in sleep} 800 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 6080 0 0 {name=MSLC3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 6110 0 1 {name=l325 sig_type=std_logic lab=C3}
C {lab_pin.sym} 1240 6080 0 0 {name=l326 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1280 6050 0 1 {name=l327 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 6080 0 1 {name=l328 sig_type=std_logic lab=VDDA}
T {array drain to VDDA in sleep} 1220 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 6080 0 0 {name=MSLC2 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 6110 0 1 {name=l329 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1660 6080 0 0 {name=l330 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1700 6050 0 1 {name=l331 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 6080 0 1 {name=l332 sig_type=std_logic lab=VDDA}
T {array drain to VDDA in sleep} 1640 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 6400 0 0 {name=MSLC1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 6430 0 1 {name=l333 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 6400 0 0 {name=l334 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 20 6370 0 1 {name=l335 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 6400 0 1 {name=l336 sig_type=std_logic lab=VDDA}
T {array drain to VDDA in sleep} -40 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 6400 0 0 {name=MSLC0 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 6430 0 1 {name=l337 sig_type=std_logic lab=C0}
C {lab_pin.sym} 400 6400 0 0 {name=l338 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 440 6370 0 1 {name=l339 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 6400 0 1 {name=l340 sig_type=std_logic lab=VDDA}
T {array drain to VDDA in sleep} 380 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 6400 0 0 {name=MENP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 6430 0 1 {name=l341 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 6400 0 0 {name=l342 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 6370 0 1 {name=l343 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 6400 0 1 {name=l344 sig_type=std_logic lab=VDDA}
T {complement of BIAS_EN_H} 800 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 6400 0 0 {name=MENN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 6370 0 1 {name=l345 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1240 6400 0 0 {name=l346 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1280 6430 0 1 {name=l347 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 6400 0 1 {name=l348 sig_type=std_logic lab=VSSA}
T {complement of BIAS_EN_H} 1220 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 6400 0 0 {name=MSLD w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 6370 0 1 {name=l349 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1660 6400 0 0 {name=l350 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1700 6430 0 1 {name=l351 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 6400 0 1 {name=l352 sig_type=std_logic lab=VSSA}
T {N1 to VSSA in sleep} 1640 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7040 0 0 {name=MSLB w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 7070 0 1 {name=l353 sig_type=std_logic lab=VB2}
C {lab_pin.sym} -20 7040 0 0 {name=l354 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 20 7010 0 1 {name=l355 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 7040 0 1 {name=l356 sig_type=std_logic lab=VDDA}
T {replica line to VDDA in sleep, turns M2 and the cascodes off} -40 7100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 7680 0 0 {name=MSLR w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 7710 0 1 {name=l357 sig_type=std_logic lab=VR}
C {lab_pin.sym} -20 7680 0 0 {name=l358 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 20 7650 0 1 {name=l359 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 7680 0 1 {name=l360 sig_type=std_logic lab=VDDA}
T {replica node to VDDA in sleep, between two diodes without current} -40 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 8320 0 0 {name=MSLG0 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 8350 0 1 {name=l361 sig_type=std_logic lab=GC0}
C {lab_pin.sym} -20 8320 0 0 {name=l362 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 20 8290 0 1 {name=l363 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 8320 0 1 {name=l364 sig_type=std_logic lab=VDDA}
T {cascode gate to VDDA in sleep; the NMOS gain switch alone stops a threshold short of it} -40 8380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 8320 0 0 {name=MSLG1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 8350 0 1 {name=l365 sig_type=std_logic lab=GC1}
C {lab_pin.sym} 400 8320 0 0 {name=l366 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 440 8290 0 1 {name=l367 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 8320 0 1 {name=l368 sig_type=std_logic lab=VDDA}
T {cascode gate to VDDA in sleep; the NMOS gain switch alone stops a threshold short of it} 380 8380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 8320 0 0 {name=MSLG2 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 8350 0 1 {name=l369 sig_type=std_logic lab=GC2}
C {lab_pin.sym} 820 8320 0 0 {name=l370 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 8290 0 1 {name=l371 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 8320 0 1 {name=l372 sig_type=std_logic lab=VDDA}
T {cascode gate to VDDA in sleep; the NMOS gain switch alone stops a threshold short of it} 800 8380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 8320 0 0 {name=MSLG3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 8350 0 1 {name=l373 sig_type=std_logic lab=GC3}
C {lab_pin.sym} 1240 8320 0 0 {name=l374 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1280 8290 0 1 {name=l375 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 8320 0 1 {name=l376 sig_type=std_logic lab=VDDA}
T {cascode gate to VDDA in sleep; the NMOS gain switch alone stops a threshold short of it} 1220 8380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 8640 0 0 {name=MBYPN w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 8610 0 1 {name=l377 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -20 8640 0 0 {name=l378 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 20 8670 0 1 {name=l379 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 20 8640 0 1 {name=l380 sig_type=std_logic lab=VSSA}
T {with MBYP3, passes the cascode line at about 0.95 V, which the PMOS alone cannot at slow_cold} -40 8700 0 0 0.2 0.2 {}
