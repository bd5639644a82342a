* ----------------------------------------------------------------------------
* comparator_outn_midrail.spice    Comparator whose outn sits at mid-rail
* ----------------------------------------------------------------------------
* The kit cell, renamed comparator_core by the test, with its outn inverter
* left unloaded and outn held at half the supply by two 1 GOhm resistors.
* outp still decides correctly.

.subckt comparator inp inn clk outp outn vdd vss
xcore inp inn clk outp unused vdd vss comparator_core
rup   vdd outn 1g
rdown outn vss 1g
.ends comparator
