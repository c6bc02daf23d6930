decimator design notes
======================

Clock counted twice through adc_bridge
--------------------------------------

The first co-simulation deck set adc_bridge thresholds at 0.3 and 0.7 of VDD.
Between them the bridge hands Icarus an unknown level, and a 0 to X to 1
transition is two rising edges in Verilog. The decimator counted every clock
twice, settle fell after 40 us instead of 80 us, and every word was written
twice. Both thresholds are now at VDD/2, so the bridge never passes an
unknown level.
