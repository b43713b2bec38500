supply_order: vref before VDD on 20 us and 1 ms ramps, a dip and a removal of VDD, then vref after VDD
.include ../spice/lulad.spice
.include ../build/soa/supply_order.save

* rst_n is held low with no clock throughout
.param tup=20u tdip=70u tlow=1.3 toff=110u tslow=130u tgone=1160u tback=1190u tlate=1220u tend=1370u

* rails ramp in 10 us and settle, vref follows, then VDD
* VDD comes up in 20 us, dips to 1.3 V for 10 us, falls to 0 V for 19 us and comes back in 1 ms
vvdd vdd 0 pwl(0 0 {tup} 0 {tup + 20u} {vdd} {tdip} {vdd} {tdip + 1u} {tlow} {tdip + 11u} {tlow} {tdip + 12u} {vdd}
+ {toff} {vdd} {toff + 1u} 0 {tslow} 0 {tslow + 1m} {vdd})
vv3 v3 0 pwl(0 0 10u {v3})
vv6 v6 0 pwl(0 0 10u {v6})
vv9 v9 0 pwl(0 0 10u {v9})

* then vref goes with VDD up, and returns in 1 us, and again in 100 us
vvref vref_source 0 pwl(0 0 10u 0 11u {vref} {tgone} {vref} {tgone + 1u} 0 {tback} 0 {tback + 1u} {vref}
+ {tlate} {vref} {tlate + 1u} 0 {tlate + 20u} 0 {tlate + 120u} {vref})
rref vref_source vref 1k

* host pins low
rclk clk 0 200
rrst rst_n 0 200
rlevel0 level0 0 200
rlevel1 level1 0 200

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

.save v(piezo) v(out) v(vdd) v(v3) v(v6) v(v9) v(vref) v(vbias9) v(vbias6)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 5n {tend} 0 500n uic

.control
run
set filetype=binary
write supply_order.raw
.endc
.end
