together: VDD and vref ramp in 9 us with the rails in 10 us, rst_n low and the host's clock running
.include ../spice/lulad.spice
.include ../build/soa/together.save

.param tclk=13u tend=32u

* every supply starts at 1 us, stiff, sinking and sourcing
vvdd vdd 0 pwl(0 0 1u 0 10u {vdd})
vv3 v3 0 pwl(0 0 1u 0 11u {v3})
vv6 v6 0 pwl(0 0 1u 0 11u {v6})
vv9 v9 0 pwl(0 0 1u 0 11u {v9})

* host pins, 1 ns edges through 200 ohm
* The host's clock runs at full swing from its own supply while VDD ramps, which lets the sequencer's
* off-drivers engage late in the ramp. It stops 2 us after the ramps, so that vbias settles without
* the short steps of its edges. The sequencer is static and holds its reset state.
vclk_unit clk_unit 0 pulse(0 1 0 1n 1n 49n 100n {tclk / 100n})
bclk clk_source 0 v={vdd}*v(clk_unit)
rclk clk_source clk 200
rrst rst_n 0 200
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
write together.raw
.endc
.end
