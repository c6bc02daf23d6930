.subckt integrator1 VDD VSS INP INN OUTP OUTN
xcsp LP RP cap_cmim w=2.83u l=2.83u m=1
xcsn LN RN cap_cmim w=2.83u l=2.83u m=1
xcdp DLP RP cap_cmim w=4u l=2u m=1
.ends
