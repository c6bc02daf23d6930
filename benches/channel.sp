whole channel, 2 mV-peak 2.5 kHz electrode tone, decimator in d_cosim
.include $ROOT/spice/lna.sp
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp
.include $ROOT/spice/channel.sp

* supply, references and bias, ramped from a discharged start
vdd vdd 0 pwl(0 0 1u {vdd})
vrefp refp_source 0 0.9
rrefp refp_source refp 100
vrefn refn_source 0 0.3
rrefn refn_source refn 100
vcm cm_source 0 0.6
rcm cm_source cm 100
ibias ibias 0 1u

* clock, enable, trim code 8
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 155.25n 312.5n)
rclk clk_source clk 1k
ven en 0 {vdd}
vtrim3 trim3 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* electrode models, INP 50 mV above INN
* settle falls on the 256th rising clk edge after rst_n rises, 259 clock periods into the run,
* and the tone starts there at zero phase
.param release = 80.9375u
.csparam release = {release}
vtone tone 0 sin(50m 2m 2.5k {release})
rsp tone ep 10k
cep ep inp 1n
rlp ep inp 100meg
rsn 0 en_electrode 10k
cen en_electrode inn 1n
rln en_electrode inn 100meg

xchan vdd 0 inp inn clk refp refn cm ibias en trim0 trim1 trim2 trim3 settle bs channel

* decimator, reset released after 1 us
vrst rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_source rst_n 1k
abridge [clk rst_n en bs] [clk_d rst_n_d en_d bs_d] logic_in
adecimator [clk_d rst_n_d en_d bs_d] [settle_n_d settle_d valid_d w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] decimator
* settle through an output resistance, as clk and rst_n, so that the bridge is no ideal source
* on the switch gates
asettle [settle_d] [settle_drive] logic_out
rsettle settle_drive settle 1k
csettle settle 0 20f
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model logic_out_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2}
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decimator.vvp"]

* energy drawn from VDD, the references, VCM: the voltage of cenergy in nJ
benergy 0 energy i = -v(vdd) * i(vdd) - 0.9 * i(vrefp) - 0.3 * i(vrefn) - 0.6 * i(vcm)
cenergy energy 0 1n

* the step is held near 0.1 ns while the comparator regenerates, through the truncation error of a
* dummy node, because longer trapezoidal steps turn or freeze a latch that starts from a near-zero difference
bstep stepper 0 v = 0.5 * (1 + tanh((v(vdd) - 0.95 * {vdd}) / 0.01)) * 0.5 * (1 + tanh((v(xchan.p1b) - {vdd} / 2) / 0.05))
+ * exp(-((v(xchan.xmod.cmpp) - v(xchan.xmod.cmpn)) / 0.1) ^ 2) * sin(6.2832 * time / 0.8n)
cstep stepper 0 1p

.control
* every node at every clock period start, where a continuation starts from
save all
option interp
* damped trapezoidal integration, three times cheaper than gear at reltol 1e-4 on the channel;
* xtrtol keeps the trtol of 7 that xspice lowers to 1
option method=trap xmu=0.45 reltol=1e-3 xtrtol=7
tran 312.5n 301.5u 0 20n uic
write channel.raw
.endc
.end
