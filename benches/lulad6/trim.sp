lulad6 trim search on one die
.include "{header}"
.include "{netlist}"
{blocks}

VDD vdd 0 {{vdd}}
V9 v9 0 {{v9}}
V7 v7p2 0 {{v7p2}}
V5 v5p4 0 {{v5p4}}
VREF vref 0 {{vref}}
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0

XV vdd 0 vref pg fb itail d1 su lulad_vtoi
XM vdd 0 pg fb t0 t1 t2 t3 t4 itail i9a i9b i9c i7a i7b i7c nbias ncas hold lulad_mirror
XS vdd 0 vref d1 su nbias ncas hold lulad_sinkgate
XK vdd 0 pg nbias hold i5a i5b i5c lulad6_sinks
XG9 v9 0 i9a i9b i9c vbias9 lulad_railgen
XG7 v7p2 0 i7a i7b i7c vbias7 lulad_railgen
XG5 v5p4 0 i5a i5b i5c vbias5 lulad_railgen

.control
set num_threads=1
{control}
.endc
.end
