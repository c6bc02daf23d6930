lna gain and upper edge with integrator 1's switched input
.include $ROOT/spice/lna.sp
.include $ROOT/benches/lna_harness.sp
.include $ROOT/benches/lna.ns
.param amp=0.2m freq=10k

* electrodes, inp 50 mV above inn
vinp sp 0 dc 0.05 ac 0.5 sin(0.05 {amp/2} {freq})
vinn sn 0 dc 0 ac -0.5 sin(0 {-amp/2} {freq})

* lna driving integrator 1's input switches
xlna vdd 0 inp inn otap otan outp outn cm ib_lna settle biasp biasn lna

* the ota output currents, from which the .ac runs solve the pair's transconductance, as the drop across 1 ohm,
* because 0 V sources in series with the outputs stalled newton at slow
rop otap outp 1
ron otan outn 1
xs1p outp ap p1 p1b vdd 0 tgate
xs2p ap acm p2 p2b vdd 0 tgate
xcsp ap cm cap_cmim w=2.85u l=2.85u m=1
xs1n outn an p1 p1b vdd 0 tgate
xs2n an acm p2 p2b vdd 0 tgate
xcsn an cm cap_cmim w=2.85u l=2.85u m=1

* the top plates float between open switches at dc, so the operating point needs a path of its own;
* 1 GOhm rather than more, because at ff, 1.2 V and 37 C the lna fell into its second solution with 1e12
rap ap cm 1e9
ran an cm 1e9
racm acm cm 1e9

* equivalent 25 MOhm per side, removed for the transient
rload outp outn 50meg

* loop gain injection
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* clocks, 3.2 MHz non-overlapping
vp1 p1s 0 pulse(0 {vdd} 2n 1n 1n 150n 312.5n)
vp1b p1bs 0 pulse({vdd} 0 2n 1n 1n 150n 312.5n)
vp2 p2s 0 pulse(0 {vdd} 158.25n 1n 1n 150n 312.5n)
vp2b p2bs 0 pulse({vdd} 0 158.25n 1n 1n 150n 312.5n)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

.nodeset v(ap)=0.6 v(an)=0.6 v(acm)=0.6

.control
save v(outp) v(outn) v(sp) v(sn) v(xlna.xp) v(xlna.xn) v(xlna.lsp) v(xlna.lsn) v(otap) v(otan)
op
echo "outp_v = $&v(outp)"
echo "outn_v = $&v(outn)"
echo "xp_v = $&v(xlna.xp)"
echo "lsn_v = $&v(xlna.lsn)"
let xguard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))
echo "x_guard_mv = $&xguard"
if xguard < 5
  let guard_ok = 1
else
  echo "error: XP is more than 5 mV from LSN or XN from LSP at the operating point"
  quit
end
let ota_ua = 1e6*(@v.xlna.vota[i] + @v.xlna.vib[i])
let follower_ua = 1e6*@v.xlna.vls[i]
echo "ota_ua = $&ota_ua"
echo "follower_ua = $&follower_ua"

* if_pa and ig_over_if are inner currents of the extracted pseudo_res, printed by the lna_leakage bench

ac dec 20 10 100k
let g = db(v(outp)-v(outn))
meas ac peak_db max g
let gl = g - peak_db + 3
meas ac edge_hz when gl=0 fall=last
meas ac gac10k find g at=10k
set gain_ac = "$&peak_db"
set f_high = "$&edge_hz"
set gain_10k = "$&gac10k"
let aota = abs((v(outp)-v(outn))/(v(xlna.xp)-v(xlna.xn)))
meas ac a1k find aota at=1k
meas ac a10 find aota at=10
set a1k_value = "$&a1k"
set a10_value = "$&a10"

* differential ota output current, x and output voltages at 10 Hz, once per drive
let gx1 = v(xlna.xp)[0] - v(xlna.xn)[0]
let gv1 = v(outp)[0] - v(outn)[0]
let gi1 = (v(otap)[0] - v(outp)[0]) - (v(otan)[0] - v(outn)[0])

alter @vinp[acmag]=0
alter @vinn[acmag]=0
alter @iinjp[acmag]=1u
alter @iinjn[acmag]=-1u
ac dec 20 10 100k
let beta = abs((v(xlna.xp)-v(xlna.xn))/(v(outp)-v(outn)))
meas ac b1k find beta at=1k
meas ac b5k find beta at=5k

* the two drives give two equations in the transconductance and the output conductance
let gx2 = v(xlna.xp)[0] - v(xlna.xn)[0]
let gv2 = v(outp)[0] - v(outn)[0]
let gi2 = (v(otap)[0] - v(outp)[0]) - (v(otan)[0] - v(outn)[0])
let gm_us = 1e6*mag((ac1.gi1*gv2 - gi2*ac1.gv1)/(ac1.gx1*gv2 - gx2*ac1.gv1))
echo "gm_pair_us = $&gm_us"
let loop_gain = $a1k_value*b1k
let loop_gain_dc = $a10_value*b5k
echo "loop_gain = $&loop_gain"
echo "loop_gain_dc = $&loop_gain_dc"

alter rload 1e15
tran 100n 0.22m
let vda = v(outp)-v(outn)
let vin = v(sp)-v(sn)
let ws = sin(2*pi*10k*time)
let wc = cos(2*pi*10k*time)
let vas = vda*ws
let vac = vda*wc
let vis = vin*ws
let vic = vin*wc
meas tran sa integ vas from=0.12m to=0.22m
meas tran ca integ vac from=0.12m to=0.22m
meas tran si integ vis from=0.12m to=0.22m
meas tran ci integ vic from=0.12m to=0.22m
let gtran = 10*log10((sa^2+ca^2)/(si^2+ci^2))
let load_error = gtran - $gain_10k
echo "tran_gain_db = $&gtran"
echo "load_error_db = $&load_error"
if abs(load_error) < 0.1
  let load_ok = 1
end

let gain = $gain_ac + 0*op1.guard_ok*load_ok
echo "gain_db = $&gain"
echo "f_high_hz = $f_high"
.endc
.end
