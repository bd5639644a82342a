* ----------------------------------------------------------------------------
* comparator_outn_stuck.spice    Comparator whose outn is stuck at vss
* ----------------------------------------------------------------------------
* The kit cell, renamed comparator_core by the test, with outn shorted to
* vss and its inverter left unloaded. outp still decides correctly.

.subckt comparator inp inn clk outp outn vdd vss
xcore  inp inn clk outp unused vdd vss comparator_core
vstuck outn vss 0
.ends comparator
