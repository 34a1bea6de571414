v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=A_H}
C {opin.sym} -600 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A_H}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {off for A_H above VDDD, so no static current} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MN1 w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=yb}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=A_H}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {hv gate takes the full VDDA swing} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MP2 w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=yb}
C {lab_pin.sym} 860 -30 0 1 {name=l11 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDDD}
T {output inverter, drives 20 fF} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {output inverter pull-down} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CA C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 -30 3 0 {name=l17 sig_type=std_logic lab=A_H}
C {lab_pin.sym} 1680 30 1 0 {name=l18 sig_type=std_logic lab=VSS}
T {input wire from the VDDA domain} 1640 60 0 0 0.2 0.2 {}
