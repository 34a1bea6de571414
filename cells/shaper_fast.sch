v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IF}
C {iopin.sym} -600 40 0 0 {name=p2 lab=IB}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VREFF}
C {ipin.sym} -600 120 0 0 {name=p4 lab=FILT_H}
C {opin.sym} -600 160 0 0 {name=p5 lab=FAST}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB w=8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {bias diode, 2.5 uA per finger} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNT w=40u l=2u ng=20 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {tail 50 uA} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MNP w=8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=NP}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {pmos reference 10 uA, fast enough to slew the gate lines} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MCP w=8u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=NP}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSSA}
T {cascode, brings the reference drain near the diode voltage} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MPD w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {two long units, low gm/I for low noise} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=RF w=0.5u l=88u b=19 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 290 3 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 350 1 0 {name=l22 sig_type=std_logic lab=PG}
T {gate filter, about 900k} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 320 0 0 {name=MSW w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 350 0 1 {name=l23 sig_type=std_logic lab=PB}
C {lab_pin.sym} 400 320 0 0 {name=l24 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 440 290 0 1 {name=l25 sig_type=std_logic lab=PG}
C {lab_pin.sym} 440 320 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {shorts the filter while FILT_H low} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=CF w=26u l=26u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 290 3 0 {name=l27 sig_type=std_logic lab=PG}
C {lab_pin.sym} 840 350 1 0 {name=l28 sig_type=std_logic lab=VDDA}
T {gate filter, small enough to slew in 0.5 us} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MPS w=20u l=4u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l29 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1240 320 0 0 {name=l30 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 290 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 320 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {50 uA into IF, 10 units} 1220 380 0 0 0.2 0.2 {}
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
T {DC return for IF, weak inversion} -40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 640 0 0 {name=CDC w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 610 3 0 {name=l41 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 420 670 1 0 {name=l42 sig_type=std_logic lab=VSSA}
T {holds NDC through large pulses} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 640 0 0 {name=MSR w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 670 0 1 {name=l43 sig_type=std_logic lab=IF}
C {lab_pin.sym} 820 640 0 0 {name=l44 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 860 610 0 1 {name=l45 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 860 640 0 1 {name=l46 sig_type=std_logic lab=VDDA}
T {shorts the DC return while FILT_H low} 800 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 640 0 0 {name=R1 w=0.5u l=30u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1260 610 3 0 {name=l47 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1260 670 1 0 {name=l48 sig_type=std_logic lab=NDC}
T {DC return, sets the long integrator} 1220 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 640 0 0 {name=C1 w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1680 610 3 0 {name=l49 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1680 670 1 0 {name=l50 sig_type=std_logic lab=VSSA}
T {integrator} 1640 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 960 0 0 {name=CC w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 930 3 0 {name=l51 sig_type=std_logic lab=IF}
C {lab_pin.sym} 0 990 1 0 {name=l52 sig_type=std_logic lab=CA}
T {differentiator} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 960 0 0 {name=RS w=0.5u l=15u b=4 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 930 3 0 {name=l53 sig_type=std_logic lab=CA}
C {lab_pin.sym} 420 990 1 0 {name=l54 sig_type=std_logic lab=SUM}
T {differentiator, tau with CC} 380 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 960 0 0 {name=RFB w=0.5u l=112u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 930 3 0 {name=l55 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 840 990 1 0 {name=l56 sig_type=std_logic lab=SUM}
T {feedback, gain} 800 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 960 0 0 {name=CFB w=4.8u l=4.8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 930 3 0 {name=l57 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1260 990 1 0 {name=l58 sig_type=std_logic lab=SUM}
T {integrator, tau with RFB} 1220 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 960 0 0 {name=M1 w=40u l=0.5u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 930 0 1 {name=l59 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1660 960 0 0 {name=l60 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1700 990 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1700 960 0 1 {name=l62 sig_type=std_logic lab=VSSA}
T {input pair, near weak inversion for gm} 1640 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=M2 w=40u l=0.5u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1250 0 1 {name=l63 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 1280 0 0 {name=l64 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 20 1310 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 1280 0 1 {name=l66 sig_type=std_logic lab=VSSA}
T {input pair} -40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1280 0 0 {name=M3 w=6u l=0.8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1310 0 1 {name=l67 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 400 1280 0 0 {name=l68 sig_type=std_logic lab=MG}
C {lab_pin.sym} 440 1250 0 1 {name=l69 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1280 0 1 {name=l70 sig_type=std_logic lab=VDDA}
T {mirror load} 380 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1280 0 0 {name=M4 w=6u l=0.8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1310 0 1 {name=l71 sig_type=std_logic lab=MG}
C {lab_pin.sym} 820 1280 0 0 {name=l72 sig_type=std_logic lab=MG}
C {lab_pin.sym} 860 1250 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 1280 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {mirror load} 800 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1280 0 0 {name=MC2 w=20u l=0.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1250 0 1 {name=l75 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1240 1280 0 0 {name=l76 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 1280 1310 0 1 {name=l77 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1280 1280 0 1 {name=l78 sig_type=std_logic lab=VSSA}
T {cascode from NDC, holds D2 near the output baseline against pair offset} 1220 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1280 0 0 {name=CP1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 1250 3 0 {name=l79 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1680 1310 1 0 {name=l80 sig_type=std_logic lab=VSSA}
T {summing node wire} 1640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CP2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 1570 3 0 {name=l81 sig_type=std_logic lab=IF}
C {lab_pin.sym} 0 1630 1 0 {name=l82 sig_type=std_logic lab=VSSA}
T {input wire} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1600 0 0 {name=CP3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 1570 3 0 {name=l83 sig_type=std_logic lab=PG}
C {lab_pin.sym} 420 1630 1 0 {name=l84 sig_type=std_logic lab=VSSA}
T {gate line} 380 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1600 0 0 {name=CP4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 1570 3 0 {name=l85 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 840 1630 1 0 {name=l86 sig_type=std_logic lab=VSSA}
T {output wire} 800 1660 0 0 0.2 0.2 {}
