lulad converter start-up from a cold supply
.include ../spice/lulad_vtoi.spice
.include ../spice/lulad_mirror.spice

* blocks drawn outside the core, from their extraction where a configuration does not list them
.include ../build/merged/lulad_sinkgate.spice
.include ../build/merged/lulad_railgen.spice

* vdd and both rails ramp together from 0 v in 10 us, code 16
VDD vdd 0 pwl(0 0 10u {vdd})
V9 v9 0 pwl(0 0 10u {v9})
V6 v6 0 pwl(0 0 10u {v6})
VREF vref 0 {vref}
VT4 t4 0 pwl(0 0 10u {vdd})

XV vdd 0 vref pg fb itail d1 su lulad_vtoi
XM vdd 0 pg fb 0 0 0 0 t4 itail i9a i9b i9c i6a i6b i6c nbias ncas hold lulad_mirror
XS vdd 0 vref d1 su nbias ncas hold lulad_sinkgate
XG9 v9 0 i9a i9b i9c vbias9 lulad_railgen
XG6 v6 0 i6a i6b i6c vbias6 lulad_railgen

.control
set num_threads=1
save v(fb) v(vref) v(pg)
tran 10n 60u uic

* fb stands for the converter current, which is v(fb)/R1
let final = v(fb)[length(v(fb))-1]
if abs(final/v(vref)[0]-1) gt 0.01
  echo "error: the converter did not reach its on state"
  quit 1
end
let outside = abs(v(fb)-final) gt 0.02*final
let last_out = vecmax(time*outside)
let start_us = (last_out - 9u)*1e6
if start_us lt 0
  let start_us = 0
end
print start_us
.endc
.end
