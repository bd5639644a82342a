* ----------------------------------------------------------------------------
* comparator_outn_slow.spice    Comparator with 50 fF more on outn
* ----------------------------------------------------------------------------
* The kit cell, renamed comparator_core by the test, whose outn carries an
* extra 50 fF, so outn settles later than outp at either decision.

.subckt comparator inp inn clk outp outn vdd vss
xcore inp inn clk outp outn vdd vss comparator_core
cslow outn vss 50f
.ends comparator
