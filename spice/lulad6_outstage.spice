.subckt lulad6_outstage v9 v7p2 v5p4 v3p6 v1p8 vss vbias7 vbias5 g9 p7u p7d p5u p5d p3u p3d p1u p1d g0 out

* output switches, each about 300 ohm at ff and 105 C
XS9 out g9 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XS7 out g7 v7p2 v9 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1.8 V of body bias from the v9 n-well
XS5 out g5 v5p4 v9 sky130_fd_pr__pfet_g5v0d10v5 w=26 l=0.5 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 3.6 V of body bias from the v9 n-well
XS3 out g3 v3p6 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.6 V of drive with 3.6 V of body bias
XS1 out g1 v1p8 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XS0 out g0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* s7 gate, hard off and slew-limited on
XM7U g7 p7u v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7P n7d p7d v7p2 v7p2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI7N n7d p7d vbias7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM7D g7 n7d m7d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short switch, small charge dump at turn-off
XL7A m7d v7p2 l7a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 to 4 uA, 40 to 80 V/us on g7
XL7B l7a v7p2 vbias7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The hold ties only the inner node of the limiter, and m7d follows it through XL7A.
* A hold on m7d would bypass the limiter while p7d rests at the shifter's clamp level on its way down.
XH7A l7a p7d vbias7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* s5 gate, hard off and slew-limited on
XM5U g5 p5u v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5P n5d p5d v5p4 v5p4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI5N n5d p5d vbias5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM5D g5 n5d m5d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL5A m5d v5p4 l5a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 to 5 uA, 60 to 120 V/us on g5
XL5B l5a v5p4 vbias5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH5A l5a p5d vbias5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* s3 gate, slew-limited on and hard off
XM3U m3u p3u v7p2 v7p2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch on the rail side, so its gate never sees more than v7p2 - vbias7
XL3 g3 vbias7 m3u v7p2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 uA, 80 to 100 V/us on g3
XH3 m3u p3u vbias7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ no gate drive on xl3 while xm3u is off
XM3D g3 p3d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* s1 gate, slew-limited on and hard off
XM1U m1u p1u v5p4 v5p4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1 g1 vbias5 m1u v5p4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 uA, 60 to 70 V/us on g1
XH1 m1u p1u vbias5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM1D g1 p1d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* weak pulls hold s7 and s5 off while both their drivers are off
* g7 and g5 to v9, 0.24 to 0.39 uA while their switch is on
XW7A g7 v5p4 w7a v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7B w7a v5p4 w7b v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7C w7b v5p4 w7c v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7D w7c v5p4 w7d v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7E w7d v5p4 w7e v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7F w7e v5p4 w7f v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7G w7f v5p4 w7g v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW7H w7g v5p4 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5A g5 v5p4 w5a v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5B w5a v5p4 w5b v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5C w5b v5p4 w5c v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5D w5c v5p4 w5d v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5E w5d v5p4 w5e v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5F w5e v5p4 w5f v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5G w5f v5p4 w5g v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW5H w5g v5p4 v9 v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* clamps under the first inner node of each pull
* While the switch is on, the pull's last device is saturated with its drain at vbias. When the gate is driven
* back to v9 its channel fills at once, and the charge drawn from the small inner node took it below ground
* (11.5 V across XW5A at fs, 105 C, rails +5%). Each diode-connected PMOS conducts only below v5p4 - |vtp|.
XC7 w7a w7a v5p4 v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC5 w5a w5a v5p4 v9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* weak pulls hold s3 and s1 off while both their drivers are off
* g3 and g1 to ground, 0.11 to 0.18 uA while their switch is on
XW3A g3 v1p8 w3a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3B w3a v1p8 w3b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3C w3b v1p8 w3c vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3D w3c v1p8 w3d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3E w3d v1p8 w3e vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW3F w3e v1p8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1A g1 v1p8 w1a vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1B w1a v1p8 w1b vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1C w1b v1p8 w1c vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1D w1c v1p8 w1d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1E w1d v1p8 w1e vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1F w1e v1p8 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire-load estimates
Cg7 g7 vss 10f
Cg5 g5 vss 10f
Cg3 g3 vss 10f
Cg1 g1 vss 10f
Cn7d n7d vss 3f
Cn5d n5d vss 3f
.ends lulad6_outstage
