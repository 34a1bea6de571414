v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=SLOW}
C {ipin.sym} -600 40 0 0 {name=p2 lab=TRACK_H}
C {ipin.sym} -600 80 0 0 {name=p3 lab=ARM_H}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VHALF}
C {ipin.sym} -600 160 0 0 {name=p5 lab=IB}
C {ipin.sym} -600 180 0 0 {name=p9 lab=EN_H}
C {opin.sym} -600 200 0 0 {name=p6 lab=OUTQ}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 280 0 0 {name=p8 lab=VSSA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB w=4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSSA}
T {bias diode, 10 uA} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNR w=2u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {5 uA into the pmos diode} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MPB w=20u l=2u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {pmos diode, unit of 5 uA} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPS w=100u l=2u ng=10 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 30 0 1 {name=l13 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1280 -30 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {25 uA, wide so it stays saturated with 0.3 V across it} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNS w=10u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=TRACK_H}
C {lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VSSA}
T {track switch, RC with the hold capacitor of a few ns} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MND w=5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 290 0 1 {name=l21 sig_type=std_logic lab=CH}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=TRACKB}
C {lab_pin.sym} 20 350 0 1 {name=l23 sig_type=std_logic lab=CH}
C {lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=VSSA}
T {half-size dummy, takes back the channel charge} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 320 0 0 {name=MNZ w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 290 0 1 {name=l25 sig_type=std_logic lab=VHALF}
C {lab_pin.sym} 400 320 0 0 {name=l26 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 440 350 0 1 {name=l27 sig_type=std_logic lab=CH}
C {lab_pin.sym} 440 320 0 1 {name=l28 sig_type=std_logic lab=VSSA}
T {reset switch, small to keep the charge on VHALF low} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 320 0 0 {name=CH w=36.5u l=36.5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 290 3 0 {name=l29 sig_type=std_logic lab=CH}
C {lab_pin.sym} 840 350 1 0 {name=l30 sig_type=std_logic lab=VSSA}
T {2 pF hold capacitor, bottom plate on VSSA} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 320 0 0 {name=MPF w=5u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 350 0 1 {name=l31 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1240 320 0 0 {name=l32 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1280 290 0 1 {name=l33 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1280 320 0 1 {name=l34 sig_type=std_logic lab=OUTQ}
T {follower, own well on the source, small gate so OUTQ settling barely couples back} 1220 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 320 0 0 {name=MPT w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 350 0 1 {name=l35 sig_type=std_logic lab=TRACKB}
C {lab_pin.sym} 1660 320 0 0 {name=l36 sig_type=std_logic lab=TRACK_H}
C {lab_pin.sym} 1700 290 0 1 {name=l37 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 320 0 1 {name=l38 sig_type=std_logic lab=VDDA}
T {dummy drive, one gate delay after the switch} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNT w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 610 0 1 {name=l39 sig_type=std_logic lab=TRACKB}
C {lab_pin.sym} -20 640 0 0 {name=l40 sig_type=std_logic lab=TRACK_H}
C {lab_pin.sym} 20 670 0 1 {name=l41 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 640 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 640 0 0 {name=MPA w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 670 0 1 {name=l43 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 400 640 0 0 {name=l44 sig_type=std_logic lab=ARM_H}
C {lab_pin.sym} 440 610 0 1 {name=l45 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 640 0 1 {name=l46 sig_type=std_logic lab=VDDA}
T {reset drive} 380 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 640 0 0 {name=MNA w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 610 0 1 {name=l47 sig_type=std_logic lab=ARMB}
C {lab_pin.sym} 820 640 0 0 {name=l48 sig_type=std_logic lab=ARM_H}
C {lab_pin.sym} 860 670 0 1 {name=l49 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 640 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1260 610 3 0 {name=l51 sig_type=std_logic lab=CH}
C {lab_pin.sym} 1260 670 1 0 {name=l52 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 610 3 0 {name=l53 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1680 670 1 0 {name=l54 sig_type=std_logic lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 960 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 930 3 0 {name=l55 sig_type=std_logic lab=PB}
C {lab_pin.sym} 0 990 1 0 {name=l56 sig_type=std_logic lab=VSSA}
T {bias line} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 960 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 420 930 3 0 {name=l57 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 990 1 0 {name=l58 sig_type=std_logic lab=VSSA}
T {bias line} 380 1020 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPBZ w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1630 0 1 {name=l59 sig_type=std_logic lab=PB}
C {lab_pin.sym} -20 1600 0 0 {name=l60 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 20 1570 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1600 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {follower load off in sleep} -40 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1600 0 0 {name=MPE w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 1630 0 1 {name=l63 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 400 1600 0 0 {name=l64 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 440 1570 0 1 {name=l65 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 440 1600 0 1 {name=l66 sig_type=std_logic lab=VDDA}
T {complement of EN_H} 380 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1600 0 0 {name=MNE w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 1570 0 1 {name=l67 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 820 1600 0 0 {name=l68 sig_type=std_logic lab=EN_H}
C {lab_pin.sym} 860 1630 0 1 {name=l69 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 860 1600 0 1 {name=l70 sig_type=std_logic lab=VSSA}
T {complement of EN_H} 800 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1600 0 0 {name=MNOZ w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 1570 0 1 {name=l71 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1240 1600 0 0 {name=l72 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1280 1630 0 1 {name=l73 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1280 1600 0 1 {name=l74 sig_type=std_logic lab=VSSA}
T {OUTQ to VSSA in sleep} 1220 1660 0 0 0.2 0.2 {}