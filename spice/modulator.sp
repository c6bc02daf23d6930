.subckt modulator VDD VSS INP INN VREFP VREFN VCM IB_INT1 IB_INT2 P1 P1B P1D P1DB P2 P2B P2D P2DB BS

* integrator 1 samples on P1, integrator 2 on P2
* integrator 1 steps its reference plates from VCM rather than to it, so it takes the references crossed
xint1 VDD VSS INP INN DACN DACP OUT1P OUT1N VCM IB_INT1 P1 P1B P1D P1DB P2 P2B P2D P2DB integrator1
xint2 VDD VSS OUT1P OUT1N DACP DACN OUT2P OUT2N VCM IB_INT2 P2 P2B P2D P2DB P1 P1B P1D P1DB integrator2

* decision at the falling edge of P1
xcmp OUT2P OUT2N P1B CMPP CMPN VDD VSS comparator
xlatch CMPN CMPP BS BSB VDD VSS sr_latch

* reference selection, shared by both integrators, which connect to it in P2 alone
xd1 VREFN DACP BS BSB VDD VSS tgate
xd2 VREFP DACP BSB BS VDD VSS tgate
xd3 VREFP DACN BS BSB VDD VSS tgate
xd4 VREFN DACN BSB BS VDD VSS tgate

* estimated wire loads
cwdp DACP VSS 5f
cwdn DACN VSS 5f
cwo1p OUT1P VSS 5f
cwo1n OUT1N VSS 5f
cwo2p OUT2P VSS 3f
cwo2n OUT2N VSS 3f
cwcp CMPP VSS 2f
cwcn CMPN VSS 2f
cwbs BS VSS 5f
cwbsb BSB VSS 3f
.ends
