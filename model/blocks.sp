lulad model: output stage and shifters, {levels}
.include "{header}"
.include "{netlist}"
.include "{stage}"

.save v(piezo) v(vdd) v(v3) v(v6) v(v9) v(g9) v(p6d) v(p3u) v(en9) v(on6) v(on3)
.save i(vvdd) i(vv3) i(vv6) i(vv9)
.tran 0.5n {{t0 + 6*tstep}} 0 5n

.control
set num_threads=1
run
set filetype=binary
write {name}.raw
.endc
.end
