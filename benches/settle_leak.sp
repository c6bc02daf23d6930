settle switch leakage when open

* x side at its operating level, the follower side 10 mV lower
va a 0 0.35
vb b 0 0.34
vsettle settle 0 0
xdut a b settle 0 settle_switch

.control
op
let leak_a_pa = -i(va) * 1e12
let leak_b_pa = -i(vb) * 1e12
echo leak_a_pa = $&leak_a_pa
echo leak_b_pa = $&leak_b_pa
quit
.endc
.end
