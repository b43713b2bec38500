vdd_first: VDD ramps, then the rails, rst_n released after both
.include ../../spice/lulad6.spice
.include ../../build/soa/lulad6/vdd_first.save

.param trst=25u tclk=24u tend=38u

* supplies, ramping, stiff, sinking and sourcing
vvdd vdd 0 pwl(0 0 10u {vdd})
vv1p8 v1p8 0 pwl(0 0 10u 0 20u {v1p8})
vv3p6 v3p6 0 pwl(0 0 10u 0 20u {v3p6})
vv5p4 v5p4 0 pwl(0 0 10u 0 20u {v5p4})
vv7p2 v7p2 0 pwl(0 0 10u 0 20u {v7p2})
vv9 v9 0 pwl(0 0 10u 0 20u {v9})

* host signals follow VDD, 1 ns edges through 200 ohm
* The host starts its clock 1 us before it releases rst_n, and stops it 1 us after, once the
* sequencer has run its reset sequence. The sequencer is static and holds its state.
vclk_unit clk_unit 0 pulse(0 1 {tclk} 1n 1n 49n 100n 20)
bclk clk_source 0 v=v(vdd)*v(clk_unit)
rclk clk_source clk 200
vrst_unit rst_unit 0 pwl(0 0 {trst} 0 {trst + 1n} 1)
brst rst_source 0 v=v(vdd)*v(rst_unit)
rrst rst_source rst_n 200
rlevel0 level0 0 200
rlevel1 level1 0 200
rlevel2 level2 0 200

* reference follows VDD through its source resistance
bvref vref_source 0 v={vref}*v(vdd)/{vdd}
rref vref_source vref 1k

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

.save v(piezo) v(out) v(vdd) v(v1p8) v(v3p6) v(v5p4) v(v7p2) v(v9) v(vbias9) v(vbias7) v(vbias5)
.save i(vvdd) i(vv1p8) i(vv3p6) i(vv5p4) i(vv7p2) i(vv9)
.tran 5n {tend} uic

.control
set num_threads=1
run
set filetype=binary
write power_up.raw
.endc
.end
