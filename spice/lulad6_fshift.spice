.subckt lulad6_fshift vdd vss hv vb in out

* complement input
XIP inb in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-downs
XPD1 pull1 in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate sees vdd only, must beat the out pull-up
XPD2 pull2 inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamps at vb + |vtp|, each in its own n-well on its source
XCL1 pull1 vb out out sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL2 pull2 vb outb outb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch between hv and vb
XUP1 out outb hv hv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives the switch gate up, weak enough to be overwritten
XDN1 out outb vb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only the last |vtp|, kept weak to skew the latch, long as xdn2
XUP2 outb out hv hv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, skews the latch to out high
XDN2 outb out vb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, since with vb near ground little body bias is left to hold the trip above the clamped low level

* leakage skew without vdd
* With vdd absent the latch supply grows only as leakage lowers vb, and the off leakage of XPD1 and XCL1 would then pull out to vb and turn the switch on. This off device leaks more towards hv.
XLK out hv hv hv sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* power-up state without vdd
* The latch resolves from where the rail ramp leaves out, and the switch gate wiring holds out towards ground, so this ties it to hv.
XCO out hv sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 ff, over twice the 20 ff gate wire estimate of the top

.ends lulad6_fshift
