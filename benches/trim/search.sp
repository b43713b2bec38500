lulad trim search on one die
.include "{header}"
.include "{netlist}"
{blocks}

VDD vdd 0 {{vdd}}
V9 v9 0 {{v9}}
V6 v6 0 {{v6}}
VREF vref 0 {{vref}}
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 0

XV vdd 0 vref pg fb itail d1 su lulad_vtoi
XM vdd 0 pg fb t0 t1 t2 t3 t4 itail i9a i9b i9c i6a i6b i6c nbias ncas hold lulad_mirror
XS vdd 0 vref d1 su nbias ncas hold lulad_sinkgate
XG9 v9 0 i9a i9b i9c vbias9 lulad_railgen
XG6 v6 0 i6a i6b i6c vbias6 lulad_railgen

.control
set num_threads=1
{control}
.endc
.end
