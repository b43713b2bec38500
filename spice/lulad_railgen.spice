.subckt lulad_railgen rail vss ia ib ic vbias

* r2 from the rail to a, then the clamp tap
* the string sits over an n-well tied to the rail, so its parasitic capacitance carries a along with a rail ramp instead of holding it back
XR2A rail r2a rail sky130_fd_pr__res_high_po_0p69 l=843
XR2B r2a r2b rail sky130_fd_pr__res_high_po_0p69 l=843
XR2C r2b r2c rail sky130_fd_pr__res_high_po_0p69 l=843
XR2D r2c r2d rail sky130_fd_pr__res_high_po_0p69 l=843
XR2E r2d r2e rail sky130_fd_pr__res_high_po_0p69 l=843
XR2F r2e a rail sky130_fd_pr__res_high_po_0p69 l=843
XRT a ia rail sky130_fd_pr__res_high_po_0p69 l=318 $ 0.3 v below a at 2 ua

* rail-side mirror of ib
XPM ib ib rail rail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPC g ib rail rail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp charge for g
* On a rail ramp XPM must also charge XCB, and XPC copies that current into g, so g keeps up with a
* at any ramp rate. XCB is matched to g's own capacitance to ground, about 0.27 pF, because any
* excess flows through the replica into a and lifts vbias while the rail ramps.
XCB ib vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.39 pf

* replica diode and follower at equal current density
XRD g g a vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSF rail g ic vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 nf=8 ad=4.64 as=4.64 pd=41.2 ps=41.2 $ sixteen diodes, carries ic

* ic and vbias are separate ports, joined by a short poly link
XRL ic vbias vss sky130_fd_pr__res_high_po_0p69 l=2

* holds g up while the rail is present without vdd
XHD a a g vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-up clamp, n-well tied to vbias
XCL vss ia vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor
XCH vbias rail sky130_fd_pr__cap_mim_m3_1 w=52 l=52
.ends lulad_railgen
