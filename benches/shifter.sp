shifter: floating shifters in the 9 V and 6 V domains into the output stage
.include ../spice/lulad_fshift.spice
.include ../spice/lulad_vtoi.spice
.include ../spice/lulad_mirror.spice

* blocks drawn outside the core, from their extraction where a configuration does not list them
.include ../build/merged/lulad_shift3.spice
.include ../build/merged/lulad_outstage.spice
.include ../build/merged/lulad_sinkgate.spice
.include ../build/merged/lulad_railgen.spice

.include shifter_stage.inc

.save v(vdd) v(en9) v(off6) v(on6) v(on3) v(g9) v(p6u) v(p6d) v(p3u) v(piezo) v(fb) v(vref) v(v9) v(vbias9) v(v6) v(vbias6)
.tran 0.5n {t0 + 6*tstep} 0 5n

.control
set num_threads=1
run

* the operating point can also be the converter's zero-current state, so the first edge must find the chain on
meas tran fb_first find v(fb) at=1.4u
meas tran vref_first find v(vref) at=1.4u
if abs(fb_first/vref_first - 1) gt 0.01
  echo "error: the converter is off its on state at the first edge"
  quit 1
end
let bias9 = v(v9) - v(vbias9)
let bias6 = v(v6) - v(vbias6)
meas tran bias9_first find bias9 at=1.4u
meas tran bias6_first find bias6 at=1.4u

* each edge, input at vdd/2 to output midway between rail and vbias
let vhalf = v(vdd)[0]/2
let mid9 = v(v9)[0] - 2.25
let mid6 = v(v6)[0] - 2.25
meas tran g9_fall trig v(en9) val=$&vhalf rise=1 targ v(g9) val=$&mid9 fall=1
meas tran g9_rise trig v(en9) val=$&vhalf fall=1 targ v(g9) val=$&mid9 rise=1
meas tran p6u_fall trig v(off6) val=$&vhalf rise=1 targ v(p6u) val=$&mid9 fall=1
meas tran p6u_rise trig v(off6) val=$&vhalf fall=1 targ v(p6u) val=$&mid9 rise=1
meas tran p6d_fall trig v(on6) val=$&vhalf rise=1 targ v(p6d) val=$&mid6 fall=1
meas tran p6d_rise trig v(on6) val=$&vhalf fall=1 targ v(p6d) val=$&mid6 rise=1
meas tran p3u_fall trig v(on3) val=$&vhalf rise=1 targ v(p3u) val=$&mid6 fall=1
meas tran p3u_rise trig v(on3) val=$&vhalf fall=1 targ v(p3u) val=$&mid6 rise=1
let delay_ns = 1e9*max(max(max(g9_fall, g9_rise), max(p6u_fall, p6u_rise)), max(max(p6d_fall, p6d_rise), max(p3u_fall, p3u_rise)))
print delay_ns
.endc

.end
