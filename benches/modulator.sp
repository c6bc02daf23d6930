modulator with dc inputs
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/modulator.sp

.param period=312.5n

vdd vdd 0 {vdd}
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vcm vcm 0 0.6

* bias currents from a pmos mirror
ibref bref 0 1u
xmref bref bref vdd vdd sg13_lv_pmos w=2u l=2u
xmib1 ib1 bref vdd vdd sg13_lv_pmos w=2u l=2u
xmib2 ib2 bref vdd vdd sg13_lv_pmos w=2u l=2u

* lna output model, common mode 0.45 V
vinp sinp 0 0.45
vinn sinn 0 0.45
rinp sinp inp 5k
rinn sinn inn 5k

* phases with 1 ns edges, P1 high at t = 0 and the comparator firing as P1 falls
vp1 sp1 0 pulse({vdd} 0 148.5n 1n 1n 160.5n {period})
vp1b sp1b 0 pulse(0 {vdd} 148.5n 1n 1n 160.5n {period})
vp1d sp1d 0 pulse({vdd} 0 149.5n 1n 1n 160.5n {period})
vp1db sp1db 0 pulse(0 {vdd} 149.5n 1n 1n 160.5n {period})
vp2 sp2 0 pulse(0 {vdd} 153.75n 1n 1n 150n {period})
vp2b sp2b 0 pulse({vdd} 0 153.75n 1n 1n 150n {period})
vp2d sp2d 0 pulse(0 {vdd} 154.75n 1n 1n 150n {period})
vp2db sp2db 0 pulse({vdd} 0 154.75n 1n 1n 150n {period})
rp1 sp1 p1 100
rp1b sp1b p1b 100
rp1d sp1d p1d 100
rp1db sp1db p1db 100
rp2 sp2 p2 100
rp2b sp2b p2b 100
rp2d sp2d p2d 100
rp2db sp2db p2db 100

xmod vdd 0 inp inn vrefp vrefn vcm ib1 ib2 p1 p1b p1d p1db p2 p2b p2d p2db bs modulator

* decimator input
cbs bs 0 5f

.nodeset v(bs)=0 v(xmod.bsb)={vdd}
.nodeset v(xmod.out1p)=0.6 v(xmod.out1n)=0.6 v(xmod.out2p)=0.6 v(xmod.out2n)=0.6

* the summing nodes, the shorted plates and CMC are floating at dc, so they are held for the operating point
.ic v(xmod.xint1.sump)=0.6 v(xmod.xint1.sumn)=0.6 v(xmod.xint2.sump)=0.6 v(xmod.xint2.sumn)=0.6
.ic v(xmod.xint2.lp)=0.6 v(xmod.xint2.ln)=0.6 v(xmod.xint2.dlp)=0.6 v(xmod.xint2.dln)=0.6
.ic v(xmod.xint1.xota.cmc)=0.23 v(xmod.xint2.xota.cmc)=0.23

.control
set worst_error = 0
set worst_swing1 = 0
set worst_swing2 = 0
save v(bs) v(vdd) v(xmod.out1p) v(xmod.out1n) v(xmod.out2p) v(xmod.out2n)

* the step equals the clock period, so linearize samples BS once a cycle, just after CLK rises
foreach vdiff 0 0.2 -0.2
  let vplus = 0.45 + $vdiff / 2
  let vminus = 0.45 - $vdiff / 2
  alter vinp = vplus
  alter vinn = vminus
  tran 312.5n 90u

  meas tran out1p_high max v(xmod.out1p) from=10u to=90u
  meas tran out1p_low min v(xmod.out1p) from=10u to=90u
  meas tran out1n_high max v(xmod.out1n) from=10u to=90u
  meas tran out1n_low min v(xmod.out1n) from=10u to=90u
  meas tran out2p_high max v(xmod.out2p) from=10u to=90u
  meas tran out2p_low min v(xmod.out2p) from=10u to=90u
  meas tran out2n_high max v(xmod.out2n) from=10u to=90u
  meas tran out2n_low min v(xmod.out2n) from=10u to=90u
  let swings = vector(4)
  let swings[0] = abs(out1p_high - 0.6)
  let swings[1] = abs(out1p_low - 0.6)
  let swings[2] = abs(out1n_high - 0.6)
  let swings[3] = abs(out1n_low - 0.6)
  let swing1 = vecmax(swings)
  let swings[0] = abs(out2p_high - 0.6)
  let swings[1] = abs(out2p_low - 0.6)
  let swings[2] = abs(out2n_high - 0.6)
  let swings[3] = abs(out2n_low - 0.6)
  let swing2 = vecmax(swings)

  let worst_swing1 = (swing1 + $worst_swing1 + abs(swing1 - $worst_swing1)) / 2
  let worst_swing2 = (swing2 + $worst_swing2 + abs(swing2 - $worst_swing2)) / 2
  set worst_swing1 = $&worst_swing1
  set worst_swing2 = $&worst_swing2
  echo "vdiff $vdiff: swings $&swing1 $&swing2 V"

  linearize v(bs) v(vdd)
  if length(v(bs)) < 289
    echo "modulator bench: bitstream capture too short"
    quit 1
  end
  let density = mean(v(bs)[32,287] / v(vdd)[32,287])
  let error = 100 * abs(density - (0.5 + $vdiff / 1.2))
  echo "vdiff $vdiff: density $&density, error $&error %"
  let worst_error = (error + $worst_error + abs(error - $worst_error)) / 2
  set worst_error = $&worst_error
end

echo "density_error_pct = $worst_error"
echo "int1_swing_v = $worst_swing1"
echo "int2_swing_v = $worst_swing2"
rusage totaltime
.endc
.end
