* resistive settle_switch for the leakage deck: 0.1 pA across, 0.1 pA from a to vss
.subckt settle_switch A B SETTLE VSS
racross A B 100g
rbody A VSS 3.5t
.ends
