rails_reapplied: VDD held, rails removed and re-applied in 10 us at trim code 31, then 0-9-0
.include ../spice/lulad.spice
.include ../build/soa/rails_reapplied.save

* The run starts from the operating point with every supply up. The sequencer stays in reset,
* with no clock, until the rails are back and vbias has settled.
.param tfall=1u tapply=14u tramp=10u tclk=37u trst=38u t9=39u t0=41u tend=43u

* supplies, 10 us ramps, stiff, sinking and sourcing
vvdd vdd 0 {vdd}
vv3 v3 0 pwl(0 {v3} {tfall} {v3} {tfall + 10u} 0 {tapply} 0 {tapply + tramp} {v3})
vv6 v6 0 pwl(0 {v6} {tfall} {v6} {tfall + 10u} 0 {tapply} 0 {tapply + tramp} {v6})
vv9 v9 0 pwl(0 {v9} {tfall} {v9} {tfall + 10u} 0 {tapply} 0 {tapply + tramp} {v9})

* host signals follow VDD, 1 ns edges through 200 ohm
vclk_unit clk_unit 0 pulse(0 1 {tclk} 1n 1n 49n 100n)
bclk clk_source 0 v=v(vdd)*v(clk_unit)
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

* trim code 31, the largest rail - vbias
rtrim0 trim0 vdd 1k
rtrim1 trim1 vdd 1k
rtrim2 trim2 vdd 1k
rtrim3 trim3 vdd 1k
rtrim4 trim4 vdd 1k

xdut vdd 0 v3 v6 v9 vref clk rst_n level0 level1 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias6 lulad

* actuator
rload out piezo 33
cpiezo piezo 0 68p

.save v(piezo) v(out) v(vdd) v(v3) v(v6) v(v9) v(vbias9) v(vbias6) v(level0) v(level1)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 5n {tend}

.control
run
set filetype=binary
write rails_reapplied.raw
.endc
.end
