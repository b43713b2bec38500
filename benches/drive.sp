drive: 0-3-6-9-6-3-0 at 80 kHz into the piezo load
.include ../spice/lulad.spice
.include ../build/soa/drive.save

* reset release, first step, step spacing (21 clocks, the last level 20)
.param trst=1.01u t0=2.01u tstep=2.1u tend={t0 + 12.5u}

* supplies, stiff, sinking and sourcing
vvdd vdd 0 {vdd}
vv3 v3 0 {v3}
vv6 v6 0 {v6}
vv9 v9 0 {v9}

* reference through its source resistance
vvref vref_source 0 {vref}
rref vref_source vref 1k

* clock, reset and level from the host, 1 ns edges through 200 ohm
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_source rst_n 200
* gray code: 3 V 01, 6 V 11, 9 V 10, 0 V 00
vlevel0 level0_source 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t0 + 2*tstep} {vdd} {t0 + 2*tstep + 1n} 0
+ {t0 + 3*tstep} 0 {t0 + 3*tstep + 1n} {vdd} {t0 + 5*tstep} {vdd} {t0 + 5*tstep + 1n} 0)
rlevel0 level0_source level0 200
vlevel1 level1_source 0 pwl(0 0 {t0 + tstep} 0 {t0 + tstep + 1n} {vdd} {t0 + 4*tstep} {vdd} {t0 + 4*tstep + 1n} 0)
rlevel1 level1_source level1 200

* trim code 16
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

xdut vdd 0 v3 v6 v9 vref clk rst_n level0 level1 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias6 lulad

* actuator
rload out piezo 33
cpiezo piezo 0 68p

.save v(piezo) v(out) v(vdd) v(v3) v(v6) v(v9) v(level0) v(level1) v(vbias9) v(vbias6)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 5n {tend}

.control
run
set filetype=binary
write drive.raw
.endc
.end
