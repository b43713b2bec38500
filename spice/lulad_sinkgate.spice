.subckt lulad_sinkgate vdd vss vref d1 su nbias ncas

* Holds the generator cascodes off (ncas at vss) until VDD is above an undervoltage
* lockout set against vref and the converter regulates, so that no sink ever carries the
* converter's start-up or Miller slew current. hold is high (sinks off) by default.

* vdd divider
* 1305 um over 5088 um releases at 1.53 to 1.55 V. XPH shorts XRA1 once released, so the
* sinks drop again at 1.49 to 1.51 V, still above the 1.45 V where the converter loses regulation.
XRA1 vdd ra vss sky130_fd_pr__res_high_po_0p69 l=250
XRA2 ra nd vss sky130_fd_pr__res_high_po_0p69 l=1055
XRB1 nd rb1 vss sky130_fd_pr__res_high_po_0p69 l=1272 $ about 18 Mohm in all, 0.1 ua from vdd
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=1272
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=1272
XRB4 rb3 vss vss sky130_fd_pr__res_high_po_0p69 l=1272
XPH ra hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, on once released

* comparator of the divider against vref
XNA na vref cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ long, for an offset of a few mv
XNB nb nd cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10.6 ps=10.6
XRT1 cs rt vss sky130_fd_pr__res_high_po_0p69 l=530 $ resistor tail, needs no bias from the chain it gates
XRT2 rt vss vss sky130_fd_pr__res_high_po_0p69 l=530
XPL na na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM hold na vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* release path
* hold is pulled low only through both XNE and XNB. Without comparator current or
* regulation, XPU keeps it at vdd, so the sinks stay off.
XNE hold e nb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPU hold vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of na, well under the comparator tail

* regulation sense
* XPD copies the current of M1 (one finger of XM3) and XND sinks about a quarter of the
* tail's share, so e rises only once fb is within a few tens of mv of vref.
XPD e d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ one finger of xm3
XND e nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNS e su vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears e on every restart

* the hold itself
XNH ncas hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the 0.25 ua cascode bias copy within tens of mv

* wire-load estimates
CWH hold vss 5f
CWE e vss 5f
.ends lulad_sinkgate
