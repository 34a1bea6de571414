v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -760 -80 -440 380 {dash=8 fill=0}
T {PORTS} -740 -65 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=SLOW}
C {ipin.sym} -600 40 0 0 {name=p2 lab=TRACK_H}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ARM_H}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VHALF}
C {ipin.sym} -600 160 0 0 {name=p5 lab=IB}
C {ipin.sym} -600 200 0 0 {name=p9 lab=EN_H}
C {opin.sym} -600 240 0 0 {name=p6 lab=OUTQ}
C {iopin.sym} -600 280 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 320 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 350 0 0 {name=MNB w=4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {bias diode, 10 uA} -165 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MNR w=2u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {5 uA into the pmos diode} 115 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 110 0 0 {name=MPB w=20u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {pmos diode, unit of 5 uA} 115 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 110 0 0 {name=MPS w=100u l=2u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
T {25 uA, wide so it stays saturated
with 0.3 V across it} 445 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 90 0 0 {name=MNS w=10u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {track switch, RC with the hold
capacitor of a few ns} 1337 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 90 0 0 {name=MND w=5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {half-size dummy, takes back the
channel charge} 1797 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 90 0 0 {name=MNZ w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {reset switch, small to keep the
charge on VHALF low} 2247 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1190 330 0 0 {name=CH w=36.5u l=36.5u model=cap_cmim spiceprefix=X m=1}
T {2 pF hold capacitor, bottom plate
on VSSA} 1280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 350 0 0 {name=MPF w=5u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {follower, own well on the source,
small gate so OUTQ settling barely
couples back} 445 325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 730 0 0 {name=MPT w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {dummy drive, one gate delay after
the switch} -105 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 970 0 0 {name=MNT w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 730 0 0 {name=MPA w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {reset drive} 315 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 970 0 0 {name=MNA w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/cap_cpara.sym} 1720 730 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1860 730 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2000 730 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
T {bias line} 2090 705 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2210 730 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
T {bias line} 2300 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 730 0 0 {name=MPBZ w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {follower load off in sleep} 1055 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 490 730 0 0 {name=MPE w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {complement of EN_H} 605 705 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 490 970 0 0 {name=MNE w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {complement of EN_H} 605 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 730 0 0 {name=MNOZ w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {OUTQ to VSSA in sleep} 1415 705 0 0 0.2 0.2 {}
B 4 -360 -80 670 480 {dash=8 fill=0}
T {BIAS AND OUTPUT FOLLOWER} -340 -65 0 0 0.4 0.4 {}
B 4 750 -80 2460 440 {dash=8 fill=0}
T {TRACK SWITCH AND HOLD CAPACITOR} 770 -65 0 0 0.4 0.4 {}
B 4 -360 560 750 1080 {dash=8 fill=0}
T {SWITCH DRIVERS} -340 575 0 0 0.4 0.4 {}
B 4 830 560 1580 840 {dash=8 fill=0}
T {SLEEP SWITCHES} 850 575 0 0 0.4 0.4 {}
B 4 1660 560 2400 840 {dash=8 fill=0}
T {WIRE LOADS} 1680 575 0 0 0.4 0.4 {}
N 20 140 20 320 {lab=PB}
N 350 140 350 320 {lab=OUTQ}
N -260 350 -260 380 {lab=VSSA}
N 20 110 20 80 {lab=VDDA}
N 20 350 20 380 {lab=VSSA}
N 350 110 350 80 {lab=VDDA}
N 350 350 350 320 {lab=OUTQ}
N -20 110 -20 170 {lab=PB}
N -20 170 20 170 {lab=PB}
N -260 320 -260 290 {lab=IB}
N -300 350 -300 290 {lab=IB}
N -300 290 -260 290 {lab=IB}
N -20 110 -20 20 {lab=PB}
N 310 110 310 20 {lab=PB}
N -20 20 310 20 {lab=PB}
N -300 350 -300 440 {lab=IB}
N -20 350 -20 440 {lab=IB}
N -300 440 -20 440 {lab=IB}
N -260 290 -240 290 {lab=IB}
N -260 380 -260 410 {lab=VSSA}
N 20 80 20 50 {lab=VDDA}
N 20 170 40 170 {lab=PB}
N 20 380 20 410 {lab=VSSA}
N 350 80 350 50 {lab=VDDA}
N 350 380 350 410 {lab=VSSA}
C {lab_pin.sym} -240 290 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -260 410 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 40 170 0 1 {name=l4 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 410 0 1 {name=l5 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 350 50 0 1 {name=l6 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 350 230 0 1 {name=l7 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 350 410 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 310 350 0 0 {name=l9 sig_type=std_logic lab=CH}
N 1190 120 1190 300 {lab=CH}
N 1650 120 1650 150 {lab=CH}
N 2100 120 2100 150 {lab=CH}
N 1190 150 1650 150 {lab=CH}
N 1650 150 2100 150 {lab=CH}
N 1190 60 1190 30 {lab=SLOW}
N 2100 150 2120 150 {lab=CH}
N 1190 90 1270 90 {lab=VSSA}
N 1190 360 1190 390 {lab=VSSA}
N 1650 60 1650 30 {lab=CH}
N 1650 90 1730 90 {lab=VSSA}
N 2100 60 2100 30 {lab=VHALF}
N 2100 90 2180 90 {lab=VSSA}
C {lab_pin.sym} 1190 30 0 1 {name=l10 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 2120 150 0 1 {name=l11 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1150 90 0 0 {name=l12 sig_type=std_logic lab=TRACK_H}
C {lab_pin.sym} 1270 90 0 1 {name=l13 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1190 390 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1650 30 0 1 {name=l15 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1610 90 0 0 {name=l16 sig_type=std_logic lab=TRACKB}
C {lab_pin.sym} 1730 90 0 1 {name=l17 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2100 30 0 1 {name=l18 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 2060 90 0 0 {name=l19 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 2180 90 0 1 {name=l20 sig_type=std_logic lab=VSSA}
N -200 760 -200 940 {lab=TRACKB}
N 220 760 220 940 {lab=ARMB}
N 510 760 510 940 {lab=ENB}
N -240 730 -240 970 {lab=TRACK_H}
N 180 730 180 970 {lab=ARM_H}
N 470 730 470 970 {lab=EN_H}
N -200 730 -200 700 {lab=VDDA}
N -200 970 -200 1000 {lab=VSSA}
N 220 730 220 700 {lab=VDDA}
N 220 970 220 1000 {lab=VSSA}
N 510 730 510 700 {lab=VDDA}
N 510 970 510 1000 {lab=VSSA}
N -200 700 -200 670 {lab=VDDA}
N -200 1000 -200 1030 {lab=VSSA}
N 220 700 220 670 {lab=VDDA}
N 220 1000 220 1030 {lab=VSSA}
N 510 700 510 670 {lab=VDDA}
N 510 1000 510 1030 {lab=VSSA}
C {lab_pin.sym} -200 670 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -200 850 0 1 {name=l22 sig_type=std_logic lab=TRACKB}
C {lab_pin.sym} -240 730 0 0 {name=l23 sig_type=std_logic lab=TRACK_H}
C {lab_pin.sym} -200 1030 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 220 670 0 1 {name=l25 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 220 850 0 1 {name=l26 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 180 730 0 0 {name=l27 sig_type=std_logic lab=ARM_H}
C {lab_pin.sym} 220 1030 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 510 670 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 510 850 0 1 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 470 730 0 0 {name=l31 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 510 1030 0 1 {name=l32 sig_type=std_logic lab=VSSA}
N 960 730 960 700 {lab=VDDA}
N 1320 730 1320 760 {lab=VSSA}
N 960 700 960 670 {lab=VDDA}
N 960 760 960 790 {lab=PB}
N 1320 700 1320 670 {lab=OUTQ}
N 1320 760 1320 790 {lab=VSSA}
C {lab_pin.sym} 960 670 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 960 790 0 1 {name=l34 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 730 0 0 {name=l35 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 1320 670 0 1 {name=l36 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1320 790 0 1 {name=l37 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 730 0 0 {name=l38 sig_type=std_logic lab=ENB}
N 1720 700 1720 670 {lab=CH}
N 1720 760 1720 790 {lab=VSSA}
N 1860 700 1860 670 {lab=OUTQ}
N 1860 760 1860 790 {lab=VSSA}
N 2000 700 2000 670 {lab=PB}
N 2000 760 2000 790 {lab=VSSA}
N 2210 700 2210 670 {lab=IB}
N 2210 760 2210 790 {lab=VSSA}
C {lab_pin.sym} 1720 670 0 1 {name=l39 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1720 790 0 1 {name=l40 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1860 670 0 1 {name=l41 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1860 790 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2000 670 0 1 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2000 790 0 1 {name=l44 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 2210 670 0 1 {name=l45 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2210 790 0 1 {name=l46 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1230 0 0 {name=MNZD w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {half-size dummy on VHALF, driven
the other way: takes back the reset
switch's charge at ARM_H} 2247 1205 0 0 0.2 0.2 {}
N 2100 1230 2180 1230 {lab=VSSA}
C {lab_pin.sym} 2100 1200 0 1 {name=l47 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 2100 1260 0 1 {name=l48 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 2060 1230 0 0 {name=l49 sig_type=std_logic lab=ARM_H}
C {lab_pin.sym} 2180 1230 0 1 {name=l50 sig_type=std_logic lab=VSSA}
