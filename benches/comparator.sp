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

* the same pair on the phases of clock_gen, P1 falling at 11 ns and every period after
.param period = 312.5n
vclk clk_source 0 pulse({vdd} 0 10n 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 1k
xclk vdd 0 clk vdd p1 p1b p1d p1db p2 p2b p2d p2db clock_gen
vmid mid 0 0.6

* switches on each phase as in the modulator, integrator and ota switches together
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
xl1_10 mid mid p1 p1b vdd 0 tgate
xl1_11 mid mid p1 p1b vdd 0 tgate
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
xl2_10 mid mid p2 p2b vdd 0 tgate
xl2_11 mid mid p2 p2b vdd 0 tgate
xl3_0 mid mid p1d p1db vdd 0 tgate
xl3_1 mid mid p1d p1db vdd 0 tgate
xl3_2 mid mid p1d p1db vdd 0 tgate
xl3_3 mid mid p1d p1db vdd 0 tgate
xl3_4 mid mid p1d p1db vdd 0 tgate
xl3_5 mid mid p1d p1db vdd 0 tgate
xl4_0 mid mid p2d p2db vdd 0 tgate
xl4_1 mid mid p2d p2db vdd 0 tgate
xl4_2 mid mid p2d p2db vdd 0 tgate
xl4_3 mid mid p2d p2db vdd 0 tgate
xl4_4 mid mid p2d p2db vdd 0 tgate
xl4_5 mid mid p2d p2db vdd 0 tgate
xl4_6 mid mid p2d p2db vdd 0 tgate

* integrator 2 outputs around VCM, the difference taking first, second and third values for the first
* three decisions and changing while P1 is high
.param first = 20m
.param second = -20m
.param third = 20m
.param change = {10n + 0.75 * period}
vdp sdp 0 pwl(0 {0.6 + first / 2} {change} {0.6 + first / 2} {change + 1n} {0.6 + second / 2}
+ {change + period} {0.6 + second / 2} {change + period + 1n} {0.6 + third / 2})
vdn sdn 0 pwl(0 {0.6 - first / 2} {change} {0.6 - first / 2} {change + 1n} {0.6 - second / 2}
+ {change + period} {0.6 - second / 2} {change + period + 1n} {0.6 - third / 2})
rdp sdp dinp 10k
rdn sdn dinn 10k
cdp dinp 0 50f
cdn dinn 0 50f

xdcmp dinp dinn p1b cmpp cmpn vdd 0 comparator
xdlatch cmpn cmpp bs bsb vdd 0 sr_latch

* reference switches as in the modulator, each reference node loaded by a plate of each integrator
vrefp refp 0 0.9
vrefn refn 0 0.3
xd1 refn dacp bs bsb vdd 0 tgate
xd2 refp dacp bsb bs vdd 0 tgate
xd3 refp dacn bs bsb vdd 0 tgate
xd4 refn dacn bsb bs vdd 0 tgate
cdacp dacp 0 30f
cdacn dacn 0 30f
cwcp cmpp 0 2f
cwcn cmpn 0 2f
cwbs bs 0 5f
cwbsb bsb 0 3f

.ic v(q)=0 v(qb)={vdd} v(bs)=0 v(bsb)={vdd}

* a dummy node whose truncation error holds the step near 0.1 ns while either comparator regenerates,
* because longer steps turn or freeze a latch that starts from a near-zero difference
bstep stepper 0 v = (0.5 * (1 + tanh((v(ck) - {vdd} / 2) / 0.05)) * exp(-((v(outp) - v(outn)) / 0.1) ^ 2)
+ + 0.5 * (1 + tanh((v(p1b) - {vdd} / 2) / 0.05)) * exp(-((v(cmpp) - v(cmpn)) / 0.1) ^ 2)) * sin(6.2832 * time / 0.8n)
cstep stepper 0 1p

.control
save v(vdd) v(ck) v(q) v(clk) v(p1) v(p2d) v(bs) v(bsb)

* the trip point follows the last decision, so the inputs that just turn BS up and down are searched
* first, each right after a decision the other way, to 4 uV
set set_low = 0
set set_high = 16e-3
set reset_low = 0
set reset_high = 16e-3
repeat 12
  let set_middle = ($set_low + $set_high) / 2
  alterparam second = -20m
  alterparam third = $&set_middle
  reset
  tran 0.1n 650n 0 2n
  * each tran opens a new plot, without the vectors set before it
  let set_middle = ($set_low + $set_high) / 2
  let supply = v(vdd)[0]
  let last = v(bs)[length(v(bs)) - 1]
  if last > supply / 2
    set set_high = $&set_middle
  else
    set set_low = $&set_middle
  end

  let reset_middle = ($reset_low + $reset_high) / 2
  alterparam second = -$&reset_middle
  reset
  tran 0.1n 335n 0 2n
  let reset_middle = ($reset_low + $reset_high) / 2
  let supply = v(vdd)[0]
  let last = v(bs)[length(v(bs)) - 1]
  if last < supply / 2
    set reset_high = $&reset_middle
  else
    set reset_low = $&reset_middle
  end
end
let set_trip = $set_high
let reset_trip = $reset_high
if set_trip > 15e-3 or reset_trip > 15e-3
  echo "comparator: BS does not turn below 16 mV"
  quit 1
end
let set_trip_mv = set_trip * 1e3
let reset_trip_mv = reset_trip * 1e3
echo "set_trip_mv = $&set_trip_mv"
echo "reset_trip_mv = $&reset_trip_mv"

* decisions 10 uV past either trip point, both after a decision the other way
let set_input = set_trip + 10e-6
let reset_input = -(reset_trip + 10e-6)
alterparam second = $&reset_input
alterparam third = $&set_input
reset
tran 0.1n 800n 0 2n
meas tran first_edge when v(ck)=0.6 rise=1
meas tran set_time when v(q)=0.6 rise=1 td=90n
meas tran second_edge when v(ck)=0.6 rise=2
meas tran reset_time when v(q)=0.6 fall=1 td=400n
let set_delay = set_time - first_edge
let reset_delay = reset_time - second_edge
let resolve = 1e9 * (set_delay + reset_delay + abs(set_delay - reset_delay)) / 2
echo "resolve_ns = $&resolve"

let half = v(vdd)[0] / 2
let p1_fall_reset = -1
let p1_fall_set = -1
let bs_fall = -1
let bsb_rise = -1
let bs_rise = -1
let bsb_fall = -1
let p2d_rise_reset = -1
let p2d_rise_set = -1
let clk_rise_reset = -1
let clk_rise_set = -1
meas tran p1_fall_reset when v(p1)=$&half fall=2
meas tran p1_fall_set when v(p1)=$&half fall=3
meas tran bs_fall when v(bs)=$&half fall=1
meas tran bsb_rise when v(bsb)=$&half rise=1
meas tran bs_rise when v(bs)=$&half rise=2
meas tran bsb_fall when v(bsb)=$&half fall=2
meas tran p2d_rise_reset when v(p2d)=$&half rise=2
meas tran p2d_rise_set when v(p2d)=$&half rise=3
meas tran clk_rise_reset when v(clk)=$&half rise=2
meas tran clk_rise_set when v(clk)=$&half rise=3

* a failed measure keeps its old value
if p1_fall_reset < 0 or p1_fall_set < 0 or bs_fall < 0 or bsb_rise < 0 or bs_rise < 0 or bsb_fall < 0
  echo "comparator: a phase edge or a decision was not found"
  quit 1
end
if p2d_rise_reset < 0 or p2d_rise_set < 0 or clk_rise_reset < 0 or clk_rise_set < 0
  echo "comparator: a phase edge after a decision was not found"
  quit 1
end

* a decision is taken when both latch outputs have crossed
let reset_decision = bs_fall - p1_fall_reset
if bsb_rise - p1_fall_reset > reset_decision
  let reset_decision = bsb_rise - p1_fall_reset
end
let set_decision = bs_rise - p1_fall_set
if bsb_fall - p1_fall_set > set_decision
  let set_decision = bsb_fall - p1_fall_set
end
if set_decision <= 0 or reset_decision <= 0
  echo "comparator: a latch output moved before P1 fell"
  quit 1
end
let decision = set_decision
if reset_decision > decision
  let decision = reset_decision
end

* integrator 1 connects its reference plates as P2D rises, and the decimator samples BS as CLK rises
let allowed = p2d_rise_set - p1_fall_set
if p2d_rise_reset - p1_fall_reset < allowed
  let allowed = p2d_rise_reset - p1_fall_reset
end
if clk_rise_set - p1_fall_set < allowed
  let allowed = clk_rise_set - p1_fall_set
end
if clk_rise_reset - p1_fall_reset < allowed
  let allowed = clk_rise_reset - p1_fall_reset
end

let decision_ns = decision * 1e9
let allowed_ns = allowed * 1e9
let margin_ns = allowed_ns - decision_ns
echo "decision_ns = $&decision_ns"
echo "allowed_ns = $&allowed_ns"
echo "decision_margin_ns = $&margin_ns"
quit
.endc
.end
