Start-up of the whole channel from a discharged state at codes 0 and 15, decimator in d_cosim
.include $ROOT/spice/lna.sp
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp

.param ramp=10u release=10.5u en_fall=225u trim_step=228u en_rise=235u

* supply ramp, references, VCM and bias
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_source 0 pwl(0 0 {ramp} 0.9)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 {ramp} 0.3)
rrefn refn_source refn 100
vcm cm_source 0 pwl(0 0 {ramp} 0.6)
rcm cm_source cm 100
ibias ibias 0 pwl(0 0 {ramp} 1u)

* clock
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 155.25n 312.5n)
rclk clk_source clk 1k

* code 0 for the first start, code 15 after EN is low
ven en_source 0 pwl(0 0 {ramp} {vdd} {en_fall} {vdd} {en_fall + 10n} 0 {en_rise} 0 {en_rise + 10n} {vdd})
ren en_source en 1k
vtrim trim_source 0 pwl(0 0 {trim_step} 0 {trim_step + 10n} {vdd})
rtrim0 trim_source trim0 1k
rtrim1 trim_source trim1 1k
rtrim2 trim_source trim2 1k
rtrim3 trim_source trim3 1k

* electrode models, INP 50 mV above INN
vtone tone 0 50m
rsp tone ep 10k
cep ep inp 1n
rlp ep inp 100meg
rsn 0 en_electrode 10k
cen en_electrode inn 1n
rln en_electrode inn 100meg

xchan vdd 0 inp inn clk refp refn cm ibias en trim0 trim1 trim2 trim3 settle bs channel

* decimator, reset released after the supply ramp
vrst rst_source 0 pwl(0 0 {release} 0 {release + 10n} {vdd})
rrst rst_source rst_n 1k
abridge [clk rst_n en bs] [clk_d rst_n_d en_d bs_d] logic_in
adecimator [clk_d rst_n_d en_d bs_d] [settle_n_d settle_d valid_d w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] decimator
asettle [settle_d] [settle] logic_out
csettle settle 0 20f
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model logic_out_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decimator.vvp"]

.control
* every node at every clock period start, where a continuation after a stop starts from
save all
option interp
* damped trapezoidal integration at reltol 1e-3, as in the channel bench; xtrtol keeps the
* trtol of 7 that xspice lowers to 1
option method=trap xmu=0.45 reltol=1e-3 xtrtol=7

* the step is capped at 20 ns, because longer steps across the comparator's slow decisions
* during the supply ramp end in 'timestep too small'
tran 312.5n 420u 0 20n uic
write startup.raw

* one sample a clock period, at the rising clock edge, so switching ripple is left out
linearize
let xp = v(xchan.xlna.xp)
let xn = v(xchan.xlna.xn)
let lsp = v(xchan.xlna.lsp)
let lsn = v(xchan.xlna.lsn)
let pr_biasp = v(xchan.pr_biasp)
let pr_biasn = v(xchan.pr_biasn)
let g_rp1 = v(xchan.xlna.xrp1.g)
let g_rp2 = v(xchan.xlna.xrp2.g)
let g_rp3 = v(xchan.xlna.xrp3.g)
let g_rp4 = v(xchan.xlna.xrp4.g)
let g_rp5 = v(xchan.xlna.xrp5.g)
let g_rn1 = v(xchan.xlna.xrn1.g)
let g_rn2 = v(xchan.xlna.xrn2.g)
let g_rn3 = v(xchan.xlna.xrn3.g)
let g_rn4 = v(xchan.xlna.xrn4.g)
let g_rn5 = v(xchan.xlna.xrn5.g)
let lna_cm = (v(xchan.outp) + v(xchan.outn)) / 2
let lna_dm = v(xchan.outp) - v(xchan.outn)
let int1_cm = (v(xchan.xmod.out1p) + v(xchan.xmod.out1n)) / 2
let int2_cm = (v(xchan.xmod.out2p) + v(xchan.xmod.out2n)) / 2
let ib_lna = v(xchan.ib_lna)
let ib_hp = v(xchan.ib_hp)
let ib_int1 = v(xchan.ib_int1)
let ib_int2 = v(xchan.ib_int2)
let settle_level = v(settle)
set wr_vecnames
set wr_singlescale
wrdata startup.txt xp xn lsp lsn pr_biasp pr_biasn g_rp1 g_rp2 g_rp3 g_rp4 g_rp5 g_rn1 g_rn2 g_rn3 g_rn4 g_rn5 lna_cm lna_dm int1_cm int2_cm ib_lna ib_hp ib_int1 ib_int2 settle_level
.endc
.end
