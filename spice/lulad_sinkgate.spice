.subckt lulad_sinkgate vdd vss vref d1 su nbias ncas hold

* Holds the generator cascodes off until vref is present, VDD is above a lockout set against
* vref and the converter regulates, so that no sink carries the converter's start-up, slew or headroom-loss
* current. hold high turns off the cascode bias copy (its source switch in the mirror) and
* grounds ncas. Once released, only the lockout or a restart of the converter asserts hold again.

* vdd divider
* 1305 um over 5088 um releases near 1.53 V. XPH shorts XRA1 once released, so the
* sinks drop again near 1.49 V, still above the 1.45 V where the converter loses regulation.
XRA1 vdd ra vss sky130_fd_pr__res_high_po_0p69 l=250
XRA2 ra nd vss sky130_fd_pr__res_high_po_0p69 l=1055
XRB1 nd rb1 vss sky130_fd_pr__res_high_po_0p69 l=1272 $ about 18 Mohm in all, 0.1 ua from vdd
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=1272
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=1272
XRB4 rb3 vss vss sky130_fd_pr__res_high_po_0p69 l=1272
XPH ra hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, on once released

* lockout comparator
* The mirror sits on the divider side, so ok is pulled up only by a working mirror. When the
* loads lack headroom at low VDD, XNA pulls ok to ground and the sinks stay held.
XNA ok vref cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ long, for an offset of a few mv
XNB nb nd cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10.6 ps=10.6
XRT1 cs rt vss sky130_fd_pr__res_high_po_0p69 l=530 $ resistor tail, needs no bias from the chain it gates
XRT2 rt vss vss sky130_fd_pr__res_high_po_0p69 l=530
XPL nb nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM ok nb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vref present
* The lockout passes with vref absent, and the converter then relaxes through its start-up branch
* with the tail in triode, where the window reads inside. A threshold device on vref is used rather
* than a tap of the divider, because the lockout's hysteresis would move such a tap the wrong way.
XVN absent vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVP absent vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of na
XVIP vok absent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XVIN vok absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* regulation window
* XPD and XPO copy one finger of the ota load, so they carry a sixth of m1's current. e rises
* once m1 carries about a quarter of the tail and over once it carries about four fifths,
* so release waits until fb has come up to vref and is refused while m1 takes most of the tail.
XPD e d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XND1 e nbias en vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 en nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 30 um in all, two thirds of one 20 um device
XPO over d1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNO over nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR e over vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears e while over is high
XIOP inside over vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XION inside over vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* converter running
XISP run su vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XISN run su vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* e cleared unless vref, the lockout and the running converter all allow release
* XND discharges e with nanoamperes only, so without this e remembered m1's current from a
* start-up relaxation with vref absent and released the sinks as vref stepped up.
XCN1 clear vok c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN2 c1 ok c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCN3 c2 run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP1 clear vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP2 clear ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP3 clear run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNK e clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold latch, hold = not(vok and ok and run and ((e and inside) or released))
XLN0 hold vok l0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN1 l0 ok l1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN2 l1 run l2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN3 l2 e l3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN4 l3 inside vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN5 l2 released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP0 hold vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 hold ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider than the stack, held is the default
XLP2 hold run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP3 p1 e vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP4 p1 inside vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP5 hold released p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIHP released hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIHN released hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-up state
* hold and over ride up with VDD and released stays at ground, so the latch comes up held and
* e is cleared until nbias has charged. XPD's drain junction to its well would otherwise carry e
* up with a fast VDD ramp and release the sinks while the converter still waits for its tail.
XCH hold vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 70 fF
XCR released vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCO over vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 ff, so over falls within 2 us once m1 lets go

* ncas to ground while held
XNH ncas hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates on the stack nodes
* Each otherwise carries only its sub-femtofarad junctions, and ngspice then leaves charge on it
* while both neighbours are off, up to 12 V in supply_order at ss_n40C_1v62.
Cc1 c1 vss 3f
Cc2 c2 vss 3f
Cl0 l0 vss 3f
Cl1 l1 vss 3f
Cl2 l2 vss 3f
Cl3 l3 vss 3f
Cp1 p1 vss 3f
Cen en vss 3f
Ccs cs vss 3f
.ends lulad_sinkgate
