clock_gen phases with switch loads

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* clock and enable sources
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 155.25n 312.5n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 {vdd} 1.1u {vdd} 1.101u 0)
ren en_source en 1k

xdut vdd 0 clk en p1 p1b p1d p1db p2 p2b p2d p2db clock_gen

* ten switches and wire on each phase pair
xl1_0 mid mid p1 p1b vdd 0 tgate
xl1_1 mid mid p1 p1b vdd 0 tgate
xl1_2 mid mid p1 p1b vdd 0 tgate
xl1_3 mid mid p1 p1b vdd 0 tgate
xl1_4 mid mid p1 p1b vdd 0 tgate
xl1_5 mid mid p1 p1b vdd 0 tgate
xl1_6 mid mid p1 p1b vdd 0 tgate
xl1_7 mid mid p1 p1b vdd 0 tgate
xl1_8 mid mid p1 p1b vdd 0 tgate
xl1_9 mid mid p1 p1b vdd 0 tgate
xl2_0 mid mid p2 p2b vdd 0 tgate
xl2_1 mid mid p2 p2b vdd 0 tgate
xl2_2 mid mid p2 p2b vdd 0 tgate
xl2_3 mid mid p2 p2b vdd 0 tgate
xl2_4 mid mid p2 p2b vdd 0 tgate
xl2_5 mid mid p2 p2b vdd 0 tgate
xl2_6 mid mid p2 p2b vdd 0 tgate
xl2_7 mid mid p2 p2b vdd 0 tgate
xl2_8 mid mid p2 p2b vdd 0 tgate
xl2_9 mid mid p2 p2b vdd 0 tgate
xl3_0 mid mid p1d p1db vdd 0 tgate
xl3_1 mid mid p1d p1db vdd 0 tgate
xl3_2 mid mid p1d p1db vdd 0 tgate
xl3_3 mid mid p1d p1db vdd 0 tgate
xl3_4 mid mid p1d p1db vdd 0 tgate
xl3_5 mid mid p1d p1db vdd 0 tgate
xl3_6 mid mid p1d p1db vdd 0 tgate
xl3_7 mid mid p1d p1db vdd 0 tgate
xl3_8 mid mid p1d p1db vdd 0 tgate
xl3_9 mid mid p1d p1db vdd 0 tgate
xl4_0 mid mid p2d p2db vdd 0 tgate
xl4_1 mid mid p2d p2db vdd 0 tgate
xl4_2 mid mid p2d p2db vdd 0 tgate
xl4_3 mid mid p2d p2db vdd 0 tgate
xl4_4 mid mid p2d p2db vdd 0 tgate
xl4_5 mid mid p2d p2db vdd 0 tgate
xl4_6 mid mid p2d p2db vdd 0 tgate
xl4_7 mid mid p2d p2db vdd 0 tgate
xl4_8 mid mid p2d p2db vdd 0 tgate
xl4_9 mid mid p2d p2db vdd 0 tgate
cw1 p1 0 10f
cw2 p1b 0 10f
cw3 p1d 0 10f
cw4 p1db 0 10f
cw5 p2 0 10f
cw6 p2b 0 10f
cw7 p2d 0 10f
cw8 p2db 0 10f

.control
save v(vdd) v(p1) v(p1d) v(p2) v(p2d) i(vdd) v(xdut.late1) v(xdut.late2)
tran 50p 1.6u
let half = v(vdd)[0] / 2

* edges in the third cycle
meas tran p1_fall when v(p1)=$&half fall=1 td=640n
meas tran p1d_fall when v(p1d)=$&half fall=1 td=640n
meas tran p2_rise when v(p2)=$&half rise=1 td=640n
meas tran p2_fall when v(p2)=$&half fall=1 td=800n
meas tran p2d_fall when v(p2d)=$&half fall=1 td=800n
meas tran p1_rise when v(p1)=$&half rise=1 td=800n
meas tran idd avg i(vdd) from=635n to=1260n
meas tran held max v(p1) from=1.2u to=1.6u
meas tran held2 max v(p2) from=1.2u to=1.6u
meas tran held3 max v(p1d) from=1.2u to=1.6u
meas tran held4 max v(p2d) from=1.2u to=1.6u
meas tran late1_max max v(xdut.late1) from=635n to=1260n
meas tran late2_max max v(xdut.late2) from=635n to=1260n

let gap = p2_rise - p1d_fall
if p1_rise - p2d_fall < gap
  let gap = p1_rise - p2d_fall
end
let lag = p1d_fall - p1_fall
if p2d_fall - p2_fall < lag
  let lag = p2d_fall - p2_fall
end
let high = held
if held2 > high
  let high = held2
end
if held3 > high
  let high = held3
end
if held4 > high
  let high = held4
end
let overshoot = late1_max
if late2_max > overshoot
  let overshoot = late2_max
end
let overshoot_mv = 1000 * (overshoot - v(vdd)[0])
let gap_ns = gap * 1e9
let lag_ns = lag * 1e9
let idd_ua = -idd * 1e6
echo nonoverlap_ns = $&gap_ns
echo delay_ns = $&lag_ns
echo idd_ua = $&idd_ua
echo disabled_max_v = $&high
echo late_overshoot_mv = $&overshoot_mv
quit
.endc
.end
