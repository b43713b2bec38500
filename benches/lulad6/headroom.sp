headroom: the 5.4 V generator's sinks on the settled bias chain
.include ../../spice/lulad6_sinks.spice
.include ../../build/merged/lulad_vtoi.spice
.include ../../build/merged/lulad_mirror.spice
.include ../../build/merged/lulad_sinkgate.spice
.include ../../build/merged/lulad_railgen.spice

* trim code and its bits
.param code=16 tend=50u
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)} bit4={floor(code/16) - 2*floor(code/32)}

* VDD over 0 to 10 us, then the rails over 10 to 20 us
vvdd vdd 0 pwl(0 0 10u {vdd})
vv9 v9 0 pwl(0 0 10u 0 20u {v9})
vv7 v7p2 0 pwl(0 0 10u 0 20u {v7p2})
vv5 v5p4 0 pwl(0 0 10u 0 20u {v5p4})

* reference follows VDD through its source resistance
bvref vref_source 0 v={vref}*v(vdd)/{vdd}
rref vref_source vref 1k

* trim pins from VDD
btrim0 trim0_source 0 v={bit0}*v(vdd)
btrim1 trim1_source 0 v={bit1}*v(vdd)
btrim2 trim2_source 0 v={bit2}*v(vdd)
btrim3 trim3_source 0 v={bit3}*v(vdd)
btrim4 trim4_source 0 v={bit4}*v(vdd)
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
rtrim4 trim4_source trim4 1k

* bias chain as in lulad6, with ammeters between the sinks and the generators
xvtoi vdd 0 vref pg fb itail d1 su lulad_vtoi
xmirror vdd 0 pg fb trim0 trim1 trim2 trim3 trim4 itail i9a i9b i9c i7a i7b i7c nbias ncas hold lulad_mirror
xgate vdd 0 vref d1 su nbias ncas hold lulad_sinkgate
vsinks vdd vdd_sinks 0
xsinks vdd_sinks 0 pg nbias hold i5a i5b i5c lulad6_sinks
vi9a rail9a i9a 0
xrail9 v9 0 rail9a i9b i9c vbias9 lulad_railgen
xrail7 v7p2 0 i7a i7b i7c vbias7 lulad_railgen
vi5a rail5a i5a 0
vi5b rail5b i5b 0
vi5c rail5c i5c 0
xrail5 v5p4 0 rail5a rail5b rail5c vbias5 lulad_railgen

* wire-load estimates between blocks
cpg pg 0 15f
cfb fb 0 10f
ci9a i9a 0 20f
ci9b i9b 0 20f
ci9c i9c 0 20f
ci7a i7a 0 20f
ci7b i7b 0 20f
ci7c i7c 0 20f
ci5a i5a 0 20f
ci5b i5b 0 20f
ci5c i5c 0 20f

.save v(vdd) v(vref) v(fb) v(hold) v(v9) v(vbias9) v(v5p4) v(vbias5) v(xsinks.ncas5) v(i5a) v(xsinks.a5) v(xmirror.a9)
.save i(vi9a) i(vi5a) i(vi5b) i(vi5c) i(vsinks) i(vv5)
.save @m.xsinks.xa5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xsinks.xa5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xsinks.xka5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xsinks.xka5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xsinks.xb5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xsinks.xb5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xsinks.xkb5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xsinks.xkb5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xsinks.xc5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xsinks.xc5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.save @m.xsinks.xkc5.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xsinks.xkc5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
.tran 5n {tend} 0 20n uic

.control
set num_threads=1
run
let last = length(time) - 1
let tend = time[last]

* the chain may settle in the converter's zero-current state or stay held, so both are checked
let fb_end = v(fb)[last]
let vref_end = v(vref)[last]
if abs(fb_end/vref_end - 1) gt 0.01
  echo "error: the converter is off its on state at the end"
  quit 1
end
let hold_end = v(hold)[last]
if hold_end gt 0.1
  echo "error: the sinks are still held at the end"
  quit 1
end

* settled once vbias5 and vbias9 hold within 1 mV over the last 5 us
let tlate = tend - 5u
meas tran vbias5_late find v(vbias5) at=$&tlate
let vbias5_end = v(vbias5)[last]
meas tran vbias9_late find v(vbias9) at=$&tlate
let vbias9_end = v(vbias9)[last]
if abs(vbias5_end - vbias5_late) gt 1m or abs(vbias9_end - vbias9_late) gt 1m
  echo "error: vbias5 or vbias9 still moves at the end"
  quit 1
end

* each device's margin above its own vdsat at the end
let margin_a = @m.xsinks.xa5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xsinks.xa5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_ka = @m.xsinks.xka5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xsinks.xka5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_b = @m.xsinks.xb5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xsinks.xb5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_kb = @m.xsinks.xkb5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xsinks.xkb5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_c = @m.xsinks.xc5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xsinks.xc5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_kc = @m.xsinks.xkc5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xsinks.xkc5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let sink_a = margin_a[last]
let cascode_a = margin_ka[last]
let sink_b = margin_b[last]
let cascode_b = margin_kb[last]
let sink_c = margin_c[last]
let cascode_c = margin_kc[last]
let i5a_end = v(i5a)[last]
let a5_end = v(xsinks.a5)[last]
let a9_end = v(xmirror.a9)[last]
let bias9_end = v(v9)[last] - vbias9_end
echo "drains: i5a $&i5a_end, a5 $&a5_end, a9 $&a9_end; v9 - vbias9 $&bias9_end"
echo "margins above vdsat, sink and cascode: a $&sink_a $&cascode_a, b $&sink_b $&cascode_b, c $&sink_c $&cascode_c"
let headroom_v = min(min(min(sink_a, cascode_a), min(sink_b, cascode_b)), min(sink_c, cascode_c))

* currents over the last microsecond
let tavg = tend - 1u
meas tran ia9 avg i(vi9a) from=$&tavg to=$&tend
meas tran ia5 avg i(vi5a) from=$&tavg to=$&tend
meas tran ib5 avg i(vi5b) from=$&tavg to=$&tend
meas tran ic5 avg i(vi5c) from=$&tavg to=$&tend
meas tran sinks_vdd avg i(vsinks) from=$&tavg to=$&tend
meas tran rail5 avg i(vv5) from=$&tavg to=$&tend
meas tran ncas5_v avg v(xsinks.ncas5) from=$&tavg to=$&tend
let ratio_pct = 100*(ia5/ia9 - 1)
let v5p4_end = v(v5p4)[last]
let bias5_v = v5p4_end - vbias5_end
let sinks_vdd_ua = 1e6*sinks_vdd
let rail5_ua = -1e6*rail5
print headroom_v
print ratio_pct
print bias5_v
print sinks_vdd_ua
print rail5_ua
.endc

.end
