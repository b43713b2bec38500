* 0-6-0-9-3-9-0, gray coded: both bits move together on 0-6, 6-0, 9-3 and 3-9
vlevel0 level0_source 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t0 + tstep} {vdd} {t0 + tstep + 1n} 0
+ {t0 + 3*tstep} 0 {t0 + 3*tstep + 1n} {vdd} {t0 + 4*tstep} {vdd} {t0 + 4*tstep + 1n} 0)
rlevel0 level0_source level0 200
vlevel1 level1_source 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t0 + tstep} {vdd} {t0 + tstep + 1n} 0
+ {t0 + 2*tstep} 0 {t0 + 2*tstep + 1n} {vdd} {t0 + 3*tstep} {vdd} {t0 + 3*tstep + 1n} 0
+ {t0 + 4*tstep} 0 {t0 + 4*tstep + 1n} {vdd} {t0 + 5*tstep} {vdd} {t0 + 5*tstep + 1n} 0)
rlevel1 level1_source level1 200
