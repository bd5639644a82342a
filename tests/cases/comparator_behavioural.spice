* ----------------------------------------------------------------------------
* comparator_behavioural.spice    Ideal clocked comparator with set trip points
* ----------------------------------------------------------------------------
* Decides high when inp - inn exceeds case_trip + case_hysteresis/2 after a
* high decision, or case_trip - case_hysteresis/2 after a low one. It draws
* no supply current and disturbs neither input.

.param case_trip       = 12.34m
.param case_hysteresis = -0.77m

.subckt comparator inp inn clk outp outn vdd vss

* decision with the memory of the last one
bwant want vss v = v(vdd, vss)*u(v(inp, inn) - case_trip - case_hysteresis*(v(last, vss)/v(vdd, vss) - 0.5))

* master follows while clk is low, slave passes it on while clk is high
smaster want held vss clk master_switch
ebuffer copy vss held vss 1
sslave  copy last clk vss slave_switch
.model master_switch sw vt=-0.5 vh=0 ron=1 roff=1e15
.model slave_switch  sw vt=1.0  vh=0 ron=1 roff=1e15
cheld   held vss 1p
clast   last vss 1p

* The leak gives the stored decision one operating point, and droops it by
* 1 ppm a microsecond.
rlast   last vss 1e12

eoutp   outp vss last vss 1
boutn   outn vss v = v(vdd, vss) - v(last, vss)

.ends comparator
