integrator loop stability in the integrating phase

* int_ota with the gates of its common-mode devices brought out, so the common-mode loop can be broken
.subckt int_ota_probed INP INN OUTP OUTN VCM IB PS PSB PI PIB VDD VSS CMC CMG
xm0 IB IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
xm1 FA INP TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xm2 FB INN TAIL VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xm3 TAIL IB VSS VSS sg13_lv_nmos w=4u l=2u ng=1 m=1
xm4 FA VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
xm5 FB VBP VDD VDD sg13_lv_pmos w=4u l=2u ng=1 m=1
xm6 OUTN VBPC FA VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xm7 OUTP VBPC FB VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=1
xm8 OUTN VBNC SA VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xm9 OUTP VBNC SB VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xm10 SA CMG VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
xm11 SB CMG VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1
xm12 VBP VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
xm13 VBP IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
xm14 VBPC VBPC VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 m=1
xm15 VBPC IB VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
xm16 VBNC VBNC VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xm17 VBNC VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=1 m=1
xc1 OUTP CMC cap_cmim w=2.53u l=2.53u m=1
xc2 OUTN CMC cap_cmim w=2.53u l=2.53u m=1
xc3 RAP RBP cap_cmim w=1.77u l=1.77u m=1
xc4 RAN RBN cap_cmim w=1.77u l=1.77u m=1
xs1 OUTP RAP PS PSB VDD VSS tgate
xm18 CMC PS RBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm19 RBP PSB CMC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xs3 VCM RAP PI PIB VDD VSS tgate
xm20 IB PI RBP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm21 RBP PIB IB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xs5 OUTN RAN PS PSB VDD VSS tgate
xm22 CMC PS RBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm23 RBN PSB CMC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xs7 VCM RAN PI PIB VDD VSS tgate
xm24 IB PI RBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xm25 RBN PIB IB VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends

* both loops in their integrating phases, probe nodes brought out
.subckt integrating_phase VDD VCM VREFP VREFN HIGH IB1 IB2 INP INN O1DC A1P A1N O1P O1N C1X C1Y A2P A2N O2P O2N C2X C2Y
* integrator 1 integrating (P2 high): left plates shorted, right plates on the summing nodes
xo1 s1n s1p a1p a1n vcm ib1 0 high high 0 VDD 0 c1x c1y int_ota_probed
xi1a inp l1p 0 high VDD 0 tgate
xi1b inn l1n 0 high VDD 0 tgate
xi1c VCM d1p 0 high VDD 0 tgate
xi1d VCM d1n 0 high VDD 0 tgate
xi1e r1p vcm 0 high VDD 0 tgate
xi1f r1n vcm 0 high VDD 0 tgate
xi1g l1p l1n high 0 VDD 0 tgate
xi1h d1p dac1 high 0 VDD 0 tgate
xi1k d1n dac2 high 0 VDD 0 tgate
xi1i r1p s1p high 0 VDD 0 tgate
xi1j r1n s1n high 0 VDD 0 tgate
xc1sp l1p r1p cap_cmim w=2.83u l=2.83u m=1
xc1sn l1n r1n cap_cmim w=2.83u l=2.83u m=1
xc1dp d1p r1p cap_cmim w=2.83u l=2.83u m=1
xc1dn d1n r1n cap_cmim w=2.83u l=2.83u m=1
xc1ip s1p o1p cap_cmim w=5.72u l=5.72u m=1
xc1in s1n o1n cap_cmim w=5.72u l=5.72u m=1
cw1 l1p 0 2f
cw2 l1n 0 2f
cw3 d1p 0 2f
cw4 d1n 0 2f
cw5 r1p 0 2f
cw6 r1n 0 2f
cw7 s1p 0 2f
cw8 s1n 0 2f
cw9 o1p 0 10f
cw10 o1n 0 10f

* reference selection and integrator 2 sampling integrator 1 at the same time
xm1 VREFN dac1 high 0 VDD 0 tgate
xm2 VREFP dac2 high 0 VDD 0 tgate
xl2e dac1 l2dp high 0 VDD 0 tgate
xl2f dac2 l2dn high 0 VDD 0 tgate
xc2dp l2dp r2p cap_cmim w=2.83u l=2.83u m=1
xc2dn l2dn r2n cap_cmim w=2.83u l=2.83u m=1
cw23 dac1 0 5f
cw24 dac2 0 5f
xl2a o1p l2p high 0 VDD 0 tgate
xl2b o1n l2n high 0 VDD 0 tgate
xl2c r2p vcm high 0 VDD 0 tgate
xl2d r2n vcm high 0 VDD 0 tgate
xc2lp1 l2p r2p cap_cmim w=2.83u l=2.83u m=1
xc2lp2 l2p r2p cap_cmim w=2.83u l=2.83u m=1
xc2ln1 l2n r2n cap_cmim w=2.83u l=2.83u m=1
xc2ln2 l2n r2n cap_cmim w=2.83u l=2.83u m=1
cw11 l2p 0 2f
cw12 l2n 0 2f

* integrator 2 integrating (P1 high), comparator in reset
xo2 s2n s2p a2p a2n vcm ib2 0 high high 0 VDD 0 c2x c2y int_ota_probed
xj2a o1dc l3p 0 high VDD 0 tgate
xj2b o1dc l3n 0 high VDD 0 tgate
xj2c vrefn d3p 0 high VDD 0 tgate
xj2d vrefp d3n 0 high VDD 0 tgate
xj2e r3p vcm 0 high VDD 0 tgate
xj2f r3n vcm 0 high VDD 0 tgate
xj2g l3p l3n high 0 VDD 0 tgate
xj2h d3p d3n high 0 VDD 0 tgate
xj2i r3p s2p high 0 VDD 0 tgate
xj2j r3n s2n high 0 VDD 0 tgate
xc3sp1 l3p r3p cap_cmim w=2.83u l=2.83u m=1
xc3sp2 l3p r3p cap_cmim w=2.83u l=2.83u m=1
xc3sn1 l3n r3n cap_cmim w=2.83u l=2.83u m=1
xc3sn2 l3n r3n cap_cmim w=2.83u l=2.83u m=1
xc3dp d3p r3p cap_cmim w=2.83u l=2.83u m=1
xc3dn d3n r3n cap_cmim w=2.83u l=2.83u m=1
xc3ip s2p o2p cap_cmim w=5.72u l=5.72u m=1
xc3in s2n o2n cap_cmim w=5.72u l=5.72u m=1
xcmp o2p o2n 0 cmpp cmpn VDD 0 comparator
cw13 l3p 0 2f
cw14 l3n 0 2f
cw15 d3p 0 2f
cw16 d3n 0 2f
cw17 r3p 0 2f
cw18 r3n 0 2f
cw19 s2p 0 2f
cw20 s2n 0 2f
cw21 o2p 0 8f
cw22 o2n 0 8f

* dc paths for the operating point alone, because the summing nodes, shorted plates and CMC float in this phase
* 1e9 ohm holds against the pA leakage and corners below 10 kHz, far under the crossover
rf1p o1p s1p 1e9
rf1n o1n s1n 1e9
rf2p o2p s2p 1e9
rf2n o2n s2n 1e9
bcm1 cmref1 0 v = v(ib1) + (v(o1p) + v(o1n)) / 2 - v(VCM)
bcm2 cmref2 0 v = v(ib2) + (v(o2p) + v(o2n)) / 2 - v(VCM)
* CMC follows the level that the refresh capacitors would set. A 1e9 ohm path here stalled Newton at slow.
rcm1 cmref1 c1x 1e8
rcm2 cmref2 c2x 1e8
rl1p l1p VCM 1e9
rl1n l1n VCM 1e9
rl3p l3p VCM 1e9
rl3n l3n VCM 1e9
rd3p d3p VCM 1e9
rd3n d3n VCM 1e9

.ends

vdd vdd 0 {vdd}
vcm vcm 0 0.6
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vhigh high 0 {vdd}
vo1dc o1dc 0 0.6

* bias currents from a pmos mirror
ibref bref 0 1u
xmref bref bref vdd vdd sg13_lv_pmos w=2u l=2u
xmib1 ib1 bref vdd vdd sg13_lv_pmos w=2u l=2u
xmib2 ib2 bref vdd vdd sg13_lv_pmos w=2u l=2u

* lna output model
vinp sinp 0 0.45
vinn sinn 0 0.45
rinp sinp inp 5k
rinn sinn inn 5k

xs vdd vcm vrefp vrefn high ib1 ib2 inp inn o1dc a1p a1n o1p o1n c1x c1y a2p a2n o2p o2n c2x c2y integrating_phase

* loop-breaking probes, differential at the outputs and common mode at CMC
* differential and common-mode probes run together because the circuit is symmetric
vd1p a1p o1p dc 0 ac 0.5
vd1n a1n o1n dc 0 ac 0.5 180
vc1 c1x c1y dc 0 ac 1
vd2p a2p o2p dc 0 ac 0.5
vd2n a2n o2n dc 0 ac 0.5 180
vc2 c2x c2y dc 0 ac 1
id1p 0 o1p dc 0 ac 0
id1n 0 o1n dc 0 ac 0
ic1 0 c1y dc 0 ac 0
id2p 0 o2p dc 0 ac 0
id2n 0 o2n dc 0 ac 0
ic2 0 c2y dc 0 ac 0

* plain newton stalls at ss, 1.2 V and 37 C and the operating point falls back to a transient one, so gmin stepping starts early
.option itl1=500

.nodeset v(o1p)=0.6 v(o1n)=0.6 v(o2p)=0.6 v(o2n)=0.6
.nodeset v(xs.s1p)=0.6 v(xs.s1n)=0.6 v(xs.s2p)=0.6 v(xs.s2n)=0.6

.control
save v(o1p) v(o1n) v(o2p) v(o2n) v(a1p) v(a1n) v(a2p) v(a2n) v(c1x) v(c1y) v(c2x) v(c2y)
save vd1p#branch vd1n#branch vd2p#branch vd2n#branch vc1#branch vc2#branch
op
echo "operating point: int1 outputs $&v(o1p) $&v(o1n), int2 outputs $&v(o2p) $&v(o2n)"
let offset = abs(v(o1p) - 0.6) + abs(v(o1n) - 0.6) + abs(v(o2p) - 0.6) + abs(v(o2n) - 0.6)
if offset > 0.1
  echo "stability bench: integrator outputs off VCM at the operating point"
  quit 1
end

* voltage injection
ac dec 20 1 10g
set voltage_plot = $curplot
let tv_d1 = -(v(a1p) - v(a1n)) / (v(o1p) - v(o1n))
let tv_d2 = -(v(a2p) - v(a2n)) / (v(o2p) - v(o2n))
let tv_c1 = -v(c1x) / v(c1y)
let tv_c2 = -v(c2x) / v(c2y)

* current injection
alter vd1p acmag = 0
alter vd1n acmag = 0
alter vc1 acmag = 0
alter vd2p acmag = 0
alter vd2n acmag = 0
alter vc2 acmag = 0
alter id1p acmag = 0.5
alter id1n acmag = 0.5
alter id1n acphase = 180
alter ic1 acmag = 1
alter id2p acmag = 0.5
alter id2n acmag = 0.5
alter id2n acphase = 180
alter ic2 acmag = 1
ac dec 20 1 10g
let ti_d1 = (i(vd1p) - i(vd1n)) / (i(vd1p) - i(vd1n) + 1)
let ti_d2 = (i(vd2p) - i(vd2n)) / (i(vd2p) - i(vd2n) + 1)
let ti_c1 = i(vc1) / (i(vc1) + 1)
let ti_c2 = i(vc2) / (i(vc2) + 1)

* loop gain by the method of Tian
let t_d1 = ({$voltage_plot}.tv_d1 * ti_d1 - 1) / ({$voltage_plot}.tv_d1 + ti_d1 + 2)
let t_d2 = ({$voltage_plot}.tv_d2 * ti_d2 - 1) / ({$voltage_plot}.tv_d2 + ti_d2 + 2)
let t_c1 = ({$voltage_plot}.tv_c1 * ti_c1 - 1) / ({$voltage_plot}.tv_c1 + ti_c1 + 2)
let t_c2 = ({$voltage_plot}.tv_c2 * ti_c2 - 1) / ({$voltage_plot}.tv_c2 + ti_c2 + 2)

let gain_d1 = db(t_d1)
let gain_d2 = db(t_d2)
let gain_c1 = db(t_c1)
let gain_c2 = db(t_c2)
let phase_d1 = 180 * cph(t_d1) / pi
let phase_d2 = 180 * cph(t_d2) / pi
let phase_c1 = 180 * cph(t_c1) / pi
let phase_c2 = 180 * cph(t_c2) / pi

meas ac lf_d1 find gain_d1 at=10
meas ac lf_d2 find gain_d2 at=10
meas ac lf_c1 find gain_c1 at=10
meas ac lf_c2 find gain_c2 at=10
meas ac ugf_d1 when gain_d1=0 fall=1
meas ac ugf_d2 when gain_d2=0 fall=1
meas ac ugf_c1 when gain_c1=0 fall=1
meas ac ugf_c2 when gain_c2=0 fall=1
meas ac ph_d1 find phase_d1 at=ugf_d1
meas ac ph_d2 find phase_d2 at=ugf_d2
meas ac ph_c1 find phase_c1 at=ugf_c1
meas ac ph_c2 find phase_c2 at=ugf_c2
meas ac lfph_d1 find phase_d1 at=10
meas ac lfph_d2 find phase_d2 at=10
meas ac lfph_c1 find phase_c1 at=10
meas ac lfph_c2 find phase_c2 at=10

* margin from the phase turned since 10 Hz, so it holds for either sign convention of the probe
let pm_d1 = 180 - abs(ph_d1 - lfph_d1)
let pm_d2 = 180 - abs(ph_d2 - lfph_d2)
let pm_c1 = 180 - abs(ph_c1 - lfph_c1)
let pm_c2 = 180 - abs(ph_c2 - lfph_c2)
echo "integrator 1: loop gain $&lf_d1 dB at 10 Hz, crossover $&ugf_d1 Hz, margin $&pm_d1 deg"
echo "integrator 2: loop gain $&lf_d2 dB at 10 Hz, crossover $&ugf_d2 Hz, margin $&pm_d2 deg"
echo "common mode 1: loop gain $&lf_c1 dB at 10 Hz, crossover $&ugf_c1 Hz, margin $&pm_c1 deg"
echo "common mode 2: loop gain $&lf_c2 dB at 10 Hz, crossover $&ugf_c2 Hz, margin $&pm_c2 deg"
let pm = (pm_d1 + pm_d2 - abs(pm_d1 - pm_d2)) / 2
let pm_cm = (pm_c1 + pm_c2 - abs(pm_c1 - pm_c2)) / 2
echo "int_pm_deg = $&pm"
echo "int_cm_pm_deg = $&pm_cm"
.endc
.end
