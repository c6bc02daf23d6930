lna output swing, saturation margin of the ota and followers with the outputs 0.2 V either side of vcm
.include $ROOT/spice/lna.sp
.include $ROOT/benches/lna_harness.sp
.include $ROOT/benches/lna.ns
.include $ROOT/benches/lna_copy.ns

* electrodes, inp 50 mV above inn
vinp sp 0 dc 0.05
vinn sn 0 dc 0

* the lna sets the x level of the copy
xlna vdd 0 inp inn outp outn outp outn cm ib_lna settle biasp biasn lna
rload outp outn 50meg

* copy of the ota and followers with the outputs forced
vxt xt 0 0.35
xtota vdd 0 xt xt otp otn otp otn cm ib_int1 vblt lna_ota
xtls vdd 0 otp otn lstp lstn vblt level_shift
vop otp 0 0.6
von otn 0 0.6

.control
op
let xguard = 1000*max(abs(v(xlna.xp)-v(xlna.lsn)), abs(v(xlna.xn)-v(xlna.lsp)))
echo "x_guard_mv = $&xguard"
if xguard >= 5
  echo "error: XP is more than 5 mV from LSN or XN from LSP at the operating point"
  quit
end
let xlevel = v(xlna.xp)
alter vxt dc = xlevel

* forced outputs, both signs
alter vop dc = 0.8
alter von dc = 0.4
op
let margin = 1
let headroom = abs(@n.xtota.xm11.nsg13_lv_pmos[vds]) - @n.xtota.xm11.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm14.nsg13_hv_nmos[vds]) - @n.xtota.xm14.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm15.nsg13_hv_nmos[vds]) - @n.xtota.xm15.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm16.nsg13_hv_nmos[vds]) - @n.xtota.xm16.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm17.nsg13_hv_nmos[vds]) - @n.xtota.xm17.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm18.nsg13_lv_pmos[vds]) - @n.xtota.xm18.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm19.nsg13_lv_pmos[vds]) - @n.xtota.xm19.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm20.nsg13_lv_pmos[vds]) - @n.xtota.xm20.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm21.nsg13_lv_pmos[vds]) - @n.xtota.xm21.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm22.nsg13_lv_pmos[vds]) - @n.xtota.xm22.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm23.nsg13_lv_pmos[vds]) - @n.xtota.xm23.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm24.nsg13_hv_nmos[vds]) - @n.xtota.xm24.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm25.nsg13_hv_nmos[vds]) - @n.xtota.xm25.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm26.nsg13_lv_nmos[vds]) - @n.xtota.xm26.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm27.nsg13_lv_nmos[vds]) - @n.xtota.xm27.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm28.nsg13_lv_nmos[vds]) - @n.xtota.xm28.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm29.nsg13_lv_nmos[vds]) - @n.xtota.xm29.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm30.nsg13_lv_pmos[vds]) - @n.xtota.xm30.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm31.nsg13_lv_pmos[vds]) - @n.xtota.xm31.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm1.nsg13_lv_nmos[vds]) - @n.xtls.xm1.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm2.nsg13_lv_nmos[vds]) - @n.xtls.xm2.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm3.nsg13_hv_nmos[vds]) - @n.xtls.xm3.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm4.nsg13_hv_nmos[vds]) - @n.xtls.xm4.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
set margin_first = "$&margin"
alter vop dc = 0.4
alter von dc = 0.8
op
let margin = $margin_first
let headroom = abs(@n.xtota.xm11.nsg13_lv_pmos[vds]) - @n.xtota.xm11.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm14.nsg13_hv_nmos[vds]) - @n.xtota.xm14.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm15.nsg13_hv_nmos[vds]) - @n.xtota.xm15.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm16.nsg13_hv_nmos[vds]) - @n.xtota.xm16.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm17.nsg13_hv_nmos[vds]) - @n.xtota.xm17.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm18.nsg13_lv_pmos[vds]) - @n.xtota.xm18.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm19.nsg13_lv_pmos[vds]) - @n.xtota.xm19.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm20.nsg13_lv_pmos[vds]) - @n.xtota.xm20.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm21.nsg13_lv_pmos[vds]) - @n.xtota.xm21.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm22.nsg13_lv_pmos[vds]) - @n.xtota.xm22.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm23.nsg13_lv_pmos[vds]) - @n.xtota.xm23.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm24.nsg13_hv_nmos[vds]) - @n.xtota.xm24.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm25.nsg13_hv_nmos[vds]) - @n.xtota.xm25.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm26.nsg13_lv_nmos[vds]) - @n.xtota.xm26.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm27.nsg13_lv_nmos[vds]) - @n.xtota.xm27.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm28.nsg13_lv_nmos[vds]) - @n.xtota.xm28.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm29.nsg13_lv_nmos[vds]) - @n.xtota.xm29.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm30.nsg13_lv_pmos[vds]) - @n.xtota.xm30.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtota.xm31.nsg13_lv_pmos[vds]) - @n.xtota.xm31.nsg13_lv_pmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm1.nsg13_lv_nmos[vds]) - @n.xtls.xm1.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm2.nsg13_lv_nmos[vds]) - @n.xtls.xm2.nsg13_lv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm3.nsg13_hv_nmos[vds]) - @n.xtls.xm3.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let headroom = abs(@n.xtls.xm4.nsg13_hv_nmos[vds]) - @n.xtls.xm4.nsg13_hv_nmos[vdss]
if headroom < margin
  let margin = headroom
end
let margin_mv = 1000*margin
echo "sat_margin_mv = $&margin_mv"
.endc
.end
