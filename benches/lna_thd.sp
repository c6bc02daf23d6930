lna distortion with 2 mV and 4 mV-peak 1 kHz electrode tones
.include $ROOT/spice/lna.sp
.include $ROOT/benches/lna_harness.sp
.include $ROOT/benches/lna.ns
.param amp=2m

* electrodes, tone as a sine from zero phase
vinp sp 0 dc 0.05 sin(0.05 {amp/2} 1k)
vinn sn 0 dc 0 sin(0 {-amp/2} 1k)

* integrator 1 as its equivalent 25 MOhm per side
xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle biasp biasn lna
rload outp outn 50meg

.control
save v(outp) v(outn) v(xlna.xp) v(xlna.xn) v(xlna.lsp) v(xlna.lsn)
op
let xguard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))
echo "x_guard_mv = $&xguard"
if xguard > 5
  echo "error: XP is more than 5 mV from LSN or XN from LSP at the operating point"
  quit
end

* settle through the high-pass, then 4 periods for the spectrum
tran 2u 8m 4m 2u
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
wrdata lna_thd_2mv.txt vout

alter @vinp[sin] = [ 0.05 2m 1k ]
alter @vinn[sin] = [ 0 -2m 1k ]
tran 2u 8m 4m 2u
linearize v(outp) v(outn)
let vout = v(outp)-v(outn)
wrdata lna_thd_4mv.txt vout
.endc
.end
