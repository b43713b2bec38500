drive: 0-1.8-3.6-5.4-7.2-9-7.2-5.4-3.6-1.8-0 at 80 kHz into the piezo load
.include ../../spice/lulad6.spice
.include ../../build/soa/lulad6/drive.save

* reset release, first step, step spacing (12.5 clocks)
.param trst=1.01u t0=2.01u tstep=1.25u tend={t0 + 10*tstep}

* supplies, stiff, sinking and sourcing
vvdd vdd 0 {vdd}
vv1p8 v1p8 0 {v1p8}
vv3p6 v3p6 0 {v3p6}
vv5p4 v5p4 0 {v5p4}
vv7p2 v7p2 0 {v7p2}
vv9 v9 0 {v9}

* reference through its source resistance
vvref vref_source 0 {vref}
rref vref_source vref 1k

* clock, reset and level from the host, 1 ns edges through 200 ohm
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_source rst_n 200

* gray code, one bit a step: 001 011 010 110 111 110 010 011 001 000
vlevel0 level0_source 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t0 + 2*tstep} {vdd} {t0 + 2*tstep + 1n} 0
+ {t0 + 4*tstep} 0 {t0 + 4*tstep + 1n} {vdd} {t0 + 5*tstep} {vdd} {t0 + 5*tstep + 1n} 0
+ {t0 + 7*tstep} 0 {t0 + 7*tstep + 1n} {vdd} {t0 + 9*tstep} {vdd} {t0 + 9*tstep + 1n} 0)
rlevel0 level0_source level0 200
vlevel1 level1_source 0 pwl(0 0 {t0 + tstep} 0 {t0 + tstep + 1n} {vdd} {t0 + 8*tstep} {vdd} {t0 + 8*tstep + 1n} 0)
rlevel1 level1_source level1 200
vlevel2 level2_source 0 pwl(0 0 {t0 + 3*tstep} 0 {t0 + 3*tstep + 1n} {vdd} {t0 + 6*tstep} {vdd} {t0 + 6*tstep + 1n} 0)
rlevel2 level2_source level2 200

* trim code 16
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

xdut vdd 0 v1p8 v3p6 v5p4 v7p2 v9 vref clk rst_n level0 level1 level2 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias7 vbias5 lulad6

* actuator
rload out piezo 33
cpiezo piezo 0 68p

.save v(piezo) v(out) v(vdd) v(v1p8) v(v3p6) v(v5p4) v(v7p2) v(v9) v(level0) v(level1) v(level2)
.save v(vbias9) v(vbias7) v(vbias5)
.save i(vvdd) i(vv1p8) i(vv3p6) i(vv5p4) i(vv7p2) i(vv9)
.save v(xdut.en9) v(xdut.off7) v(xdut.on7) v(xdut.off5) v(xdut.on5) v(xdut.on3) v(xdut.on1)
.save v(xdut.g9) v(xdut.p7u) v(xdut.p7d) v(xdut.p5u) v(xdut.p5d) v(xdut.p3u) v(xdut.p1u)
.tran 5n {tend}

.control
set num_threads=1
run
set filetype=binary
write drive.raw
.endc
.end
