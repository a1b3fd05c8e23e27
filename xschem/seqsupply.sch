v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {seqsupply: the sequencer's switched VDDD, and EN with the rail forcing PD, CLAMP and READY} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_EN lab=EN}
C {ipin.sym} -400 -170 0 0 {name=p_CLAMP_N lab=CLAMP_N}
C {ipin.sym} -400 -140 0 0 {name=p_RDY lab=RDY}
C {ipin.sym} -400 -125 0 0 {name=p_DROP lab=DROP}
C {opin.sym} -400 -110 0 0 {name=p_ENS lab=ENS}
C {opin.sym} -400 -80 0 0 {name=p_PDL lab=PDL}
C {opin.sym} -400 -50 0 0 {name=p_CLAMPL lab=CLAMPL}
C {opin.sym} -400 -20 0 0 {name=p_READY lab=READY}
C {iopin.sym} -400 10 0 0 {name=p_VSW lab=VSW}
C {iopin.sym} -400 40 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 70 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPE l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=PDL}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VDDD}
T {PD while EN is low; drives the header gate and the PD shifter} 70 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=MNE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l4 sig_type=std_logic lab=PDL}
C {lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {thick oxide throughout, so power-down leaks nA} 490 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MH l=0.4u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l8 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=PDL}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 860 0 0 1 {name=l11 sig_type=std_logic lab=VDDD}
T {header: 1.6 nA off at ff 125 C, 6 % droop on clock edges at ss -40 C} 910 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=MPS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=VSWB}
C {lab_pin.sym} 1280 0 0 1 {name=l15 sig_type=std_logic lab=VDDD}
T {rail sense} 1330 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 0 0 0 {name=MNS l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l16 sig_type=std_logic lab=VSWB}
C {lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 1700 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {weak and long, so VSWB falls only near the nMOS threshold} 1750 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MPN1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 2080 0 0 0 {name=l21 sig_type=std_logic lab=PDL}
C {lab_pin.sym} 2120 30 0 1 {name=l22 sig_type=std_logic lab=NORMID}
C {lab_pin.sym} 2120 0 0 1 {name=l23 sig_type=std_logic lab=VDDD}
T {ENS = EN and rail up: the flops leave reset after their supply} 2170 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=MPN2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l24 sig_type=std_logic lab=NORMID}
C {lab_pin.sym} 2500 0 0 0 {name=l25 sig_type=std_logic lab=VSWB}
C {lab_pin.sym} 2540 30 0 1 {name=l26 sig_type=std_logic lab=NORMID2}
C {lab_pin.sym} 2540 0 0 1 {name=l27 sig_type=std_logic lab=VDDD}
T {rail sense in the stack} 2590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 0 0 0 {name=MNN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 -30 0 1 {name=l28 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 2920 0 0 0 {name=l29 sig_type=std_logic lab=PDL}
C {lab_pin.sym} 2960 30 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {EN low resets at once} 3010 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3360 0 0 0 {name=MNN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 -30 0 1 {name=l32 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 3340 0 0 0 {name=l33 sig_type=std_logic lab=VSWB}
C {lab_pin.sym} 3380 30 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 0 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {rail lost resets too} 3430 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3780 0 0 0 {name=MPC1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3800 -30 0 1 {name=l36 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 3760 0 0 0 {name=l37 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 3800 30 0 1 {name=l38 sig_type=std_logic lab=CLAMPL}
C {lab_pin.sym} 3800 0 0 1 {name=l39 sig_type=std_logic lab=VDDD}
T {CLAMP forced until EN is high and the rail is up; weak, so the clamp closes after READY falls} 3850 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 0 0 0 {name=MPC2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l40 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 4180 0 0 0 {name=l41 sig_type=std_logic lab=CLAMP_N}
C {lab_pin.sym} 4220 30 0 1 {name=l42 sig_type=std_logic lab=CLAMPL}
C {lab_pin.sym} 4220 0 0 1 {name=l43 sig_type=std_logic lab=VDDD}
T {CLAMP_N floats while the rail is off} 4270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4620 0 0 0 {name=MNC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 -30 0 1 {name=l44 sig_type=std_logic lab=CLAMPL}
C {lab_pin.sym} 4600 0 0 0 {name=l45 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 4640 30 0 1 {name=l46 sig_type=std_logic lab=CLAMPMID}
C {lab_pin.sym} 4640 0 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {ENS in the stack, so a floating CLAMP_N draws no current} 4690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5040 0 0 0 {name=MNC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5060 -30 0 1 {name=l48 sig_type=std_logic lab=CLAMPMID}
C {lab_pin.sym} 5020 0 0 0 {name=l49 sig_type=std_logic lab=CLAMP_N}
C {lab_pin.sym} 5060 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5060 0 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {sequencer side} 5110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5460 0 0 0 {name=MPR1 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5480 -30 0 1 {name=l52 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 5440 0 0 0 {name=l53 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 5480 30 0 1 {name=l54 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 5480 0 0 1 {name=l55 sig_type=std_logic lab=VDDD}
T {READY held low until EN is high and the rail is up} 5530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5880 0 0 0 {name=MPR2 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5900 -30 0 1 {name=l56 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 5860 0 0 0 {name=l57 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 5900 30 0 1 {name=l58 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 5900 0 0 1 {name=l59 sig_type=std_logic lab=VDDD}
T {RDY floats while the rail is off} 5950 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 0 0 0 {name=MNR1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -30 0 1 {name=l60 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 6280 0 0 0 {name=l61 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 6320 30 0 1 {name=l62 sig_type=std_logic lab=READYMID}
C {lab_pin.sym} 6320 0 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {ENS in the stack, as for CLAMP} 6370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6720 0 0 0 {name=MNR2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6740 -30 0 1 {name=l64 sig_type=std_logic lab=READYMID}
C {lab_pin.sym} 6700 0 0 0 {name=l65 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 6740 30 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6740 0 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {sequencer side} 6790 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7140 0 0 0 {name=MPO l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7160 -30 0 1 {name=l68 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 7120 0 0 0 {name=l69 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 7160 30 0 1 {name=l70 sig_type=std_logic lab=READY}
C {lab_pin.sym} 7160 0 0 1 {name=l71 sig_type=std_logic lab=VDDD}
T {READY pin driver, 50 fF in about 2 ns at ss} 7210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7560 0 0 0 {name=MNO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7580 -30 0 1 {name=l72 sig_type=std_logic lab=READY}
C {lab_pin.sym} 7540 0 0 0 {name=l73 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 7580 30 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7580 0 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {READY pin driver} 7630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CD model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l76 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 0 330 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 7980 0 0 0 {name=MPN3 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8000 -30 0 1 {name=l94 sig_type=std_logic lab=NORMID2}
C {lab_pin.sym} 7960 0 0 0 {name=l95 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 8000 30 0 1 {name=l96 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 8000 0 0 1 {name=l97 sig_type=std_logic lab=VDDD}
T {drives the reset pins and the clock gate} 8050 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 0 0 0 {name=MNN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -30 0 1 {name=l98 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 8380 0 0 0 {name=l99 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 8420 30 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8420 0 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {a fast VDD fall resets at once} 8470 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=CCL model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l102 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 300 730 0 1 {name=l103 sig_type=std_logic lab=CLAMPL}
T {about 55 fF: with the weak pull-ups CLAMPL rises over 10 to 70 ns, because a clamp that closes} 370 680 0 0 0.2 0.2 {}
T {before READY has fallen moves VOUT by tens of mV while READY is still high. Tied to VDDD, so} 370 695 0 0 0.2 0.2 {}
T {CLAMPL also rides up with a late VDDD and the clamp stays asserted} 370 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8820 0 0 0 {name=MNRD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8840 -30 0 1 {name=l104 sig_type=std_logic lab=READY}
C {lab_pin.sym} 8800 0 0 0 {name=l105 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 8840 30 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8840 0 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {a fast VDD fall pulls READY down one gate after DROP} 8890 -20 0 0 0.2 0.2 {}
T {1.35 pF on the switched rail, carries the clock-edge charge} 70 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CRB model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 1 {name=l90 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 300 330 0 1 {name=l91 sig_type=std_logic lab=RDYB}
T {about 55 fF: RDYB rides up with VDDD, so the READY driver's pMOS stays off} 370 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CRL model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 0 1 {name=l92 sig_type=std_logic lab=READY}
C {lab_pin.sym} 300 530 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {about 150 fF: below the nMOS threshold nothing pulls READY down, and the driver's n-well would} 370 480 0 0 0.2 0.2 {}
T {lift it to a third of a late VDDD ramp by coupling alone} 370 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CWPDL model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=l78 sig_type=std_logic lab=PDL}
C {lab_pin.sym} 600 330 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=CWENS model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l80 sig_type=std_logic lab=ENS}
C {lab_pin.sym} 800 330 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CWCLAMPL model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l82 sig_type=std_logic lab=CLAMPL}
C {lab_pin.sym} 1000 330 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=CWRDYB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l84 sig_type=std_logic lab=RDYB}
C {lab_pin.sym} 1200 330 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 300 0 0 {name=CWREADY model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l86 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1400 330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=CWVSWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l88 sig_type=std_logic lab=VSWB}
C {lab_pin.sym} 1600 330 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {wire loads} 600 380 0 0 0.2 0.2 {}
