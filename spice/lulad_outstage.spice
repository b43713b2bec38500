.subckt lulad_outstage v9 v6 v3 vss vbias6 g9 p6u p6d p3u p3d g0 out

* output switches
XS9 out g9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 to 9 settles in 0.2 us at ss
XS6 out g6 v6 v9 sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3 V of body bias from the v9 n-well
XS3 out g3 v3 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 6 to 3 at ss has 2.85 V of drive and body bias
XS0 out g0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* s6 gate, hard off and slew-limited on
XM6U g6 p6u v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6P n6d p6d v6 v6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI6N n6d p6d vbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6D g6 n6d m6d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short switch, small charge dump at turn-off
XL6A m6d v6 l6a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated long channels at a fixed gate set the slew
XL6B l6a v6 l6b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL6C l6b v6 l6c vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL6D l6c v6 vbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* the limiter's inner nodes tied to vbias6 while s6 is not commanded on
XH6M m6d p6d vbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH6A l6a p6d vbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH6B l6b p6d vbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH6C l6c p6d vbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* s3 gate, slew-limited on and hard off
XM3U m3u p3u v6 v6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch on the rail side, so its gate never sees more than v6 - vbias6
XL3 g3 vbias6 m3u v6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ saturated long channel at a fixed gate sets the slew
XH3 m3u p3u vbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds m3u at vbias6 with m3u off, so xl3 sees no gate drive
XM3D g3 p3d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak pulls hold s6 and s3 off while both their drivers are off
* g6 to v9, 0.3 to 0.5 uA
XW6A g6 v6 w6a v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW6B w6a v6 w6b v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW6C w6b v6 w6c v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW6D w6c v6 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* g3 to ground, 0.6 uA
XW3A g3 v3 w3a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3B w3a v3 w3b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3C w3b v3 w3c vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3D w3c v3 w3d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3E w3d v3 w3e vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3F w3e v3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamps on every inner node of the g3 pull
* When VDD comes up with the rails, M3d can pull g3 down while the chain is weakly on, and the channel
* charge of the long devices lands on inner nodes that hold only their junctions. Each diode-connected
* NMOS conducts only above v3 + vtn, where no node sits in normal operation.
XC3A w3a w3a v3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3B w3b w3b v3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3C w3c w3c v3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3D w3d w3d v3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC3E w3e w3e v3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lulad_outstage
