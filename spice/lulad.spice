.subckt lulad vdd vss v3 v6 v9 vref clk rst_n level0 level1 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias6

* bias chain
xvtoi vdd vss vref pg fb itail d1 su lulad_vtoi
xmirror vdd vss pg fb trim0 trim1 trim2 trim3 trim4 itail i9a i9b i9c i6a i6b i6c nbias ncas hold lulad_mirror
xgate vdd vss vref d1 su nbias ncas hold lulad_sinkgate
xrail9 v9 vss i9a i9b i9c vbias9 lulad_railgen
xrail6 v6 vss i6a i6b i6c vbias6 lulad_railgen

* sequencer
xseq vdd vss clk rst_n level0 level1 en9 off6 on6 on3 off3 en0 lulad_seq

* 9 V domain shifters
xshift9 vdd vss v9 vbias9 en9 g9 lulad_fshift
xshift6u vdd vss v9 vbias9 off6 p6u lulad_fshift

* 6 V domain shifters
xshift6d vdd vss v6 vbias6 on6 p6d lulad_fshift
xshift3u vdd vss v6 vbias6 on3 p3u lulad_fshift

* bottom shifters
xshift3d vdd vss v3 off3 p3d lulad_shift3
xshift0 vdd vss v3 en0 g0 lulad_shift3

xout v9 v6 v3 vss vbias6 g9 p6u p6d p3u p3d g0 out lulad_outstage

* wire-load estimates between blocks
cpg pg vss 10f
cfb fb vss 10f
ci9a i9a vss 20f
ci9b i9b vss 20f
ci9c i9c vss 20f
ci6a i6a vss 20f
ci6b i6b vss 20f
ci6c i6c vss 20f
cen9 en9 vss 15f
coff6 off6 vss 15f
con6 on6 vss 15f
con3 on3 vss 15f
coff3 off3 vss 15f
cen0 en0 vss 15f
cg9 g9 vss 20f
cp6u p6u vss 20f
cp6d p6d vss 20f
cp3u p3u vss 20f
cp3d p3d vss 20f
cg0 g0 vss 20f
cout out vss 50f
.ends lulad
