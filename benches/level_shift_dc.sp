level_shift dc shift at the output common mode

* vbl from the ota's diode m33 carrying the 0.5 uA of m32
vsupply vdd 0 {vdd}
xdiode vbl vbl 0 0 sg13_hv_nmos w=64u l=8u ng=8
ibl vdd vbl 0.5u

* both outputs at vcm
voutp outp 0 0.6
voutn outn 0 0.6
xdut vdd 0 outp outn lsp lsn vbl level_shift

.control
op
let shift_p = v(outp) - v(lsp)
let shift_n = v(outn) - v(lsn)
let follower_ua = -1e6 * i(vsupply) - 0.5
echo shift_v = $&shift_p
echo shift_v = $&shift_n
echo x_level_v = $&v(lsp)
echo x_level_v = $&v(lsn)
echo follower_ua = $&follower_ua
quit
.endc
.end
