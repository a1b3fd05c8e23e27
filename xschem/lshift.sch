v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input level shifter, U = VIN - VSG of the output follower replica} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_VIN lab=VIN}
C {opin.sym} -400 -170 0 0 {name=p_U lab=U}
C {ipin.sym} -400 -140 0 0 {name=p_PD lab=PD}
C {iopin.sym} -400 -110 0 0 {name=p_IB lab=IB}
C {iopin.sym} -400 -80 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPR[2:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=IB}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {reference diode for I0, L = 10 for 0.2 % copy error} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=M1[3:0] l=2.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=fold1}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {input pair, 200 um2 a side for 0.7 mV sigma, short for gm} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M2[3:0] l=2.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l8 sig_type=std_logic lab=fold2}
C {lab_pin.sym} 1020 0 0 0 {name=l9 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1060 30 0 1 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1060 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {input pair, feedback side} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 0 0 0 {name=MNT[5:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1440 0 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1480 30 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {tail, 2 I0} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MP3[5:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l16 sig_type=std_logic lab=fold1}
C {lab_pin.sym} 180 200 0 0 {name=l17 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 170 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {folding source, 2 I0 at 0.7 V overdrive for low noise} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 200 0 0 {name=MP4[5:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l20 sig_type=std_logic lab=fold2}
C {lab_pin.sym} 600 200 0 0 {name=l21 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 170 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 200 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {folding source, 2 I0 at 0.7 V overdrive for low noise} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 200 0 0 {name=MP5 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l24 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1020 200 0 0 {name=l25 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1060 170 0 1 {name=l26 sig_type=std_logic lab=fold1}
C {lab_pin.sym} 1060 200 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {cascode, short for a high pole at fold1} 1110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=MP6 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l28 sig_type=std_logic lab=U}
C {lab_pin.sym} 1440 200 0 0 {name=l29 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1480 170 0 1 {name=l30 sig_type=std_logic lab=fold2}
C {lab_pin.sym} 1480 200 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {cascode, short for a high pole at fold2} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MN7[1:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l32 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 180 400 0 0 {name=l33 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 220 430 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {mirror diode, its drain sits at U} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MN8[1:0] l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l36 sig_type=std_logic lab=U}
C {lab_pin.sym} 600 400 0 0 {name=l37 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 640 430 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {mirror output} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPB l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l40 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 400 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1060 370 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {I0/3 into the nMOS bias} 1110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 400 0 0 {name=MNB l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 370 0 1 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1440 400 0 0 {name=l45 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1480 430 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 400 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {nMOS bias diode, one expander finger} 1530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MPC l=10u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l48 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 180 600 0 0 {name=l49 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 220 570 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 600 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {cascode bias, narrow for 0.9 V across the folding sources} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MNC l=10u w=5.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l52 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 600 600 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 640 630 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {cascode bias sink, I0/3} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MR[3:0] l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 600 0 0 {name=l57 sig_type=std_logic lab=U}
C {lab_pin.sym} 1060 570 0 1 {name=l58 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1060 600 0 1 {name=l59 sig_type=std_logic lab=replica}
T {output follower replica, 1/10 of outbuf at equal density} 1110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=MPF[5:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l60 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1440 600 0 0 {name=l61 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1480 570 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 600 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {replica current, 2 I0} 1530 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 800 0 0 {name=MD l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l64 sig_type=std_logic lab=boost}
C {lab_pin.sym} 180 800 0 0 {name=l65 sig_type=std_logic lab=U}
C {lab_pin.sym} 220 830 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {wake-up detector, trips near VT, below U - 150 mV} 270 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 800 0 0 {name=MPD l=10u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 1 {name=l68 sig_type=std_logic lab=boost}
C {lab_pin.sym} 600 800 0 0 {name=l69 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 770 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 800 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {detector load, 0.5 uA} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MNW l=6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 0 {name=l73 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1060 830 0 1 {name=l74 sig_type=std_logic lab=U}
C {lab_pin.sym} 1060 800 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {wake-up boost, charges U up to the trip point. L = 6u holds it near 40 uA, so U runs at most 0.4 V ahead of the state capacitors behind their 15.5 kOhm leads and the detector trips once; at L = 1u U leapt to 1.0 V, fell back below the trip point and the boost fired four or five times} 1110 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 800 0 0 {name=MDE l=10u w=2.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 770 0 1 {name=l130 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1860 800 0 0 {name=l131 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1900 830 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 800 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {boost inhibit, a quarter of the mirror diode, so the boost acts only while the OTA slews U up} 1950 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 800 0 0 {name=CU model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 770 0 1 {name=l76 sig_type=std_logic lab=U}
C {lab_pin.sym} 1460 830 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {compensation, 1.0 pF for 63 degrees at 0.5 pF load} 1530 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=NPI l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l78 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 180 1000 0 0 {name=l79 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 1030 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {power-down inverter} 270 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1000 0 0 {name=PPI l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 1 {name=l82 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 600 1000 0 0 {name=l83 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 970 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1000 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {power-down inverter} 690 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1000 0 0 {name=PP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 1 {name=l86 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 1000 0 0 {name=l87 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1060 970 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1000 0 1 {name=l89 sig_type=std_logic lab=VDD}
T {parks the pMOS gates at VDD} 1110 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 1000 0 0 {name=PP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 1 {name=l90 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1440 1000 0 0 {name=l91 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1480 970 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1000 0 1 {name=l93 sig_type=std_logic lab=VDD}
T {parks the cascode gate at VDD} 1530 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=NP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 180 1200 0 0 {name=l95 sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 1230 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l97 sig_type=std_logic lab=VSS}
T {parks the nMOS bias at VSS} 270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 1200 0 0 {name=NP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1170 0 1 {name=l98 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 600 1200 0 0 {name=l99 sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 1230 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1200 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {parks the mirror at VSS} 690 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1200 0 0 {name=NP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 1 {name=l102 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1020 1200 0 0 {name=l103 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1060 1230 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1200 0 1 {name=l105 sig_type=std_logic lab=VSS}
T {parks the boost at VSS} 1110 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 1200 0 0 {name=NP4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 1 {name=l106 sig_type=std_logic lab=U}
C {lab_pin.sym} 1440 1200 0 0 {name=l107 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1480 1230 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1200 0 1 {name=l109 sig_type=std_logic lab=VSS}
T {pulls U to VSS in power-down, 22 pF in 50 ns} 1530 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1400 0 0 {name=W1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 1370 0 1 {name=l110 sig_type=std_logic lab=fold1}
C {lab_pin.sym} 200 1430 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {wire load estimate} 270 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1400 0 0 {name=W2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l112 sig_type=std_logic lab=fold2}
C {lab_pin.sym} 620 1430 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {wire load estimate} 690 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1400 0 0 {name=W3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1040 1370 0 1 {name=l114 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1040 1430 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {wire load estimate} 1110 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1400 0 0 {name=W4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 1 {name=l116 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1460 1430 0 1 {name=l117 sig_type=std_logic lab=VSS}
T {wire load estimate} 1530 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1600 0 0 {name=W5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1570 0 1 {name=l118 sig_type=std_logic lab=replica}
C {lab_pin.sym} 200 1630 0 1 {name=l119 sig_type=std_logic lab=VSS}
T {wire load estimate} 270 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1600 0 0 {name=W6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l120 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 620 1630 0 1 {name=l121 sig_type=std_logic lab=VSS}
T {wire load estimate} 690 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1600 0 0 {name=W7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 1 {name=l122 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1040 1630 0 1 {name=l123 sig_type=std_logic lab=VSS}
T {wire load estimate} 1110 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1600 0 0 {name=W8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1460 1570 0 1 {name=l124 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1460 1630 0 1 {name=l125 sig_type=std_logic lab=VSS}
T {wire load estimate} 1530 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1800 0 0 {name=W9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 1770 0 1 {name=l126 sig_type=std_logic lab=U}
C {lab_pin.sym} 200 1830 0 1 {name=l127 sig_type=std_logic lab=VSS}
T {wire load estimate} 270 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1800 0 0 {name=W10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l128 sig_type=std_logic lab=IB}
C {lab_pin.sym} 620 1830 0 1 {name=l129 sig_type=std_logic lab=VSS}
T {wire load estimate} 690 1780 0 0 0.2 0.2 {}
