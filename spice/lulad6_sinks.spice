.subckt lulad6_sinks vdd vss pg nbias hold i5a i5b i5c

* cascode line, off and grounded while the sinks are held
XSL sl hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as the mirror's cascode copy switch
XML ncas5 pg sl vdd sky130_fd_pr__pfet_g5v0d10v5 w=48.6 l=3 nf=45 ad=7.31 as=7.31 pd=76.3 ps=76.3 $ 0.2 ua
XDL ncas5 ncas5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ strong inversion, falls with the sinks' vdsat at cold
XNL ncas5 hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sinks, the mirror's unit of w=2 l=20 at 0.25 ua
* At rails -5% the ia drain sits near 0.36 V, too low for the unit sink (vdsat 0.15 V at -40 C) and a saturated
* cascode both. The unit's current still rises about 1% per 0.1 V of drain up to about vdsat + 0.15 V, so the
* cascodes are wide and weakly inverted and keep a5 under 0.1 V below the mirror's a9 at tt and ff. At ss the
* ia cascode drops into triode and leaves the sink what drain the generator gives.
* The cascodes sit on the substrate, since none of their drains exceeds the 5.7 V rail.
XA5 a5 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=8 ad=2.32 as=2.32 pd=21.2 ps=21.2 $ eight units, 2 ua
XKA5 i5a ncas5 a5 vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=2 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XB5 b5 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, ia/16
XKB5 i5b ncas5 b5 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of xka5, so b5 sits at a5
XC5 c5 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=4 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ four units, 1 ua, half the other generators' follower bias
XKC5 i5c ncas5 c5 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ unlike the mirror's ic, cut by hold too

* cascode sources held down while vdd is absent
XHA5 vss vdd a5 a5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB5 vss vdd b5 b5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHC5 vss vdd c5 c5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lulad6_sinks
