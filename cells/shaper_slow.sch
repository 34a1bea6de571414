v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -760 -80 -440 380 {dash=8 fill=0}
T {PORTS} -740 -65 0 0 0.4 0.4 {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=IS}
C {iopin.sym} -600 40 0 0 {name=p2 lab=IB}
C {ipin.sym} -600 80 0 0 {name=p3 lab=VHALF}
C {ipin.sym} -600 120 0 0 {name=p9 lab=VREFF}
C {ipin.sym} -600 160 0 0 {name=p4 lab=FILT_H}
C {ipin.sym} -600 200 0 0 {name=p8 lab=BIAS_EN_H}
C {opin.sym} -600 240 0 0 {name=p5 lab=SLOW}
C {iopin.sym} -600 280 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 320 0 0 {name=p7 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 570 0 0 {name=MNB w=8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
T {bias diode, 2.5 uA per finger} -135 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -250 330 0 0 {name=MNBC w=8u l=0.5u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
T {self cascode, pin near 0.85 V} -83 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 570 0 0 {name=MNP w=20u l=2u ng=10 model=sg13_hv_nmos spiceprefix=X m=1}
T {reference sink, 25 uA from IB} 265 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 330 0 0 {name=MCP w=20u l=0.5u ng=10 model=sg13_hv_nmos spiceprefix=X m=1}
T {same stack as the diode, exact
ratio at any PB} 317 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 90 0 0 {name=MPD w=10u l=4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
T {reference diode at 25 uA, the size
of MPS: 1:1, so its noise counts
once; the other PB mirrors keep
their current density} 265 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1980 330 0 0 {name=CF w=25u l=25u model=cap_cmim spiceprefix=X m=1}
T {servo integrator to VDDA, so a drift of PB does
not reach PG; the wake stage slews it from the
sleep level in about 0.1 us; about 0.94 pF: PI
zero at RP*CF = 60 ns, so the wake loop has
settled at FILT_H at slow_cold; hold loop about 1
us} 2070 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 90 0 0 {name=MPS w=10u l=4u ng=5 model=sg13_hv_pmos spiceprefix=X m=1}
T {25 uA into IS, 5 units} 1475 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 90 0 0 {name=MPFS w=8u l=4u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
T {follower bias 20 uA, twice what R1
draws with IS at VSSA, so NDC comes
up at the wake before the source does} 3015 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2900 330 0 0 {name=MPF w=16u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
T {DC return follower from VREFF,
2.0 to 2.2 V like the fast one:
the servo pair and the slow copy
stay saturated} 3015 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3580 330 0 0 {name=CDC w=25u l=25u model=cap_cmim spiceprefix=X m=1}
T {holds NDC through large pulses} 3670 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 2060 0 0 {name=R1 w=0.5u l=40u b=9 body=VSSA model=rppd spiceprefix=X m=1}
T {DC return, sets the long
integrator} 2145 2035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3340 2060 0 0 {name=C1 w=44u l=44u model=cap_cmim spiceprefix=X m=1}
T {integrator} 3430 2035 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2670 2060 0 0 {name=RA w=0.5u l=13.1u b=4 body=VSSA model=rppd spiceprefix=X m=1}
T {first integrator stage} 2795 2035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3340 2300 0 0 {name=CA w=26u l=26u model=cap_cmim spiceprefix=X m=1}
T {first integrator stage} 3430 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2670 2300 0 0 {name=CC w=24u l=24u model=cap_cmim spiceprefix=X m=1}
T {differentiator} 2760 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2670 2540 0 0 {name=RS w=0.5u l=14.6u b=4 body=VSSA model=rppd spiceprefix=X m=1}
T {differentiator, tau with CC} 2795 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3340 2540 0 0 {name=RFB w=0.5u l=64u b=9 body=VSSA model=rppd spiceprefix=X m=1}
T {feedback, gain} 3465 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3910 2540 0 0 {name=CFB w=8u l=8u model=cap_cmim spiceprefix=X m=1}
T {second integrator, tau with RFB} 4000 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2670 2780 0 0 {name=CX w=10u l=10u model=cap_cmim spiceprefix=X m=1}
T {limits the feedback factor at high
frequency} 2760 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 2060 0 0 {name=MPT w=4u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {tail 10 uA} -145 2035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 2300 0 0 {name=M1 w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
T {input pair, own well} -145 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 160 2300 0 0 {name=M2 w=20u l=1u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
T {input pair, own well} 275 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 2540 0 0 {name=M3 w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {mirror, same density as the output
stage} -145 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 2540 0 0 {name=M4 w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {mirror} 275 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 2540 0 0 {name=M6 w=24u l=1u ng=12 model=sg13_hv_nmos spiceprefix=X m=1}
T {output stage, 12 mirror units} 595 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2300 0 0 {name=M7 w=24u l=4u ng=12 model=sg13_hv_pmos spiceprefix=X m=1}
T {output stage load 60 uA} 595 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1140 2300 0 0 {name=CM w=16u l=16u model=cap_cmim spiceprefix=X m=1}
T {Miller compensation} 1230 2275 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1140 2540 0 0 {name=RZ w=1u l=12u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {moves the Miller zero into the
left half plane} 1265 2515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 3140 0 0 {name=CP1 C=10f model=cparasitic spiceprefix=X}
T {summing node wire} 1730 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1890 3140 0 0 {name=CP2 C=20f model=cparasitic spiceprefix=X}
T {input wire} 1980 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 3140 0 0 {name=CP3 C=10f model=cparasitic spiceprefix=X}
T {gate line} 2190 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 3140 0 0 {name=CP4 C=20f model=cparasitic spiceprefix=X}
T {output wire} 2390 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 870 90 0 0 {name=CPB w=58u l=58u model=cap_cmim spiceprefix=X m=1}
T {about 5 pF on 1/gm of MPD: filters
the reference for the amplifier
and follower mirrors} 960 65 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 90 0 0 {name=RP w=0.5u l=24.6u b=4 body=VSSA model=rppd spiceprefix=X m=1}
T {servo proportional path, about
64k: gp about 100 uS, crossover
near 3.6 MHz on the cell} 2105 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -270 1230 0 0 {name=MSA w=4u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {wake pair, 0.6 V overdrive at 8
uA: a wide input range, 27 uS} -103 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 170 1230 0 0 {name=MSN w=4u l=8u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {wake pair, senses the DC return} 337 1205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -270 990 0 0 {name=MLA w=8u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {wake load diode, wide for its length:
1.2 to 1.3 V across it, so the pair's
drains sit above their triode edge
with VDDA at 3.0 V and 85 C} -155 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 170 990 0 0 {name=MLB w=8u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {wake load: the node above its
return pushes PG up, less source
current} 285 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -270 1470 0 0 {name=MTW w=12.8u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
T {wake tail, 16 uA, always on: at
FILT_H only the output is cut, so
nothing in the stage moves} -155 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 990 0 0 {name=MOW w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {cuts the wake output at FILT_H;
the stage stays biased, so only
this switch charge reaches CF} 817 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 1220 0 0 {name=MHA w=1u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {hold pair, weak inversion at 3 nA;
small, so its tail node settles
and its edges couple little} 1737 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 1220 0 0 {name=MHN w=1u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {hold pair, senses the DC return} 2217 1195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 980 0 0 {name=MHL w=1u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {hold load diode, small: its pole
at 3 nA stays far above the hold
loop} 1685 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 980 0 0 {name=MHM w=1u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {hold load mirror into PG} 2165 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 1460 0 0 {name=MTN w=0.3u l=130u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {hold tail, about 6 nA: hold loop
of about 2 us} 1685 1435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -230 3140 0 0 {name=MIP w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {FILT_H inverter} -115 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -230 3380 0 0 {name=MIN w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {FILT_H inverter} -115 3355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 3140 0 0 {name=MSL w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {in sleep ties PG to the
currentless reference: source off,
and every wake starts from one
state} 817 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 3140 0 0 {name=MEP w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {BIAS_EN_H inverter} 255 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 3380 0 0 {name=MEN w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {BIAS_EN_H inverter} 255 3355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1110 3140 0 0 {name=MSZ w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {in sleep holds SLOW, and through
RFB the summing node, at the
baseline, so CC needs no recharge
at the wake} 1277 3115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 990 0 0 {name=MZO w=0.5u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {once awake takes the idle wake
output to VDDA} 1175 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 1460 0 0 {name=MTB w=0.3u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {hold tail boost, about 0.2 uA
until FILT_H, so the hold stage is
settled at the handover} 2217 1435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 1700 0 0 {name=MKB w=0.5u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {removes the boost at FILT_H} 2165 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 2540 0 0 {name=MSF w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {shorts RFB until FILT_H: the
amplifier follows VHALF and
recharges CC through the wake
instead of railing} 4467 2515 0 0 0.2 0.2 {}
B 4 -360 -80 1190 710 {dash=8 fill=0}
T {REFERENCE} -340 -65 0 0 0.4 0.4 {}
B 4 1270 -80 2700 440 {dash=8 fill=0}
T {OUTPUT SOURCE AND SERVO} 1290 -65 0 0 0.4 0.4 {}
B 4 2780 -80 3880 440 {dash=8 fill=0}
T {DC RETURN FOLLOWER} 2800 -65 0 0 0.4 0.4 {}
B 4 -360 790 1380 1580 {dash=8 fill=0}
T {WAKE STAGE} -340 805 0 0 0.4 0.4 {}
B 4 1460 790 2450 1810 {dash=8 fill=0}
T {HOLD STAGE} 1480 805 0 0 0.4 0.4 {}
B 4 -360 1890 1870 2680 {dash=8 fill=0}
T {AMPLIFIER} -340 1905 0 0 0.4 0.4 {}
B 4 1950 1890 4660 2890 {dash=8 fill=0}
T {INTEGRATORS, DIFFERENTIATOR AND FEEDBACK} 1970 1905 0 0 0.4 0.4 {}
B 4 -360 2970 400 3490 {dash=8 fill=0}
T {FILT_H AND BIAS_EN_H COMPLEMENTS} -340 2985 0 0 0.4 0.4 {}
B 4 480 2970 1500 3490 {dash=8 fill=0}
T {SLEEP SWITCHES} 500 2985 0 0 0.4 0.4 {}
B 4 1580 2970 2500 3250 {dash=8 fill=0}
T {WIRE LOADS} 1600 2985 0 0 0.4 0.4 {}
N -230 360 -230 540 {lab=NB}
N 170 120 170 300 {lab=PB}
N 170 360 170 540 {lab=NP}
N -230 570 -230 600 {lab=VSSA}
N 170 90 170 60 {lab=VDDA}
N 170 570 170 600 {lab=VSSA}
N 130 90 130 150 {lab=PB}
N 130 150 170 150 {lab=PB}
N -230 300 -230 270 {lab=IB}
N -270 330 -270 270 {lab=IB}
N -270 270 -230 270 {lab=IB}
N -270 330 -270 240 {lab=IB}
N 130 330 130 240 {lab=IB}
N -270 240 130 240 {lab=IB}
N -270 570 -270 660 {lab=IB}
N 130 570 130 660 {lab=IB}
N -270 660 130 660 {lab=IB}
N -230 270 -210 270 {lab=IB}
N -230 330 -150 330 {lab=VSSA}
N -230 600 -230 630 {lab=VSSA}
N -290 660 -270 660 {lab=IB}
N 170 60 170 30 {lab=VDDA}
N 170 150 190 150 {lab=PB}
N 170 330 250 330 {lab=VSSA}
N 170 600 170 630 {lab=VSSA}
N 870 60 870 30 {lab=PB}
N 870 120 870 150 {lab=VDDA}
C {lab_pin.sym} -210 270 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -230 450 0 1 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -150 330 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -230 630 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -290 660 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 170 30 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 190 150 0 1 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 170 450 0 1 {name=l8 sig_type=std_logic lab=NP}
C {lab_pin.sym} 250 330 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 170 630 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 870 30 0 1 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 870 150 0 1 {name=l12 sig_type=std_logic lab=VDDA}
N 1980 120 1980 300 {lab=PX}
N 1380 90 1380 60 {lab=VDDA}
N 1380 60 1380 30 {lab=VDDA}
N 1380 120 1380 150 {lab=IS}
N 1980 60 1980 30 {lab=PG}
N 1980 360 1980 390 {lab=VDDA}
C {lab_pin.sym} 1380 30 0 1 {name=l13 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1380 150 0 1 {name=l14 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1340 90 0 0 {name=l15 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1980 30 0 1 {name=l16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1980 210 0 1 {name=l17 sig_type=std_logic lab=PX}
C {lab_pin.sym} 1980 390 0 1 {name=l18 sig_type=std_logic lab=VDDA}
N 2920 120 2920 300 {lab=NDC}
N 2920 90 2920 60 {lab=VDDA}
N 2920 330 2920 300 {lab=NDC}
N 3580 300 3580 270 {lab=NDC}
N 2920 270 3580 270 {lab=NDC}
N 2920 60 2920 30 {lab=VDDA}
N 3580 270 3600 270 {lab=NDC}
N 2920 360 2920 390 {lab=VSSA}
N 3580 360 3580 390 {lab=VSSA}
C {lab_pin.sym} 2920 30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3600 270 0 1 {name=l20 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 2880 90 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2920 390 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2880 330 0 0 {name=l23 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 3580 390 0 1 {name=l24 sig_type=std_logic lab=VSSA}
N -250 1020 -250 1200 {lab=OA}
N -250 1260 -250 1440 {lab=TS}
N 190 1020 190 1200 {lab=WO}
N -250 990 -250 960 {lab=VDDA}
N -250 1470 -250 1500 {lab=VSSA}
N 190 990 190 960 {lab=VDDA}
N 1080 990 1080 960 {lab=VDDA}
N -290 990 -290 1050 {lab=OA}
N -290 1050 -250 1050 {lab=OA}
N 670 1020 670 1050 {lab=WO}
N 1080 1020 1080 1050 {lab=WO}
N 190 1050 670 1050 {lab=WO}
N 670 1050 1080 1050 {lab=WO}
N 190 1260 190 1290 {lab=TS}
N -250 1290 190 1290 {lab=TS}
N -290 990 -290 900 {lab=OA}
N 150 990 150 900 {lab=OA}
N -290 900 150 900 {lab=OA}
N 630 990 630 900 {lab=FILT_L}
N 1040 990 1040 900 {lab=FILT_L}
N 630 900 1040 900 {lab=FILT_L}
N -250 960 -250 930 {lab=VDDA}
N -250 1050 -230 1050 {lab=OA}
N 190 1290 210 1290 {lab=TS}
N -250 1230 -170 1230 {lab=VSSA}
N -250 1500 -250 1530 {lab=VSSA}
N 190 960 190 930 {lab=VDDA}
N 1080 1050 1100 1050 {lab=WO}
N 190 1230 270 1230 {lab=VSSA}
N 670 960 670 930 {lab=PG}
N 610 900 630 900 {lab=FILT_L}
N 670 990 750 990 {lab=VSSA}
N 1080 960 1080 930 {lab=VDDA}
C {lab_pin.sym} -250 930 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -230 1050 0 1 {name=l26 sig_type=std_logic lab=OA}
C {lab_pin.sym} 210 1290 0 1 {name=l27 sig_type=std_logic lab=TS}
C {lab_pin.sym} -290 1230 0 0 {name=l28 sig_type=std_logic lab=IS}
C {lab_pin.sym} -170 1230 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -250 1530 0 1 {name=l30 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -290 1470 0 0 {name=l31 sig_type=std_logic lab=IB}
C {lab_pin.sym} 190 930 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1100 1050 0 1 {name=l33 sig_type=std_logic lab=WO}
C {lab_pin.sym} 150 1230 0 0 {name=l34 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 270 1230 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 670 930 0 1 {name=l36 sig_type=std_logic lab=PG}
C {lab_pin.sym} 610 900 0 0 {name=l37 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 750 990 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1080 930 0 1 {name=l39 sig_type=std_logic lab=VDDA}
N 1590 1010 1590 1190 {lab=HO}
N 1590 1250 1590 1430 {lab=TH}
N 2070 1010 2070 1190 {lab=PG}
N 2070 1250 2070 1430 {lab=TH}
N 2070 1490 2070 1670 {lab=TB}
N 1590 980 1590 950 {lab=VDDA}
N 1590 1460 1590 1490 {lab=VSSA}
N 2070 980 2070 950 {lab=VDDA}
N 2070 1700 2070 1730 {lab=VSSA}
N 1550 980 1550 1040 {lab=HO}
N 1550 1040 1590 1040 {lab=HO}
N 1590 1280 2070 1280 {lab=TH}
N 1550 980 1550 890 {lab=HO}
N 2030 980 2030 890 {lab=HO}
N 1550 890 2030 890 {lab=HO}
N 1550 1460 1550 1550 {lab=IB}
N 2030 1460 2030 1550 {lab=IB}
N 1550 1550 2030 1550 {lab=IB}
N 1590 950 1590 920 {lab=VDDA}
N 1590 1040 1610 1040 {lab=HO}
N 2070 1280 2090 1280 {lab=TH}
N 1590 1220 1670 1220 {lab=VSSA}
N 1590 1490 1590 1520 {lab=VSSA}
N 1530 1550 1550 1550 {lab=IB}
N 2070 950 2070 920 {lab=VDDA}
N 2070 1220 2150 1220 {lab=VSSA}
N 2070 1460 2150 1460 {lab=VSSA}
N 2070 1730 2070 1760 {lab=VSSA}
C {lab_pin.sym} 1590 920 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1610 1040 0 1 {name=l41 sig_type=std_logic lab=HO}
C {lab_pin.sym} 2090 1280 0 1 {name=l42 sig_type=std_logic lab=TH}
C {lab_pin.sym} 1550 1220 0 0 {name=l43 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1670 1220 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1590 1520 0 1 {name=l45 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1530 1550 0 0 {name=l46 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2070 920 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2070 1100 0 1 {name=l48 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2030 1220 0 0 {name=l49 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 2150 1220 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2070 1580 0 1 {name=l51 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2150 1460 0 1 {name=l52 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2070 1760 0 1 {name=l53 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2030 1700 0 0 {name=l54 sig_type=std_logic lab=FILT_L}
N -240 2090 -240 2270 {lab=TAILP}
N -240 2330 -240 2510 {lab=D1}
N 180 2330 180 2510 {lab=N1}
N 500 2330 500 2510 {lab=SLOW}
N 1140 2330 1140 2510 {lab=MZ}
N -240 2060 -240 2030 {lab=VDDA}
N -240 2300 -240 2270 {lab=TAILP}
N -240 2540 -240 2570 {lab=VSSA}
N 180 2300 180 2270 {lab=TAILP}
N 180 2540 180 2570 {lab=VSSA}
N 500 2300 500 2270 {lab=VDDA}
N 500 2540 500 2570 {lab=VSSA}
N 180 2270 180 2240 {lab=TAILP}
N -240 2240 180 2240 {lab=TAILP}
N -280 2540 -280 2480 {lab=D1}
N -280 2480 -240 2480 {lab=D1}
N -280 2540 -280 2630 {lab=D1}
N 140 2540 140 2630 {lab=D1}
N -280 2630 140 2630 {lab=D1}
N -240 2030 -240 2000 {lab=VDDA}
N 180 2240 200 2240 {lab=TAILP}
N -240 2480 -220 2480 {lab=D1}
N -240 2570 -240 2600 {lab=VSSA}
N 180 2570 180 2600 {lab=VSSA}
N 500 2270 500 2240 {lab=VDDA}
N 500 2570 500 2600 {lab=VSSA}
N 1140 2270 1140 2240 {lab=N1}
N 1140 2570 1140 2600 {lab=SLOW}
C {lab_pin.sym} -240 2000 0 1 {name=l55 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 2240 0 1 {name=l56 sig_type=std_logic lab=TAILP}
C {lab_pin.sym} -280 2060 0 0 {name=l57 sig_type=std_logic lab=PB}
C {lab_pin.sym} -220 2480 0 1 {name=l58 sig_type=std_logic lab=D1}
C {lab_pin.sym} -280 2300 0 0 {name=l59 sig_type=std_logic lab=SUM}
C {lab_pin.sym} -240 2600 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 180 2420 0 1 {name=l61 sig_type=std_logic lab=N1}
C {lab_pin.sym} 140 2300 0 0 {name=l62 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 180 2600 0 1 {name=l63 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 500 2240 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 2420 0 1 {name=l65 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 460 2300 0 0 {name=l66 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 2600 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 460 2540 0 0 {name=l68 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1140 2240 0 1 {name=l69 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1140 2420 0 1 {name=l70 sig_type=std_logic lab=MZ}
C {lab_pin.sym} 1140 2600 0 1 {name=l71 sig_type=std_logic lab=SLOW}
N 2670 2090 2670 2270 {lab=NA}
N 2670 2330 2670 2510 {lab=CA}
N 2670 2570 2670 2750 {lab=SUM}
N 2020 2030 2020 2000 {lab=IS}
N 2670 2030 2670 2000 {lab=IS}
N 3340 2030 3340 2000 {lab=IS}
N 2020 2000 2670 2000 {lab=IS}
N 2670 2000 3340 2000 {lab=IS}
N 3340 2270 3340 2240 {lab=NA}
N 2670 2240 3340 2240 {lab=NA}
N 3340 2510 3340 2480 {lab=SLOW}
N 3910 2510 3910 2480 {lab=SLOW}
N 4320 2510 4320 2480 {lab=SLOW}
N 3340 2480 3910 2480 {lab=SLOW}
N 3910 2480 4320 2480 {lab=SLOW}
N 3340 2570 3340 2600 {lab=SUM}
N 3910 2570 3910 2600 {lab=SUM}
N 4320 2570 4320 2600 {lab=SUM}
N 2670 2600 3340 2600 {lab=SUM}
N 3340 2600 3910 2600 {lab=SUM}
N 3910 2600 4320 2600 {lab=SUM}
N 3340 2000 3360 2000 {lab=IS}
N 2020 2090 2020 2120 {lab=NDC}
N 3340 2240 3360 2240 {lab=NA}
N 4320 2600 4340 2600 {lab=SUM}
N 2670 2810 2670 2840 {lab=VSSA}
N 3340 2090 3340 2120 {lab=VSSA}
N 3340 2330 3340 2360 {lab=VSSA}
N 4320 2480 4340 2480 {lab=SLOW}
N 4320 2540 4400 2540 {lab=VSSA}
C {lab_pin.sym} 3360 2000 0 1 {name=l72 sig_type=std_logic lab=IS}
C {lab_pin.sym} 2020 2120 0 1 {name=l73 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 3360 2240 0 1 {name=l74 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2670 2420 0 1 {name=l75 sig_type=std_logic lab=CA}
C {lab_pin.sym} 4340 2600 0 1 {name=l76 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 2670 2840 0 1 {name=l77 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3340 2120 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3340 2360 0 1 {name=l79 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4340 2480 0 1 {name=l80 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 4280 2540 0 0 {name=l81 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} 4400 2540 0 1 {name=l82 sig_type=std_logic lab=VSSA}
N -210 3170 -210 3350 {lab=FILT_L}
N 160 3170 160 3350 {lab=EN_L}
N -250 3140 -250 3380 {lab=FILT_H}
N 120 3140 120 3380 {lab=BIAS_EN_H}
N -210 3140 -210 3110 {lab=VDDA}
N -210 3380 -210 3410 {lab=VSSA}
N 160 3140 160 3110 {lab=VDDA}
N 160 3380 160 3410 {lab=VSSA}
N -210 3110 -210 3080 {lab=VDDA}
N -210 3410 -210 3440 {lab=VSSA}
N 160 3110 160 3080 {lab=VDDA}
N 160 3410 160 3440 {lab=VSSA}
C {lab_pin.sym} -210 3080 0 1 {name=l83 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -210 3260 0 1 {name=l84 sig_type=std_logic lab=FILT_L}
C {lab_pin.sym} -250 3140 0 0 {name=l85 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} -210 3440 0 1 {name=l86 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 160 3080 0 1 {name=l87 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 160 3260 0 1 {name=l88 sig_type=std_logic lab=EN_L}
C {lab_pin.sym} 120 3140 0 0 {name=l89 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 160 3440 0 1 {name=l90 sig_type=std_logic lab=VSSA}
N 670 3110 670 3080 {lab=PB}
N 670 3170 670 3200 {lab=PG}
N 670 3140 750 3140 {lab=VDDA}
N 1130 3110 1130 3080 {lab=SLOW}
N 1130 3170 1130 3200 {lab=VHALF}
N 1130 3140 1210 3140 {lab=VSSA}
C {lab_pin.sym} 670 3080 0 1 {name=l91 sig_type=std_logic lab=PB}
C {lab_pin.sym} 670 3200 0 1 {name=l92 sig_type=std_logic lab=PG}
C {lab_pin.sym} 630 3140 0 0 {name=l93 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 750 3140 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1130 3080 0 1 {name=l95 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 1130 3200 0 1 {name=l96 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 1090 3140 0 0 {name=l97 sig_type=std_logic lab=EN_L}
C {lab_pin.sym} 1210 3140 0 1 {name=l98 sig_type=std_logic lab=VSSA}
N 1640 3110 1640 3080 {lab=SUM}
N 1640 3170 1640 3200 {lab=VSSA}
N 1890 3110 1890 3080 {lab=IS}
N 1890 3170 1890 3200 {lab=VSSA}
N 2100 3110 2100 3080 {lab=PG}
N 2100 3170 2100 3200 {lab=VSSA}
N 2300 3110 2300 3080 {lab=SLOW}
N 2300 3170 2300 3200 {lab=VSSA}
C {lab_pin.sym} 1640 3080 0 1 {name=l99 sig_type=std_logic lab=SUM}
C {lab_pin.sym} 1640 3200 0 1 {name=l100 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1890 3080 0 1 {name=l101 sig_type=std_logic lab=IS}
C {lab_pin.sym} 1890 3200 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2100 3080 0 1 {name=l103 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2100 3200 0 1 {name=l104 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2300 3080 0 1 {name=l105 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 2300 3200 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 3380 0 0 {name=MSD w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {in sleep ties NDC, and through R1
IS, to VREFF: every wake starts
from one state, 0.8 to 1 V under
the return} 817 3355 0 0 0.2 0.2 {}
N 670 3350 670 3320 {lab=NDC}
N 670 3410 670 3440 {lab=VREFF}
N 670 3380 750 3380 {lab=VSSA}
C {lab_pin.sym} 670 3320 0 1 {name=l107 sig_type=std_logic lab=NDC}
C {lab_pin.sym} 670 3440 0 1 {name=l108 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 630 3380 0 0 {name=l109 sig_type=std_logic lab=EN_L}
C {lab_pin.sym} 750 3380 0 1 {name=l110 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 3640 0 0 {name=MOWD w=0.5u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {half-size dummy on PG, driven the
other way: takes back the wake
output switch's charge at FILT_H} 817 3615 0 0 0.2 0.2 {}
N 670 3640 750 3640 {lab=VSSA}
C {lab_pin.sym} 670 3610 0 1 {name=l111 sig_type=std_logic lab=PG}
C {lab_pin.sym} 670 3670 0 1 {name=l112 sig_type=std_logic lab=PG}
C {lab_pin.sym} 630 3640 0 0 {name=l113 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 750 3640 0 1 {name=l114 sig_type=std_logic lab=VSSA}
