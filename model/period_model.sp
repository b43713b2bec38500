lulad model: model period {levels}
.include "{header}"
.include "{root}/model/stimulus.sp"
.include "{root}/model/{levels}.sp"

nmodel vdd 0 v3 v6 v9 level0 level1 trim0 trim1 trim2 trim3 trim4 out vbias9 vbias6 lulad
.model lulad lulad_model {parameters}

* trapezoidal ringing in ddt of the sharp switch states would inflate the transition charge
.options method=gear
.tran 5n {{tend}}

.control
pre_osdi {osdi}
set num_threads=1
run
set filetype=binary
write {name}.raw
.endc
.end
