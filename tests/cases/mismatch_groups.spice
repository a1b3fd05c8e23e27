* a hand-written case for runs/offset_groups.py
.subckt mirrors IU I1 I2 V1 V2 IBC VDD VSS
XNUA NUA IU VSS VSS sg13_hv_nmos w=11.04u l=20u ng=12 m=1
XPUD PUD PU VDD VDD sg13_hv_pmos w=13u l=10u ng=2 m=1
.ends
.subckt gm_cell VX IB IOUT VDD VSS
XNH NH NH VSS VSS sg13_hv_nmos w=12u l=20u ng=1 m=1
XM1A IB E VDD VDD sg13_hv_pmos w=8.8u l=5u ng=1 m=1
XCF1 IB VSS cap_cmim w=25.8u l=25.8u m=1
.ends
XRZ1 V1 C1 VSS rppd w=0.5u l=22u m=1 b=0
R1 a b 1k
