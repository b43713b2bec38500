Bench run time
==============

The clocked whole-circuit benches print at 5 ns and give no maximum step, so ngspice never takes a step longer than 5 ns. Without a clock such a bench runs at about 200 accepted points per microsecond. While the host clock runs, every edge forces a breakpoint and a short step after it, and the rate rises to about 560 points per microsecond. The kit flip-flops need that fine step together with reltol 1e-4 to catch their input (doc/failures.rst), so a clocked bench keeps the 5 ns limit, and its run time is set by how long its clock runs. Each bench therefore clocks only where the sequencer acts.

.. list-table::
   :header-rows: 1

   * - Bench
     - Supplies
     - Clock
     - rst_n released
     - Level commands
     - End
   * - drive
     - up from the operating point
     - from 0
     - 1.01 us
     - 0-3-6-9-6-3-0 from 2.01 us, 2.1 us apart
     - 14.51 us
   * - rails_first
     - rails 0 to 10 us, VDD 10 to 20 us
     - 20 to 21 us
     - 20 us
     - none
     - 38 us
   * - vdd_first
     - VDD 0 to 10 us, rails 10 to 20 us
     - 24 to 26 us
     - 25 us
     - none
     - 31 us
   * - vdd_fast
     - rails 0 to 10 us, VDD 12 to 13 us
     - 13 to 14 us, and from 32 us
     - 33 us
     - 9 V at 34 us, 0 V at 36 us
     - 38 us
   * - supply_order
     - as its row describes
     - none
     - held low
     - none
     - 1370 us
   * - vdd_absent
     - rails 0 to 10 us, VDD at 0 V
     - none
     - held low
     - none
     - 5 s

In drive the operating point leaves the circuit static under reset, so the reset and the first command come 4 us earlier than before and every figure is unchanged. In rails_first and vdd_first the clock stops once the sequencer has run its reset sequence, and the sequencer, built from static cells, holds its state while vbias settles. vdd_fast releases rst_n and commands 0-9-0 after the 20 us that vbias may take to settle, with its clock started 1 us before rst_n. It also clocks for 1 us from the end of the VDD ramp, because that first edge engages the off-drivers while vbias9 is still far from its target, which gave the bench's worst \|Vgd\| at tt (doc/failures.rst). Its holds at 9 V and at 0 V were cut from 5 us to 2 us. supply_order has no clock and now takes a maximum step of 500 ns rather than 100 ns. A step of 1 us gave fewer points (4744 against 5982 at ff_105C_1v98) but no shorter run in the one trial made (205 s against 130 s, both on a loaded host). vdd_absent takes about a minute and is unchanged.

lulad.post reads a settle time only when the bias enters its final band at least 5 us before the run ends. The slowest settle at the sign-off corners, rails_first at ss_n40C_1v62, enters it 11.0 us after the supplies, at 31.0 us, against the end at 38 us, and vdd_first at ss_n40C_1v62 enters it at 23.5 us against the end at 31 us. At the crossings of doc/corners.rst the settles reach 11.5 us in rails_first and 4.2 us in vdd_first, which still leave 1.5 us and 1.8 us to spare.

Three benches are not halved. drive must clock through one 12.6 us period of 0-3-6-9-6-3-0 at 80 kHz, which the power and hold-error rows measure, so only the 4 us before reset could go. vdd_first spends 24 us on its supply ramps before its clock starts, at the 5 ns limit, so it keeps 64% of its points. supply_order keeps 44% of its points at ss_n40C_1v62, but more than half of those left (4240 of 7668) lie where vref is absent or ramps back over 100 us with VDD up, at about 30 points per microsecond whatever the maximum step. The points left cost more on average, and its run takes 70% of the time.

Comparison with bf90816
-----------------------

Each bench ran with its deck at bf90816 and with its deck at 2263dc5 (signoff sim, one run per corner), on the netlists that signoff/lulad.toml gives it: lulad_vtoi, lulad_mirror and lulad_fshift from their extracted layouts with parallel fingers merged, and every other block from its schematic. Every figure lies within 1% of the old run, and within 10 mV for a voltage. The closest is the \|Vds\| of vdd_fast at tt_27C_1v80, 8.8 mV higher. It is the overshoot of pull2 in xshift9 above v9 at the 9-to-0 edge (73 mV in the old run, 82 mV in the new), sampled every 35 to 50 ps, and the state before the edge agrees within 0.5 mV.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figure
     - bf90816
     - 2263dc5
     - Change
   * - drive
     - tt_27C_1v80
     - hold_error_mv
     - 0.0133588
     - 0.0133588
     - +0.0 mV
   * - drive
     - tt_27C_1v80
     - settle_ns
     - 516.035
     - 516.035
     - +0.00%
   * - drive
     - tt_27C_1v80
     - power_uw
     - 230.219
     - 230.218
     - -0.00%
   * - drive
     - tt_27C_1v80
     - quiescent_uw
     - 81.3372
     - 81.3414
     - +0.01%
   * - drive
     - tt_27C_1v80
     - vgs_max_v
     - 4.59515
     - 4.59515
     - +0.0 mV
   * - drive
     - tt_27C_1v80
     - vds_max_v
     - 9.08571
     - 9.08571
     - +0.0 mV
   * - drive
     - tt_27C_1v80
     - vgd_max_v
     - 9.08917
     - 9.08917
     - +0.0 mV
   * - drive
     - ss_n40C_1v62
     - hold_error_mv
     - 0.00615792
     - 0.00615792
     - +0.0 mV
   * - drive
     - ss_n40C_1v62
     - settle_ns
     - 491.708
     - 491.708
     - +0.00%
   * - drive
     - ss_n40C_1v62
     - power_uw
     - 203.917
     - 203.919
     - +0.00%
   * - drive
     - ss_n40C_1v62
     - quiescent_uw
     - 69.2611
     - 69.2479
     - -0.02%
   * - drive
     - ss_n40C_1v62
     - vgs_max_v
     - 4.72768
     - 4.72768
     - +0.0 mV
   * - drive
     - ss_n40C_1v62
     - vds_max_v
     - 8.62553
     - 8.62553
     - +0.0 mV
   * - drive
     - ss_n40C_1v62
     - vgd_max_v
     - 8.66755
     - 8.66755
     - +0.0 mV
   * - drive
     - ff_105C_1v98
     - hold_error_mv
     - 0.0285975
     - 0.0285975
     - +0.0 mV
   * - drive
     - ff_105C_1v98
     - settle_ns
     - 572.825
     - 572.853
     - +0.00%
   * - drive
     - ff_105C_1v98
     - power_uw
     - 264.229
     - 264.23
     - +0.00%
   * - drive
     - ff_105C_1v98
     - quiescent_uw
     - 99.5925
     - 99.6019
     - +0.01%
   * - drive
     - ff_105C_1v98
     - vgs_max_v
     - 4.57864
     - 4.57864
     - +0.0 mV
   * - drive
     - ff_105C_1v98
     - vds_max_v
     - 9.51512
     - 9.51512
     - +0.0 mV
   * - drive
     - ff_105C_1v98
     - vgd_max_v
     - 9.51024
     - 9.51024
     - +0.0 mV
   * - rails_first
     - tt_27C_1v80
     - vbias9_settle_us
     - 7.31214
     - 7.30774
     - -0.06%
   * - rails_first
     - tt_27C_1v80
     - vbias6_settle_us
     - 7.77688
     - 7.7699
     - -0.09%
   * - rails_first
     - tt_27C_1v80
     - vgs_max_v
     - 4.61135
     - 4.61113
     - -0.2 mV
   * - rails_first
     - tt_27C_1v80
     - vds_max_v
     - 9.0106
     - 9.01063
     - +0.0 mV
   * - rails_first
     - tt_27C_1v80
     - vgd_max_v
     - 9.04791
     - 9.0479
     - -0.0 mV
   * - rails_first
     - ss_n40C_1v62
     - vbias9_settle_us
     - 10.5121
     - 10.5081
     - -0.04%
   * - rails_first
     - ss_n40C_1v62
     - vbias6_settle_us
     - 11.0356
     - 11.0281
     - -0.07%
   * - rails_first
     - ss_n40C_1v62
     - vgs_max_v
     - 4.58844
     - 4.58828
     - -0.2 mV
   * - rails_first
     - ss_n40C_1v62
     - vds_max_v
     - 8.55113
     - 8.55113
     - +0.0 mV
   * - rails_first
     - ss_n40C_1v62
     - vgd_max_v
     - 8.65019
     - 8.65019
     - +0.0 mV
   * - rails_first
     - ff_105C_1v98
     - vbias9_settle_us
     - 4.48847
     - 4.48467
     - -0.08%
   * - rails_first
     - ff_105C_1v98
     - vbias6_settle_us
     - 4.80619
     - 4.80009
     - -0.13%
   * - rails_first
     - ff_105C_1v98
     - vgs_max_v
     - 4.60951
     - 4.60941
     - -0.1 mV
   * - rails_first
     - ff_105C_1v98
     - vds_max_v
     - 9.44997
     - 9.44997
     - +0.0 mV
   * - rails_first
     - ff_105C_1v98
     - vgd_max_v
     - 9.52097
     - 9.52097
     - +0.0 mV
   * - vdd_first
     - tt_27C_1v80
     - vbias9_settle_us
     - 1.87342
     - 1.87023
     - -0.17%
   * - vdd_first
     - tt_27C_1v80
     - vbias6_settle_us
     - 2.81464
     - 2.81135
     - -0.12%
   * - vdd_first
     - tt_27C_1v80
     - vgs_max_v
     - 5.09628
     - 5.09628
     - +0.0 mV
   * - vdd_first
     - tt_27C_1v80
     - vds_max_v
     - 9.02926
     - 9.02926
     - +0.0 mV
   * - vdd_first
     - tt_27C_1v80
     - vgd_max_v
     - 9.00897
     - 9.00897
     - +0.0 mV
   * - vdd_first
     - ss_n40C_1v62
     - vbias9_settle_us
     - 2.32655
     - 2.32476
     - -0.08%
   * - vdd_first
     - ss_n40C_1v62
     - vbias6_settle_us
     - 3.50103
     - 3.4977
     - -0.10%
   * - vdd_first
     - ss_n40C_1v62
     - vgs_max_v
     - 4.92233
     - 4.92233
     - +0.0 mV
   * - vdd_first
     - ss_n40C_1v62
     - vds_max_v
     - 8.57322
     - 8.57322
     - +0.0 mV
   * - vdd_first
     - ss_n40C_1v62
     - vgd_max_v
     - 8.55958
     - 8.55958
     - +0.0 mV
   * - vdd_first
     - ff_105C_1v98
     - vbias9_settle_us
     - 1.92227
     - 1.91721
     - -0.26%
   * - vdd_first
     - ff_105C_1v98
     - vbias6_settle_us
     - 2.27866
     - 2.27432
     - -0.19%
   * - vdd_first
     - ff_105C_1v98
     - vgs_max_v
     - 5.10908
     - 5.10908
     - +0.0 mV
   * - vdd_first
     - ff_105C_1v98
     - vds_max_v
     - 9.44997
     - 9.44997
     - +0.0 mV
   * - vdd_first
     - ff_105C_1v98
     - vgd_max_v
     - 9.45094
     - 9.45094
     - +0.0 mV
   * - vdd_fast
     - tt_27C_1v80
     - vgs_max_v
     - 4.63108
     - 4.63084
     - -0.2 mV
   * - vdd_fast
     - tt_27C_1v80
     - vds_max_v
     - 9.07323
     - 9.08207
     - +8.8 mV
   * - vdd_fast
     - tt_27C_1v80
     - vgd_max_v
     - 9.3303
     - 9.3303
     - +0.0 mV
   * - vdd_fast
     - ss_n40C_1v62
     - vgs_max_v
     - 4.58944
     - 4.58929
     - -0.1 mV
   * - vdd_fast
     - ss_n40C_1v62
     - vds_max_v
     - 8.62161
     - 8.61787
     - -3.7 mV
   * - vdd_fast
     - ss_n40C_1v62
     - vgd_max_v
     - 8.93845
     - 8.93839
     - -0.1 mV
   * - vdd_fast
     - ff_105C_1v98
     - vgs_max_v
     - 4.7321
     - 4.73197
     - -0.1 mV
   * - vdd_fast
     - ff_105C_1v98
     - vds_max_v
     - 9.51422
     - 9.51327
     - -0.9 mV
   * - vdd_fast
     - ff_105C_1v98
     - vgd_max_v
     - 9.5187
     - 9.5188
     - +0.1 mV
   * - supply_order
     - tt_27C_1v80
     - vbias9_settle_us
     - 13.5367
     - 13.4705
     - -0.49%
   * - supply_order
     - tt_27C_1v80
     - vbias6_settle_us
     - 14.0256
     - 13.9792
     - -0.33%
   * - supply_order
     - tt_27C_1v80
     - vgs_max_v
     - 4.76993
     - 4.77184
     - +1.9 mV
   * - supply_order
     - tt_27C_1v80
     - vds_max_v
     - 9.1235
     - 9.12372
     - +0.2 mV
   * - supply_order
     - tt_27C_1v80
     - vgd_max_v
     - 9.07916
     - 9.07937
     - +0.2 mV
   * - supply_order
     - ss_n40C_1v62
     - vbias9_settle_us
     - 15.6211
     - 15.5996
     - -0.14%
   * - supply_order
     - ss_n40C_1v62
     - vbias6_settle_us
     - 16.3034
     - 16.2862
     - -0.11%
   * - supply_order
     - ss_n40C_1v62
     - vgs_max_v
     - 4.68647
     - 4.68491
     - -1.6 mV
   * - supply_order
     - ss_n40C_1v62
     - vds_max_v
     - 8.71929
     - 8.71945
     - +0.2 mV
   * - supply_order
     - ss_n40C_1v62
     - vgd_max_v
     - 8.63403
     - 8.63404
     - +0.0 mV
   * - supply_order
     - ff_105C_1v98
     - vbias9_settle_us
     - 11.5246
     - 11.5071
     - -0.15%
   * - supply_order
     - ff_105C_1v98
     - vbias6_settle_us
     - 11.9145
     - 11.9013
     - -0.11%
   * - supply_order
     - ff_105C_1v98
     - vgs_max_v
     - 4.87963
     - 4.88025
     - +0.6 mV
   * - supply_order
     - ff_105C_1v98
     - vds_max_v
     - 9.55894
     - 9.55914
     - +0.2 mV
   * - supply_order
     - ff_105C_1v98
     - vgd_max_v
     - 9.60753
     - 9.60756
     - +0.0 mV

For the run times, the two decks of each bench were run again side by side at its slowest corner, one pair at a time, with a load average of about 2 on the 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - bf90816 (s)
     - 2263dc5 (s)
     - Share
   * - drive
     - ss_n40C_1v62
     - 149
     - 128
     - 86%
   * - rails_first
     - ff_105C_1v98
     - 270
     - 106
     - 39%
   * - vdd_first
     - ff_105C_1v98
     - 140
     - 80
     - 57%
   * - vdd_fast
     - ff_105C_1v98
     - 333
     - 158
     - 48%
   * - supply_order
     - ss_n40C_1v62
     - 190
     - 132
     - 70%

The runs behind the figures shared the 8 cores with up to ten other ngspice runs, so their wall times, below, vary by nearly a factor of three between runs of the same deck. Their accepted time points do not depend on the load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - bf90816 (s)
     - 2263dc5 (s)
     - bf90816 points
     - 2263dc5 points
   * - drive
     - tt_27C_1v80
     - 286
     - 222
     - 11507
     - 9144
   * - drive
     - ss_n40C_1v62
     - 407
     - 160
     - 10786
     - 8539
   * - drive
     - ff_105C_1v98
     - 301
     - 314
     - 11977
     - 9504
   * - rails_first
     - tt_27C_1v80
     - 510
     - 177
     - 17282
     - 8129
   * - rails_first
     - ss_n40C_1v62
     - 315
     - 111
     - 15836
     - 8115
   * - rails_first
     - ff_105C_1v98
     - 420
     - 182
     - 18229
     - 8147
   * - vdd_first
     - tt_27C_1v80
     - 352
     - 151
     - 10842
     - 7129
   * - vdd_first
     - ss_n40C_1v62
     - 205
     - 162
     - 10228
     - 7073
   * - vdd_first
     - ff_105C_1v98
     - 234
     - 182
     - 11205
     - 7148
   * - vdd_fast
     - tt_27C_1v80
     - 446
     - 166
     - 19419
     - 10573
   * - vdd_fast
     - ss_n40C_1v62
     - 527
     - 189
     - 17782
     - 10291
   * - vdd_fast
     - ff_105C_1v98
     - 471
     - 300
     - 20531
     - 10742
   * - supply_order
     - tt_27C_1v80
     - 261
     - 183
     - 16325
     - 6634
   * - supply_order
     - ss_n40C_1v62
     - 301
     - 199
     - 17258
     - 7668
   * - supply_order
     - ff_105C_1v98
     - 245
     - 130
     - 15909
     - 5982
