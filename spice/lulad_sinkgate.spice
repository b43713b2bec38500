.subckt lulad_sinkgate vdd vss vref d1 su nbias ncas hold

* Holds the generator cascodes off until vref is present, VDD is above a lockout set against
* vref and the converter regulates, so that no sink carries the converter's start-up, slew or headroom-loss
* current. hold high turns off the cascode bias copy (its source switch in the mirror) and
* grounds ncas. Once released, only the lockout or a restart of the converter asserts hold again.

* vdd divider
* 1305 um over 5088 um releases near 1.53 V. XPH shorts XRA1 once released, so the
* sinks drop again near 1.49 V, still above the 1.45 V where the converter loses regulation.
* Each resistor is drawn as equal straight segments, shortened so that with a contact head on every
* segment it keeps the value of one device of 250, 1055 or 1272 um (about 3.0 Mohm in all, 0.6 ua from vdd).
XRA1_1 vdd ra1_1 vss sky130_fd_pr__res_high_po_0p69 l=61.66
XRA1_2 ra1_1 ra1_2 vss sky130_fd_pr__res_high_po_0p69 l=61.66
XRA1_3 ra1_2 ra1_3 vss sky130_fd_pr__res_high_po_0p69 l=61.66
XRA1_4 ra1_3 ra vss sky130_fd_pr__res_high_po_0p69 l=61.66
XRA2_1 ra ra2_1 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_2 ra2_1 ra2_2 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_3 ra2_2 ra2_3 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_4 ra2_3 ra2_4 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_5 ra2_4 ra2_5 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_6 ra2_5 ra2_6 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_7 ra2_6 ra2_7 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_8 ra2_7 ra2_8 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_9 ra2_8 ra2_9 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_10 ra2_9 ra2_10 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_11 ra2_10 ra2_11 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_12 ra2_11 ra2_12 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_13 ra2_12 ra2_13 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_14 ra2_13 ra2_14 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_15 ra2_14 ra2_15 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_16 ra2_15 ra2_16 vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRA2_17 ra2_16 nd vss sky130_fd_pr__res_high_po_0p69 l=61.01
XRB1_1 nd rb1_1 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_2 rb1_1 rb1_2 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_3 rb1_2 rb1_3 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_4 rb1_3 rb1_4 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_5 rb1_4 rb1_5 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_6 rb1_5 rb1_6 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_7 rb1_6 rb1_7 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_8 rb1_7 rb1_8 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_9 rb1_8 rb1_9 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_10 rb1_9 rb1_10 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_11 rb1_10 rb1_11 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_12 rb1_11 rb1_12 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_13 rb1_12 rb1_13 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_14 rb1_13 rb1_14 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_15 rb1_14 rb1_15 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_16 rb1_15 rb1_16 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_17 rb1_16 rb1_17 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_18 rb1_17 rb1_18 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_19 rb1_18 rb1_19 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_20 rb1_19 rb1_20 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB1_21 rb1_20 rb1 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_1 rb1 rb2_1 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_2 rb2_1 rb2_2 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_3 rb2_2 rb2_3 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_4 rb2_3 rb2_4 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_5 rb2_4 rb2_5 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_6 rb2_5 rb2_6 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_7 rb2_6 rb2_7 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_8 rb2_7 rb2_8 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_9 rb2_8 rb2_9 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_10 rb2_9 rb2_10 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_11 rb2_10 rb2_11 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_12 rb2_11 rb2_12 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_13 rb2_12 rb2_13 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_14 rb2_13 rb2_14 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_15 rb2_14 rb2_15 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_16 rb2_15 rb2_16 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_17 rb2_16 rb2_17 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_18 rb2_17 rb2_18 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_19 rb2_18 rb2_19 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_20 rb2_19 rb2_20 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB2_21 rb2_20 rb2 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_1 rb2 rb3_1 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_2 rb3_1 rb3_2 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_3 rb3_2 rb3_3 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_4 rb3_3 rb3_4 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_5 rb3_4 rb3_5 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_6 rb3_5 rb3_6 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_7 rb3_6 rb3_7 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_8 rb3_7 rb3_8 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_9 rb3_8 rb3_9 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_10 rb3_9 rb3_10 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_11 rb3_10 rb3_11 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_12 rb3_11 rb3_12 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_13 rb3_12 rb3_13 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_14 rb3_13 rb3_14 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_15 rb3_14 rb3_15 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_16 rb3_15 rb3_16 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_17 rb3_16 rb3_17 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_18 rb3_17 rb3_18 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_19 rb3_18 rb3_19 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_20 rb3_19 rb3_20 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB3_21 rb3_20 rb3 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_1 rb3 rb4_1 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_2 rb4_1 rb4_2 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_3 rb4_2 rb4_3 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_4 rb4_3 rb4_4 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_5 rb4_4 rb4_5 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_6 rb4_5 rb4_6 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_7 rb4_6 rb4_7 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_8 rb4_7 rb4_8 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_9 rb4_8 rb4_9 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_10 rb4_9 rb4_10 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_11 rb4_10 rb4_11 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_12 rb4_11 rb4_12 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_13 rb4_12 rb4_13 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_14 rb4_13 rb4_14 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_15 rb4_14 rb4_15 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_16 rb4_15 rb4_16 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_17 rb4_16 rb4_17 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_18 rb4_17 rb4_18 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_19 rb4_18 rb4_19 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_20 rb4_19 rb4_20 vss sky130_fd_pr__res_high_po_0p69 l=59.51
XRB4_21 rb4_20 vss vss sky130_fd_pr__res_high_po_0p69 l=59.51
XPH ra hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, on once released

* lockout comparator
* The mirror sits on the divider side, so ok is pulled up only by a working mirror. When the
* loads lack headroom at low VDD, XNA pulls ok to ground and the sinks stay held.
XNA ok vref cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ long, for an offset of a few mv
XNB nb nd cs vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=2 ad=1.16 as=1.16 pd=10.6 ps=10.6
XRT1_1 cs rt1_1 vss sky130_fd_pr__res_high_po_0p69 l=57.9 $ resistor tail, needs no bias from the chain it gates, 530 um each as nine segments
XRT1_2 rt1_1 rt1_2 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT1_3 rt1_2 rt1_3 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT1_4 rt1_3 rt1_4 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT1_5 rt1_4 rt1_5 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT1_6 rt1_5 rt1_6 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT1_7 rt1_6 rt1_7 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT1_8 rt1_7 rt1_8 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT1_9 rt1_8 rt vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_1 rt rt2_1 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_2 rt2_1 rt2_2 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_3 rt2_2 rt2_3 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_4 rt2_3 rt2_4 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_5 rt2_4 rt2_5 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_6 rt2_5 rt2_6 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_7 rt2_6 rt2_7 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_8 rt2_7 rt2_8 vss sky130_fd_pr__res_high_po_0p69 l=57.9
XRT2_9 rt2_8 vss vss sky130_fd_pr__res_high_po_0p69 l=57.9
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
* The kit has no model above l=20, so the 30 um device keeps its inner node. Without nbias that node is
* isolated, and while nbias rises the channels forming on either side lifted it to 7.7 V. XKEN clamps it near
* nbias plus one threshold and is fully off once nbias is up.
XKEN vss nbias en vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
* stack keepers
* Each inner node of the two nmos stacks is pulled to vdd whenever the devices below it are off, and p1 is
* pulled down through l3 whenever xlp3 and xlp4 are off, so none of them is left isolated below a threshold
* under vdd. Isolated with only its drawn junction and wiring (well under 1 fF), such a node was left by
* ngspice at up to 7 V.
XKC1 c1 ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKC2 c2 run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKL0 l0 ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKL1 l1 run vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKL2 l2 released p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKL3 l3 inside vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP1 p1 e l3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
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

.ends lulad_sinkgate
