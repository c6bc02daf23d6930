.subckt channel VDD VSS INP INN CLK VREFP VREFN VCM IBIAS EN TRIM0 TRIM1 TRIM2 TRIM3 SETTLE BS
xbias VDD VSS IBIAS EN IB_LNA IB_HP IB_INT1 IB_INT2 bias_gen
xhp VDD VSS IB_HP EN TRIM0 TRIM1 TRIM2 TRIM3 PR_BIASP PR_BIASN hp_bias
xlna VDD VSS INP INN OUTP OUTN OUTP OUTN VCM IB_LNA SETTLE PR_BIASP PR_BIASN lna
xclk VDD VSS CLK EN P1 P1B P1D P1DB P2 P2B P2D P2DB clock_gen
xmod VDD VSS OUTP OUTN VREFP VREFN VCM IB_INT1 IB_INT2 P1 P1B P1D P1DB P2 P2B P2D P2DB BS modulator

* estimated wire loads between blocks
cwiblna IB_LNA VSS 10f
cwibhp IB_HP VSS 10f
cwibint1 IB_INT1 VSS 20f
cwibint2 IB_INT2 VSS 20f
cwbiasp PR_BIASP VSS 10f
cwbiasn PR_BIASN VSS 10f
cwoutp OUTP VSS 20f
cwoutn OUTN VSS 20f
.ends
