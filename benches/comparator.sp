comparator resolving a small input
vdd vdd 0 {vdd}

* integrator 2 outputs through their output resistance, 10 mV apart, the sign turning between decisions
vinp sinp 0 pwl(0 0.605 200n 0.605 210n 0.595)
vinn sinn 0 pwl(0 0.595 200n 0.595 210n 0.605)
rinp sinp inp 10k
rinn sinn inn 10k
cinp inp 0 50f
cinn inn 0 50f

* clock P1B with 1 ns edges, rising at 100 ns
vck sck 0 pulse(0 {vdd} 100n 1n 1n 150n 312.5n)
rck sck ck 100

xcmp inp inn ck outp outn vdd 0 comparator
xlatch outn outp q qb vdd 0 sr_latch
cq q 0 10f
cqb qb 0 10f

.nodeset v(q)=0 v(qb)={vdd}

.control
save v(ck) v(q) v(qb) v(outp) v(outn)
tran 0.1n 600n
meas tran first_edge when v(ck)=0.6 rise=1
meas tran set_time when v(q)=0.6 rise=1
meas tran second_edge when v(ck)=0.6 rise=2
meas tran reset_time when v(q)=0.6 fall=1
let set_delay = set_time - first_edge
let reset_delay = reset_time - second_edge
let resolve = 1e9 * (set_delay + reset_delay + abs(set_delay - reset_delay)) / 2
echo "resolve_ns = $&resolve"
.endc
.end
