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
adecimator [clk_d rst_n_d en_d bs_d] [settle_d valid_d w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] decimator
* settle through an output resistance, as clk and rst_n, so that the bridge is no ideal source
* on the switch gates
asettle [settle_d] [settle_drive] logic_out
rsettle settle_drive settle 1k
csettle settle 0 20f
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decimator.vvp"]

.control
save v(vdd) i(vdd) i(vrefp) i(vrefn) i(vcm) v(settle) v(xchan.xlna.xp) v(xchan.xlna.xn)
+ v(xchan.xlna.lsp) v(xchan.xlna.lsn)
* the configuration's gear and reltol stay, because looser settings stopped on clock edges,
* and xtrtol keeps the trtol of 7 that xspice lowers to 1
option xtrtol=7
tran 20n 541.5u uic

* settle release at the tone start
let settle_fall = -1
meas tran settle_fall when v(settle)=0.5 fall=1
if settle_fall < 0
  echo "channel: settle never falls"
  quit 1
end
if abs(settle_fall - release) > 10n
  echo "channel: settle falls at $&settle_fall, not at the tone start"
  quit 1
end

* each X against the follower of the opposite output at the release
let xp_release = -1
let xn_release = -1
let lsp_release = -1
let lsn_release = -1
meas tran xp_release find v(xchan.xlna.xp) at=$&settle_fall
meas tran xn_release find v(xchan.xlna.xn) at=$&settle_fall
meas tran lsp_release find v(xchan.xlna.lsp) at=$&settle_fall
meas tran lsn_release find v(xchan.xlna.lsn) at=$&settle_fall
if xp_release < 0 | xn_release < 0 | lsp_release < 0 | lsn_release < 0
  echo "channel: no X or follower levels at the release"
  quit 1
end
let guard_mv = 1000 * max(abs(xp_release - lsn_release), abs(xn_release - lsp_release))
echo x_guard_mv = $&guard_mv

* mean power of the supply, the references, VCM and the bias current
let supply = -v(vdd) * i(vdd) - 0.9 * i(vrefp) - 0.3 * i(vrefn) - 0.6 * i(vcm)
let supply_w = -1
meas tran supply_w avg supply from=0 to=541.5u
if supply_w < 0
  echo "channel: no supply power"
  quit 1
end
let power_uw = 1e6 * supply_w + 1.2
echo power_uw = $&power_uw
.endc
.end
