v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -760 -80 -440 540 {dash=8 fill=0}
T {PORTS} -740 -65 0 0 0.4 0.4 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} -190 830 0 0 {name=MTAIL w=1u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {OTA tail set by VREF itself, about
9 uA, no start-up needed} -75 805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -190 590 0 0 {name=MTEN w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {sleep switch in series with the
tail} -23 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -190 350 0 0 {name=MIA w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {OTA pair, weak inversion} -23 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 230 350 0 0 {name=MIB w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -190 110 0 0 {name=MLA w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {OTA load mirror} -75 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 230 110 0 0 {name=MLB w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 770 350 0 0 {name=CC w=18u l=18u model=cap_cmim spiceprefix=X m=1}
T {dominant pole of the V-to-I loop,
about 0.5 pF} 860 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 350 0 0 {name=MREF w=10u l=1u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {follower onto the reference
resistor} 1307 325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 590 0 0 {name=RREF w=1u l=230u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {I_REF = VREF / 60 kohm = 20 uA} 1285 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 2990 0 0 {name=MOFF w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {holds the follower off in sleep} 755 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 110 0 0 {name=MPD w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {master mirror, two units of 10 uA} 1255 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 110 0 0 {name=MPD2 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 710 2780 0 0 {name=MPUP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {mirror off in sleep} 825 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2070 120 0 0 {name=MOP1 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {preamp reference, 40 uA} 2185 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 120 0 0 {name=MOP2 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2570 120 0 0 {name=MOP3 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2750 120 0 0 {name=MOP4 w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 120 0 0 {name=MOF w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {fast shaper, 10 uA} 3055 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3230 120 0 0 {name=MOS w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {slow shaper, 10 uA} 3345 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3510 120 0 0 {name=MOD w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {discriminator, 10 uA} 3625 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3810 120 0 0 {name=MOT w=4u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {track-and-hold, 10 uA} 3925 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1590 1430 0 0 {name=MOK w=2u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {BIAS_OK sense, 5 uA} 1757 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1590 1670 0 0 {name=MOKL w=0.5u l=40u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {weak pull-down, about 2 uA, low in
sleep} 1705 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1960 1670 0 0 {name=COK C=10f model=cparasitic spiceprefix=X}
T {wire} 2050 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2170 1430 0 0 {name=MK1P w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {BIAS_OK buffer} 2285 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2170 1670 0 0 {name=MK1N w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2460 1430 0 0 {name=MK2P w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2460 1670 0 0 {name=MK2N w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -190 2750 0 0 {name=MENP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {complement of BIAS_EN_H} -75 2725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -190 2990 0 0 {name=MENN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 2750 0 0 {name=MFLP w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {complement of FILT_H} 295 2725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 2990 0 0 {name=MFLN w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 3100 1190 0 0 {name=RFR w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {VREF noise filter, about 200 kohm} 3225 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 1430 0 0 {name=CFR w=50u l=50u model=cap_cmim spiceprefix=X m=1}
T {VREF noise filter, about 4 pF} 3190 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3530 1190 0 0 {name=MBYR w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {bypasses the VREF filter while
FILT_H is low} 3697 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4040 1190 0 0 {name=RD1 w=1u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {VREF/2 divider, 100 kohm each} 4165 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4040 1430 0 0 {name=RD2 w=1u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4020 1670 0 0 {name=MDEN w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {divider off in sleep} 4135 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4720 1430 0 0 {name=RFH w=0.5u l=385u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {VHALF filter, about 200 kohm} 4845 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4720 1670 0 0 {name=CFH w=26u l=26u model=cap_cmim spiceprefix=X m=1}
T {VHALF filter, about 1 pF, small so
the wake settles} 4810 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5110 1430 0 0 {name=MBYH w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {bypasses the VHALF filter while
FILT_H is low} 5277 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5110 1880 0 0 {name=MBYD w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {half-size dummy on VHALF, driven
the other way: takes back the
bypass switch's channel charge and
edge coupling at FILT_H} 5277 1855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 2750 0 0 {name=CPG C=50f model=cparasitic spiceprefix=X}
T {mirror gate line} 2390 2725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1590 1190 0 0 {name=MOKV w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {BIAS_OK sense passes only while
VDDA is above the trip} 1705 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 1190 0 0 {name=MDVS w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {monitor divider off in sleep,
about 1 kohm against 590 kohm} -145 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 1430 0 0 {name=RDH w=0.5u l=30u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {hysteresis segment, 15.6 kohm,
about 50 mV of VDDA} -115 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 170 1430 0 0 {name=MHY w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {shorts RDH once VDDA is good} 337 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 1670 0 0 {name=RDT1 w=0.5u l=315u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {upper divider, trip rising at VREF
* 1140 / 480 = 2.85 V} -115 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 1910 0 0 {name=RDT2 w=0.5u l=315u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} -240 2150 0 0 {name=RDB1 w=0.5u l=240u body=VSSA b=0 model=rppd spiceprefix=X m=1}
T {lower divider, same width and unit
as the upper one for ratio
matching} -115 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -240 2390 0 0 {name=RDB2 w=0.5u l=240u body=VSSA b=0 model=rppd spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1670 0 0 {name=MCA w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {monitor comparator pair, large
area for a few mV of offset} 827 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1670 0 0 {name=MCB w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1430 0 0 {name=MCLA w=2u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {comparator load, long so its
mismatch counts little} 775 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1430 0 0 {name=MCLB w=2u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {CMP high while VDDA is low} 1215 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1910 0 0 {name=MCEN w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {comparator tail off in sleep} 827 1885 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2150 0 0 {name=MCT w=0.5u l=10u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {comparator tail from VREF, 0.6 to
0.9 uA, valid before I_REF flows} 775 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 2780 0 0 {name=MCDU w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {holds the comparator load off in
sleep} 1465 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 2990 0 0 {name=MCMD w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {CMP low in sleep, so MOKV keeps
OKP at VDDA} 1945 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 2990 0 0 {name=MCZ w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {ties the comparator tail to VREF
in sleep, pair off with no current} 1577 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2990 0 0 {name=MTZ w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {ties the OTA tail to VREF in
sleep, pair off with no current} 1167 2965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2780 0 0 {name=MOAU w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {holds the OTA load at VDDA in
sleep} 1115 2755 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 3170 0 0 {name=MZP w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {bias outputs to VSSA in sleep,
minimum size since they carry no
current, on the unfiltered side of
every consumer} 755 3145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1010 3170 0 0 {name=MZF w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 3170 0 0 {name=MZS w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 3170 0 0 {name=MZD w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1570 3170 0 0 {name=MZT w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
B 4 -360 -80 1880 940 {dash=8 fill=0}
T {V-TO-I LOOP} -340 -65 0 0 0.4 0.4 {}
B 4 1960 -80 4080 230 {dash=8 fill=0}
T {OUTPUT MIRRORS} 1980 -65 0 0 0.4 0.4 {}
B 4 -360 1020 1400 2500 {dash=8 fill=0}
T {VDDA MONITOR} -340 1035 0 0 0.4 0.4 {}
B 4 1480 1020 2630 1780 {dash=8 fill=0}
T {BIAS_OK SENSE AND BUFFER} 1500 1035 0 0 0.4 0.4 {}
B 4 2710 1020 5490 1780 {dash=8 fill=0}
T {VREF AND VHALF FILTERS} 2730 1035 0 0 0.4 0.4 {}
B 4 -360 2580 440 3100 {dash=8 fill=0}
T {ENABLE AND FILTER COMPLEMENTS} -340 2595 0 0 0.4 0.4 {}
B 4 520 2580 2160 3310 {dash=8 fill=0}
T {SLEEP SWITCHES} 540 2595 0 0 0.4 0.4 {}
B 4 2240 2580 2530 2860 {dash=8 fill=0}
T {WIRE LOADS} 2260 2595 0 0 0.4 0.4 {}
N -170 140 -170 320 {lab=OA}
N -170 380 -170 560 {lab=TAIL}
N -170 620 -170 800 {lab=TS}
N 250 140 250 320 {lab=OUT}
N 1160 140 1160 320 {lab=PG}
N 1160 380 1160 560 {lab=FB}
N -170 110 -170 80 {lab=VDDA}
N -170 830 -170 860 {lab=VSSA}
N 250 110 250 80 {lab=VDDA}
N 1160 110 1160 80 {lab=VDDA}
N 1550 110 1550 80 {lab=VDDA}
N -210 110 -210 170 {lab=OA}
N -210 170 -170 170 {lab=OA}
N 1120 110 1120 170 {lab=PG}
N 1550 140 1550 170 {lab=PG}
N 1510 110 1510 170 {lab=PG}
N 1120 170 1160 170 {lab=PG}
N 1160 170 1510 170 {lab=PG}
N 1510 170 1550 170 {lab=PG}
N 770 320 770 290 {lab=OUT}
N 250 290 770 290 {lab=OUT}
N 250 380 250 410 {lab=TAIL}
N -170 410 250 410 {lab=TAIL}
N -210 110 -210 20 {lab=OA}
N 210 110 210 20 {lab=OA}
N -210 20 210 20 {lab=OA}
N 1120 110 1120 20 {lab=PG}
N 1510 110 1510 20 {lab=PG}
N 1120 20 1510 20 {lab=PG}
N -170 80 -170 50 {lab=VDDA}
N -170 170 -150 170 {lab=OA}
N 250 410 270 410 {lab=TAIL}
N -170 350 -90 350 {lab=VSSA}
N -170 590 -90 590 {lab=VSSA}
N -170 860 -170 890 {lab=VSSA}
N 250 80 250 50 {lab=VDDA}
N 770 290 790 290 {lab=OUT}
N 250 350 330 350 {lab=VSSA}
N 770 380 770 410 {lab=VSSA}
N 1160 80 1160 50 {lab=VDDA}
N 1550 170 1570 170 {lab=PG}
N 1160 350 1240 350 {lab=VSSA}
N 1160 620 1160 650 {lab=VSSA}
N 1550 80 1550 50 {lab=VDDA}
C {lab_pin.sym} -170 50 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -150 170 0 1 {name=l2 sig_type=std_logic lab=OA}
C {lab_pin.sym} 270 410 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -210 350 0 0 {name=l4 sig_type=std_logic lab=VREF}
C {lab_pin.sym} -90 350 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -170 710 0 1 {name=l6 sig_type=std_logic lab=TS}
C {lab_pin.sym} -210 590 0 0 {name=l7 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} -90 590 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -170 890 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -210 830 0 0 {name=l10 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 250 50 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 790 290 0 1 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 210 350 0 0 {name=l13 sig_type=std_logic lab=FB}
C {lab_pin.sym} 330 350 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 770 410 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1160 50 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1570 170 0 1 {name=l17 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1160 470 0 1 {name=l18 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1120 350 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 350 0 1 {name=l20 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1160 650 0 1 {name=l21 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1550 50 0 1 {name=l22 sig_type=std_logic lab=VDDA}
N 2090 120 2090 90 {lab=VDDA}
N 2400 120 2400 90 {lab=VDDA}
N 2590 120 2590 90 {lab=VDDA}
N 2770 120 2770 90 {lab=VDDA}
N 2960 120 2960 90 {lab=VDDA}
N 3250 120 3250 90 {lab=VDDA}
N 3530 120 3530 90 {lab=VDDA}
N 3830 120 3830 90 {lab=VDDA}
N 2090 150 2090 180 {lab=IBP}
N 2400 150 2400 180 {lab=IBP}
N 2590 150 2590 180 {lab=IBP}
N 2770 150 2770 180 {lab=IBP}
N 2090 180 2400 180 {lab=IBP}
N 2400 180 2590 180 {lab=IBP}
N 2590 180 2770 180 {lab=IBP}
N 2050 120 2050 30 {lab=PG}
N 2360 120 2360 30 {lab=PG}
N 2550 120 2550 30 {lab=PG}
N 2730 120 2730 30 {lab=PG}
N 2920 120 2920 30 {lab=PG}
N 3210 120 3210 30 {lab=PG}
N 3490 120 3490 30 {lab=PG}
N 3790 120 3790 30 {lab=PG}
N 2050 30 2360 30 {lab=PG}
N 2360 30 2550 30 {lab=PG}
N 2550 30 2730 30 {lab=PG}
N 2730 30 2920 30 {lab=PG}
N 2920 30 3210 30 {lab=PG}
N 3210 30 3490 30 {lab=PG}
N 3490 30 3790 30 {lab=PG}
N 2090 90 2090 60 {lab=VDDA}
N 2770 180 2790 180 {lab=IBP}
N 2030 30 2050 30 {lab=PG}
N 2400 90 2400 60 {lab=VDDA}
N 2590 90 2590 60 {lab=VDDA}
N 2770 90 2770 60 {lab=VDDA}
N 2960 90 2960 60 {lab=VDDA}
N 2960 150 2960 180 {lab=IBF}
N 3250 90 3250 60 {lab=VDDA}
N 3250 150 3250 180 {lab=IBS}
N 3530 90 3530 60 {lab=VDDA}
N 3530 150 3530 180 {lab=IBD}
N 3830 90 3830 60 {lab=VDDA}
N 3830 150 3830 180 {lab=IBT}
C {lab_pin.sym} 2090 60 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2790 180 0 1 {name=l24 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2030 30 0 0 {name=l25 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2400 60 0 1 {name=l26 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2590 60 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2770 60 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2960 60 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2960 180 0 1 {name=l30 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 3250 60 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3250 180 0 1 {name=l32 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 3530 60 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3530 180 0 1 {name=l34 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 3830 60 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3830 180 0 1 {name=l36 sig_type=std_logic lab=IBT}
N -240 1220 -240 1400 {lab=DVT}
N -240 1460 -240 1640 {lab=DVH}
N -240 1700 -240 1880 {lab=DVM}
N -240 1940 -240 2120 {lab=VTAP}
N -240 2180 -240 2360 {lab=DVB}
N 680 1460 680 1640 {lab=CDA}
N 680 1700 680 1880 {lab=CTL}
N 680 1940 680 2120 {lab=CTS}
N 1120 1460 1120 1640 {lab=CMP}
N -240 1190 -240 1160 {lab=VDDA}
N 680 1430 680 1400 {lab=VDDA}
N 680 2150 680 2180 {lab=VSSA}
N 1120 1430 1120 1400 {lab=VDDA}
N 190 1400 190 1370 {lab=DVT}
N -240 1370 190 1370 {lab=DVT}
N 190 1460 190 1490 {lab=DVH}
N -240 1490 190 1490 {lab=DVH}
N 640 1430 640 1490 {lab=CDA}
N 640 1490 680 1490 {lab=CDA}
N 1120 1700 1120 1730 {lab=CTL}
N 680 1730 1120 1730 {lab=CTL}
N 640 1430 640 1340 {lab=CDA}
N 1080 1430 1080 1340 {lab=CDA}
N 640 1340 1080 1340 {lab=CDA}
N -240 1160 -240 1130 {lab=VDDA}
N 190 1370 210 1370 {lab=DVT}
N 190 1490 210 1490 {lab=DVH}
N -240 2420 -240 2450 {lab=VSSA}
N 190 1430 270 1430 {lab=VDDA}
N 680 1400 680 1370 {lab=VDDA}
N 680 1490 700 1490 {lab=CDA}
N 1120 1730 1140 1730 {lab=CTL}
N 680 1670 760 1670 {lab=VSSA}
N 680 1910 760 1910 {lab=VSSA}
N 680 2180 680 2210 {lab=VSSA}
N 1120 1400 1120 1370 {lab=VDDA}
N 1120 1670 1200 1670 {lab=VSSA}
C {lab_pin.sym} -240 1130 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 210 1370 0 1 {name=l38 sig_type=std_logic lab=DVT}
C {lab_pin.sym} -280 1190 0 0 {name=l39 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 210 1490 0 1 {name=l40 sig_type=std_logic lab=DVH}
C {lab_pin.sym} -240 1790 0 1 {name=l41 sig_type=std_logic lab=DVM}
C {lab_pin.sym} -240 2030 0 1 {name=l42 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} -240 2270 0 1 {name=l43 sig_type=std_logic lab=DVB}
C {lab_pin.sym} -240 2450 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 150 1430 0 0 {name=l45 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 270 1430 0 1 {name=l46 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 680 1370 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 700 1490 0 1 {name=l48 sig_type=std_logic lab=CDA}
C {lab_pin.sym} 1140 1730 0 1 {name=l49 sig_type=std_logic lab=CTL}
C {lab_pin.sym} 640 1670 0 0 {name=l50 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 760 1670 0 1 {name=l51 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 680 2030 0 1 {name=l52 sig_type=std_logic lab=CTS}
C {lab_pin.sym} 640 1910 0 0 {name=l53 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 760 1910 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 680 2210 0 1 {name=l55 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 640 2150 0 0 {name=l56 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1120 1370 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1120 1550 0 1 {name=l58 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1080 1670 0 0 {name=l59 sig_type=std_logic lab=VTAP}
C {lab_pin.sym} 1200 1670 0 1 {name=l60 sig_type=std_logic lab=VSSA}
N 1610 1220 1610 1400 {lab=OKP}
N 1610 1460 1610 1640 {lab=OKN}
N 2190 1460 2190 1640 {lab=OKB}
N 2480 1460 2480 1640 {lab=BIAS_OK_H}
N 2150 1430 2150 1670 {lab=OKN}
N 2440 1430 2440 1670 {lab=OKB}
N 1610 1190 1610 1160 {lab=VDDA}
N 1610 1670 1610 1700 {lab=VSSA}
N 2190 1430 2190 1400 {lab=VDDA}
N 2190 1670 2190 1700 {lab=VSSA}
N 2480 1430 2480 1400 {lab=VDDA}
N 2480 1670 2480 1700 {lab=VSSA}
N 1960 1640 1960 1610 {lab=OKN}
N 1610 1610 1960 1610 {lab=OKN}
N 1610 1160 1610 1130 {lab=VDDA}
N 1960 1610 1980 1610 {lab=OKN}
N 1610 1430 1690 1430 {lab=VDDA}
N 1610 1700 1610 1730 {lab=VSSA}
N 1960 1700 1960 1730 {lab=VSSA}
N 2190 1400 2190 1370 {lab=VDDA}
N 2190 1700 2190 1730 {lab=VSSA}
N 2480 1400 2480 1370 {lab=VDDA}
N 2480 1700 2480 1730 {lab=VSSA}
C {lab_pin.sym} 1610 1130 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1610 1310 0 1 {name=l62 sig_type=std_logic lab=OKP}
C {lab_pin.sym} 1570 1190 0 0 {name=l63 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1980 1610 0 1 {name=l64 sig_type=std_logic lab=OKN}
C {lab_pin.sym} 1570 1430 0 0 {name=l65 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1690 1430 0 1 {name=l66 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1610 1730 0 1 {name=l67 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1570 1670 0 0 {name=l68 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1960 1730 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2190 1370 0 1 {name=l70 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2190 1550 0 1 {name=l71 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 2150 1430 0 0 {name=l72 sig_type=std_logic lab=OKN}
C {lab_pin.sym} 2190 1730 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2480 1370 0 1 {name=l74 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2480 1550 0 1 {name=l75 sig_type=std_logic lab=BIAS_OK_H}
C {lab_pin.sym} 2440 1430 0 0 {name=l76 sig_type=std_logic lab=OKB}
C {lab_pin.sym} 2480 1730 0 1 {name=l77 sig_type=std_logic lab=VSSA}
N 3100 1220 3100 1400 {lab=VREFF}
N 4040 1220 4040 1400 {lab=VH0}
N 4040 1460 4040 1640 {lab=DB}
N 4720 1460 4720 1640 {lab=VHALF}
N 4040 1670 4040 1700 {lab=VSSA}
N 3100 1160 3100 1130 {lab=VREF}
N 3550 1160 3550 1130 {lab=VREF}
N 4040 1160 4040 1130 {lab=VREF}
N 3100 1130 3550 1130 {lab=VREF}
N 3550 1130 4040 1130 {lab=VREF}
N 3550 1220 3550 1250 {lab=VREFF}
N 3100 1250 3550 1250 {lab=VREFF}
N 4720 1400 4720 1370 {lab=VH0}
N 5130 1400 5130 1370 {lab=VH0}
N 4040 1370 4720 1370 {lab=VH0}
N 4720 1370 5130 1370 {lab=VH0}
N 5130 1460 5130 1490 {lab=VHALF}
N 4720 1490 5130 1490 {lab=VHALF}
N 4040 1130 4060 1130 {lab=VREF}
N 3550 1250 3570 1250 {lab=VREFF}
N 3100 1460 3100 1490 {lab=VSSA}
N 3550 1190 3630 1190 {lab=VSSA}
N 5130 1370 5150 1370 {lab=VH0}
N 4040 1700 4040 1730 {lab=VSSA}
N 5130 1490 5150 1490 {lab=VHALF}
N 4720 1700 4720 1730 {lab=VSSA}
N 5130 1430 5210 1430 {lab=VSSA}
C {lab_pin.sym} 4060 1130 0 1 {name=l78 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 3570 1250 0 1 {name=l79 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 3100 1490 0 1 {name=l80 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 3510 1190 0 0 {name=l81 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 3630 1190 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5150 1370 0 1 {name=l83 sig_type=std_logic lab=VH0}
C {lab_pin.sym} 4040 1550 0 1 {name=l84 sig_type=std_logic lab=DB}
C {lab_pin.sym} 4040 1730 0 1 {name=l85 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 4000 1670 0 0 {name=l86 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 5150 1490 0 1 {name=l87 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 4720 1730 0 1 {name=l88 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 5090 1430 0 0 {name=l89 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 5210 1430 0 1 {name=l90 sig_type=std_logic lab=VSSA}
N -170 2780 -170 2960 {lab=ENB}
N 200 2780 200 2960 {lab=FILTB}
N -210 2750 -210 2990 {lab=BIAS_EN_H}
N 160 2750 160 2990 {lab=FILT_H}
N -170 2750 -170 2720 {lab=VDDA}
N -170 2990 -170 3020 {lab=VSSA}
N 200 2750 200 2720 {lab=VDDA}
N 200 2990 200 3020 {lab=VSSA}
N -170 2720 -170 2690 {lab=VDDA}
N -170 3020 -170 3050 {lab=VSSA}
N 200 2720 200 2690 {lab=VDDA}
N 200 3020 200 3050 {lab=VSSA}
C {lab_pin.sym} -170 2690 0 1 {name=l91 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -170 2870 0 1 {name=l92 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -210 2750 0 0 {name=l93 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} -170 3050 0 1 {name=l94 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 200 2690 0 1 {name=l95 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 2870 0 1 {name=l96 sig_type=std_logic lab=FILTB}
C {lab_pin.sym} 160 2750 0 0 {name=l97 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 200 3050 0 1 {name=l98 sig_type=std_logic lab=VSSA}
N 730 2780 730 2750 {lab=VDDA}
N 1020 2780 1020 2750 {lab=VDDA}
N 1370 2780 1370 2750 {lab=VDDA}
N 660 2990 660 3020 {lab=VSSA}
N 1850 2990 1850 3020 {lab=VSSA}
N 660 3170 660 3200 {lab=VSSA}
N 1030 3170 1030 3200 {lab=VSSA}
N 1220 3170 1220 3200 {lab=VSSA}
N 1400 3170 1400 3200 {lab=VSSA}
N 1590 3170 1590 3200 {lab=VSSA}
N 1020 3020 1020 3050 {lab=VREF}
N 1430 3020 1430 3050 {lab=VREF}
N 1020 3050 1430 3050 {lab=VREF}
N 690 2780 690 2690 {lab=BIAS_EN_H}
N 980 2780 980 2690 {lab=BIAS_EN_H}
N 1330 2780 1330 2690 {lab=BIAS_EN_H}
N 690 2690 980 2690 {lab=BIAS_EN_H}
N 980 2690 1330 2690 {lab=BIAS_EN_H}
N 620 2990 620 2900 {lab=ENB}
N 980 2990 980 2900 {lab=ENB}
N 1390 2990 1390 2900 {lab=ENB}
N 1810 2990 1810 2900 {lab=ENB}
N 620 2900 980 2900 {lab=ENB}
N 980 2900 1390 2900 {lab=ENB}
N 1390 2900 1810 2900 {lab=ENB}
N 620 3170 620 3260 {lab=ENB}
N 990 3170 990 3260 {lab=ENB}
N 1180 3170 1180 3260 {lab=ENB}
N 1360 3170 1360 3260 {lab=ENB}
N 1550 3170 1550 3260 {lab=ENB}
N 620 3260 990 3260 {lab=ENB}
N 990 3260 1180 3260 {lab=ENB}
N 1180 3260 1360 3260 {lab=ENB}
N 1360 3260 1550 3260 {lab=ENB}
N 730 2750 730 2720 {lab=VDDA}
N 730 2810 730 2840 {lab=PG}
N 670 2690 690 2690 {lab=BIAS_EN_H}
N 1020 2750 1020 2720 {lab=VDDA}
N 1020 2810 1020 2840 {lab=OA}
N 1370 2750 1370 2720 {lab=VDDA}
N 1370 2810 1370 2840 {lab=CDA}
N 660 2960 660 2930 {lab=OUT}
N 660 3020 660 3050 {lab=VSSA}
N 600 2900 620 2900 {lab=ENB}
N 1020 2960 1020 2930 {lab=TAIL}
N 1430 3050 1450 3050 {lab=VREF}
N 1020 2990 1100 2990 {lab=VSSA}
N 1430 2960 1430 2930 {lab=CTL}
N 1430 2990 1510 2990 {lab=VSSA}
N 1850 2960 1850 2930 {lab=CMP}
N 1850 3020 1850 3050 {lab=VSSA}
N 660 3140 660 3110 {lab=IBP}
N 660 3200 660 3230 {lab=VSSA}
N 600 3260 620 3260 {lab=ENB}
N 1030 3140 1030 3110 {lab=IBF}
N 1030 3200 1030 3230 {lab=VSSA}
N 1220 3140 1220 3110 {lab=IBS}
N 1220 3200 1220 3230 {lab=VSSA}
N 1400 3140 1400 3110 {lab=IBD}
N 1400 3200 1400 3230 {lab=VSSA}
N 1590 3140 1590 3110 {lab=IBT}
N 1590 3200 1590 3230 {lab=VSSA}
C {lab_pin.sym} 730 2720 0 1 {name=l99 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 730 2840 0 1 {name=l100 sig_type=std_logic lab=PG}
C {lab_pin.sym} 670 2690 0 0 {name=l101 sig_type=std_logic lab=BIAS_EN_H}
C {lab_pin.sym} 1020 2720 0 1 {name=l102 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 2840 0 1 {name=l103 sig_type=std_logic lab=OA}
C {lab_pin.sym} 1370 2720 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1370 2840 0 1 {name=l105 sig_type=std_logic lab=CDA}
C {lab_pin.sym} 660 2930 0 1 {name=l106 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 660 3050 0 1 {name=l107 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 600 2900 0 0 {name=l108 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1020 2930 0 1 {name=l109 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1450 3050 0 1 {name=l110 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1100 2990 0 1 {name=l111 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1430 2930 0 1 {name=l112 sig_type=std_logic lab=CTL}
C {lab_pin.sym} 1510 2990 0 1 {name=l113 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1850 2930 0 1 {name=l114 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 1850 3050 0 1 {name=l115 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 660 3110 0 1 {name=l116 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 660 3230 0 1 {name=l117 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 600 3260 0 0 {name=l118 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1030 3110 0 1 {name=l119 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 1030 3230 0 1 {name=l120 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1220 3110 0 1 {name=l121 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1220 3230 0 1 {name=l122 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1400 3110 0 1 {name=l123 sig_type=std_logic lab=IBD}
C {lab_pin.sym} 1400 3230 0 1 {name=l124 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1590 3110 0 1 {name=l125 sig_type=std_logic lab=IBT}
C {lab_pin.sym} 1590 3230 0 1 {name=l126 sig_type=std_logic lab=VSSA}
N 2300 2720 2300 2690 {lab=PG}
N 2300 2780 2300 2810 {lab=VDDA}
C {lab_pin.sym} 2300 2690 0 1 {name=l127 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2300 2810 0 1 {name=l128 sig_type=std_logic lab=VDDA}
N 5130 1880 5210 1880 {lab=VSSA}
C {lab_pin.sym} 5130 1850 0 1 {name=l129 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 5130 1910 0 1 {name=l130 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 5090 1880 0 0 {name=l131 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 5210 1880 0 1 {name=l132 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 3530 1880 0 0 {name=MBYRD w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {half-size dummy on VREFF, driven
the other way: takes back the
bypass switch's charge at FILT_H} 3697 1855 0 0 0.2 0.2 {}
N 3550 1880 3630 1880 {lab=VSSA}
C {lab_pin.sym} 3550 1850 0 1 {name=l133 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 3550 1910 0 1 {name=l134 sig_type=std_logic lab=VREFF}
C {lab_pin.sym} 3510 1880 0 0 {name=l135 sig_type=std_logic lab=FILT_H}
C {lab_pin.sym} 3630 1880 0 1 {name=l136 sig_type=std_logic lab=VSSA}
