Start-up of the blocks without a clock from a discharged state at codes 0 and 15
.include $ROOT/spice/lna.sp

* SETTLE falls on the 256th rising clk edge after rst_n and EN are both high, as the decimator times it:
* rst_n rises at 10.5 us, the first edge after it is at 10.625 us and the 256th at 90.3125 us;
* EN rises again at 235 us, the first edge after it is at 235.3125 us and the 256th at 315 us
.param ramp=10u release=10.5u en_fall=225u trim_step=228u en_rise=235u
.param settle_fall=90.3125u settle_refall=315u

* supply ramp, VCM and bias
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm cm_source 0 pwl(0 0 {ramp} 0.6)
rcm cm_source cm 100
ibias ibias 0 pwl(0 0 {ramp} 1u)

* code 0 for the first start, code 15 after EN is low
ven en_source 0 pwl(0 0 {ramp} {vdd} {en_fall} {vdd} {en_fall + 10n} 0 {en_rise} 0 {en_rise + 10n} {vdd})
ren en_source en 1k
vtrim trim_source 0 pwl(0 0 {trim_step} 0 {trim_step + 10n} {vdd})
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k

* SETTLE as the decimator drives it, through the same output resistance as in the channel deck
vsettle settle_source 0 pwl(0 0 {ramp} {vdd} {settle_fall} {vdd} {settle_fall + 1n} 0 {en_fall} 0 {en_fall + 1n} {vdd}
+ {settle_refall} {vdd} {settle_refall + 1n} 0)
rsettle settle_source settle 1k
csettle settle 0 20f

* electrode models, INP 50 mV above INN
vtone tone 0 50m
rsp tone ep 10k
cep ep inp 1n
rlp ep inp 100meg
rsn 0 en_electrode 10k
cen en_electrode inn 1n
rln en_electrode inn 100meg

xbias vdd 0 ibias en ib_lna ib_hp ib_int1 ib_int2 bias_gen
xhp vdd 0 ib_hp en trim0 trim1 trim2 trim3 pr_biasp pr_biasn hp_bias
xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle pr_biasp pr_biasn lna

* integrator 1's sampling capacitors, 12.5 fF switched at 3.2 MHz: 25 MOhm from each output to the
* shorted left plates, which carry no common mode, and their mean charge
rsample outp outn 50meg
csamplep outp cm 12.5f
csamplen outn cm 12.5f

* the integrator OTAs' bias diodes
xdint1 ib_int1 ib_int1 0 0 sg13_lv_nmos w=4u l=2u
xdint2 ib_int2 ib_int2 0 0 sg13_lv_nmos w=4u l=2u

* estimated wire loads between blocks, as in the channel
cwiblna ib_lna 0 10f
cwibhp ib_hp 0 10f
cwibint1 ib_int1 0 20f
cwibint2 ib_int2 0 20f
cwbiasp pr_biasp 0 10f
cwbiasn pr_biasn 0 10f
cwoutp outp 0 20f
cwoutn outn 0 20f

.control
save v(xlna.xp) v(xlna.xn) v(xlna.lsp) v(xlna.lsn) v(pr_biasp) v(pr_biasn)
+ v(xlna.xrp1.g) v(xlna.xrp2.g) v(xlna.xrp3.g) v(xlna.xrp4.g) v(xlna.xrp5.g)
+ v(xlna.xrn1.g) v(xlna.xrn2.g) v(xlna.xrn3.g) v(xlna.xrn4.g) v(xlna.xrn5.g)
+ v(outp) v(outn) v(ib_lna) v(ib_hp) v(ib_int1) v(ib_int2) v(settle)
tran 312.5n 420u uic
write startup.raw

* one sample a clock period of the modulator that follows
linearize
let xp = v(xlna.xp)
let xn = v(xlna.xn)
let lsp = v(xlna.lsp)
let lsn = v(xlna.lsn)
let pr_biasp = v(pr_biasp)
let pr_biasn = v(pr_biasn)
let g_rp1 = v(xlna.xrp1.g)
let g_rp2 = v(xlna.xrp2.g)
let g_rp3 = v(xlna.xrp3.g)
let g_rp4 = v(xlna.xrp4.g)
let g_rp5 = v(xlna.xrp5.g)
let g_rn1 = v(xlna.xrn1.g)
let g_rn2 = v(xlna.xrn2.g)
let g_rn3 = v(xlna.xrn3.g)
let g_rn4 = v(xlna.xrn4.g)
let g_rn5 = v(xlna.xrn5.g)
let lna_cm = (v(outp) + v(outn)) / 2
let lna_dm = v(outp) - v(outn)
let ib_lna = v(ib_lna)
let ib_hp = v(ib_hp)
let ib_int1 = v(ib_int1)
let ib_int2 = v(ib_int2)
let settle_level = v(settle)
set wr_vecnames
set wr_singlescale
wrdata startup.txt xp xn lsp lsn pr_biasp pr_biasn g_rp1 g_rp2 g_rp3 g_rp4 g_rp5 g_rn1 g_rn2 g_rn3 g_rn4 g_rn5 lna_cm lna_dm ib_lna ib_hp ib_int1 ib_int2 settle_level
.endc
.end
