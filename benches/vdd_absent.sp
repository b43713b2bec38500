vdd_absent: rails up and VDD at 0 V for seconds
.include ../spice/lulad.spice
.include ../build/soa/vdd_absent.save

* rails ramp in 10 us, VDD held at 0 V
vvdd vdd 0 0
vv3 v3 0 pwl(0 0 10u {v3})
vv6 v6 0 pwl(0 0 10u {v6})
vv9 v9 0 pwl(0 0 10u {v9})

* host pins with their drivers unpowered
rclk clk 0 200
rrst rst_n 0 200
rlevel0 level0 0 200
rlevel1 level1 0 200
rref vref 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

xdut vdd 0 v3 v6 v9 vref clk rst_n level0 level1 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias6 lulad

* actuator
rload out piezo 33
cpiezo piezo 0 68p

* Seconds of hold let leakage discharge what the ramp left on the bias nodes.
.save v(piezo) v(out) v(vdd) v(v3) v(v6) v(v9) v(vbias9) v(vbias6)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 10n 5 0 1m uic

.control
run
set filetype=binary
write vdd_absent.raw
.endc
.end
