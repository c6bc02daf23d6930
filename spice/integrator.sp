* integrator 1: input and reference units of 12.5 fF, 50 fF integrating
.subckt integrator1 VDD VSS INP INN DACP DACN OUTP OUTN VCM IB PS PSB PSD PSDB PI PIB PID PIDB

* sampling on PS, left plates released last
xs1 INP LP PSD PSDB VDD VSS tgate
xs2 INN LN PSD PSDB VDD VSS tgate
xs3 VCM DLP PSD PSDB VDD VSS tgate
xs4 VCM DLN PSD PSDB VDD VSS tgate
xs5 RP VCM PS PSB VDD VSS tgate
xs6 RN VCM PS PSB VDD VSS tgate

* transfer on PI
* the input left plates are only shorted together, so the input common mode is never transferred
* the reference plates take the decision of the P1 just ended, which settles early in PI
xs7 LP LN PID PIDB VDD VSS tgate
xs8 DLP DACP PID PIDB VDD VSS tgate
xs9 DLN DACN PID PIDB VDD VSS tgate
xs10 RP SUMP PI PIB VDD VSS tgate
xs11 RN SUMN PI PIB VDD VSS tgate

xcsp LP RP cap_cmim w=2.83u l=2.83u m=1
xcsn LN RN cap_cmim w=2.83u l=2.83u m=1
xcdp DLP RP cap_cmim w=2.83u l=2.83u m=1
xcdn DLN RN cap_cmim w=2.83u l=2.83u m=1
xcip SUMP OUTP cap_cmim w=5.72u l=5.72u m=1
xcin SUMN OUTN cap_cmim w=5.72u l=5.72u m=1

xota SUMN SUMP OUTP OUTN VCM IB PS PSB PI PIB VDD VSS int_ota

* estimated wire loads
cwlp LP VSS 2f
cwln LN VSS 2f
cwdp DLP VSS 2f
cwdn DLN VSS 2f
cwrp RP VSS 2f
cwrn RN VSS 2f
cwsp SUMP VSS 2f
cwsn SUMN VSS 2f
cwop OUTP VSS 5f
cwon OUTN VSS 5f
.ends

* integrator 2: two input units against one reference unit, 50 fF integrating
.subckt integrator2 VDD VSS INP INN DACP DACN OUTP OUTN VCM IB PS PSB PSD PSDB PI PIB PID PIDB

* sampling on PS, left plates released last
xs1 INP LP PSD PSDB VDD VSS tgate
xs2 INN LN PSD PSDB VDD VSS tgate
xs3 DACP DLP PSD PSDB VDD VSS tgate
xs4 DACN DLN PSD PSDB VDD VSS tgate
xs5 RP VCM PS PSB VDD VSS tgate
xs6 RN VCM PS PSB VDD VSS tgate

* transfer on PI
xs7 LP LN PID PIDB VDD VSS tgate
xs8 DLP DLN PID PIDB VDD VSS tgate
xs9 RP SUMP PI PIB VDD VSS tgate
xs10 RN SUMN PI PIB VDD VSS tgate

xcsp1 LP RP cap_cmim w=2.83u l=2.83u m=1
xcsp2 LP RP cap_cmim w=2.83u l=2.83u m=1
xcsn1 LN RN cap_cmim w=2.83u l=2.83u m=1
xcsn2 LN RN cap_cmim w=2.83u l=2.83u m=1
xcdp DLP RP cap_cmim w=2.83u l=2.83u m=1
xcdn DLN RN cap_cmim w=2.83u l=2.83u m=1
xcip SUMP OUTP cap_cmim w=5.72u l=5.72u m=1
xcin SUMN OUTN cap_cmim w=5.72u l=5.72u m=1

xota SUMN SUMP OUTP OUTN VCM IB PS PSB PI PIB VDD VSS int_ota

* estimated wire loads
cwlp LP VSS 2f
cwln LN VSS 2f
cwdp DLP VSS 2f
cwdn DLN VSS 2f
cwrp RP VSS 2f
cwrn RN VSS 2f
cwsp SUMP VSS 2f
cwsn SUMN VSS 2f
cwop OUTP VSS 5f
cwon OUTN VSS 5f
.ends
