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
C {ipin.sym} -600 160 0 0 {name=p5 lab=BIAS_EN_H}
C {opin.sym} -600 200 0 0 {name=p6 lab=FAST}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 280 0 0 {name=p8 lab=VSSA}
T {BIAS} -40 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB w=8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {bias diode, 10 uA} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNT w=40u l=2u ng=20 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {amplifier tail 50 uA} 380 60 0 0 0.2 0.2 {}
T {DC SERVO} -40 440 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MNS w=17.6u l=2u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 530 0 1 {name=l9 sig_type=std_logic lab=STAIL}
C {lab_pin.sym} -20 560 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 590 0 1 {name=l11 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 560 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {servo tail 22 uA, so that 5 x 11 uA meets the copy at tt} -40 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 560 0 0 {name=RSA w=0.5u l=14u b=2 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 530 3 0 {name=l13 sig_type=std_logic lab=SA}
C {lab_pin.sym} 420 590 1 0 {name=l14 sig_type=std_logic lab=STAIL}
T {degeneration 22k, loop gain about 10} 380 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 560 0 0 {name=RSB w=0.5u l=14u b=2 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 530 3 0 {name=l15 sig_type=std_logic lab=SB}
C {lab_pin.sym} 840 590 1 0 {name=l16 sig_type=std_logic lab=STAIL}
T {degeneration 22k} 800 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 560 0 0 {name=MSA w=4u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 530 0 1 {name=l17 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1240 560 0 0 {name=l18 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1280 590 0 1 {name=l19 sig_type=std_logic lab=SA}
C {lab_pin.sym} 1280 560 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {senses IF} 1220 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 560 0 0 {name=MSB w=4u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 530 0 1 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1660 560 0 0 {name=l22 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 1700 590 0 1 {name=l23 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1700 560 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {senses the return, feeds the source diode} 1640 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=MPDA w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 850 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 880 0 0 {name=l26 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 910 0 1 {name=l27 sig_type=std_logic lab=DA}
C {lab_pin.sym} 20 880 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {dummy diode, equal drain voltages in the pair} -40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 880 0 0 {name=MPD w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 850 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 880 0 0 {name=l30 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 910 0 1 {name=l31 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 880 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {source diode, long for low noise} 380 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 880 0 0 {name=MSP w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 850 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 880 0 0 {name=l34 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 910 0 1 {name=l35 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 880 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {source off in sleep} 800 940 0 0 0.2 0.2 {}
T {CELL SOURCE} -40 1320 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1440 0 0 {name=RF w=0.5u l=66u b=9 body=VSSA model=rhigh spiceprefix=X m=1}
C {lab_pin.sym} 0 1410 3 0 {name=l37 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 1470 1 0 {name=l38 sig_type=std_logic lab=PG}
T {gate filter, about 1.8M} -40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1440 0 0 {name=MSW w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1410 0 1 {name=l39 sig_type=std_logic lab=PG}
C {lab_pin.sym} 400 1440 0 0 {name=l40 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 440 1470 0 1 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 1440 0 1 {name=l42 sig_type=std_logic lab=VDDA}
T {fast servo while FILT_H low} 380 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1440 0 0 {name=CF w=36u l=36u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 1410 3 0 {name=l43 sig_type=std_logic lab=PG}
C {lab_pin.sym} 840 1470 1 0 {name=l44 sig_type=std_logic lab=VDDA}
T {gate filter 2 pF, servo crossover near 0.3 MHz} 800 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 1440 0 0 {name=MPS w=20u l=4u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1410 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 1440 0 0 {name=l46 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1280 1470 0 1 {name=l47 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1280 1440 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {five times the diode, about 55 uA into IF} 1220 1500 0 0 0.2 0.2 {}
T {RETURN FOLLOWER} -40 1880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MNF w=8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1970 0 1 {name=l49 sig_type=std_logic lab=NF}
C {lab_pin.sym} -20 2000 0 0 {name=l50 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 2030 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 2000 0 1 {name=l52 sig_type=std_logic lab=VSSA}
T {follower reference 10 uA} -40 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2000 0 0 {name=MPFD w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1970 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 2000 0 0 {name=l54 sig_type=std_logic lab=NF}
C {lab_pin.sym} 440 2030 0 1 {name=l55 sig_type=std_logic lab=NF}
C {lab_pin.sym} 440 2000 0 1 {name=l56 sig_type=std_logic lab=VDDA}
T {follower bias diode} 380 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2000 0 0 {name=MSPF w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1970 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 2000 0 0 {name=l58 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 860 2030 0 1 {name=l59 sig_type=std_logic lab=NF}
C {lab_pin.sym} 860 2000 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {follower bias off in sleep} 800 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2000 0 0 {name=MPFS w=8u l=4u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1970 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 2000 0 0 {name=l62 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1280 2030 0 1 {name=l63 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 1280 2000 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {follower bias 20 uA, well above R1's current} 1220 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 2000 0 0 {name=MPF w=16u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 1970 0 1 {name=l65 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 1660 2000 0 0 {name=l66 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 1700 2030 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1700 2000 0 1 {name=l68 sig_type=std_logic lab=NDC}
T {DC return for IF} 1640 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2320 0 0 {name=CDC w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 2290 3 0 {name=l69 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 0 2350 1 0 {name=l70 sig_type=std_logic lab=VSSA}
T {holds NDC through large pulses} -40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2320 0 0 {name=MPCS w=8u l=4u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 2290 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 400 2320 0 0 {name=l72 sig_type=std_logic lab=NF}
C {lab_pin.sym} 440 2350 0 1 {name=l73 sig_type=std_logic lab=NC}
C {lab_pin.sym} 440 2320 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {cascode line bias 20 uA, as the return} 380 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 2320 0 0 {name=MPC w=16u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 2290 0 1 {name=l75 sig_type=std_logic lab=NC}
C {lab_pin.sym} 820 2320 0 0 {name=l76 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 860 2350 0 1 {name=l77 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 2320 0 1 {name=l78 sig_type=std_logic lab=NC}
T {cascode line, a copy of the return} 800 2380 0 0 0.2 0.2 {}
T {RC CELL AND CR} -40 2760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2880 0 0 {name=MSR w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 2850 0 1 {name=l79 sig_type=std_logic lab=NDC}
C {lab_pin.sym} -20 2880 0 0 {name=l80 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 20 2910 0 1 {name=l81 sig_type=std_logic lab=IF}
C {lab_pin.sym} 20 2880 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {IF to its return in sleep only} -40 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 2880 0 0 {name=R1 w=0.5u l=30u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 420 2850 3 0 {name=l83 sig_type=std_logic lab=IF}
C {lab_pin.sym} 420 2910 1 0 {name=l84 sig_type=std_logic lab=NDC}
T {DC return, sets the long integrator} 380 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2880 0 0 {name=C1 w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 2850 3 0 {name=l85 sig_type=std_logic lab=IF}
C {lab_pin.sym} 840 2910 1 0 {name=l86 sig_type=std_logic lab=VSSA}
T {integrator} 800 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2880 0 0 {name=CC w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1260 2850 3 0 {name=l87 sig_type=std_logic lab=IF}
C {lab_pin.sym} 1260 2910 1 0 {name=l88 sig_type=std_logic lab=CA}
T {differentiator} 1220 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 2880 0 0 {name=RS w=0.5u l=15u b=4 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 1680 2850 3 0 {name=l89 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1680 2910 1 0 {name=l90 sig_type=std_logic lab=SUM}
T {differentiator, tau with CC} 1640 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=RFB w=0.5u l=112u b=9 body=VSSA model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 0 3170 3 0 {name=l91 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 0 3230 1 0 {name=l92 sig_type=std_logic lab=SUM}
T {feedback, gain} -40 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 3200 0 0 {name=CFB w=4.8u l=4.8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 3170 3 0 {name=l93 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 420 3230 1 0 {name=l94 sig_type=std_logic lab=SUM}
T {integrator, tau with RFB} 380 3260 0 0 0.2 0.2 {}
T {AMPLIFIER} -40 3640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3760 0 0 {name=M1 w=40u l=0.5u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 3730 0 1 {name=l95 sig_type=std_logic lab=FAST}
C {lab_pin.sym} -20 3760 0 0 {name=l96 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 20 3790 0 1 {name=l97 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 3760 0 1 {name=l98 sig_type=std_logic lab=VSSA}
T {input pair, near weak inversion for gm} -40 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3760 0 0 {name=M2 w=40u l=0.5u ng=8 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 3730 0 1 {name=l99 sig_type=std_logic lab=D2}
C {lab_pin.sym} 400 3760 0 0 {name=l100 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 440 3790 0 1 {name=l101 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 440 3760 0 1 {name=l102 sig_type=std_logic lab=VSSA}
T {input pair} 380 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 3760 0 0 {name=M3 w=6u l=0.8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 3730 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 3760 0 0 {name=l104 sig_type=std_logic lab=MG}
C {lab_pin.sym} 860 3790 0 1 {name=l105 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 860 3760 0 1 {name=l106 sig_type=std_logic lab=VDDA}
T {mirror load} 800 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3760 0 0 {name=M4 w=6u l=0.8u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 3730 0 1 {name=l107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1240 3760 0 0 {name=l108 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1280 3790 0 1 {name=l109 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1280 3760 0 1 {name=l110 sig_type=std_logic lab=VDDA}
T {mirror load} 1220 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3760 0 0 {name=MC2 w=20u l=0.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 3730 0 1 {name=l111 sig_type=std_logic lab=MG}
C {lab_pin.sym} 1660 3760 0 0 {name=l112 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1700 3790 0 1 {name=l113 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1700 3760 0 1 {name=l114 sig_type=std_logic lab=VSSA}
T {cascode on its own line, holds D2 near the output baseline} 1640 3820 0 0 0.2 0.2 {}
T {FOLLOWER THROUGH THE WAKE} -40 4200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4320 0 0 {name=MIP w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 4290 0 1 {name=l115 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -20 4320 0 0 {name=l116 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 20 4350 0 1 {name=l117 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 20 4320 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {inverter} -40 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 4320 0 0 {name=MIN w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 4290 0 1 {name=l119 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 400 4320 0 0 {name=l120 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 440 4350 0 1 {name=l121 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 4320 0 1 {name=l122 sig_type=std_logic lab=VSSA}
T {inverter} 380 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 4320 0 0 {name=MSF w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 4290 0 1 {name=l123 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 820 4320 0 0 {name=l124 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 860 4350 0 1 {name=l125 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 860 4320 0 1 {name=l126 sig_type=std_logic lab=VSSA}
T {amplifier a follower until FILT_H} 800 4380 0 0 0.2 0.2 {}
T {WIRES} -40 4760 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 4880 0 0 {name=CP1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 4850 3 0 {name=l127 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 0 4910 1 0 {name=l128 sig_type=std_logic lab=VSSA}
T {summing node wire} -40 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 4880 0 0 {name=CP2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 4850 3 0 {name=l129 sig_type=std_logic lab=IF}
C {lab_pin.sym} 420 4910 1 0 {name=l130 sig_type=std_logic lab=VSSA}
T {input wire} 380 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 4880 0 0 {name=CP3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 840 4850 3 0 {name=l131 sig_type=std_logic lab=PG}
C {lab_pin.sym} 840 4910 1 0 {name=l132 sig_type=std_logic lab=VSSA}
T {gate line} 800 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 4880 0 0 {name=CP4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 4850 3 0 {name=l133 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1260 4910 1 0 {name=l134 sig_type=std_logic lab=VSSA}
T {output wire} 1220 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2000 0 0 {name=MSN w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2120 1970 0 1 {name=l135 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 2080 2000 0 0 {name=l136 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 2120 2030 0 1 {name=l137 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 2120 2000 0 1 {name=l138 sig_type=std_logic lab=VDDA}
T {NDC, and IF through MSR, to VREFF in sleep} 2060 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2320 0 0 {name=MSC w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 2290 0 1 {name=l139 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 1240 2320 0 0 {name=l140 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1280 2350 0 1 {name=l141 sig_type=std_logic lab=NC}
C {lab_pin.sym} 1280 2320 0 1 {name=l142 sig_type=std_logic lab=VDDA}
T {cascode line to VREFF in sleep} 1220 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 4320 0 0 {name=MSZ w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 4290 0 1 {name=l143 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 1240 4320 0 0 {name=l144 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1280 4350 0 1 {name=l145 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1280 4320 0 1 {name=l146 sig_type=std_logic lab=VDDA}
T {FAST, and through MSF the summing node, at its baseline in sleep} 1220 4380 0 0 0.2 0.2 {}
