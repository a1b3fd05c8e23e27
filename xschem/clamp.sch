v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clamp: ties both state nodes to U while CLAMP is high} -400 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 -200 0 0 {name=p_V1 lab=V1}
C {iopin.sym} -400 -170 0 0 {name=p_V2 lab=V2}
C {iopin.sym} -400 -140 0 0 {name=p_U lab=U}
C {ipin.sym} -400 -110 0 0 {name=p_CLAMP lab=CLAMP}
C {iopin.sym} -400 -80 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 -50 0 0 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=S1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0 sig_type=std_logic lab=V1}
C {lab_pin.sym} 180 0 0 0 {name=l1 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 220 30 0 1 {name=l2 sig_type=std_logic lab=U}
C {lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {switch, 3 kOhm with CLAMP at VDD, 30 ns against 10 pF} 270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=S2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l4 sig_type=std_logic lab=V2}
C {lab_pin.sym} 600 0 0 0 {name=l5 sig_type=std_logic lab=CLAMP}
C {lab_pin.sym} 640 30 0 1 {name=l6 sig_type=std_logic lab=U}
C {lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
