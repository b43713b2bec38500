* six levels at 80 kHz into the piezo load, code 16, host edges of 1 ns through 200 ohm
* the bias chain starts on at the operating point, so the period starts 1.5 us in

.param trst=0.51u t0=1.51u tstep=2.1u tend={t0 + 12.5u}

vvdd vdd 0 {vdd}
vv3 v3 0 {v3}
vv6 v6 0 {v6}
vv9 v9 0 {v9}

vvref vref_source 0 {vref}
rref vref_source vref 1k

vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
rrst rst_source rst_n 200

rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

rload out piezo 33
cpiezo piezo 0 68p

.save v(piezo) v(vdd) v(v3) v(v6) v(v9) v(level0) v(level1) v(vbias9) v(vbias6)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
