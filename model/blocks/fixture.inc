* model blocks: supply, power-down released and mid trim code (1000b), bias and VCM
VDD vdd 0 DC {vdd}
RPD pd 0 2k
VT3 t3s 0 DC {vdd}
RT3 t3s t3 2k
RT2 t2 0 2k
RT1 t1 0 2k
RT0 t0 0 2k

XBIAS pd t3 t2 t1 t0 ib0 ib1 ib2 ibc ibl ibv ibo bgood vdd 0 bias
XVCM vcm pd ibv vdd 0 vcmgen
CVCM vcm 0 1p

* Starting guess from the slow corner's power-up end state, as in the core_ac
* bench. Without it the bias sits in its zero-current state.
.nodeset v(xbias.ngate)=0.93 v(xbias.ncopy)=0.93 v(xbias.pgate)=1.77
.nodeset v(xbias.source)=0.11 v(xbias.detect_ref)=1.77 v(xbias.start)=0.01
.nodeset v(ib0)=0.96 v(ib1)=0.96 v(ib2)=0.96 v(ibc)=1.53 v(ibl)=1.64 v(ibo)=2.0 v(ibv)=1.65
.nodeset v(xvcm.expander)=0.93 v(vcm)=1.82
