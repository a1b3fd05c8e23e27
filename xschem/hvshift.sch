v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hvshift: VDDD to VDD level shifter, rests asserted without VDDD} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_IN lab=IN}
C {opin.sym} -400 -170 0 0 {name=p_OUT lab=OUT}
C {opin.sym} -400 -140 0 0 {name=p_OUTB lab=OUTB}
C {iopin.sym} -400 -110 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -80 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPI l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=INB}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VDDD}
T {input inverter on VDDD, thick oxide: thin oxide leaks 15 nA at ff 125 C} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MNI l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=INB}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {drives only the MN2 gate} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN1 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {pull-down, 2.6x the 0.58 um needed at ss -40 C, VDDD 1.08 V, VDD 3.6 V} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MN2 l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {pull-down, same as MN1} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l16 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 170 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {weak latch load, 1 um long keeps the pull-downs small} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l20 sig_type=std_logic lab=Q}
C {lab_pin.sym} 600 200 0 0 {name=l21 sig_type=std_logic lab=QB}
C {lab_pin.sym} 640 170 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 200 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {weak latch load, same as MP1} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MPD l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l24 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 1020 200 0 0 {name=l25 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 1060 170 0 1 {name=l26 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {diode drop below QB, cuts the sense current with VDDD up 14x (15 nA at ff 125 C)} 1110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=MPS l=50u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l28 sig_type=std_logic lab=ABSENT}
C {lab_pin.sym} 1440 200 0 0 {name=l29 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1480 170 0 1 {name=l30 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 1480 200 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {senses VDDD, gate at VDDD; 50 um long for nA currents} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNS l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l32 sig_type=std_logic lab=ABSENT}
C {lab_pin.sym} 180 400 0 0 {name=l33 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {holds ABSENT low while VDDD is up, minimum size against nA} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MNR l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l36 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 400 0 0 {name=l37 sig_type=std_logic lab=ABSENT}
C {lab_pin.sym} 640 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {pulls QB low without VDDD, 4x stronger than MP1 at ss -40 C with ABSENT at 2 V} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPO l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l40 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 400 0 0 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 370 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {output buffer for OUT, isolates the latch from the load} 1110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MNO l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l44 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 400 0 0 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 430 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {output buffer for OUT} 1530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MPOB l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l48 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 180 600 0 0 {name=l49 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 570 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {output buffer for OUTB} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MNOB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l52 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 600 600 0 0 {name=l53 sig_type=std_logic lab=Q}
C {lab_pin.sym} 640 630 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {output buffer for OUTB} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 600 0 0 {name=CQ model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 570 0 1 {name=l56 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1040 630 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {wire load} 1110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 600 0 0 {name=CQB model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l58 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1460 630 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {wire load} 1530 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 800 0 0 {name=CINB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 770 0 1 {name=l60 sig_type=std_logic lab=INB}
C {lab_pin.sym} 200 830 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {wire load} 270 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 800 0 0 {name=CABS model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l62 sig_type=std_logic lab=ABSENT}
C {lab_pin.sym} 620 830 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {wire load} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 800 0 0 {name=CDROP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 770 0 1 {name=l64 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 1040 830 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {wire load} 1110 780 0 0 0.2 0.2 {}
