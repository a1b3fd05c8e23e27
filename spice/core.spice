* calroot core: three geometric-mean cells, mirrors, clamp and the two state capacitors
* C dV1/dt = a g (U - V2), C dV2/dt = b g (V1 - V2), VOUT follows V2

.subckt core VU V1 V2 IB0 IB1 IB2 IBC CLAMP VDD VSS

* geometric-mean cells
XGU VU IB0 IU VDD VSS gm_cell
XG1 V1 IB1 I1 VDD VSS gm_cell
XG2 V2 IB2 I2 VDD VSS gm_cell

* current network and clamp
XMIR IU I1 I2 V1 V2 IBC VDD VSS mirrors
XCL V1 V2 VU CLAMP VDD VSS clamp

* state capacitors, 10 pF each as two 5 pF, since one MIM device holds at most 5625 um2
* The series rppd (15.5 kOhm) puts a zero at 1.0 MHz whose lead cancels the
* excess phase of the cell and mirror poles, wiring of the drawn core included,
* so Q stays at 0.71.
XRZ1 V1 C1 VSS rppd w=0.5u l=30u m=1 b=0
XRZ2 V2 C2 VSS rppd w=0.5u l=30u m=1 b=0
XC1A C1 VSS cap_cmim w=57.7u l=57.7u m=1
XC1B C1 VSS cap_cmim w=57.7u l=57.7u m=1
XC2A C2 VSS cap_cmim w=57.7u l=57.7u m=1
XC2B C2 VSS cap_cmim w=57.7u l=57.7u m=1

.ends core
