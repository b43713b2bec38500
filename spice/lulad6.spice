.subckt lulad6 vdd vss v1p8 v3p6 v5p4 v7p2 v9 vref clk rst_n level0 level1 level2 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias7 vbias5

* bias chain, one trim for all three generators
xvtoi vdd vss vref pg fb itail d1 su lulad_vtoi
xmirror vdd vss pg fb trim0 trim1 trim2 trim3 trim4 itail i9a i9b i9c i7a i7b i7c nbias ncas hold lulad_mirror
xgate vdd vss vref d1 su nbias ncas hold lulad_sinkgate
xsinks vdd vss pg nbias hold i5a i5b i5c lulad6_sinks
xrail9 v9 vss i9a i9b i9c vbias9 lulad_railgen
xrail7 v7p2 vss i7a i7b i7c vbias7 lulad_railgen
xrail5 v5p4 vss i5a i5b i5c vbias5 lulad_railgen

* sequencer
xseq vdd vss clk rst_n level0 level1 level2 en9 off7 on7 off5 on5 on3 off3 on1 off1 en0 lulad6_seq

* 9 V domain shifters
xshift9 vdd vss v9 vbias9 en9 g9 lulad_fshift
xshift7u vdd vss v9 vbias9 off7 p7u lulad_fshift
xshift5u vdd vss v9 vbias9 off5 p5u lulad_fshift

* 7.2 V domain shifters
xshift7d vdd vss v7p2 vbias7 on7 p7d lulad6_fshift
xshift3u vdd vss v7p2 vbias7 on3 p3u lulad6_fshift

* 5.4 V domain shifters
xshift5d vdd vss v5p4 vbias5 on5 p5d lulad6_fshift
xshift1u vdd vss v5p4 vbias5 on1 p1u lulad6_fshift

* bottom shifters
xshift3d vdd vss v3p6 off3 p3d lulad_shift3
xshift1d vdd vss v3p6 off1 p1d lulad_shift3
xshift0 vdd vss v3p6 en0 g0 lulad_shift3

xout v9 v7p2 v5p4 v3p6 v1p8 vss vbias7 vbias5 g9 p7u p7d p5u p5d p3u p3d p1u p1d g0 out lulad6_outstage

* wire-load estimates between blocks
cpg pg vss 15f
cfb fb vss 10f
ci9a i9a vss 20f
ci9b i9b vss 20f
ci9c i9c vss 20f
ci7a i7a vss 20f
ci7b i7b vss 20f
ci7c i7c vss 20f
ci5a i5a vss 20f
ci5b i5b vss 20f
ci5c i5c vss 20f
cen9 en9 vss 15f
coff7 off7 vss 15f
con7 on7 vss 15f
coff5 off5 vss 15f
con5 on5 vss 15f
con3 on3 vss 15f
coff3 off3 vss 15f
con1 on1 vss 15f
coff1 off1 vss 15f
cen0 en0 vss 15f
cg9 g9 vss 20f
cp7u p7u vss 20f
cp7d p7d vss 20f
cp5u p5u vss 20f
cp5d p5d vss 20f
cp3u p3u vss 20f
cp3d p3d vss 20f
cp1u p1u vss 20f
cp1d p1d vss 20f
cg0 g0 vss 20f
cout out vss 60f
.ends lulad6
