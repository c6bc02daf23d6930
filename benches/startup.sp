start-up of the whole channel from a discharged state, decimator in d_cosim
.include $ROOT/spice/lna.sp
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp

* supply ramp over 10 us, references and bias
vdd vdd 0 pwl(0 0 10u {vdd})
vrefp refp_source 0 pwl(0 0 10u 0.9)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 10u 0.3)
rrefn refn_source refn 100
vcm cm_source 0 pwl(0 0 10u 0.6)
rcm cm_source cm 100
ibias ibias 0 1u

* clock, trim code 8, EN low from 150 us to 160 us
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 155.25n 312.5n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 10u {vdd} 150u {vdd} 150.01u 0 160u 0 160.01u {vdd})
ren en_source en 1k
vtrim3 trim3 0 pwl(0 0 10u {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* electrode models, INP 50 mV above INN
vtone tone 0 50m
rsp tone ep 10k
cep ep inp 1n
rlp ep inp 100meg
rsn 0 en_electrode 10k
cen en_electrode inn 1n
rln en_electrode inn 100meg

xchan vdd 0 inp inn clk refp refn cm ibias en trim0 trim1 trim2 trim3 settle bs channel

* decimator, reset held until the supply is up
vrst rst_source 0 pwl(0 0 12u 0 12.01u {vdd})
rrst rst_source rst_n 1k
abridge [clk rst_n en bs] [clk_d rst_n_d en_d bs_d] logic_in
adecimator [clk_d rst_n_d en_d bs_d] [settle_d valid_d w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] decimator
asettle [settle_d] [settle] logic_out
csettle settle 0 20f
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decimator.vvp"]

.control
save v(xchan.xlna.xp) v(xchan.xlna.xn) v(xchan.pr_biasp) v(xchan.pr_biasn) v(xchan.vcml)
+ v(xchan.outp) v(xchan.outn) v(xchan.xmod.out1p) v(xchan.xmod.out1n) v(xchan.xmod.out2p) v(xchan.xmod.out2n)
+ v(xchan.ib_lna) v(xchan.ib_hp) v(xchan.ib_int1) v(xchan.ib_int2)
option xtrtol=7
tran 312.5n 300u uic

* one sample a clock period, always at the rising clock edge, so switching ripple is left out
linearize
let lna_cm = (v(xchan.outp) + v(xchan.outn)) / 2
let int1_cm = (v(xchan.xmod.out1p) + v(xchan.xmod.out1n)) / 2
let int2_cm = (v(xchan.xmod.out2p) + v(xchan.xmod.out2n)) / 2
set wr_vecnames
set wr_singlescale
wrdata startup.txt v(xchan.xlna.xp) v(xchan.xlna.xn) v(xchan.pr_biasp) v(xchan.pr_biasn) v(xchan.vcml) lna_cm int1_cm int2_cm v(xchan.ib_lna) v(xchan.ib_hp) v(xchan.ib_int1) v(xchan.ib_int2)
.endc
.end
