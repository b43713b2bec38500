* sequencer outputs for 0-6-0-9-3-9-0, break-before-make as lulad_seq orders them
ven9 en9_source 0 pwl(0 0 {t0 + 2*tstep + 2*tedge} 0 {t0 + 2*tstep + 2*tedge + 1n} {vdd}
+ {t0 + 3*tstep} {vdd} {t0 + 3*tstep + 1n} 0
+ {t0 + 4*tstep + 2*tedge} 0 {t0 + 4*tstep + 2*tedge + 1n} {vdd}
+ {t0 + 5*tstep} {vdd} {t0 + 5*tstep + 1n} 0)
voff6 off6_source 0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0
+ {t0 + tstep + tedge} 0 {t0 + tstep + tedge + 1n} {vdd})
von6 on6_source 0 pwl(0 0 {t0 + 2*tedge} 0 {t0 + 2*tedge + 1n} {vdd}
+ {t0 + tstep} {vdd} {t0 + tstep + 1n} 0)
von3 on3_source 0 pwl(0 0 {t0 + 3*tstep + 2*tedge} 0 {t0 + 3*tstep + 2*tedge + 1n} {vdd}
+ {t0 + 4*tstep} {vdd} {t0 + 4*tstep + 1n} 0)
voff3 off3_source 0 pwl(0 {vdd} {t0 + 3*tstep} {vdd} {t0 + 3*tstep + 1n} 0
+ {t0 + 4*tstep + tedge} 0 {t0 + 4*tstep + tedge + 1n} {vdd})
ven0 en0_source 0 pwl(0 0 0.5u 0 {0.5u + 1n} {vdd} {t0} {vdd} {t0 + 1n} 0
+ {t0 + tstep + 2*tedge} 0 {t0 + tstep + 2*tedge + 1n} {vdd}
+ {t0 + 2*tstep} {vdd} {t0 + 2*tstep + 1n} 0
+ {t0 + 5*tstep + 2*tedge} 0 {t0 + 5*tstep + 2*tedge + 1n} {vdd})
