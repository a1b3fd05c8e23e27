v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirrors: a(Iu - I2) into V1 and b(I1 - I2) into V2, a = 12/17, b = 24/17 by finger count} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_IU lab=IU}
C {ipin.sym} -400 -170 0 0 {name=p_I1 lab=I1}
C {ipin.sym} -400 -140 0 0 {name=p_I2 lab=I2}
C {opin.sym} -400 -110 0 0 {name=p_V1 lab=V1}
C {opin.sym} -400 -80 0 0 {name=p_V2 lab=V2}
C {iopin.sym} -400 -50 0 0 {name=p_IBC lab=IBC}
C {iopin.sym} -400 -20 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 10 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=PB l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {cascode bias: pMOS diode on the bias current sets VCP} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=PBC l=5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l4 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 640 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
T {copy of the bias current for VCN} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=NB l=5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {VCN diode, about 1.25 V, keeps 0.45 V on the mirror drains} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=NCU l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=IU}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=NUD}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {Iu input, wide-swing cascode} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=NUD l=20u w=15.64u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l16 sig_type=std_logic lab=NUD}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=IU}
C {lab_pin.sym} 220 230 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {Iu diode, 17 fingers of 0.92 um by 20 um: about 300 um2 a side of each node-1 pair for offset} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=NUA l=20u w=11.04u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l20 sig_type=std_logic lab=NUA}
C {lab_pin.sym} 600 200 0 0 {name=l21 sig_type=std_logic lab=IU}
C {lab_pin.sym} 640 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {Iu copy a, 12 fingers} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=NCUA l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l24 sig_type=std_logic lab=PU}
C {lab_pin.sym} 1020 200 0 0 {name=l25 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1060 230 0 1 {name=l26 sig_type=std_logic lab=NUA}
C {lab_pin.sym} 1060 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=PCU l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l28 sig_type=std_logic lab=PU}
C {lab_pin.sym} 1440 200 0 0 {name=l29 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 1480 170 0 1 {name=l30 sig_type=std_logic lab=PUD}
C {lab_pin.sym} 1480 200 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {pMOS 1:1 turns a Iu around into V1} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 400 0 0 {name=PUD l=10u w=13u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l32 sig_type=std_logic lab=PUD}
C {lab_pin.sym} 180 400 0 0 {name=l33 sig_type=std_logic lab=PU}
C {lab_pin.sym} 220 370 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 400 0 0 {name=PUO l=10u w=13u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l36 sig_type=std_logic lab=PUO}
C {lab_pin.sym} 600 400 0 0 {name=l37 sig_type=std_logic lab=PU}
C {lab_pin.sym} 640 370 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 400 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=PCUO l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l40 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1020 400 0 0 {name=l41 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 1060 370 0 1 {name=l42 sig_type=std_logic lab=PUO}
C {lab_pin.sym} 1060 400 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=NC2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l44 sig_type=std_logic lab=I2}
C {lab_pin.sym} 1440 400 0 0 {name=l45 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1480 430 0 1 {name=l46 sig_type=std_logic lab=N2D}
C {lab_pin.sym} 1480 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {I2 input, wide-swing cascode} 1530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=N2D l=20u w=15.64u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l48 sig_type=std_logic lab=N2D}
C {lab_pin.sym} 180 600 0 0 {name=l49 sig_type=std_logic lab=I2}
C {lab_pin.sym} 220 630 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {I2 diode, 17 fingers} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=N2A l=20u w=11.04u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l52 sig_type=std_logic lab=N2A}
C {lab_pin.sym} 600 600 0 0 {name=l53 sig_type=std_logic lab=I2}
C {lab_pin.sym} 640 630 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {I2 copy a into V1, 12 fingers} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=NC2A l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l56 sig_type=std_logic lab=V1}
C {lab_pin.sym} 1020 600 0 0 {name=l57 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1060 630 0 1 {name=l58 sig_type=std_logic lab=N2A}
C {lab_pin.sym} 1060 600 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 600 0 0 {name=N2B l=20u w=22.08u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l60 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 1440 600 0 0 {name=l61 sig_type=std_logic lab=I2}
C {lab_pin.sym} 1480 630 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 600 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {I2 copy b into V2, 24 fingers} 1530 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=NC2B l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l64 sig_type=std_logic lab=V2}
C {lab_pin.sym} 180 800 0 0 {name=l65 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 830 0 1 {name=l66 sig_type=std_logic lab=N2B}
C {lab_pin.sym} 220 800 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 800 0 0 {name=NC1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l68 sig_type=std_logic lab=I1}
C {lab_pin.sym} 600 800 0 0 {name=l69 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 640 830 0 1 {name=l70 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 640 800 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {I1 input, wide-swing cascode} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=N1D l=20u w=15.64u ng=17 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l72 sig_type=std_logic lab=N1D}
C {lab_pin.sym} 1020 800 0 0 {name=l73 sig_type=std_logic lab=I1}
C {lab_pin.sym} 1060 830 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {I1 diode, 17 fingers} 1110 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 800 0 0 {name=N1B l=20u w=22.08u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l76 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 1440 800 0 0 {name=l77 sig_type=std_logic lab=I1}
C {lab_pin.sym} 1480 830 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 800 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {I1 copy b, 24 fingers} 1530 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=NC1B l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l80 sig_type=std_logic lab=P1}
C {lab_pin.sym} 180 1000 0 0 {name=l81 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 1030 0 1 {name=l82 sig_type=std_logic lab=N1B}
C {lab_pin.sym} 220 1000 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1000 0 0 {name=PC1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l84 sig_type=std_logic lab=P1}
C {lab_pin.sym} 600 1000 0 0 {name=l85 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 640 970 0 1 {name=l86 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 640 1000 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {pMOS 1:1 turns b I1 around into V2} 690 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=P1D l=10u w=26u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l88 sig_type=std_logic lab=P1D}
C {lab_pin.sym} 1020 1000 0 0 {name=l89 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1060 970 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1000 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1000 0 0 {name=P1O l=10u w=26u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l92 sig_type=std_logic lab=P1O}
C {lab_pin.sym} 1440 1000 0 0 {name=l93 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1480 970 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1000 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1200 0 0 {name=PC1O l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l96 sig_type=std_logic lab=V2}
C {lab_pin.sym} 180 1200 0 0 {name=l97 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 220 1170 0 1 {name=l98 sig_type=std_logic lab=P1O}
C {lab_pin.sym} 220 1200 0 1 {name=l99 sig_type=std_logic lab=VDD}
