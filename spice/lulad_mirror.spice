.subckt lulad_mirror vdd vss pg fb trim0 trim1 trim2 trim3 trim4 itail i9a i9b i9c i6a i6b i6c nbias ncas hold

* Every pmos copy is built from the same 1.08 um finger, because narrow-width effects made small trim devices carry up to three times their share.
* Each copy has a source switch scaled with its width, so the trim switches drop the same voltage as the always-on ones.

* master
XSM sm vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 nf=8 ad=17.4 as=17.4 pd=136.6 ps=136.6 $ always on, matches the copy switches
XMM fb pg sm vdd sky130_fd_pr__pfet_g5v0d10v5 w=479.52 l=3 nf=444 ad=69.84 as=69.84 pd=739.0 ps=739.0 $ weak inversion at 2 ua, long for matching

* trimmed copy, 1 ua at code 16
XSB sb vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=55.68 l=0.5 nf=4 ad=8.07 as=8.07 pd=62.5 ps=62.5
XMB nbias pg sb vdd sky130_fd_pr__pfet_g5v0d10v5 w=222.48 l=3 nf=206 ad=32.57 as=32.57 pd=344.0 ps=344.0 $ 206 of 444 master fingers
XS0 s0 tb0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
XT0 nbias pg s0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.08 l=3 nf=1 ad=0.47 as=0.47 pd=3.7 ps=3.7 $ lsb, one finger of 222 at code 16
XS1 s1 tb1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.54 l=0.5 ad=0.16 as=0.16 pd=1.66 ps=1.66
XT1 nbias pg s1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.16 l=3 nf=2 ad=0.63 as=0.63 pd=5.3 ps=5.3
XS2 s2 tb2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.08 l=0.5 ad=0.31 as=0.31 pd=2.74 ps=2.74
XT2 nbias pg s2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.32 l=3 nf=4 ad=0.94 as=0.94 pd=8.6 ps=8.6
XS3 s3 tb3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.16 l=0.5 ad=0.63 as=0.63 pd=4.9 ps=4.9
XT3 nbias pg s3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8.64 l=3 nf=8 ad=1.57 as=1.57 pd=15.3 ps=15.3
XS4 s4 tb4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.32 l=0.5 ad=1.25 as=1.25 pd=9.22 ps=9.22
XT4 nbias pg s4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=17.28 l=3 nf=16 ad=2.82 as=2.82 pd=28.6 ps=28.6 $ msb, 16 fingers

* miller compensation around the master
* kept on the mirror side of pg because a capacitor from the ota output to its own positive input (fb) closes a local positive loop
XRZ pg cz vss sky130_fd_pr__res_high_po_0p69 l=120 $ about 57 kohm, puts the zero near the output pole
XCC cz fb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pf, unity gain near 300 khz

* cascode bias copy, 0.25 ua, off while the sinks are held
XSC sc hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMC ncas pg sc vdd sky130_fd_pr__pfet_g5v0d10v5 w=59.4 l=3 nf=55 ad=8.93 as=8.93 pd=93.3 ps=93.3

* trim inverters
XIN0 tb0 trim0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP0 tb0 trim0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN1 tb1 trim1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 tb1 trim1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 tb2 trim2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP2 tb2 trim2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN3 tb3 trim3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP3 tb3 trim3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN4 tb4 trim4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP4 tb4 trim4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos diodes
* unit sink is w=2 l=20 at 0.25 ua, moderate inversion so that the generator pairs match
XDN nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=4 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ four units
XDC ncas ncas vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ strong inversion, sets about 0.25 v across the sinks

* ota tail
XTL itail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 nf=4 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ four units, 1 ua

* 9 v generator sinks
* cascodes in an isolated p-well tied to their source, so impact-ionization current at up to 9.5 v returns through the sink instead of adding to it
XA9 a9 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=8 ad=2.32 as=2.32 pd=21.2 ps=21.2 $ eight units, 2 ua
XKA9 i9a ncas a9 a9 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=19.2 ps=19.2
XB9 b9 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, ia/16
XKB9 i9b ncas b9 b9 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC9 i9c nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=8 ad=2.32 as=2.32 pd=21.2 ps=21.2 $ eight units, 2 ua

* 6 v generator sinks
XA6 a6 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=8 ad=2.32 as=2.32 pd=21.2 ps=21.2
XKA6 i6a ncas a6 a6 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=4 ad=2.32 as=2.32 pd=19.2 ps=19.2
XB6 b6 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKB6 i6b ncas b6 b6 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC6 i6c nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 nf=8 ad=2.32 as=2.32 pd=21.2 ps=21.2

* cascode sources held down while vdd is absent
* Leakage from the rails otherwise lifts a9 to 6.5 V against a cascode gate at 0 V. Each pmos sees its gate at vdd, so it is off whenever vdd is up.
XHA9 vss vdd a9 a9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB9 vss vdd b9 b9 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHA6 vss vdd a6 a6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHB6 vss vdd b6 b6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lulad_mirror
