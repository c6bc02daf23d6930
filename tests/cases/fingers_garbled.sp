* a device line outside any subcircuit and none inside
X0 A A B B sg13_lv_pmos w=0.3u l=2u
.subckt cell A B
.ends cell
