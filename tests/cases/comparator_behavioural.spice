* ----------------------------------------------------------------------------
* comparator_behavioural.spice    Ideal clocked comparator with set trip points
* ----------------------------------------------------------------------------
* Decides high when inp - inn exceeds case_trip + case_hysteresis/2 after a
* high decision, or case_trip - case_hysteresis/2 after a low one. It draws
* no supply current and disturbs neither input.
*
* A decision reaches the outputs case_tau ln(1 V / overdrive) after the
* rising clock edge, as a latch with that time constant would take, or at
* the edge when case_tau is 0. A decision that is not ready by the falling
* edge is lost, and the outputs keep the last one. The output levels are
* set as fractions of the supply by case_outp_low, case_outp_high,
* case_outn_low and case_outn_high.

.param case_trip       = 12.34m
.param case_hysteresis = -0.77m
.param case_tau        = 0
.param case_outp_low   = 0
.param case_outp_high  = 1
.param case_outn_low   = 0
.param case_outn_high  = 1

.subckt comparator inp inn clk outp outn vdd vss

* overdrive against the threshold of the last decision, held at the edge
bdrive  drive vss v = v(inp, inn) - case_trip - case_hysteresis*(v(last, vss)/v(vdd, vss) - 0.5)
smaster drive held vss clk master_switch
cheld   held vss 1p
bwant   want vss v = v(vdd, vss)*u(v(held, vss))

* time since the rising edge, 1 V a nanosecond, and the time the decision needs
bage   vss age i = 1m
cage   age vss 1p
sage   age vss vss clk reset_switch
bready ready vss v = v(vdd, vss)*u(v(clk, vss) - v(vdd, vss)/2)
+                    *u(v(age, vss) + 1e-3 - case_tau*1e9*ln(1/(abs(v(held, vss)) + 1e-15)))

* The ready step reaches the slave through 10 ps, because a switch that
* turns on within one time step stops ngspice with 'timestep too small'.
rready ready gate 1k
cgate  gate vss 10f

* slave passes the held decision on once it is ready
sslave want last gate vss slave_switch
.model master_switch sw vt=-0.5 vh=0 ron=1 roff=1e15
.model slave_switch  sw vt=1.0  vh=0 ron=1 roff=1e15
.model reset_switch  sw vt=-0.5 vh=0 ron=1 roff=1e15
clast  last vss 1p

* The leak gives the stored decision one operating point, and droops it by
* 1 ppm a microsecond.
rlast   last vss 1e12

* outputs between their set levels
boutp outp vss v = v(vdd, vss)*(case_outp_low + (case_outp_high - case_outp_low)*v(last, vss)/v(vdd, vss))
boutn outn vss v = v(vdd, vss)*(case_outn_low + (case_outn_high - case_outn_low)*(1 - v(last, vss)/v(vdd, vss)))

.ends comparator
