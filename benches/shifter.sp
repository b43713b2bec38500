shifter: floating shifters in the 9 V and 6 V domains into the output stage
.include ../spice/lulad_fshift.spice
.include ../spice/lulad_shift3.spice
.include ../spice/lulad_outstage.spice

* step start and spacing, 0-3-6-9-6-3-0
.param t0=1.5u tstep=1.5u tedge=100n

* supplies, stiff
vvdd vdd 0 {vdd}
vv3 v3 0 {v3}
vv6 v6 0 {v6}
vv9 v9 0 {v9}

* vbias from stiff sources 4.5 V under each rail, not yet from the rail generators
vvbias9 vbias9 0 {v9 - 4.5}
vvbias6 vbias6 0 {v6 - 4.5}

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

* each edge, input at vdd/2 to output midway between rail and vbias
.meas tran g9_fall_s trig v(en9) val={vdd/2} rise=1 targ v(g9) val={v9 - 2.25} fall=1
.meas tran g9_rise_s trig v(en9) val={vdd/2} fall=1 targ v(g9) val={v9 - 2.25} rise=1
.meas tran p6u_fall_s trig v(off6) val={vdd/2} rise=1 targ v(p6u) val={v9 - 2.25} fall=1
.meas tran p6u_rise_s trig v(off6) val={vdd/2} fall=1 targ v(p6u) val={v9 - 2.25} rise=1
.meas tran p6d_fall_s trig v(on6) val={vdd/2} rise=1 targ v(p6d) val={v6 - 2.25} fall=1
.meas tran p6d_rise_s trig v(on6) val={vdd/2} fall=1 targ v(p6d) val={v6 - 2.25} rise=1
.meas tran p3u_fall_s trig v(on3) val={vdd/2} rise=1 targ v(p3u) val={v6 - 2.25} fall=1
.meas tran p3u_rise_s trig v(on3) val={vdd/2} fall=1 targ v(p3u) val={v6 - 2.25} rise=1

.meas tran g9_fall_ns param='g9_fall_s*1e9'
.meas tran g9_rise_ns param='g9_rise_s*1e9'
.meas tran p6u_fall_ns param='p6u_fall_s*1e9'
.meas tran p6u_rise_ns param='p6u_rise_s*1e9'
.meas tran p6d_fall_ns param='p6d_fall_s*1e9'
.meas tran p6d_rise_ns param='p6d_rise_s*1e9'
.meas tran p3u_fall_ns param='p3u_fall_s*1e9'
.meas tran p3u_rise_ns param='p3u_rise_s*1e9'
.meas tran delay_ns param='max(max(max(g9_fall_ns, g9_rise_ns), max(p6u_fall_ns, p6u_rise_ns)), max(max(p6d_fall_ns, p6d_rise_ns), max(p3u_fall_ns, p3u_rise_ns)))'

.save v(en9) v(off6) v(on6) v(on3) v(g9) v(p6u) v(p6d) v(p3u) v(piezo)
.tran 0.5n {t0 + 6*tstep}

.end
