v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -760 -80 -440 180 {dash=8 fill=0}
T {PORTS} -740 -65 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=A_H}
C {opin.sym} -600 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -260 90 0 0 {name=MP1 w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {off for A_H above VDDD, so no
static current} -145 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 330 0 0 {name=MN1 w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {hv gate takes the full VDDA swing} -145 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 570 90 0 0 {name=MP2 w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {output inverter, drives 20 fF} 685 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 330 0 0 {name=MN2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {output inverter pull-down} 685 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 90 0 0 {name=CA C=5f model=cparasitic spiceprefix=X}
T {input wire from the VDDA domain} 190 65 0 0 0.2 0.2 {}
B 4 -360 -80 400 440 {dash=8 fill=0}
T {INPUT INVERTER} -340 -65 0 0 0.4 0.4 {}
B 4 480 -80 890 440 {dash=8 fill=0}
T {OUTPUT INVERTER} 500 -65 0 0 0.4 0.4 {}
N -240 120 -240 300 {lab=yb}
N -280 90 -280 330 {lab=A_H}
N -240 90 -240 60 {lab=VDDD}
N -240 330 -240 360 {lab=VSS}
N -240 60 -240 30 {lab=VDDD}
N -240 360 -240 390 {lab=VSS}
N 100 60 100 30 {lab=A_H}
N 100 120 100 150 {lab=VSS}
C {lab_pin.sym} -240 30 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -240 210 0 1 {name=l2 sig_type=std_logic lab=yb}
C {lab_pin.sym} -280 90 0 0 {name=l3 sig_type=std_logic lab=A_H}
C {lab_pin.sym} -240 390 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 30 0 1 {name=l5 sig_type=std_logic lab=A_H}
C {lab_pin.sym} 100 150 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 590 120 590 300 {lab=Y}
N 550 90 550 330 {lab=yb}
N 590 90 590 60 {lab=VDDD}
N 590 330 590 360 {lab=VSS}
N 590 60 590 30 {lab=VDDD}
N 590 360 590 390 {lab=VSS}
C {lab_pin.sym} 590 30 0 1 {name=l7 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 590 210 0 1 {name=l8 sig_type=std_logic lab=Y}
C {lab_pin.sym} 550 90 0 0 {name=l9 sig_type=std_logic lab=yb}
C {lab_pin.sym} 590 390 0 1 {name=l10 sig_type=std_logic lab=VSS}
