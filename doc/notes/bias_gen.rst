bias_gen design notes
=====================

Testbench sink off by 23 %
--------------------------

The testbench first sank IBIAS through a mirror of 2 um long NMOS devices.
Its output sat about 0.3 V above its diode, and drain-induced barrier
lowering in the short device raised the sunk current to 1.23 uA, so every
output read 25 % high. The sink is now a 10 um long mirror with a cascode,
which sinks 1.000 uA at the typical corner.

VCML too low
------------

A 2 um by 4 um diode gave 0.27 V at 0.5 uA, because it ran in weak
inversion. A narrow, long diode (0.45 um by 10 um) gives 0.457 V at the
typical corner, 0.50 V at slow and 0.41 V at fast. The level follows the
NMOS threshold rather than a resistor.

VCML above the input pair's headroom
------------------------------------

The thick-oxide input pair of lna_ota needs about 0.59 V of source-gate voltage at slow, so its tail runs out of headroom when VCML is above 0.38 V. The 0.45 um diode gave 0.50 V at slow. A 1.3 um by 10 um diode gives 0.382 V at slow, 0.343 V at typical and 0.305 V at fast (bias_gen bench, schematic). VCML now falls with the NMOS threshold in the direction that the PMOS pair needs.

VCML removed
------------

With the LNA outputs at VCM and the input common mode set by the level-shift followers, no block uses VCML any more. Its mirror, diode and EN pull-down are removed, and with them the inverter that drove the pull-down. bias_gen now draws about 0.5 uA less.
