Start-up of the modulator with its clock generator and bias from a discharged state
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp

.param ramp=10u

* supply ramp, references, VCM and bias
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_source 0 pwl(0 0 {ramp} 0.9)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 {ramp} 0.3)
rrefn refn_source refn 100
vcm cm_source 0 pwl(0 0 {ramp} 0.6)
rcm cm_source cm 100
ibias ibias 0 pwl(0 0 {ramp} 1u)
ven en_source 0 pwl(0 0 {ramp} {vdd})
ren en_source en 1k

* clock
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 155.25n 312.5n)
rclk clk_source clk 1k

* the LNA outputs, which sit at VCM while SETTLE is high, through its closed-loop output resistance
vlna lna_source 0 pwl(0 0 {ramp} 0.6)
rlnap lna_source outp 1k
rlnan lna_source outn 1k

xbias vdd 0 ibias en ib_lna ib_hp ib_int1 ib_int2 bias_gen
xclk vdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db clock_gen
xmod vdd 0 outp outn refp refn cm ib_int1 ib_int2 p1 p1b p1d p1db p2 p2b p2d p2db bs modulator

* the LNA's and hp_bias's bias diodes
xdlna ib_lna ib_lna 0 0 sg13_hv_nmos w=16u l=8u ng=2
xdhp ib_hp ib_hp 0 0 sg13_hv_nmos w=20u l=10u ng=20

* estimated wire loads between blocks, as in the channel, and the decimator's input
cwiblna ib_lna 0 10f
cwibhp ib_hp 0 10f
cwibint1 ib_int1 0 20f
cwibint2 ib_int2 0 20f
cwoutp outp 0 20f
cwoutn outn 0 20f
cbs bs 0 5f

* the step is held near 0.1 ns while the comparator regenerates, through the truncation error of a
* dummy node, because longer trapezoidal steps turn or freeze a latch that starts from a near-zero difference
bstep stepper 0 v = 0.5 * (1 + tanh((v(vdd) - 0.95 * {vdd}) / 0.01)) * 0.5 * (1 + tanh((v(p1b) - {vdd} / 2) / 0.05))
+ * exp(-((v(xmod.cmpp) - v(xmod.cmpn)) / 0.1) ^ 2) * sin(6.2832 * time / 0.8n)
cstep stepper 0 1p

.control
* every node at every clock period start, where a continuation after a stop starts from
save all
option interp
* damped trapezoidal integration at reltol 1e-3, as in the channel bench
option method=trap xmu=0.45 reltol=1e-3
tran 312.5n 80u 0 20n uic
write startup.raw
.endc
.end
