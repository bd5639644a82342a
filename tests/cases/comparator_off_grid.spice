* ----------------------------------------------------------------------------
* comparator_off_grid.spice    Input pair whose finger width is off the grid
* ----------------------------------------------------------------------------
* xin1 and xin2 are 6.02 um in 8 fingers, so each finger is 0.7525 um, which
* is not a multiple of 5 nm; the layout generator must refuse the netlist.

.subckt comparator inp inn clk outp outn vdd vss
xin1 dip inp tail vss sky130_fd_pr__nfet_01v8 w=6.02 l=0.5 nf=8
xin2 din inn tail vss sky130_fd_pr__nfet_01v8 w=6.02 l=0.5 nf=8
xdum1 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 nf=1
xdum2 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 nf=1
xdum3 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 nf=1
xdum4 tail vss tail vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.5 nf=1
.ends comparator
