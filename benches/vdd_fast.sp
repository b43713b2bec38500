vdd_fast: rails up, VDD in 1 us, rst_n released after it, then 0-9-0
.include ../spice/lulad.spice
.include ../build/soa/vdd_fast.save

* rst_n and the 0-9-0 command wait out the 20 us that vbias may take to settle after VDD
.param tvdd=12u tclk=32u trst=33u t9=34u t0=36u tend=38u

* rails ramp in 10 us and settle before VDD, which rises in 1 us
vvdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd + 1u} {vdd})
vv3 v3 0 pwl(0 0 10u {v3})
vv6 v6 0 pwl(0 0 10u {v6})
vv9 v9 0 pwl(0 0 10u {v9})

* host signals follow VDD, 1 ns edges through 200 ohm
* The clock runs for 1 us once VDD is up, so that the off-drivers engage while vbias settles,
* and again from 1 us before rst_n is released.
vclk_early clk_early 0 pulse(0 1 {tvdd + 1u} 1n 1n 49n 100n 10)
vclk_unit clk_unit 0 pulse(0 1 {tclk} 1n 1n 49n 100n)
bclk clk_source 0 v=v(vdd)*(v(clk_early) + v(clk_unit))
rclk clk_source clk 200
vrst_unit rst_unit 0 pwl(0 0 {trst} 0 {trst + 1n} 1)
brst rst_source 0 v=v(vdd)*v(rst_unit)
rrst rst_source rst_n 200
rlevel0 level0 0 200
* 9 V is gray code 10
vlevel1_unit level1_unit 0 pwl(0 0 {t9} 0 {t9 + 1n} 1 {t0} 1 {t0 + 1n} 0)
blevel1 level1_source 0 v=v(vdd)*v(level1_unit)
rlevel1 level1_source level1 200

* reference follows VDD through its source resistance
bvref vref_source 0 v={vref}*v(vdd)/{vdd}
rref vref_source vref 1k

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

.save v(piezo) v(out) v(vdd) v(v3) v(v6) v(v9) v(vbias9) v(vbias6) v(level0) v(level1)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 5n {tend} uic

.control
run
set filetype=binary
write vdd_fast.raw
.endc
.end
