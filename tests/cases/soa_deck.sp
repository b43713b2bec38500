soa flattening case
.subckt pair a b vdd vss
XM1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 b a vdd
+ vdd sky130_fd_pr__pfet_g5v0d10v5 w = 4 l = 0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ split card
XR1 b mid vss sky130_fd_pr__res_high_po_0p35 l=10
.ends

.subckt chain in out vdd vss
x1 in mid vdd vss pair
x2 mid out vdd vss pair
.ends

vdd vdd 0 3
xtop in out vdd gnd chain
XM9 out in 0 gnd sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.control
x99 never parsed here
.endc
.end
