* calroot top level: filter core, bias, level shifters and the wake-up sequencer

.subckt calroot VDD VDDD VSS VIN VCM VOUT EN CLK TRIM3 TRIM2 TRIM1 TRIM0 READY

* sequencer on its switched VDDD, reset by EN, its rail, BGOOD or a fast VDD fall;
* PD, CLAMP and READY forced beside it
XSEQ CLK ENS BGOODL CLAMPN RDY VSW VSS sequencer
XSUP EN CLAMPN RDY DROP ENS PDL CLAMPL READY VSW VDDD VSS seqsupply
XWATCH VDD EN DROP VDDD VSS vddwatch

* up to VDD: power-down, clamp and trim
XHPD PDL PD PDB VDDD VDD VSS hvshift
XHCL CLAMPL CLAMP CLAMPB VDDD VDD VSS hvshift
XHT3 TRIM3 T3 T3B VDDD VDD VSS hvshift
XHT2 TRIM2 T2 T2B VDDD VDD VSS hvshift
XHT1 TRIM1 T1 T1B VDDD VDD VSS hvshift
XHT0 TRIM0 T0 T0B VDDD VDD VSS hvshift

* down to VDDD: bias good
XLBG BGOOD BGOODL VDDD VSS lvshift

* bias and its current outputs
XBIAS PD T3 T2 T1 T0 IB0 IB1 IB2 IBC IBL IBV IBO BGOOD VDD VSS bias

* signal path
XLS VIN U PD IBL VDD VSS lshift
XCORE U V1 V2 IB0 IB1 IB2 IBC CLAMP VDD VSS core
XOB V2 VOUT PD IBO VDD VSS outbuf

* input common mode
XVCM VCM PD IBV VDD VSS vcmgen

.ends calroot
