v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=A}
C {opin.sym} -600 40 0 0 {name=p2 lab=Y_H}
C {iopin.sym} -600 80 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {complement of A on VDDD, 2x NMOS width for balance} -40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNI w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=an}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum length, only loads MN2 gate} 380 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MN1 w=4u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {wide to overpower MP1 with 0.4 V overdrive at ss 1.08 V} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=MN2 w=4u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=an}
C {lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {matches MN1 so both edges see the same fight} 1220 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 0 0 0 {name=MP1 w=0.8u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 1700 30 0 1 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 1700 -30 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {weak latch PMOS, wider than MP2 so xb wins at power-up; 2 um long so the pull-downs win by far and the DC state follows A} 1640 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=MP2 w=0.5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 350 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 320 0 0 {name=l22 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 290 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 320 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {weak latch PMOS, the losing side at power-up, 2 um long like MP1} -40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 320 0 0 {name=C1 w=3u l=3u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 290 3 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 350 1 0 {name=l26 sig_type=std_logic lab=VSS}
T {about 13 fF, holds x low while VDDA ramps without VDDD} 380 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 320 0 0 {name=MPO w=2u l=0.4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 860 350 0 1 {name=l27 sig_type=std_logic lab=Y_H}
C {lab_pin.sym} 820 320 0 0 {name=l28 sig_type=std_logic lab=xb}
C {lab_pin.sym} 860 290 0 1 {name=l29 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 860 320 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {output inverter, drives 20 fF within 1 ns} 800 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 320 0 0 {name=MNO w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1280 290 0 1 {name=l31 sig_type=std_logic lab=Y_H}
C {lab_pin.sym} 1240 320 0 0 {name=l32 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1280 350 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {output inverter pull-down} 1220 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 320 0 0 {name=CX C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1680 290 3 0 {name=l35 sig_type=std_logic lab=x}
C {lab_pin.sym} 1680 350 1 0 {name=l36 sig_type=std_logic lab=VSS}
T {latch node wiring} 1640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CXB C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 610 3 0 {name=l37 sig_type=std_logic lab=xb}
C {lab_pin.sym} 0 670 1 0 {name=l38 sig_type=std_logic lab=VSS}
T {latch node wiring} -40 700 0 0 0.2 0.2 {}
