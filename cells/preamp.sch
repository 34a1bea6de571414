v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -760 -80 -440 500 {dash=8 fill=0}
T {PORTS} -740 -65 0 0 0.4 0.4 {}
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
C {sg13g2_pr/rppd.sym} -230 90 0 0 {name=RIN w=2u l=0.9u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {damps the input loop against 20
pF, about 150 ohm} -105 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 330 0 0 {name=M2 w=300u l=0.4u ng=30 model=sg13_hv_pmos spiceprefix=X m=1}
T {common gate of the input loop,
moderate inversion for gm} -135 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3130 2820 0 0 {name=MCLAMP w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {holds IN at VDDA in sleep} 3245 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 120 0 0 {name=MU1 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {mirror unit, I_B/8, strong
inversion, Vov about 0.3 V} 795 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1010 120 0 0 {name=MU2 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1190 120 0 0 {name=MU3 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 120 0 0 {name=MU4 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 120 0 0 {name=MU5 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1750 120 0 0 {name=MU6 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1930 120 0 0 {name=MU7 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 120 0 0 {name=MU8 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 330 0 0 {name=MU9 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 330 0 0 {name=MU10 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 330 0 0 {name=MU11 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 330 0 0 {name=MU12 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 330 0 0 {name=MU13 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 330 0 0 {name=MU14 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1790 330 0 0 {name=MU15 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1970 330 0 0 {name=MU16 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 540 0 0 {name=MU17 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 540 0 0 {name=MU18 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 540 0 0 {name=MU19 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 540 0 0 {name=MU20 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 540 0 0 {name=MU21 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 540 0 0 {name=MU22 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1790 540 0 0 {name=MU23 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1970 540 0 0 {name=MU24 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 680 750 0 0 {name=MU25 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 750 0 0 {name=MU26 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 750 0 0 {name=MU27 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1230 750 0 0 {name=MU28 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 750 0 0 {name=MU29 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 750 0 0 {name=MU30 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1790 750 0 0 {name=MU31 w=10u l=1u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 1170 0 0 {name=MCU w=400u l=0.4u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
T {unity cascode, wide so its Vsg
barely moves at the full-scale
peak} -83 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 1170 0 0 {name=MC3 w=400u l=0.4u ng=20 model=sg13_hv_pmos spiceprefix=X m=1}
T {branch 8 cascode, switched at its
gate} 347 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 630 1170 0 0 {name=MC2 w=200u l=0.4u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
T {branch 4 cascode} 797 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1170 0 0 {name=MC1 w=100u l=0.4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
T {branch 2 cascode} 1147 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 1170 0 0 {name=MC0 w=50u l=0.4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
T {branch 1 cascode} 1507 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 1590 0 0 {name=MSW0 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {passes the cascode bias when the
bit is set} 1277 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 1350 0 0 {name=MOFF0 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode off when the bit is clear} 1225 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1590 0 0 {name=MSW1 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {passes the cascode bias when the
bit is set} 827 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1350 0 0 {name=MOFF1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode off when the bit is clear} 775 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1590 0 0 {name=MSW2 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {passes the cascode bias when the
bit is set} 367 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1350 0 0 {name=MOFF2 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode off when the bit is clear} 315 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 1590 0 0 {name=MSW3 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {passes the cascode bias when the
bit is set} -83 1565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -250 1350 0 0 {name=MOFF3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode off when the bit is clear} -135 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1170 0 0 {name=MN1A w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {N1 unit, I_B/6, wide for the
full-scale peak} 1915 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1170 0 0 {name=MN1B w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 1170 0 0 {name=MFA w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {fast copy x1} 2435 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1170 0 0 {name=MFB w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 1170 0 0 {name=MS w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {slow copy x1/2} 2875 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1950 0 0 {name=MB w=16u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {reference diode for 40 uA, fast
charge of the sink lines at wake} 1987 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1840 2190 0 0 {name=RB w=2u l=67u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {0.35 V degeneration at 40 uA,
leaves the pedestal sinks
saturated at D1} 1965 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2550 1950 0 0 {name=RF w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {line filter, about 200 kohm, 400
kHz with 2 pF} 2675 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2550 2190 0 0 {name=CF w=36u l=36u model=cap_cmim spiceprefix=X m=1}
T {line filter, about 2 pF} 2640 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2970 1950 0 0 {name=MBYP w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {bypasses the filter while FILT_H
is low} 3137 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3440 1950 0 0 {name=MINVP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {complement of FILT_H} 3555 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 2190 0 0 {name=MINVN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 570 0 0 {name=MSY w=60u l=4u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
T {I_B sink at M1 gate, degenerated
for noise} -83 545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -230 810 0 0 {name=RSY w=4u l=36u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {0.35 V at 150 uA} -105 785 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3050 1170 0 0 {name=MPU w=40u l=4u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
T {removes 2/3 of the unity standing
current} 3217 1145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3070 1410 0 0 {name=RPU w=3u l=40u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {0.35 V at 100 uA} 3195 1385 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 2190 0 0 {name=MP3 w=60u l=4u ng=6 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal of branch 8} -83 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -230 2430 0 0 {name=RP3 w=4u l=36u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 1950 0 0 {name=MPS3 w=15u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal switch} -83 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 2190 0 0 {name=MP2 w=30u l=4u ng=3 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal of branch 4} 307 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 2430 0 0 {name=RP2 w=2u l=36u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 1950 0 0 {name=MPS2 w=7u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal switch} 307 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 2190 0 0 {name=MP1 w=16u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal of branch 2} 697 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 2430 0 0 {name=RP1 w=1u l=37u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 530 1950 0 0 {name=MPS1 w=4u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal switch} 697 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 910 2190 0 0 {name=MP0 w=8u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal of branch 1} 1077 2165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 930 2430 0 0 {name=RP0 w=0.5u l=37u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 910 1950 0 0 {name=MPS0 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {pedestal switch} 1077 1925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 3030 0 0 {name=MR2 w=80u l=0.4u ng=8 model=sg13_hv_pmos spiceprefix=X m=1}
T {replica of M2 at its current
density, 40 uA} 1445 3005 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 3270 0 0 {name=RRC w=2u l=85u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {output cascodes 0.45 V under VB2,
keeps the copies saturated at the
full-scale peak at fast_hot} 1475 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1330 3510 0 0 {name=MRS w=16u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {replica sink, 40 uA, slews the
cascode lines at wake} 1497 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1350 3750 0 0 {name=RRS w=2u l=67u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 2050 3270 0 0 {name=RB2 w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {VB2 noise filter, about 200 kohm} 2175 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2050 3510 0 0 {name=CB2 w=36u l=36u model=cap_cmim spiceprefix=X m=1}
T {VB2 noise filter, about 2 pF} 2140 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 3270 0 0 {name=MBYP2 w=4u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {bypasses the VB2 filter while
FILT_H is low, PMOS because VB2
sits near VDDA in sleep} 2647 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 970 3510 0 0 {name=RBC w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {cascode bias filter} 1095 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 970 3750 0 0 {name=CBC w=36u l=36u model=cap_cmim spiceprefix=X m=1}
T {cascode bias filter, about 2 pF} 1060 3725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -230 3510 0 0 {name=MBYP3 w=4u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {bypasses the cascode filter while
FILT_H is low} -63 3485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1330 2790 0 0 {name=MRP w=160u l=1u ng=32 model=sg13_hv_pmos spiceprefix=X m=1}
T {replica of M1 at 1/7.5 of its
current density, so VDDA minus X
follows the source-gate voltage of
M1} 1445 2765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 2820 0 0 {name=MSLY w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {holds the mirror gate at VDDA in
sleep} 3565 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3810 2820 0 0 {name=MSLCU w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {array drain to VDDA in sleep} 3925 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4160 2820 0 0 {name=MSLC3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {array drain to VDDA in sleep} 4275 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 2820 0 0 {name=MSLC2 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {array drain to VDDA in sleep} 4615 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4840 2820 0 0 {name=MSLC1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {array drain to VDDA in sleep} 4955 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5180 2820 0 0 {name=MSLC0 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {array drain to VDDA in sleep} 5295 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4620 3030 0 0 {name=MENP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {complement of BIAS_EN_H} 4735 3005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 3270 0 0 {name=MENN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {complement of BIAS_EN_H} 4735 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4960 3030 0 0 {name=MSLD w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {N1 to VSSA in sleep} 5075 3005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5520 2820 0 0 {name=MSLB w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {replica line to VDDA in sleep,
turns M2 and the cascodes off} 5635 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5870 2820 0 0 {name=MSLR w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {replica node to VDDA in sleep,
between two diodes without current} 5985 2795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4250 3030 0 0 {name=MSLG0 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode gate to VDDA in sleep; the
NMOS gain switch alone stops a
threshold short of it} 4365 3005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3870 3030 0 0 {name=MSLG1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode gate to VDDA in sleep; the
NMOS gain switch alone stops a
threshold short of it} 3985 3005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 3030 0 0 {name=MSLG2 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode gate to VDDA in sleep; the
NMOS gain switch alone stops a
threshold short of it} 3615 3005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3130 3030 0 0 {name=MSLG3 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {cascode gate to VDDA in sleep; the
NMOS gain switch alone stops a
threshold short of it} 3245 3005 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 3510 0 0 {name=MBYPN w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {with MBYP3, passes the cascode
line at about 0.95 V, which the
PMOS alone cannot at slow_cold} 407 3485 0 0 0.2 0.2 {}
B 4 -360 -80 500 920 {dash=8 fill=0}
T {INPUT LOOP} -340 -65 0 0 0.4 0.4 {}
B 4 580 -80 2270 860 {dash=8 fill=0}
T {MIRROR ARRAY} 600 -65 0 0 0.4 0.4 {}
B 4 -360 1000 1640 1700 {dash=8 fill=0}
T {GAIN BRANCHES} -340 1015 0 0 0.4 0.4 {}
B 4 1720 1000 3790 1520 {dash=8 fill=0}
T {N1 AND COPIES} 1740 1015 0 0 0.4 0.4 {}
B 4 -360 1780 1660 2540 {dash=8 fill=0}
T {PEDESTAL SINKS} -340 1795 0 0 0.4 0.4 {}
B 4 1740 1780 3700 2300 {dash=8 fill=0}
T {SINK BIAS AND FILTER} 1760 1795 0 0 0.4 0.4 {}
B 4 -360 2620 2860 3860 {dash=8 fill=0}
T {REPLICA BIAS AND CASCODE LINE FILTERS} -340 2635 0 0 0.4 0.4 {}
B 4 2940 2620 6210 3380 {dash=8 fill=0}
T {SLEEP SWITCHES} 2960 2635 0 0 0.4 0.4 {}
N -230 120 -230 300 {lab=X}
N -230 360 -230 540 {lab=Y}
N -230 600 -230 780 {lab=SY}
N -230 330 -230 300 {lab=X}
N -230 60 -230 30 {lab=IN}
N -230 570 -150 570 {lab=VSSA}
N -230 840 -230 870 {lab=VSSA}
C {lab_pin.sym} -230 30 0 1 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -230 210 0 1 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} -230 450 0 1 {name=l3 sig_type=std_logic lab=Y}
C {lab_pin.sym} -270 330 0 0 {name=l4 sig_type=std_logic lab=VB2F}
C {lab_pin.sym} -230 690 0 1 {name=l5 sig_type=std_logic lab=SY}
C {lab_pin.sym} -270 570 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -150 570 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -230 870 0 1 {name=l8 sig_type=std_logic lab=VSSA}
N 700 120 700 90 {lab=VDDA}
N 1030 120 1030 90 {lab=VDDA}
N 1210 120 1210 90 {lab=VDDA}
N 1400 120 1400 90 {lab=VDDA}
N 1580 120 1580 90 {lab=VDDA}
N 1770 120 1770 90 {lab=VDDA}
N 1950 120 1950 90 {lab=VDDA}
N 2140 120 2140 90 {lab=VDDA}
N 700 330 700 300 {lab=VDDA}
N 880 330 880 300 {lab=VDDA}
N 1070 330 1070 300 {lab=VDDA}
N 1250 330 1250 300 {lab=VDDA}
N 1440 330 1440 300 {lab=VDDA}
N 1620 330 1620 300 {lab=VDDA}
N 1810 330 1810 300 {lab=VDDA}
N 1990 330 1990 300 {lab=VDDA}
N 700 540 700 510 {lab=VDDA}
N 880 540 880 510 {lab=VDDA}
N 1070 540 1070 510 {lab=VDDA}
N 1250 540 1250 510 {lab=VDDA}
N 1440 540 1440 510 {lab=VDDA}
N 1620 540 1620 510 {lab=VDDA}
N 1810 540 1810 510 {lab=VDDA}
N 1990 540 1990 510 {lab=VDDA}
N 700 750 700 720 {lab=VDDA}
N 880 750 880 720 {lab=VDDA}
N 1070 750 1070 720 {lab=VDDA}
N 1250 750 1250 720 {lab=VDDA}
N 1440 750 1440 720 {lab=VDDA}
N 1620 750 1620 720 {lab=VDDA}
N 1810 750 1810 720 {lab=VDDA}
N 700 150 700 180 {lab=X}
N 1030 150 1030 180 {lab=X}
N 1210 150 1210 180 {lab=X}
N 1400 150 1400 180 {lab=X}
N 1580 150 1580 180 {lab=X}
N 1770 150 1770 180 {lab=X}
N 1950 150 1950 180 {lab=X}
N 2140 150 2140 180 {lab=X}
N 700 180 1030 180 {lab=X}
N 1030 180 1210 180 {lab=X}
N 1210 180 1400 180 {lab=X}
N 1400 180 1580 180 {lab=X}
N 1580 180 1770 180 {lab=X}
N 1770 180 1950 180 {lab=X}
N 1950 180 2140 180 {lab=X}
N 700 360 700 390 {lab=CU}
N 880 360 880 390 {lab=CU}
N 1070 360 1070 390 {lab=CU}
N 1250 360 1250 390 {lab=CU}
N 1440 360 1440 390 {lab=CU}
N 1620 360 1620 390 {lab=CU}
N 1810 360 1810 390 {lab=CU}
N 1990 360 1990 390 {lab=CU}
N 700 390 880 390 {lab=CU}
N 880 390 1070 390 {lab=CU}
N 1070 390 1250 390 {lab=CU}
N 1250 390 1440 390 {lab=CU}
N 1440 390 1620 390 {lab=CU}
N 1620 390 1810 390 {lab=CU}
N 1810 390 1990 390 {lab=CU}
N 700 570 700 600 {lab=C3}
N 880 570 880 600 {lab=C3}
N 1070 570 1070 600 {lab=C3}
N 1250 570 1250 600 {lab=C3}
N 1440 570 1440 600 {lab=C3}
N 1620 570 1620 600 {lab=C3}
N 1810 570 1810 600 {lab=C3}
N 1990 570 1990 600 {lab=C3}
N 700 600 880 600 {lab=C3}
N 880 600 1070 600 {lab=C3}
N 1070 600 1250 600 {lab=C3}
N 1250 600 1440 600 {lab=C3}
N 1440 600 1620 600 {lab=C3}
N 1620 600 1810 600 {lab=C3}
N 1810 600 1990 600 {lab=C3}
N 700 780 700 810 {lab=C2}
N 880 780 880 810 {lab=C2}
N 1070 780 1070 810 {lab=C2}
N 1250 780 1250 810 {lab=C2}
N 700 810 880 810 {lab=C2}
N 880 810 1070 810 {lab=C2}
N 1070 810 1250 810 {lab=C2}
N 1440 780 1440 810 {lab=C1}
N 1620 780 1620 810 {lab=C1}
N 1440 810 1620 810 {lab=C1}
N 660 120 660 30 {lab=Y}
N 990 120 990 30 {lab=Y}
N 1170 120 1170 30 {lab=Y}
N 1360 120 1360 30 {lab=Y}
N 1540 120 1540 30 {lab=Y}
N 1730 120 1730 30 {lab=Y}
N 1910 120 1910 30 {lab=Y}
N 2100 120 2100 30 {lab=Y}
N 660 30 990 30 {lab=Y}
N 990 30 1170 30 {lab=Y}
N 1170 30 1360 30 {lab=Y}
N 1360 30 1540 30 {lab=Y}
N 1540 30 1730 30 {lab=Y}
N 1730 30 1910 30 {lab=Y}
N 1910 30 2100 30 {lab=Y}
N 660 330 660 240 {lab=Y}
N 840 330 840 240 {lab=Y}
N 1030 330 1030 240 {lab=Y}
N 1210 330 1210 240 {lab=Y}
N 1400 330 1400 240 {lab=Y}
N 1580 330 1580 240 {lab=Y}
N 1770 330 1770 240 {lab=Y}
N 1950 330 1950 240 {lab=Y}
N 660 240 840 240 {lab=Y}
N 840 240 1030 240 {lab=Y}
N 1030 240 1210 240 {lab=Y}
N 1210 240 1400 240 {lab=Y}
N 1400 240 1580 240 {lab=Y}
N 1580 240 1770 240 {lab=Y}
N 1770 240 1950 240 {lab=Y}
N 660 540 660 450 {lab=Y}
N 840 540 840 450 {lab=Y}
N 1030 540 1030 450 {lab=Y}
N 1210 540 1210 450 {lab=Y}
N 1400 540 1400 450 {lab=Y}
N 1580 540 1580 450 {lab=Y}
N 1770 540 1770 450 {lab=Y}
N 1950 540 1950 450 {lab=Y}
N 660 450 840 450 {lab=Y}
N 840 450 1030 450 {lab=Y}
N 1030 450 1210 450 {lab=Y}
N 1210 450 1400 450 {lab=Y}
N 1400 450 1580 450 {lab=Y}
N 1580 450 1770 450 {lab=Y}
N 1770 450 1950 450 {lab=Y}
N 660 750 660 660 {lab=Y}
N 840 750 840 660 {lab=Y}
N 1030 750 1030 660 {lab=Y}
N 1210 750 1210 660 {lab=Y}
N 1400 750 1400 660 {lab=Y}
N 1580 750 1580 660 {lab=Y}
N 1770 750 1770 660 {lab=Y}
N 660 660 840 660 {lab=Y}
N 840 660 1030 660 {lab=Y}
N 1030 660 1210 660 {lab=Y}
N 1210 660 1400 660 {lab=Y}
N 1400 660 1580 660 {lab=Y}
N 1580 660 1770 660 {lab=Y}
N 700 90 700 60 {lab=VDDA}
N 2140 180 2160 180 {lab=X}
N 640 30 660 30 {lab=Y}
N 1030 90 1030 60 {lab=VDDA}
N 1210 90 1210 60 {lab=VDDA}
N 1400 90 1400 60 {lab=VDDA}
N 1580 90 1580 60 {lab=VDDA}
N 1770 90 1770 60 {lab=VDDA}
N 1950 90 1950 60 {lab=VDDA}
N 2140 90 2140 60 {lab=VDDA}
N 700 300 700 270 {lab=VDDA}
N 1990 390 2010 390 {lab=CU}
N 640 240 660 240 {lab=Y}
N 880 300 880 270 {lab=VDDA}
N 1070 300 1070 270 {lab=VDDA}
N 1250 300 1250 270 {lab=VDDA}
N 1440 300 1440 270 {lab=VDDA}
N 1620 300 1620 270 {lab=VDDA}
N 1810 300 1810 270 {lab=VDDA}
N 1990 300 1990 270 {lab=VDDA}
N 700 510 700 480 {lab=VDDA}
N 1990 600 2010 600 {lab=C3}
N 640 450 660 450 {lab=Y}
N 880 510 880 480 {lab=VDDA}
N 1070 510 1070 480 {lab=VDDA}
N 1250 510 1250 480 {lab=VDDA}
N 1440 510 1440 480 {lab=VDDA}
N 1620 510 1620 480 {lab=VDDA}
N 1810 510 1810 480 {lab=VDDA}
N 1990 510 1990 480 {lab=VDDA}
N 700 720 700 690 {lab=VDDA}
N 1250 810 1270 810 {lab=C2}
N 640 660 660 660 {lab=Y}
N 880 720 880 690 {lab=VDDA}
N 1070 720 1070 690 {lab=VDDA}
N 1250 720 1250 690 {lab=VDDA}
N 1440 720 1440 690 {lab=VDDA}
N 1620 810 1640 810 {lab=C1}
N 1620 720 1620 690 {lab=VDDA}
N 1810 720 1810 690 {lab=VDDA}
N 1810 780 1810 810 {lab=C0}
C {lab_pin.sym} 700 60 0 1 {name=l9 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2160 180 0 1 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 30 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1030 60 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1210 60 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1400 60 0 1 {name=l14 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1580 60 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1770 60 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1950 60 0 1 {name=l17 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2140 60 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 270 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2010 390 0 1 {name=l20 sig_type=std_logic lab=CU}
C {lab_pin.sym} 640 240 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 270 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1070 270 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1250 270 0 1 {name=l24 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1440 270 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 270 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1810 270 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1990 270 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 480 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2010 600 0 1 {name=l30 sig_type=std_logic lab=C3}
C {lab_pin.sym} 640 450 0 0 {name=l31 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 480 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1070 480 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1250 480 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1440 480 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1620 480 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1810 480 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1990 480 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 690 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1270 810 0 1 {name=l40 sig_type=std_logic lab=C2}
C {lab_pin.sym} 640 660 0 0 {name=l41 sig_type=std_logic lab=Y}
C {lab_pin.sym} 880 690 0 1 {name=l42 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1070 690 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1250 690 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1440 690 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1640 810 0 1 {name=l46 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1620 690 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1810 690 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1810 810 0 1 {name=l49 sig_type=std_logic lab=C0}
N -230 1380 -230 1560 {lab=GC3}
N 220 1380 220 1560 {lab=GC2}
N 680 1380 680 1560 {lab=GC1}
N 1130 1380 1130 1560 {lab=GC0}
N -270 1350 -270 1590 {lab=G_H3}
N 180 1350 180 1590 {lab=G_H2}
N 640 1350 640 1590 {lab=G_H1}
N 1090 1350 1090 1590 {lab=G_H0}
N -230 1350 -230 1320 {lab=VDDA}
N 220 1350 220 1320 {lab=VDDA}
N 680 1350 680 1320 {lab=VDDA}
N 1130 1350 1130 1320 {lab=VDDA}
N -230 1200 -230 1230 {lab=D1}
N 200 1200 200 1230 {lab=D1}
N 650 1200 650 1230 {lab=D1}
N 1000 1200 1000 1230 {lab=D1}
N 1360 1200 1360 1230 {lab=D1}
N -230 1230 200 1230 {lab=D1}
N 200 1230 650 1230 {lab=D1}
N 650 1230 1000 1230 {lab=D1}
N 1000 1230 1360 1230 {lab=D1}
N -230 1620 -230 1650 {lab=VBCF}
N 220 1620 220 1650 {lab=VBCF}
N 680 1620 680 1650 {lab=VBCF}
N 1130 1620 1130 1650 {lab=VBCF}
N -230 1650 220 1650 {lab=VBCF}
N 220 1650 680 1650 {lab=VBCF}
N 680 1650 1130 1650 {lab=VBCF}
N -230 1140 -230 1110 {lab=CU}
N 1360 1230 1380 1230 {lab=D1}
N -230 1170 -150 1170 {lab=VDDA}
N 200 1140 200 1110 {lab=C3}
N 200 1170 280 1170 {lab=VDDA}
N 650 1140 650 1110 {lab=C2}
N 650 1170 730 1170 {lab=VDDA}
N 1000 1140 1000 1110 {lab=C1}
N 1000 1170 1080 1170 {lab=VDDA}
N 1360 1140 1360 1110 {lab=C0}
N 1360 1170 1440 1170 {lab=VDDA}
N -230 1320 -230 1290 {lab=VDDA}
N 1130 1650 1150 1650 {lab=VBCF}
N -230 1590 -150 1590 {lab=VSSA}
N 220 1320 220 1290 {lab=VDDA}
N 220 1590 300 1590 {lab=VSSA}
N 680 1320 680 1290 {lab=VDDA}
N 680 1590 760 1590 {lab=VSSA}
N 1130 1320 1130 1290 {lab=VDDA}
N 1130 1590 1210 1590 {lab=VSSA}
C {lab_pin.sym} -230 1110 0 1 {name=l50 sig_type=std_logic lab=CU}
C {lab_pin.sym} 1380 1230 0 1 {name=l51 sig_type=std_logic lab=D1}
C {lab_pin.sym} -270 1170 0 0 {name=l52 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} -150 1170 0 1 {name=l53 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 1110 0 1 {name=l54 sig_type=std_logic lab=C3}
C {lab_pin.sym} 160 1170 0 0 {name=l55 sig_type=std_logic lab=GC3}
C {lab_pin.sym} 280 1170 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 650 1110 0 1 {name=l57 sig_type=std_logic lab=C2}
C {lab_pin.sym} 610 1170 0 0 {name=l58 sig_type=std_logic lab=GC2}
C {lab_pin.sym} 730 1170 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1000 1110 0 1 {name=l60 sig_type=std_logic lab=C1}
C {lab_pin.sym} 960 1170 0 0 {name=l61 sig_type=std_logic lab=GC1}
C {lab_pin.sym} 1080 1170 0 1 {name=l62 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1360 1110 0 1 {name=l63 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1320 1170 0 0 {name=l64 sig_type=std_logic lab=GC0}
C {lab_pin.sym} 1440 1170 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -230 1290 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -230 1470 0 1 {name=l67 sig_type=std_logic lab=GC3}
C {lab_pin.sym} -270 1350 0 0 {name=l68 sig_type=std_logic lab=G_H3}
C {lab_pin.sym} 1150 1650 0 1 {name=l69 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} -150 1590 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 1290 0 1 {name=l71 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 1470 0 1 {name=l72 sig_type=std_logic lab=GC2}
C {lab_pin.sym} 180 1350 0 0 {name=l73 sig_type=std_logic lab=G_H2}
C {lab_pin.sym} 300 1590 0 1 {name=l74 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 680 1290 0 1 {name=l75 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 1470 0 1 {name=l76 sig_type=std_logic lab=GC1}
C {lab_pin.sym} 640 1350 0 0 {name=l77 sig_type=std_logic lab=G_H1}
C {lab_pin.sym} 760 1590 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1130 1290 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1130 1470 0 1 {name=l80 sig_type=std_logic lab=GC0}
C {lab_pin.sym} 1090 1350 0 0 {name=l81 sig_type=std_logic lab=G_H0}
C {lab_pin.sym} 1210 1590 0 1 {name=l82 sig_type=std_logic lab=VSSA}
N 3070 1200 3070 1380 {lab=SPU}
N 1820 1170 1820 1200 {lab=VSSA}
N 2160 1170 2160 1200 {lab=VSSA}
N 2340 1170 2340 1200 {lab=VSSA}
N 2600 1170 2600 1200 {lab=VSSA}
N 2780 1170 2780 1200 {lab=VSSA}
N 1820 1140 1820 1110 {lab=D1}
N 1780 1170 1780 1110 {lab=D1}
N 2160 1140 2160 1110 {lab=D1}
N 2120 1170 2120 1110 {lab=D1}
N 1780 1110 1820 1110 {lab=D1}
N 1820 1110 2120 1110 {lab=D1}
N 2120 1110 2160 1110 {lab=D1}
N 2340 1140 2340 1110 {lab=IF}
N 2600 1140 2600 1110 {lab=IF}
N 2340 1110 2600 1110 {lab=IF}
N 1780 1170 1780 1260 {lab=D1}
N 2120 1170 2120 1260 {lab=D1}
N 2300 1170 2300 1260 {lab=D1}
N 2560 1170 2560 1260 {lab=D1}
N 2740 1170 2740 1260 {lab=D1}
N 1780 1260 2120 1260 {lab=D1}
N 2120 1260 2300 1260 {lab=D1}
N 2300 1260 2560 1260 {lab=D1}
N 2560 1260 2740 1260 {lab=D1}
N 2160 1110 2180 1110 {lab=D1}
N 1820 1200 1820 1230 {lab=VSSA}
N 2160 1200 2160 1230 {lab=VSSA}
N 2600 1110 2620 1110 {lab=IF}
N 2340 1200 2340 1230 {lab=VSSA}
N 2600 1200 2600 1230 {lab=VSSA}
N 2780 1140 2780 1110 {lab=IS}
N 2780 1200 2780 1230 {lab=VSSA}
N 3070 1140 3070 1110 {lab=D1}
N 3070 1170 3150 1170 {lab=VSSA}
N 3070 1440 3070 1470 {lab=VSSA}
C {lab_pin.sym} 2180 1110 0 1 {name=l83 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1820 1230 0 1 {name=l84 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2160 1230 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2620 1110 0 1 {name=l86 sig_type=std_logic lab=IF}
C {lab_pin.sym} 2340 1230 0 1 {name=l87 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2600 1230 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2780 1110 0 1 {name=l89 sig_type=std_logic lab=IS}
C {lab_pin.sym} 2780 1230 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3070 1110 0 1 {name=l91 sig_type=std_logic lab=D1}
C {lab_pin.sym} 3070 1290 0 1 {name=l92 sig_type=std_logic lab=SPU}
C {lab_pin.sym} 3030 1170 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3150 1170 0 1 {name=l94 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3070 1470 0 1 {name=l95 sig_type=std_logic lab=VSSA}
N -230 1980 -230 2160 {lab=PD3}
N -230 2220 -230 2400 {lab=SP3}
N 160 1980 160 2160 {lab=PD2}
N 160 2220 160 2400 {lab=SP2}
N 550 1980 550 2160 {lab=PD1}
N 550 2220 550 2400 {lab=SP1}
N 930 1980 930 2160 {lab=PD0}
N 930 2220 930 2400 {lab=SP0}
N -230 1920 -230 1890 {lab=D1}
N 160 1920 160 1890 {lab=D1}
N 550 1920 550 1890 {lab=D1}
N 930 1920 930 1890 {lab=D1}
N -230 1890 160 1890 {lab=D1}
N 160 1890 550 1890 {lab=D1}
N 550 1890 930 1890 {lab=D1}
N 930 1890 950 1890 {lab=D1}
N -230 1950 -150 1950 {lab=VSSA}
N -230 2190 -150 2190 {lab=VSSA}
N -230 2460 -230 2490 {lab=VSSA}
N 160 1950 240 1950 {lab=VSSA}
N 160 2190 240 2190 {lab=VSSA}
N 160 2460 160 2490 {lab=VSSA}
N 550 1950 630 1950 {lab=VSSA}
N 550 2190 630 2190 {lab=VSSA}
N 550 2460 550 2490 {lab=VSSA}
N 930 1950 1010 1950 {lab=VSSA}
N 930 2190 1010 2190 {lab=VSSA}
N 930 2460 930 2490 {lab=VSSA}
C {lab_pin.sym} 950 1890 0 1 {name=l96 sig_type=std_logic lab=D1}
C {lab_pin.sym} -230 2070 0 1 {name=l97 sig_type=std_logic lab=PD3}
C {lab_pin.sym} -270 1950 0 0 {name=l98 sig_type=std_logic lab=G_H3}
C {lab_pin.sym} -150 1950 0 1 {name=l99 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -230 2310 0 1 {name=l100 sig_type=std_logic lab=SP3}
C {lab_pin.sym} -270 2190 0 0 {name=l101 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -150 2190 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -230 2490 0 1 {name=l103 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 2070 0 1 {name=l104 sig_type=std_logic lab=PD2}
C {lab_pin.sym} 120 1950 0 0 {name=l105 sig_type=std_logic lab=G_H2}
C {lab_pin.sym} 240 1950 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 2310 0 1 {name=l107 sig_type=std_logic lab=SP2}
C {lab_pin.sym} 120 2190 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 240 2190 0 1 {name=l109 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 2490 0 1 {name=l110 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 550 2070 0 1 {name=l111 sig_type=std_logic lab=PD1}
C {lab_pin.sym} 510 1950 0 0 {name=l112 sig_type=std_logic lab=G_H1}
C {lab_pin.sym} 630 1950 0 1 {name=l113 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 550 2310 0 1 {name=l114 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 510 2190 0 0 {name=l115 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 630 2190 0 1 {name=l116 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 550 2490 0 1 {name=l117 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 930 2070 0 1 {name=l118 sig_type=std_logic lab=PD0}
C {lab_pin.sym} 890 1950 0 0 {name=l119 sig_type=std_logic lab=G_H0}
C {lab_pin.sym} 1010 1950 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 930 2310 0 1 {name=l121 sig_type=std_logic lab=SP0}
C {lab_pin.sym} 890 2190 0 0 {name=l122 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1010 2190 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 930 2490 0 1 {name=l124 sig_type=std_logic lab=VSSA}
N 1840 1980 1840 2160 {lab=SB}
N 2550 1980 2550 2160 {lab=VBN}
N 3460 1980 3460 2160 {lab=FILTB}
N 3420 1950 3420 2190 {lab=FILT_H}
N 3460 1950 3460 1920 {lab=VDDA}
N 3460 2190 3460 2220 {lab=VSSA}
N 1840 1920 1840 1890 {lab=IB}
N 1800 1950 1800 1890 {lab=IB}
N 2550 1920 2550 1890 {lab=IB}
N 2990 1920 2990 1890 {lab=IB}
N 1800 1890 1840 1890 {lab=IB}
N 1840 1890 2550 1890 {lab=IB}
N 2550 1890 2990 1890 {lab=IB}
N 2990 1980 2990 2010 {lab=VBN}
N 2550 2010 2990 2010 {lab=VBN}
N 2990 1890 3010 1890 {lab=IB}
N 1840 1950 1920 1950 {lab=VSSA}
N 1840 2220 1840 2250 {lab=VSSA}
N 2990 2010 3010 2010 {lab=VBN}
N 2550 2220 2550 2250 {lab=VSSA}
N 2990 1950 3070 1950 {lab=VSSA}
N 3460 1920 3460 1890 {lab=VDDA}
N 3460 2220 3460 2250 {lab=VSSA}
C {lab_pin.sym} 3010 1890 0 1 {name=l125 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1840 2070 0 1 {name=l126 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1920 1950 0 1 {name=l127 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1840 2250 0 1 {name=l128 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3010 2010 0 1 {name=l129 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2550 2250 0 1 {name=l130 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2950 1950 0 0 {name=l131 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 3070 1950 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3460 1890 0 1 {name=l133 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3460 2070 0 1 {name=l134 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 3420 1950 0 0 {name=l135 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 3460 2250 0 1 {name=l136 sig_type=std_logic lab=VSSA}
N 970 3540 970 3720 {lab=VBCF}
N 1350 2820 1350 3000 {lab=VR}
N 1350 3060 1350 3240 {lab=VB2}
N 1350 3300 1350 3480 {lab=VBC}
N 1350 3540 1350 3720 {lab=SR}
N 2050 3300 2050 3480 {lab=VB2F}
N 1350 2790 1350 2760 {lab=VDDA}
N 1350 3030 1350 3000 {lab=VR}
N 1310 2790 1310 2850 {lab=VR}
N 1310 2850 1350 2850 {lab=VR}
N 1310 3030 1310 3090 {lab=VB2}
N 1310 3090 1350 3090 {lab=VB2}
N 2050 3240 2050 3210 {lab=VB2}
N 1350 3210 2050 3210 {lab=VB2}
N 260 3480 260 3450 {lab=VBC}
N 970 3480 970 3450 {lab=VBC}
N 260 3450 970 3450 {lab=VBC}
N 970 3450 1350 3450 {lab=VBC}
N 260 3540 260 3570 {lab=VBCF}
N 260 3570 970 3570 {lab=VBCF}
N -210 3480 -210 3450 {lab=VBCF}
N -210 3540 -210 3570 {lab=VBC}
N -210 3510 -130 3510 {lab=VDDA}
N 1350 3450 1370 3450 {lab=VBC}
N 970 3570 990 3570 {lab=VBCF}
N 260 3510 340 3510 {lab=VSSA}
N 970 3780 970 3810 {lab=VSSA}
N 1350 2760 1350 2730 {lab=VDDA}
N 1350 2850 1370 2850 {lab=VR}
N 1350 3090 1370 3090 {lab=VB2}
N 1350 3510 1430 3510 {lab=VSSA}
N 1350 3780 1350 3810 {lab=VSSA}
N 2050 3540 2050 3570 {lab=VSSA}
N 2500 3240 2500 3210 {lab=VB2F}
N 2500 3300 2500 3330 {lab=VB2}
N 2500 3270 2580 3270 {lab=VDDA}
C {lab_pin.sym} -210 3450 0 1 {name=l137 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} -210 3570 0 1 {name=l138 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -250 3510 0 0 {name=l139 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} -130 3510 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1370 3450 0 1 {name=l141 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 990 3570 0 1 {name=l142 sig_type=std_logic lab=VBCF}
C {lab_pin.sym} 220 3510 0 0 {name=l143 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 340 3510 0 1 {name=l144 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 970 3810 0 1 {name=l145 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1350 2730 0 1 {name=l146 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1370 2850 0 1 {name=l147 sig_type=std_logic lab=VR}
C {lab_pin.sym} 1370 3090 0 1 {name=l148 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 1350 3630 0 1 {name=l149 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1310 3510 0 0 {name=l150 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1430 3510 0 1 {name=l151 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1350 3810 0 1 {name=l152 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2050 3390 0 1 {name=l153 sig_type=std_logic lab=VB2F}
C {lab_pin.sym} 2050 3570 0 1 {name=l154 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2500 3210 0 1 {name=l155 sig_type=std_logic lab=VB2F}
C {lab_pin.sym} 2500 3330 0 1 {name=l156 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 2460 3270 0 0 {name=l157 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 2580 3270 0 1 {name=l158 sig_type=std_logic lab=VDDA}
N 4640 3060 4640 3240 {lab=ENB}
N 4600 3030 4600 3270 {lab=BIAS_EN_H}
N 3150 2820 3150 2790 {lab=VDDA}
N 3470 2820 3470 2790 {lab=VDDA}
N 3830 2820 3830 2790 {lab=VDDA}
N 4180 2820 4180 2790 {lab=VDDA}
N 4520 2820 4520 2790 {lab=VDDA}
N 4860 2820 4860 2790 {lab=VDDA}
N 5200 2820 5200 2790 {lab=VDDA}
N 5540 2820 5540 2790 {lab=VDDA}
N 5890 2820 5890 2790 {lab=VDDA}
N 3150 3030 3150 3000 {lab=VDDA}
N 3520 3030 3520 3000 {lab=VDDA}
N 3890 3030 3890 3000 {lab=VDDA}
N 4270 3030 4270 3000 {lab=VDDA}
N 4640 3030 4640 3000 {lab=VDDA}
N 4640 3270 4640 3300 {lab=VSSA}
N 4980 3030 4980 3060 {lab=VSSA}
N 3110 2820 3110 2730 {lab=BIAS_EN_H}
N 3430 2820 3430 2730 {lab=BIAS_EN_H}
N 3790 2820 3790 2730 {lab=BIAS_EN_H}
N 4140 2820 4140 2730 {lab=BIAS_EN_H}
N 4480 2820 4480 2730 {lab=BIAS_EN_H}
N 4820 2820 4820 2730 {lab=BIAS_EN_H}
N 5160 2820 5160 2730 {lab=BIAS_EN_H}
N 5500 2820 5500 2730 {lab=BIAS_EN_H}
N 5850 2820 5850 2730 {lab=BIAS_EN_H}
N 3110 2730 3430 2730 {lab=BIAS_EN_H}
N 3430 2730 3790 2730 {lab=BIAS_EN_H}
N 3790 2730 4140 2730 {lab=BIAS_EN_H}
N 4140 2730 4480 2730 {lab=BIAS_EN_H}
N 4480 2730 4820 2730 {lab=BIAS_EN_H}
N 4820 2730 5160 2730 {lab=BIAS_EN_H}
N 5160 2730 5500 2730 {lab=BIAS_EN_H}
N 5500 2730 5850 2730 {lab=BIAS_EN_H}
N 3110 3030 3110 2940 {lab=BIAS_EN_H}
N 3480 3030 3480 2940 {lab=BIAS_EN_H}
N 3850 3030 3850 2940 {lab=BIAS_EN_H}
N 4230 3030 4230 2940 {lab=BIAS_EN_H}
N 4600 3030 4600 2940 {lab=BIAS_EN_H}
N 3110 2940 3480 2940 {lab=BIAS_EN_H}
N 3480 2940 3850 2940 {lab=BIAS_EN_H}
N 3850 2940 4230 2940 {lab=BIAS_EN_H}
N 4230 2940 4600 2940 {lab=BIAS_EN_H}
N 3150 2790 3150 2760 {lab=VDDA}
N 3150 2850 3150 2880 {lab=IN}
N 3090 2730 3110 2730 {lab=BIAS_EN_H}
N 3470 2790 3470 2760 {lab=VDDA}
N 3470 2850 3470 2880 {lab=Y}
N 3830 2790 3830 2760 {lab=VDDA}
N 3830 2850 3830 2880 {lab=CU}
N 4180 2790 4180 2760 {lab=VDDA}
N 4180 2850 4180 2880 {lab=C3}
N 4520 2790 4520 2760 {lab=VDDA}
N 4520 2850 4520 2880 {lab=C2}
N 4860 2790 4860 2760 {lab=VDDA}
N 4860 2850 4860 2880 {lab=C1}
N 5200 2790 5200 2760 {lab=VDDA}
N 5200 2850 5200 2880 {lab=C0}
N 5540 2790 5540 2760 {lab=VDDA}
N 5540 2850 5540 2880 {lab=VB2}
N 5890 2790 5890 2760 {lab=VDDA}
N 5890 2850 5890 2880 {lab=VR}
N 3150 3000 3150 2970 {lab=VDDA}
N 3150 3060 3150 3090 {lab=GC3}
N 3090 2940 3110 2940 {lab=BIAS_EN_H}
N 3520 3000 3520 2970 {lab=VDDA}
N 3520 3060 3520 3090 {lab=GC2}
N 3890 3000 3890 2970 {lab=VDDA}
N 3890 3060 3890 3090 {lab=GC1}
N 4270 3000 4270 2970 {lab=VDDA}
N 4270 3060 4270 3090 {lab=GC0}
N 4640 3000 4640 2970 {lab=VDDA}
N 4640 3300 4640 3330 {lab=VSSA}
N 4980 3000 4980 2970 {lab=D1}
N 4980 3060 4980 3090 {lab=VSSA}
C {lab_pin.sym} 3150 2760 0 1 {name=l159 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3150 2880 0 1 {name=l160 sig_type=std_logic lab=IN}
C {lab_pin.sym} 3090 2730 0 0 {name=l161 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 3470 2760 0 1 {name=l162 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3470 2880 0 1 {name=l163 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3830 2760 0 1 {name=l164 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3830 2880 0 1 {name=l165 sig_type=std_logic lab=CU}
C {lab_pin.sym} 4180 2760 0 1 {name=l166 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4180 2880 0 1 {name=l167 sig_type=std_logic lab=C3}
C {lab_pin.sym} 4520 2760 0 1 {name=l168 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4520 2880 0 1 {name=l169 sig_type=std_logic lab=C2}
C {lab_pin.sym} 4860 2760 0 1 {name=l170 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4860 2880 0 1 {name=l171 sig_type=std_logic lab=C1}
C {lab_pin.sym} 5200 2760 0 1 {name=l172 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5200 2880 0 1 {name=l173 sig_type=std_logic lab=C0}
C {lab_pin.sym} 5540 2760 0 1 {name=l174 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5540 2880 0 1 {name=l175 sig_type=std_logic lab=VB2}
C {lab_pin.sym} 5890 2760 0 1 {name=l176 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5890 2880 0 1 {name=l177 sig_type=std_logic lab=VR}
C {lab_pin.sym} 3150 2970 0 1 {name=l178 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3150 3090 0 1 {name=l179 sig_type=std_logic lab=GC3}
C {lab_pin.sym} 3090 2940 0 0 {name=l180 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 3520 2970 0 1 {name=l181 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3520 3090 0 1 {name=l182 sig_type=std_logic lab=GC2}
C {lab_pin.sym} 3890 2970 0 1 {name=l183 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3890 3090 0 1 {name=l184 sig_type=std_logic lab=GC1}
C {lab_pin.sym} 4270 2970 0 1 {name=l185 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4270 3090 0 1 {name=l186 sig_type=std_logic lab=GC0}
C {lab_pin.sym} 4640 2970 0 1 {name=l187 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4640 3150 0 1 {name=l188 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4640 3330 0 1 {name=l189 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4980 2970 0 1 {name=l190 sig_type=std_logic lab=D1}
C {lab_pin.sym} 4980 3090 0 1 {name=l191 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4940 3030 0 0 {name=l192 sig_type=std_logic lab=ENB}
