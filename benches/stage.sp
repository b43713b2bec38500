stage: the six shifters and the output stage, 0-3-6-9-6-3-0 into the piezo load
.include ../spice/lulad_shift3.spice
.include ../spice/lulad_outstage.spice
.include ../spice/lulad_sinkgate.spice
.include ../spice/lulad_railgen.spice
.include ../build/soa/stage.save

* the drawn core from its extraction, as lulad_core signs it off
.include ../build/merged/lulad_fshift.spice
.include ../build/merged/lulad_vtoi.spice
.include ../build/merged/lulad_mirror.spice

.include shifter_stage.inc

.save v(piezo) v(out) v(vdd) v(v3) v(v6) v(v9) v(vbias9) v(vbias6)
.save v(en9) v(off6) v(on6) v(on3) v(off3) v(en0)
.tran 0.5n {t0 + 6*tstep} 0 5n

.control
set num_threads=1
run
set filetype=binary
write stage.raw
.endc

.end
