v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input common mode, VCM = VGSn(I0) + VSGp} -400 -260 0 0 0.5 0.5 {}
C {opin.sym} -400 -200 0 0 {name=p_VCM lab=VCM}
C {ipin.sym} -400 -170 0 0 {name=p_PD lab=PD}
C {iopin.sym} -400 -140 0 0 {name=p_IB lab=IB}
C {iopin.sym} -400 -110 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPR[2:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=IB}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {reference diode for I0, L = 10 for 0.2 % copy error} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=MPX[2:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l4 sig_type=std_logic lab=expander}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {I0 into the replica expander} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=ME[1:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=expander}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=expander}
C {lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {replica expander, two fingers as in the core} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MF[3:0] l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=expander}
C {lab_pin.sym} 1480 -30 0 1 {name=l14 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VCM}
T {follower, equal density and length to outbuf} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPF[5:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l16 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 170 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {follower current, 2 I0} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=NPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l20 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 600 200 0 0 {name=l21 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {power-down inverter} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=PPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l24 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1020 200 0 0 {name=l25 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 170 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {power-down inverter} 1110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=PP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l28 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1440 200 0 0 {name=l29 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 170 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 200 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {parks the pMOS gates at VDD} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=NP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l32 sig_type=std_logic lab=expander}
C {lab_pin.sym} 180 400 0 0 {name=l33 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {parks the follower gate at VSS} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 400 0 0 {name=W1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l36 sig_type=std_logic lab=expander}
C {lab_pin.sym} 620 430 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {wire load estimate} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1040 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {wire load estimate} 1110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 400 0 0 {name=W3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 370 0 1 {name=l40 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1460 430 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {wire load estimate} 1530 380 0 0 0.2 0.2 {}
