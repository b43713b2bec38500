lulad model: output stage and shifters on adjacent 3 V steps
.include "{header}"
.include "{netlist}"
.include "{root}/benches/shifter_stage.inc"

.save v(piezo) v(vdd) v(v3) v(v6) v(v9) v(g9) v(p6d) v(p3u) v(en9) v(on6) v(on3)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 0.5n {{t0 + 6*tstep}} 0 5n

.control
set num_threads=1
run
set filetype=binary
write blocks.raw
.endc
.end
