* 0-3-6-9-6-3-0, gray coded: 3 V 01, 6 V 11, 9 V 10, 0 V 00
vlevel0 level0_source 0 pwl(0 0 {t0} 0 {t0 + 1n} {vdd} {t0 + 2*tstep} {vdd} {t0 + 2*tstep + 1n} 0
+ {t0 + 3*tstep} 0 {t0 + 3*tstep + 1n} {vdd} {t0 + 5*tstep} {vdd} {t0 + 5*tstep + 1n} 0)
rlevel0 level0_source level0 200
vlevel1 level1_source 0 pwl(0 0 {t0 + tstep} 0 {t0 + tstep + 1n} {vdd} {t0 + 4*tstep} {vdd} {t0 + 4*tstep + 1n} 0)
rlevel1 level1_source level1 200
