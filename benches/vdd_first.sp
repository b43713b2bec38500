vdd_first: VDD ramps, then the rails, rst_n released after both
.include ../spice/lulad.spice
.include ../build/soa/vdd_first.save

.param trst=25u tclk=24u tend=31u

* supplies, ramping, stiff, sinking and sourcing
vvdd vdd 0 pwl(0 0 10u {vdd})
vv3 v3 0 pwl(0 0 10u 0 20u {v3})
vv6 v6 0 pwl(0 0 10u 0 20u {v6})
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

.save v(piezo) v(out) v(vdd) v(v3) v(v6) v(v9) v(vbias9) v(vbias6)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 5n {tend} uic

.control
run
set filetype=binary
write power_up.raw
.endc
.end
