.subckt lulad_vtoi vdd vss vref pg fb itail d1 su

* input pair
XM1 d1 fb itail vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=8 ad=23.2 as=23.2 pd=175 ps=175 $ weak inversion, long for a small offset
XM2 pg vref itail vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=8 ad=23.2 as=23.2 pd=175 ps=175

* load
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=3 nf=6 ad=17.4 as=17.4 pd=133 ps=133 $ same current density as the master
XM4 pg d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=3 nf=6 ad=17.4 as=17.4 pd=133 ps=133

* r1, 600 kohm as 24 matched segments, each with its own contact heads
XR1A1 fb r1a1 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A2 r1a1 r1a2 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A3 r1a2 r1a3 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A4 r1a3 r1a4 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A5 r1a4 r1a5 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A6 r1a5 r1a6 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A7 r1a6 r1a7 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A8 r1a7 r1a8 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A9 r1a8 r1a9 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A10 r1a9 r1a10 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A11 r1a10 r1a11 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1A12 r1a11 r1m vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B1 r1m r1b1 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B2 r1b1 r1b2 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B3 r1b2 r1b3 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B4 r1b3 r1b4 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B5 r1b4 r1b5 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B6 r1b5 r1b6 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B7 r1b6 r1b7 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B8 r1b7 r1b8 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B9 r1b8 r1b9 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B10 r1b9 r1b10 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B11 r1b10 r1b11 vss sky130_fd_pr__res_high_po_0p69 l=52
XR1B12 r1b11 vss vss sky130_fd_pr__res_high_po_0p69 l=52

* start-up
XSP su vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, tens of na
XSD su fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK pg su vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lulad_vtoi
