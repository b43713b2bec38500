* step start and spacing, 0-3-6-9-6-3-0
.param t0=1.5u tstep=1.5u tedge=100n

* supplies, stiff
vvdd vdd 0 {vdd}
vv3 v3 0 {v3}
vv6 v6 0 {v6}
vv9 v9 0 {v9}

* bias chain at code 16, settled by the operating point
vvref vref_source 0 {vref}
rref vref_source vref 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
xvtoi vdd 0 vref pg fb itail d1 su lulad_vtoi
xmirror vdd 0 pg fb trim0 trim1 trim2 trim3 trim4 itail i9a i9b i9c i6a i6b i6c nbias ncas hold lulad_mirror
xgate vdd 0 vref d1 su nbias ncas hold lulad_sinkgate
xrail9 v9 0 i9a i9b i9c vbias9 lulad_railgen
xrail6 v6 0 i6a i6b i6c vbias6 lulad_railgen

* sequencer outputs, break-before-make as lulad_seq orders them
* each source drives a sequencer-type buffer through 1 kohm with 1 ns edges
ven9 en9_source 0 pwl(0 0 {t0 + 2*tstep + 2*tedge} 0 {t0 + 2*tstep + 2*tedge + 1n} {vdd}
+ {t0 + 3*tstep} {vdd} {t0 + 3*tstep + 1n} 0)
voff6 off6_source 0 pwl(0 {vdd} {t0 + tstep} {vdd} {t0 + tstep + 1n} 0
+ {t0 + 2*tstep} 0 {t0 + 2*tstep + tedge} 0 {t0 + 2*tstep + tedge + 1n} {vdd}
+ {t0 + 3*tstep} {vdd} {t0 + 3*tstep + 1n} 0
+ {t0 + 4*tstep} 0 {t0 + 4*tstep + tedge} 0 {t0 + 4*tstep + tedge + 1n} {vdd})
von6 on6_source 0 pwl(0 0 {t0 + tstep + 2*tedge} 0 {t0 + tstep + 2*tedge + 1n} {vdd}
+ {t0 + 2*tstep} {vdd} {t0 + 2*tstep + 1n} 0
+ {t0 + 3*tstep + 2*tedge} 0 {t0 + 3*tstep + 2*tedge + 1n} {vdd}
+ {t0 + 4*tstep} {vdd} {t0 + 4*tstep + 1n} 0)
von3 on3_source 0 pwl(0 0 {t0 + 2*tedge} 0 {t0 + 2*tedge + 1n} {vdd}
+ {t0 + tstep} {vdd} {t0 + tstep + 1n} 0
+ {t0 + 4*tstep + 2*tedge} 0 {t0 + 4*tstep + 2*tedge + 1n} {vdd}
+ {t0 + 5*tstep} {vdd} {t0 + 5*tstep + 1n} 0)
voff3 off3_source 0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0
+ {t0 + tstep + tedge} 0 {t0 + tstep + tedge + 1n} {vdd}
+ {t0 + 4*tstep} {vdd} {t0 + 4*tstep + 1n} 0
+ {t0 + 5*tstep + tedge} 0 {t0 + 5*tstep + tedge + 1n} {vdd})
ven0 en0_source 0 pwl(0 0 0.5u 0 {0.5u + 1n} {vdd} {t0} {vdd} {t0 + 1n} 0
+ {t0 + 5*tstep + 2*tedge} 0 {t0 + 5*tstep + 2*tedge + 1n} {vdd})

ren9 en9_source en9_a 1k
roff6 off6_source off6_a 1k
ron6 on6_source on6_a 1k
ron3 on3_source on3_a 1k
roff3 off3_source off3_a 1k
ren0 en0_source en0_a 1k

xbuf_en9 en9_a 0 0 vdd vdd en9 sky130_fd_sc_hd__buf_2
xbuf_off6 off6_a 0 0 vdd vdd off6 sky130_fd_sc_hd__buf_2
xbuf_on6 on6_a 0 0 vdd vdd on6 sky130_fd_sc_hd__buf_2
xbuf_on3 on3_a 0 0 vdd vdd on3 sky130_fd_sc_hd__buf_2
xbuf_off3 off3_a 0 0 vdd vdd off3 sky130_fd_sc_hd__buf_2
xbuf_en0 en0_a 0 0 vdd vdd en0 sky130_fd_sc_hd__buf_2

* shifters
xshift9 vdd 0 v9 vbias9 en9 g9 lulad_fshift
xshift6u vdd 0 v9 vbias9 off6 p6u lulad_fshift
xshift6d vdd 0 v6 vbias6 on6 p6d lulad_fshift
xshift3u vdd 0 v6 vbias6 on3 p3u lulad_fshift
xshift3d vdd 0 v3 off3 p3d lulad_shift3
xshift0 vdd 0 v3 en0 g0 lulad_shift3

* wire-load estimates between blocks
cen9 en9 0 15f
coff6 off6 0 15f
con6 on6 0 15f
con3 on3 0 15f
cg9 g9 0 20f
cp6u p6u 0 20f
cp6d p6d 0 20f
cp3u p3u 0 20f
cp3d p3d 0 20f
cg0 g0 0 20f
cout out 0 50f

xout v9 v6 v3 0 vbias6 g9 p6u p6d p3u p3d g0 out lulad_outstage

* actuator
rload out piezo 33
cpiezo piezo 0 68p
