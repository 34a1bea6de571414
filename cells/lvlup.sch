v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
B 4 -760 -80 -440 220 {dash=8 fill=0}
T {PORTS} -740 -65 0 0 0.4 0.4 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=A}
C {opin.sym} -600 40 0 0 {name=p2 lab=Y_H}
C {iopin.sym} -600 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 90 0 0 {name=MPI w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {complement of A on VDDD, 2x NMOS
width for balance} -165 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 330 0 0 {name=MNI w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {minimum length, only loads MN2
gate} -165 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 210 330 0 0 {name=MN1 w=4u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {wide to overpower MP1 with 0.4 V
overdrive at ss 1.08 V} 325 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 330 0 0 {name=MN2 w=4u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {matches MN1 so both edges see the
same fight} 715 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 210 90 0 0 {name=MP1 w=0.8u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {weak latch PMOS, wider than MP2 so
xb wins at power-up; 2 um long so
the pull-downs win by far and the
DC state follows A} 325 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 90 0 0 {name=MP2 w=0.5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {weak latch PMOS, the losing side
at power-up, 2 um long like MP1} 715 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 90 0 0 {name=C1 w=3u l=3u model=cap_cmim spiceprefix=X m=1}
T {about 13 fF, holds x low while
VDDA ramps without VDDD} 1350 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 90 0 0 {name=MPO w=2u l=0.4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {output inverter, drives 20 fF
within 1 ns} 2335 65 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2220 330 0 0 {name=MNO w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {output inverter pull-down} 2335 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1570 90 0 0 {name=CX C=5f model=cparasitic spiceprefix=X}
T {latch node wiring} 1660 65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1820 90 0 0 {name=CXB C=5f model=cparasitic spiceprefix=X}
T {latch node wiring} 1910 65 0 0 0.2 0.2 {}
B 4 -360 -80 50 440 {dash=8 fill=0}
T {INPUT INVERTER ON VDDD} -340 -65 0 0 0.4 0.4 {}
B 4 130 -80 2050 440 {dash=8 fill=0}
T {LATCH ON VDDA} 150 -65 0 0 0.4 0.4 {}
B 4 2130 -80 2540 440 {dash=8 fill=0}
T {OUTPUT INVERTER} 2150 -65 0 0 0.4 0.4 {}
N -260 120 -260 300 {lab=an}
N -300 90 -300 330 {lab=A}
N -260 90 -260 60 {lab=VDDD}
N -260 330 -260 360 {lab=VSS}
N -260 60 -260 30 {lab=VDDD}
N -260 360 -260 390 {lab=VSS}
C {lab_pin.sym} -260 30 0 1 {name=l1 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -260 210 0 1 {name=l2 sig_type=std_logic lab=an}
C {lab_pin.sym} -300 90 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} -260 390 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 230 120 230 300 {lab=xb}
N 620 120 620 300 {lab=x}
N 230 90 230 60 {lab=VDDA}
N 230 330 230 360 {lab=VSS}
N 620 90 620 60 {lab=VDDA}
N 620 330 620 360 {lab=VSS}
N 1260 60 1260 30 {lab=x}
N 1570 60 1570 30 {lab=x}
N 1260 30 1570 30 {lab=x}
N 230 60 230 30 {lab=VDDA}
N 230 360 230 390 {lab=VSS}
N 620 60 620 30 {lab=VDDA}
N 620 360 620 390 {lab=VSS}
N 1570 30 1590 30 {lab=x}
N 1260 120 1260 150 {lab=VSS}
N 1570 120 1570 150 {lab=VSS}
N 1820 60 1820 30 {lab=xb}
N 1820 120 1820 150 {lab=VSS}
C {lab_pin.sym} 230 30 0 1 {name=l5 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 230 210 0 1 {name=l6 sig_type=std_logic lab=xb}
C {lab_pin.sym} 190 90 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 230 390 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 190 330 0 0 {name=l9 sig_type=std_logic lab=A}
C {lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 210 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 90 0 0 {name=l12 sig_type=std_logic lab=xb}
C {lab_pin.sym} 620 390 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 330 0 0 {name=l14 sig_type=std_logic lab=an}
C {lab_pin.sym} 1590 30 0 1 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1260 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1570 150 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 30 0 1 {name=l18 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1820 150 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 2240 120 2240 300 {lab=Y_H}
N 2200 90 2200 330 {lab=xb}
N 2240 90 2240 60 {lab=VDDA}
N 2240 330 2240 360 {lab=VSS}
N 2240 60 2240 30 {lab=VDDA}
N 2240 360 2240 390 {lab=VSS}
C {lab_pin.sym} 2240 30 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2240 210 0 1 {name=l21 sig_type=std_logic lab=Y_H}
C {lab_pin.sym} 2200 90 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2240 390 0 1 {name=l23 sig_type=std_logic lab=VSS}
