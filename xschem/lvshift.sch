v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvshift: BGOOD from VDD level down to VDDD} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_IN lab=IN}
C {opin.sym} -400 -170 0 0 {name=p_OUT lab=OUT}
C {iopin.sym} -400 -140 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -110 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=INB}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VDDD}
T {thick gate takes IN at VDD; wide because its drive is only VDDD} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MN1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=INB}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {gate driven to VDD, minimum size is plenty} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VDDD}
T {second stage, thick oxide for leakage (thin oxide leaks about 15 nA at ff 125 C)} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MN2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {second stage, drives one flop input} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=CINB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l16 sig_type=std_logic lab=INB}
C {lab_pin.sym} 200 230 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {wire load} 270 180 0 0 0.2 0.2 {}
