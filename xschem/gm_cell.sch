v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm_cell: geometric-mean cell, IOUT = sqrt(I0 Ix), stacked pMOS loop with each well at its source} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_VX lab=VX}
C {iopin.sym} -400 -170 0 0 {name=p_IB lab=IB}
C {opin.sym} -400 -140 0 0 {name=p_IOUT lab=IOUT}
C {iopin.sym} -400 -110 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MXA l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0 sig_type=std_logic lab=D}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=VX}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {expander, two units: beta 42 uA/V2, 0.3 V overdrive at I0} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MXB l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=D}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=VX}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M1A l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=E}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {loop device at I0, same unit as M2 so VT and beta cancel} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=M1B l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l12 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=E}
C {lab_pin.sym} 1480 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M1H l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l16 sig_type=std_logic lab=NH}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=E}
C {lab_pin.sym} 220 170 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {half of M1: I0/2 to the subtractor} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=M2A l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l20 sig_type=std_logic lab=D}
C {lab_pin.sym} 600 200 0 0 {name=l21 sig_type=std_logic lab=D}
C {lab_pin.sym} 640 170 0 1 {name=l22 sig_type=std_logic lab=E}
C {lab_pin.sym} 640 200 0 1 {name=l23 sig_type=std_logic lab=E}
T {loop device at Ix, well on E} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=M2B l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l24 sig_type=std_logic lab=D}
C {lab_pin.sym} 1020 200 0 0 {name=l25 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 170 0 1 {name=l26 sig_type=std_logic lab=E}
C {lab_pin.sym} 1060 200 0 1 {name=l27 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=M2H l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l28 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1440 200 0 0 {name=l29 sig_type=std_logic lab=D}
C {lab_pin.sym} 1480 170 0 1 {name=l30 sig_type=std_logic lab=E}
C {lab_pin.sym} 1480 200 0 1 {name=l31 sig_type=std_logic lab=E}
T {half of M2: Ix/2, limited by E's supply so the cell stays monotonic} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=M5 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 370 0 1 {name=l34 sig_type=std_logic lab=E}
C {lab_pin.sym} 220 400 0 1 {name=l35 sig_type=std_logic lab=E}
T {follower that holds E for M1} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 400 0 0 {name=CF1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l36 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 430 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {dominant pole of the M1-M5 loop, 1 pF: without it E rings at 19 MHz} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPU l=2u w=42.4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l38 sig_type=std_logic lab=E}
C {lab_pin.sym} 1020 400 0 0 {name=l39 sig_type=std_logic lab=E}
C {lab_pin.sym} 1060 370 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {E pull-up, a diode at M1's VSG: 6 I0 against 1.5 Ix, which reaches 4.4 I0 at +150 mV when slow at a high code} 1110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 400 0 0 {name=M3A l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l40 sig_type=std_logic lab=C}
C {lab_pin.sym} 1440 400 0 0 {name=l41 sig_type=std_logic lab=C}
C {lab_pin.sym} 1480 370 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 400 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {loop devices at 2 beta carry (I0 + Ix)/2 + sqrt(I0 Ix)} 1530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M3B l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l44 sig_type=std_logic lab=C}
C {lab_pin.sym} 180 600 0 0 {name=l45 sig_type=std_logic lab=C}
C {lab_pin.sym} 220 570 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 600 0 0 {name=M3C l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=l48 sig_type=std_logic lab=C}
C {lab_pin.sym} 600 600 0 0 {name=l49 sig_type=std_logic lab=C}
C {lab_pin.sym} 640 570 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 600 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=M3D l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l52 sig_type=std_logic lab=C}
C {lab_pin.sym} 1020 600 0 0 {name=l53 sig_type=std_logic lab=C}
C {lab_pin.sym} 1060 570 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 600 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=M4A l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l56 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1440 600 0 0 {name=l57 sig_type=std_logic lab=D}
C {lab_pin.sym} 1480 570 0 1 {name=l58 sig_type=std_logic lab=C}
C {lab_pin.sym} 1480 600 0 1 {name=l59 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=M4B l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l60 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 180 800 0 0 {name=l61 sig_type=std_logic lab=D}
C {lab_pin.sym} 220 770 0 1 {name=l62 sig_type=std_logic lab=C}
C {lab_pin.sym} 220 800 0 1 {name=l63 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=M4C l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l64 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 600 800 0 0 {name=l65 sig_type=std_logic lab=D}
C {lab_pin.sym} 640 770 0 1 {name=l66 sig_type=std_logic lab=C}
C {lab_pin.sym} 640 800 0 1 {name=l67 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=M4D l=5u w=8.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l68 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1020 800 0 0 {name=l69 sig_type=std_logic lab=D}
C {lab_pin.sym} 1060 770 0 1 {name=l70 sig_type=std_logic lab=C}
C {lab_pin.sym} 1060 800 0 1 {name=l71 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 800 0 0 {name=NH l=20u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l72 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1440 800 0 0 {name=l73 sig_type=std_logic lab=NH}
C {lab_pin.sym} 1480 830 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 800 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {subtractor of (I0 + Ix)/2, 60 um2 each} 1530 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=NHC l=20u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l76 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 180 1000 0 0 {name=l77 sig_type=std_logic lab=NH}
C {lab_pin.sym} 220 1030 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l79 sig_type=std_logic lab=VSS}
