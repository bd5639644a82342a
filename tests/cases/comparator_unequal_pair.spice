* ----------------------------------------------------------------------------
* comparator_unequal_pair.spice    Comparator whose input devices differ in W
* ----------------------------------------------------------------------------
* xin1 has half the finger width of xin2 (0.42 um against 0.84 um, both 8
* fingers of 0.5 um), and the dummies keep a third width of 0.6 um. The layout
* generator must draw every pair unit and dummy at its own width.

.subckt comparator inp inn clk outp outn vdd vss

* clock buffer
xck1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xck1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
xck2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xck2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1

* preamp
xin1 dip inp tail vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 nf=8
xin2 din inn tail vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 nf=8
xdum1 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 nf=1
xdum2 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 nf=1
xdum3 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 nf=1
xdum4 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 nf=1
xtail tail clki ct vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xcap ct vdd ct vss sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1
xcrst ct clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xrst1 dip clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
xrst2 din clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1

* latch
xlt lt clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
xlin1 xp dip lt vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1
xlin2 xn din lt vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.25 nf=1
xlp1 lp ln xp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
xlp2 ln lp xn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
xln1 lp ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xln2 ln lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xlr1 lp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xlr2 ln clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xlr3 xp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xlr4 xn clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1

* latch buffers
xbf1n lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xbf1p lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
xbf2n lnb ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xbf2p lnb ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1

* set-reset latch, q = nand(lpb, qb) and qb = nand(lnb, q)
xsr1n q lpb sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xsr2n sa qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xsr1p q lpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
xsr2p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
xsr3n qb lnb sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xsr4n sb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xsr3p qb lnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1
xsr4p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1

* output inverters
xout1n outp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xout1p outp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1
xout2n outn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
xout2p outn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1

.ends comparator
