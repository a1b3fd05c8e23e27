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

* state capacitors, 10 pF each
* The series rppd (8.8 kOhm) puts a zero at 1.8 MHz whose lead cancels the
* excess phase of the cell and mirror poles, so Q stays at 0.71.
XRZ1 V1 C1 VSS rppd w=0.5u l=17u m=1 b=0
XRZ2 V2 C2 VSS rppd w=0.5u l=17u m=1 b=0
XC1 C1 VSS cap_cmim w=81.6u l=81.6u m=1
XC2 C2 VSS cap_cmim w=81.6u l=81.6u m=1

.ends core
