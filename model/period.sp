lulad model: transistor period {levels}
.include "{header}"
.include "{netlist}"
.include "{root}/spice/lulad.spice"
.include "{root}/model/stimulus.sp"
.include "{root}/model/{levels}.sp"

xdut vdd 0 v3 v6 v9 vref clk rst_n level0 level1 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias6 lulad

.tran 5n {{tend}}

.control
set num_threads=1
run
set filetype=binary
write {name}.raw
.endc
.end
