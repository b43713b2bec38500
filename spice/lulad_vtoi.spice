.subckt lulad_vtoi vdd vss vref pg fb itail

* input pair
XM1 d1 fb itail vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=8 ad=23.2 as=23.2 pd=175 ps=175 $ weak inversion, long for a small offset
XM2 pg vref itail vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=4 nf=8 ad=23.2 as=23.2 pd=175 ps=175

* load
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=3 nf=6 ad=17.4 as=17.4 pd=133 ps=133 $ same current density as the master
XM4 pg d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=3 nf=6 ad=17.4 as=17.4 pd=133 ps=133

* r1, 600 kohm
XR1A fb r1m vss sky130_fd_pr__res_high_po_0p69 l=636
XR1B r1m vss vss sky130_fd_pr__res_high_po_0p69 l=636

* start-up
XSP su vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, tens of na
XSD su fb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSK pg su vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
CWFB fb vss 10f
CWD1 d1 vss 5f
.ends lulad_vtoi
