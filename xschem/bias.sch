v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias, I0 = 3.8 uA at mid code} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_PD lab=PD}
C {ipin.sym} -400 -170 0 0 {name=p_TRIM3 lab=TRIM3}
C {ipin.sym} -400 -140 0 0 {name=p_TRIM2 lab=TRIM2}
C {ipin.sym} -400 -110 0 0 {name=p_TRIM1 lab=TRIM1}
C {ipin.sym} -400 -80 0 0 {name=p_TRIM0 lab=TRIM0}
C {opin.sym} -400 -50 0 0 {name=p_IB0 lab=IB0}
C {opin.sym} -400 -20 0 0 {name=p_IB1 lab=IB1}
C {opin.sym} -400 10 0 0 {name=p_IB2 lab=IB2}
C {opin.sym} -400 40 0 0 {name=p_IBC lab=IBC}
C {opin.sym} -400 70 0 0 {name=p_IBL lab=IBL}
C {opin.sym} -400 100 0 0 {name=p_IBV lab=IBV}
C {opin.sym} -400 130 0 0 {name=p_IBO lab=IBO}
C {opin.sym} -400 160 0 0 {name=p_BGOOD lab=BGOOD}
C {iopin.sym} -400 190 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 220 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=MN1[1:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {unit device, two expanders in parallel} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MN2[7:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=source}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {K = 4 units against the trimmed R} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MP1 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l8 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {mirror diode, 100 um2} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=MP2 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l12 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1480 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {mirror copy into the unit, 100 um2} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP3[1:0] l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l16 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 170 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {2 I0 into the copy reference, charges its gate load fast} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MC[3:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l20 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 600 200 0 0 {name=l21 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 640 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {copy reference, 4 units at 2 I0} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RF[15:0] w=2u l=3.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l24 sig_type=std_logic lab=source,fixed[14:0]}
C {lab_pin.sym} 1040 230 0 1 {name=l25 sig_type=std_logic lab=fixed[14:0],tap3}
T {fixed part, 16 half units of 518 Ohm, code steps of 6} 1110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 200 0 0 {name=R3[47:0] w=2u l=3.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 170 0 1 {name=l26 sig_type=std_logic lab=tap3,seg3[46:0]}
C {lab_pin.sym} 1460 230 0 1 {name=l27 sig_type=std_logic lab=seg3[46:0],tap2}
T {TRIM3 segment, 48 half units} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R2[23:0] w=2u l=3.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 1 {name=l28 sig_type=std_logic lab=tap2,seg2[22:0]}
C {lab_pin.sym} 200 430 0 1 {name=l29 sig_type=std_logic lab=seg2[22:0],tap1}
T {TRIM2 segment, 24 half units} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R1[11:0] w=2u l=3.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 370 0 1 {name=l30 sig_type=std_logic lab=tap1,seg1[10:0]}
C {lab_pin.sym} 620 430 0 1 {name=l31 sig_type=std_logic lab=seg1[10:0],tap0}
T {TRIM1 segment, 12 half units} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=R0[5:0] w=2u l=3.71u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l32 sig_type=std_logic lab=tap0,seg0[4:0]}
C {lab_pin.sym} 1040 430 0 1 {name=l33 sig_type=std_logic lab=seg0[4:0],VSS}
T {TRIM0 segment, 6 half units} 1110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=S3 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l34 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1440 400 0 0 {name=l35 sig_type=std_logic lab=short3}
C {lab_pin.sym} 1480 430 0 1 {name=l36 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1480 400 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {shorts TRIM3 segment, 14 to 23 Ohm on over the corners, 1 % of a step at most} 1530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=S2 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l38 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 180 600 0 0 {name=l39 sig_type=std_logic lab=short2}
C {lab_pin.sym} 220 630 0 1 {name=l40 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 220 600 0 1 {name=l41 sig_type=std_logic lab=VSS}
T {shorts TRIM2 segment, 18 Ohm on} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=S1 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l42 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 600 600 0 0 {name=l43 sig_type=std_logic lab=short1}
C {lab_pin.sym} 640 630 0 1 {name=l44 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 640 600 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {shorts TRIM1 segment, 18 Ohm on} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 600 0 0 {name=S0 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 570 0 1 {name=l46 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1020 600 0 0 {name=l47 sig_type=std_logic lab=short0}
C {lab_pin.sym} 1060 630 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {shorts TRIM0 segment, 18 Ohm on} 1110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 600 0 0 {name=NT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 1 {name=l50 sig_type=std_logic lab=short3}
C {lab_pin.sym} 1440 600 0 0 {name=l51 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 1480 630 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 600 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {trim inverter, static} 1530 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=PT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l54 sig_type=std_logic lab=short3}
C {lab_pin.sym} 180 800 0 0 {name=l55 sig_type=std_logic lab=TRIM3}
C {lab_pin.sym} 220 770 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l57 sig_type=std_logic lab=VDD}
T {trim inverter, static} 270 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 800 0 0 {name=NT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l58 sig_type=std_logic lab=short2}
C {lab_pin.sym} 600 800 0 0 {name=l59 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 640 830 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 800 0 1 {name=l61 sig_type=std_logic lab=VSS}
T {trim inverter, static} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 800 0 0 {name=PT2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 1 {name=l62 sig_type=std_logic lab=short2}
C {lab_pin.sym} 1020 800 0 0 {name=l63 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 1060 770 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l65 sig_type=std_logic lab=VDD}
T {trim inverter, static} 1110 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 800 0 0 {name=NT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 770 0 1 {name=l66 sig_type=std_logic lab=short1}
C {lab_pin.sym} 1440 800 0 0 {name=l67 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 1480 830 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 800 0 1 {name=l69 sig_type=std_logic lab=VSS}
T {trim inverter, static} 1530 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=PT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 1 {name=l70 sig_type=std_logic lab=short1}
C {lab_pin.sym} 180 1000 0 0 {name=l71 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} 220 970 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1000 0 1 {name=l73 sig_type=std_logic lab=VDD}
T {trim inverter, static} 270 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1000 0 0 {name=NT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 1 {name=l74 sig_type=std_logic lab=short0}
C {lab_pin.sym} 600 1000 0 0 {name=l75 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 640 1030 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1000 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {trim inverter, static} 690 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=PT0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l78 sig_type=std_logic lab=short0}
C {lab_pin.sym} 1020 1000 0 0 {name=l79 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} 1060 970 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1000 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {trim inverter, static} 1110 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1000 0 0 {name=MS1[2:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l82 sig_type=std_logic lab=bleed[1:0],start}
C {lab_pin.sym} 1440 1000 0 0 {name=l83 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 970 0 1 {name=l84 sig_type=std_logic lab=VDD,bleed[1:0]}
C {lab_pin.sym} 1480 1000 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {start-up bleed, 1.6 uA, off in power-down} 1530 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=MS2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l86 sig_type=std_logic lab=start}
C {lab_pin.sym} 180 1200 0 0 {name=l87 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 220 1230 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {start-up sense, sinks the bleed once I0 flows} 270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1200 0 0 {name=MS3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l90 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 600 1200 0 0 {name=l91 sig_type=std_logic lab=start}
C {lab_pin.sym} 640 1230 0 1 {name=l92 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 640 1200 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {start-up injector, off with its gate below ngate} 690 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=MG3[1:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l94 sig_type=std_logic lab=detect_ref}
C {lab_pin.sym} 1020 1200 0 0 {name=l95 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1060 1230 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {BGOOD reference, one I0} 1110 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1200 0 0 {name=MG4 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1230 0 1 {name=l98 sig_type=std_logic lab=detect_ref}
C {lab_pin.sym} 1440 1200 0 0 {name=l99 sig_type=std_logic lab=detect_ref}
C {lab_pin.sym} 1480 1170 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1200 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {BGOOD reference diode} 1530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=MG1 l=10u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 1 {name=l102 sig_type=std_logic lab=detect}
C {lab_pin.sym} 180 1400 0 0 {name=l103 sig_type=std_logic lab=detect_ref}
C {lab_pin.sym} 220 1370 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1400 0 1 {name=l105 sig_type=std_logic lab=VDD}
T {BGOOD pull-up, one I0} 270 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1400 0 0 {name=MG2[3:0] l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l106 sig_type=std_logic lab=detect}
C {lab_pin.sym} 600 1400 0 0 {name=l107 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 640 1430 0 1 {name=l108 sig_type=std_logic lab=detect_source}
C {lab_pin.sym} 640 1400 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {BGOOD sink, K = 3.85 units} 690 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1400 0 0 {name=RD[16:0] w=1u l=3.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1370 0 1 {name=l110 sig_type=std_logic lab=detect_source,degen[15:0]}
C {lab_pin.sym} 1040 1430 0 1 {name=l111 sig_type=std_logic lab=degen[15:0],degen_tap3}
T {BGOOD degeneration, 17 + 6 code units, keeps the trip near I0/2 at every code} 1110 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1400 0 0 {name=NB1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1370 0 1 {name=l112 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 1440 1400 0 0 {name=l113 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1480 1430 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1400 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {BGOOD buffer, slow input} 1530 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1600 0 0 {name=PB1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l116 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 180 1600 0 0 {name=l117 sig_type=std_logic lab=detect}
C {lab_pin.sym} 220 1570 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1600 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {BGOOD buffer, slow input} 270 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1600 0 0 {name=NB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l120 sig_type=std_logic lab=BGOOD}
C {lab_pin.sym} 600 1600 0 0 {name=l121 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 640 1630 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1600 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {BGOOD driver} 690 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1600 0 0 {name=PB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l124 sig_type=std_logic lab=BGOOD}
C {lab_pin.sym} 1020 1600 0 0 {name=l125 sig_type=std_logic lab=detect_b}
C {lab_pin.sym} 1060 1570 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1600 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {BGOOD driver} 1110 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1600 0 0 {name=MIB0 l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 1 {name=l128 sig_type=std_logic lab=IB0}
C {lab_pin.sym} 1440 1600 0 0 {name=l129 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1480 1630 0 1 {name=l130 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 1480 1600 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {IB0 copy, 4 fingers over 4 below, 416 um2 for 0.23 % sigma} 1530 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1800 0 0 {name=MIB0_LOWER l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l132 sig_type=std_logic lab=mid0}
C {lab_pin.sym} 180 1800 0 0 {name=l133 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 220 1830 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1800 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {IB0 copy, lower half} 270 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1800 0 0 {name=MIB1 l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1770 0 1 {name=l136 sig_type=std_logic lab=IB1}
C {lab_pin.sym} 600 1800 0 0 {name=l137 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 640 1830 0 1 {name=l138 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 640 1800 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {IB1 copy, 4 fingers over 4 below, 416 um2 for 0.23 % sigma} 690 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1800 0 0 {name=MIB1_LOWER l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 1 {name=l140 sig_type=std_logic lab=mid1}
C {lab_pin.sym} 1020 1800 0 0 {name=l141 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1060 1830 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1800 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {IB1 copy, lower half} 1110 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1800 0 0 {name=MIB2 l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1770 0 1 {name=l144 sig_type=std_logic lab=IB2}
C {lab_pin.sym} 1440 1800 0 0 {name=l145 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1480 1830 0 1 {name=l146 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 1480 1800 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {IB2 copy, 4 fingers over 4 below, 416 um2 for 0.23 % sigma} 1530 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=MIB2_LOWER l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=l148 sig_type=std_logic lab=mid2}
C {lab_pin.sym} 180 2000 0 0 {name=l149 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 220 2030 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2000 0 1 {name=l151 sig_type=std_logic lab=VSS}
T {IB2 copy, lower half} 270 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2000 0 0 {name=MIBL l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1970 0 1 {name=l152 sig_type=std_logic lab=IBL}
C {lab_pin.sym} 600 2000 0 0 {name=l153 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 640 2030 0 1 {name=l154 sig_type=std_logic lab=midl}
C {lab_pin.sym} 640 2000 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {IBL copy, 416 um2, matched to IBO for the follower offset} 690 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2000 0 0 {name=MIBL_LOWER l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1970 0 1 {name=l156 sig_type=std_logic lab=midl}
C {lab_pin.sym} 1020 2000 0 0 {name=l157 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1060 2030 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2000 0 1 {name=l159 sig_type=std_logic lab=VSS}
T {IBL copy, lower half} 1110 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2000 0 0 {name=MIBO l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1970 0 1 {name=l160 sig_type=std_logic lab=IBO}
C {lab_pin.sym} 1440 2000 0 0 {name=l161 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1480 2030 0 1 {name=l162 sig_type=std_logic lab=mido}
C {lab_pin.sym} 1480 2000 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {IBO copy, 416 um2, matched to IBL for the follower offset} 1530 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2200 0 0 {name=MIBO_LOWER l=10u w=20.8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2170 0 1 {name=l164 sig_type=std_logic lab=mido}
C {lab_pin.sym} 180 2200 0 0 {name=l165 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 220 2230 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2200 0 1 {name=l167 sig_type=std_logic lab=VSS}
T {IBO copy, lower half} 270 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2200 0 0 {name=MIBC l=10u w=10.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2170 0 1 {name=l168 sig_type=std_logic lab=IBC}
C {lab_pin.sym} 600 2200 0 0 {name=l169 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 640 2230 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2200 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {IBC copy, one unit in 2 fingers} 690 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2200 0 0 {name=MIBV l=10u w=10.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2170 0 1 {name=l172 sig_type=std_logic lab=IBV}
C {lab_pin.sym} 1020 2200 0 0 {name=l173 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1060 2230 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2200 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {IBV copy, one unit in 2 fingers} 1110 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 2200 0 0 {name=NPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2170 0 1 {name=l176 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1440 2200 0 0 {name=l177 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 2230 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2200 0 1 {name=l179 sig_type=std_logic lab=VSS}
T {power-down inverter} 1530 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2400 0 0 {name=PPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l180 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 180 2400 0 0 {name=l181 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 2370 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2400 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {power-down inverter} 270 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2400 0 0 {name=NP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2370 0 1 {name=l184 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 600 2400 0 0 {name=l185 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 2430 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2400 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {parks the unit gate at VSS} 690 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2400 0 0 {name=NP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 1 {name=l188 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1020 2400 0 0 {name=l189 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 2430 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2400 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {parks the copy gate at VSS} 1110 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 2400 0 0 {name=PP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2430 0 1 {name=l192 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1440 2400 0 0 {name=l193 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 2370 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2400 0 1 {name=l195 sig_type=std_logic lab=VDD}
T {parks the pMOS gate at VDD} 1530 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2600 0 0 {name=PP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 1 {name=l196 sig_type=std_logic lab=detect_ref}
C {lab_pin.sym} 180 2600 0 0 {name=l197 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 2570 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2600 0 1 {name=l199 sig_type=std_logic lab=VDD}
T {parks the BGOOD reference at VDD} 270 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 2600 0 0 {name=NP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2570 0 1 {name=l200 sig_type=std_logic lab=start}
C {lab_pin.sym} 600 2600 0 0 {name=l201 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 2630 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2600 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {parks the injector gate at VSS} 690 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2600 0 0 {name=NP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l204 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1020 2600 0 0 {name=l205 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 2630 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2600 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {holds BGOOD low in power-down} 1110 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 2600 0 0 {name=W1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 2570 0 1 {name=l208 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1460 2630 0 1 {name=l209 sig_type=std_logic lab=VSS}
T {wire load estimate} 1530 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 2800 0 0 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 2770 0 1 {name=l210 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 200 2830 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {wire load estimate} 270 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 2800 0 0 {name=W3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l212 sig_type=std_logic lab=source}
C {lab_pin.sym} 620 2830 0 1 {name=l213 sig_type=std_logic lab=VSS}
T {wire load estimate} 690 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 2800 0 0 {name=W4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 2770 0 1 {name=l214 sig_type=std_logic lab=start}
C {lab_pin.sym} 1040 2830 0 1 {name=l215 sig_type=std_logic lab=VSS}
T {wire load estimate} 1110 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 2800 0 0 {name=W5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 2770 0 1 {name=l216 sig_type=std_logic lab=detect}
C {lab_pin.sym} 1460 2830 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {wire load estimate} 1530 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3000 0 0 {name=W6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 2970 0 1 {name=l218 sig_type=std_logic lab=detect_source}
C {lab_pin.sym} 200 3030 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {wire load estimate} 270 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 3000 0 0 {name=W7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l220 sig_type=std_logic lab=detect_ref}
C {lab_pin.sym} 620 3030 0 1 {name=l221 sig_type=std_logic lab=VSS}
T {wire load estimate} 690 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 3000 0 0 {name=W8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1040 2970 0 1 {name=l222 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 1040 3030 0 1 {name=l223 sig_type=std_logic lab=VSS}
T {wire load estimate} 1110 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPU0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=lpu0d sig_type=std_logic lab=IB0}
C {lab_pin.sym} 1980 0 0 0 {name=lpu0g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2020 -30 0 1 {name=lpu0s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=lpu0b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2420 0 0 0 {name=MPU1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 30 0 1 {name=lpu1d sig_type=std_logic lab=IB1}
C {lab_pin.sym} 2400 0 0 0 {name=lpu1g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2440 -30 0 1 {name=lpu1s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2440 0 0 1 {name=lpu1b sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2840 0 0 0 {name=MPU2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2860 30 0 1 {name=lpu2d sig_type=std_logic lab=IB2}
C {lab_pin.sym} 2820 0 0 0 {name=lpu2g sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2860 -30 0 1 {name=lpu2s sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 0 0 1 {name=lpu2b sig_type=std_logic lab=VDD}
T {power-down pull-up on the cell outputs: the cells hold IB at VDD, so their followers} 2070 -60 0 0 0.2 0.2 {}
T {and E pull-ups carry nothing (22 uA at ff 125 C without it)} 2070 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1400 0 0 {name=D3[47:0] w=1u l=3.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1370 0 1 {name=ld0t sig_type=std_logic lab=degen_tap3,degen_seg3[46:0]}
C {lab_pin.sym} 2000 1430 0 1 {name=ld0b sig_type=std_logic lab=degen_seg3[46:0],degen_tap2}
T {TRIM3 degeneration segment, 48 units} 2070 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2420 1400 0 0 {name=D2[23:0] w=1u l=3.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 1370 0 1 {name=ld1t sig_type=std_logic lab=degen_tap2,degen_seg2[22:0]}
C {lab_pin.sym} 2420 1430 0 1 {name=ld1b sig_type=std_logic lab=degen_seg2[22:0],degen_tap1}
T {TRIM2 degeneration segment, 24 units} 2490 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2840 1400 0 0 {name=D1[11:0] w=1u l=3.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 1370 0 1 {name=ld2t sig_type=std_logic lab=degen_tap1,degen_seg1[10:0]}
C {lab_pin.sym} 2840 1430 0 1 {name=ld2b sig_type=std_logic lab=degen_seg1[10:0],degen_tap0}
T {TRIM1 degeneration segment, 12 units} 2910 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3260 1400 0 0 {name=D0[5:0] w=1u l=3.73u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3260 1370 0 1 {name=ld3t sig_type=std_logic lab=degen_tap0,degen_seg0[4:0]}
C {lab_pin.sym} 3260 1430 0 1 {name=ld3b sig_type=std_logic lab=degen_seg0[4:0],VSS}
T {TRIM0 degeneration segment, 6 units} 3330 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1600 0 0 {name=SD3 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=lsd3d sig_type=std_logic lab=degen_tap3}
C {lab_pin.sym} 1980 1600 0 0 {name=lsd3g sig_type=std_logic lab=short3}
C {lab_pin.sym} 2020 1630 0 1 {name=lsd3s sig_type=std_logic lab=degen_tap2}
C {lab_pin.sym} 2020 1600 0 1 {name=lsd3b sig_type=std_logic lab=VSS}
T {shorts TRIM3 degeneration segment} 2070 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2420 1600 0 0 {name=SD2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 1570 0 1 {name=lsd2d sig_type=std_logic lab=degen_tap2}
C {lab_pin.sym} 2400 1600 0 0 {name=lsd2g sig_type=std_logic lab=short2}
C {lab_pin.sym} 2440 1630 0 1 {name=lsd2s sig_type=std_logic lab=degen_tap1}
C {lab_pin.sym} 2440 1600 0 1 {name=lsd2b sig_type=std_logic lab=VSS}
T {shorts TRIM2 degeneration segment} 2490 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2840 1600 0 0 {name=SD1 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 1570 0 1 {name=lsd1d sig_type=std_logic lab=degen_tap1}
C {lab_pin.sym} 2820 1600 0 0 {name=lsd1g sig_type=std_logic lab=short1}
C {lab_pin.sym} 2860 1630 0 1 {name=lsd1s sig_type=std_logic lab=degen_tap0}
C {lab_pin.sym} 2860 1600 0 1 {name=lsd1b sig_type=std_logic lab=VSS}
T {shorts TRIM1 degeneration segment} 2910 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3260 1600 0 0 {name=SD0 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 1570 0 1 {name=lsd0d sig_type=std_logic lab=degen_tap0}
C {lab_pin.sym} 3240 1600 0 0 {name=lsd0g sig_type=std_logic lab=short0}
C {lab_pin.sym} 3280 1630 0 1 {name=lsd0s sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 1600 0 1 {name=lsd0b sig_type=std_logic lab=VSS}
T {shorts TRIM0 degeneration segment} 3330 1580 0 0 0.2 0.2 {}
