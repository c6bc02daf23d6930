decimator in d_cosim with a bitstream of density 0.25

vdd vdd 0 {vdd}

* clock, reset and a bitstream changing on falling clock edges
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 155.25n 312.5n)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 1u 0 1.001u {vdd})
rrst rst_source rst_n 1k
ven en_source 0 {vdd}
ren en_source en 1k
vbs bs_source 0 pulse(0 {vdd} 166.25n 1n 1n 311.5n 1250n)
rbs bs_source bs 1k

* decimator
abridge [clk rst_n en bs] [clk_d rst_n_d en_d bs_d] logic_in
adecimator [clk_d rst_n_d en_d bs_d] [settle_n_d settle_d valid_d w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] decimator
asettle [settle_d] [settle] logic_out
csettle settle 0 20f

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
.model decimator d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/decimator.vvp"]

.control
save v(vdd) v(settle)
tran 10n 400u
let half = v(vdd)[0] / 2

* settle from reset release
meas tran settle_fall when v(settle)=$&half fall=1
let settle_us = settle_fall * 1e6 - 1
echo settle_us = $&settle_us
shell cat words.txt
quit
.endc
.end
