v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vddwatch: fast VDD fall detector, DROP in the VDDD domain} -400 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p_VDD lab=VDD}
C {ipin.sym} -400 -170 0 0 {name=p_EN lab=EN}
C {opin.sym} -400 -140 0 0 {name=p_DROP lab=DROP}
C {iopin.sym} -400 -110 0 0 {name=p_VDDD lab=VDDD}
C {iopin.sym} -400 -80 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MPENB l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -30 0 1 {name=l2 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VDDD}
T {enable inverter, drives three gates} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MNENB l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {enable inverter, minimum size} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CSENSE model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l8 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1040 30 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {1 pF, so SENSE follows about 93 % of a fast VDD step; bottom plate on VDD} 1110 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=CPSENSE model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=l10 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 1460 30 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {150 fF, PSENSE follows about 90 % of a fast VDD step} 1530 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=MPBIAS l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l12 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 180 200 0 0 {name=l13 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 170 0 1 {name=l14 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 200 0 1 {name=l15 sig_type=std_logic lab=VDDD}
T {SENSE bias, 35 to 116 nA over corners, at least 6x the 6 nA that a 0.6 V in 100 us sag pulls through CSENSE} 270 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MNDIODE l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l16 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 600 200 0 0 {name=l17 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 640 230 0 1 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 200 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {SENSE reference in weak inversion, long so that the bias sets a tracking time near 0.5 us} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MNTAIL l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1020 200 0 0 {name=l21 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {cuts both reference branches with EN low} 1110 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 200 0 0 {name=MPHOLD l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l24 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1440 200 0 0 {name=l25 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 170 0 1 {name=l26 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1480 200 0 1 {name=l27 sig_type=std_logic lab=VDDD}
T {parks SENSE at VDDD with EN low, so it settles from above on enable} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=MNCLAMP l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 430 0 1 {name=l30 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 220 400 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {holds SENSE above -0.75 V on a 100 ns fall (36 uA through CSENSE)} 270 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 400 0 0 {name=MNMIRROR l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 370 0 1 {name=l32 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 600 400 0 0 {name=l33 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 640 430 0 1 {name=l34 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 640 400 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {PSENSE bias, a copy of the SENSE reference current} 690 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 400 0 0 {name=MPDIODE l=3u w=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l36 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 1020 400 0 0 {name=l37 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 1060 370 0 1 {name=l38 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1060 400 0 1 {name=l39 sig_type=std_logic lab=VDDD}
T {PSENSE reference, 1/27 of MPSENSE} 1110 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 400 0 0 {name=MPPARK l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l40 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 1440 400 0 0 {name=l41 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 370 0 1 {name=l42 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1480 400 0 1 {name=l43 sig_type=std_logic lab=VDDD}
T {parks PSENSE at VDDD with EN low, MPSENSE off} 1530 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MNPCLAMP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 630 0 1 {name=l46 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 220 600 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {PSENSE clamp, 5 uA on a 100 ns fall} 270 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 600 0 0 {name=MNSENSE l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 570 0 1 {name=l48 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 600 600 0 0 {name=l49 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 640 630 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 600 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {160x MNDIODE against 27x for MPSENSE over MPDIODE, so at rest it can sink 4 to 5x the current of MPSENSE; two fingers halve the TRIP drain} 690 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 600 0 0 {name=MPSENSE l=0.75u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=l52 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1020 600 0 0 {name=l53 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 1060 570 0 1 {name=l54 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1060 600 0 1 {name=l55 sig_type=std_logic lab=VDDD}
T {about 2 uA at tt at rest, rising steeply as PSENSE dips} 1110 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 600 0 0 {name=MPNAND l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=l56 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 1440 600 0 0 {name=l57 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1480 570 0 1 {name=l58 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1480 600 0 1 {name=l59 sig_type=std_logic lab=VDDD}
T {NAND with EN, skewed low so TRIP need not rise far} 1530 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=MPNANDEN l=0.4u w=0.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l60 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 180 800 0 0 {name=l61 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 770 0 1 {name=l62 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 220 800 0 1 {name=l63 sig_type=std_logic lab=VDDD}
T {holds DROP low with EN low, also while PSENSE is pulled down} 270 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 800 0 0 {name=MNNAND l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l64 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 600 800 0 0 {name=l65 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 640 830 0 1 {name=l66 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 640 800 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {NAND, wide against the stack} 690 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 800 0 0 {name=MNNANDEN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l68 sig_type=std_logic lab=STACK}
C {lab_pin.sym} 1020 800 0 0 {name=l69 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 830 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {NAND} 1110 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 800 0 0 {name=MPOUT l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 1 {name=l72 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 1440 800 0 0 {name=l73 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 1480 770 0 1 {name=l74 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1480 800 0 1 {name=l75 sig_type=std_logic lab=VDDD}
T {wide for the 20 fF of the enable gate and its wire} 1530 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=MNOUT l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l76 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 180 1000 0 0 {name=l77 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 220 1030 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1000 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {output driver, DROP falls at leisure} 270 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1000 0 0 {name=WSENSE model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l80 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 1030 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {wire load} 690 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1000 0 0 {name=WPSENSE model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 970 0 1 {name=l82 sig_type=std_logic lab=PSENSE}
C {lab_pin.sym} 1040 1030 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {wire load} 1110 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1000 0 0 {name=WTRIP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l84 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 1460 1030 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {wire load} 1530 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=WTRIPB model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l86 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 200 1230 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {wire load} 270 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1200 0 0 {name=WDROP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l88 sig_type=std_logic lab=DROP}
C {lab_pin.sym} 620 1230 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {wire load} 690 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1200 0 0 {name=WENB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 1170 0 1 {name=l90 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1040 1230 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {wire load} 1110 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1200 0 0 {name=WTAIL model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 1170 0 1 {name=l92 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1460 1230 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {wire load} 1530 1180 0 0 0.2 0.2 {}
