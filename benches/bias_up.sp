bias_up: the bias chain alone, VDD and the rails ramped in 10 us in each order
.include ../spice/lulad_sinkgate.spice
.include ../spice/lulad_railgen.spice

* the drawn core from its extraction, as lulad_core signs it off
.include ../build/merged/lulad_vtoi.spice
.include ../build/merged/lulad_mirror.spice

* rails_first = 1 ramps the rails over 0 to 10 us and VDD over 10 to 20 us, 0 the other way round
.param rails_first=1 tend=60u
.param tvdd={10u*rails_first} trails={10u*(1 - rails_first)}

* supplies, ramping, stiff
vvdd vdd 0 pwl(0 0 {tvdd + 1n} 0 {tvdd + 10u} {vdd})
vv6 v6 0 pwl(0 0 {trails + 1n} 0 {trails + 10u} {v6})
vv9 v9 0 pwl(0 0 {trails + 1n} 0 {trails + 10u} {v9})

* reference follows VDD through its source resistance
bvref vref_source 0 v={vref}*v(vdd)/{vdd}
rref vref_source vref 1k

* trim code 16
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k

xvtoi vdd 0 vref pg fb itail d1 su lulad_vtoi
xmirror vdd 0 pg fb trim0 trim1 trim2 trim3 trim4 itail i9a i9b i9c i6a i6b i6c nbias ncas hold lulad_mirror
xgate vdd 0 vref d1 su nbias ncas hold lulad_sinkgate
xrail9 v9 0 i9a i9b i9c vbias9 lulad_railgen
xrail6 v6 0 i6a i6b i6c vbias6 lulad_railgen

.save v(vdd) v(v6) v(v9) v(vref) v(vbias9) v(vbias6) v(hold)
.tran 5n {tend} 0 20n uic

.control
set num_threads=1
set filetype=binary
run
write bias_up_rails_first.raw
alterparam rails_first=0
reset
run
write bias_up_vdd_first.raw
.endc

.end
