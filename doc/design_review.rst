Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by hand from the model cards. A second review of the plan added four cases. Each failing case is listed with its severity, the fix now in the design, and the bench or test that covers it. A review of the first whole circuit added five cases (C1 to C5). The fixes proposed for C1 were reviewed before they were built: the soft start of attempt 2 (R3), the first cut of the sink gate of attempt 3 (R4) and its revision (R5). A review of the finished specification, with runs at crossings and in states the benches did not enter, added four cases (D1 to D4), and the review of the plan for the remaining blocks and the six-level mode added E1 to E4. E1 and E2 are answered by the six-level mode, lulad6, and E1 is still open. The state column gives the result of the sign-off run that answered each row. Since E4, every analog block of lulad is simulated from its extracted layout, and the run recorded in the README meets every row of lulad again, with D4's aim still open.

.. list-table::
   :header-rows: 1
   :widths: 4 28 12 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - On 9-to-6 and 0-to-3 the output is the source of S6 or S3 by potential, so a hard gate drive puts 7.95 V or 6.3 V across the oxide. A check by netlist labels books it as Vgd.
     - blocks soa_vgs_drive
     - The safe-operating-area check (lulad.soa) takes each source by potential. M6d and M3u are short switches in series with long-channel current sources on a fixed gate (M3u's switch on the rail side), so the S6 and S3 gates slew at about 50 to 100 V/us and each switch follows as a source follower.
     - drive.vgs_max_v at every corner; tests/test_soa.py holds reversed-conduction cases for S6 and S3.
     - met
   * - 2
     - A 3.9 RC budget ignores the saturated start of S3 on 6-to-3 at ss and -40 C.
     - blocks step_settle
     - Each switch was sized from its own large-signal step at ss and -40 C with the slew-limited gate in the step (S9 and S0 10 um, S6 and S3 16 um, L = 0.5 um).
     - drive.settle_ns at every corner, each step's settle printed in the bench log.
     - met
   * - 3
     - vbias slews too slowly after power-up at ss and -40 C when the clamp lets go high and ic is under 1 uA.
     - blocks the vbias settle rows
     - The clamp is in its own n-well tied to vbias with its gate on a tap below A, ic is 2 uA, and the converter starts within 5 us.
     - rails_first and vdd_first vbias9_settle_us and vbias6_settle_us; startup.start_us.
     - met
   * - 4
     - One code cannot trim both generators if their sinks differ by channel-length modulation and mismatch.
     - blocks trim_bias6
     - ia and ib are cascoded to equal drain voltages in both generators, ib is ia/16, and the sink pairs are sized for a small sigma of ia6/ia9.
     - trim.bias6_v at every corner and on 30 dies, with the untrimmed spread printed.
     - met
   * - 5
     - A legal trim code overstresses the oxide with a +/-10% range.
     - degrades SOA margin
     - The range is -7.0% to +6.5% around code 16 in steps of 0.43%.
     - trim.code31_bias9_v at every corner and die; the datasheet gives the code range.
     - 4.96 V at worst
   * - 6
     - A host in another clock domain can sample 3-to-6 or 6-to-3 between its two bits and run a phantom level.
     - blocks step_settle for such a host
     - level[1:0] is a synchronous input. The second review's case 4 also changed its coding (below).
     - logic_bench (the sequencer's Icarus bench, every ordered pair of levels and a command changed at each edge of a sequence); the flow's setup and hold rows with level's input delay of 0 to 30 ns.
     - met
   * - 7
     - An asynchronous reset flips on3 and off3 together, a stored level can ignore a later command 0, and random flip-flops can enable S9 and S0 at power-up.
     - blocks function after a reset
     - Reset clears the on-drivers at once and off6 and off3 engage at the next edge. No level is held after reset. An illegal output pattern forces the reset state at the next edge. rst_n must be low while VDD rises.
     - logic_bench (reset at every level then command 0, all 56 illegal patterns); logic_reset on the routed netlist; rails_first (rst_n released with VDD) and vdd_first (released late).
     - met
   * - 8
     - CI time of the whole-circuit benches and of a trim search on the clocked top.
     - degrades CI budget
     - drive starts with the supplies up under reset, trim runs on the bias blocks only with the codes stepped by alter, and the power-up benches clock only where the sequencer acts: rails_first for 1 us from VDD up, vdd_first for 1 us either side of rst_n, and vdd_fast for 1 us from VDD up and again from 1 us before rst_n, which it releases once vbias has settled.
     - Run times in the README; doc/bench_time.rst compares each shortened bench with its deck at bf90816.
     - met
   * - 9
     - A one-NMOS (seven-device) shifter in the 6 V domain at ss and -40 C sits below threshold and leaks into vbias6 through clamp wells on hv.
     - blocks quiescent and step_settle
     - lulad_fshift is the eight-device form with each clamp in its own n-well tied to its source.
     - shifter.delay_ns in both domains; drive.quiescent_uw.
     - met
   * - R2.1
     - With the rails up and VDD absent, nothing holds vbias, so leakage can pull G down and rail - vbias past 5.5 V.
     - blocks SOA with VDD absent
     - An NMOS diode from A to G (gate and drain at A) holds G within a threshold of A.
     - vdd_absent (rails ramp, VDD at 0 V, 5 s of hold) at every corner: project rows vdd_absent_vgs, _vds, _vgd and _rail_current.
     - met
   * - R2.2
     - With VDD absent the shifters have no defined output, so a switch can turn on uncommanded and S6 can conduct from v6 to ground.
     - blocks SOA and load safety with VDD absent
     - lulad_shift3 has a long PMOS to its latch gated by VDD, so its output is 0 without VDD. The floating shifters' latches are skewed to leave out at hv. A 50 fF MIM capacitor from out to hv carries out up with the rail ramp, because with the wire-load estimates gone the skew alone no longer held it (doc/failures.rst). Weak pulls hold S6's gate at v9 and S3's gate at 0. The latches keep their state if VDD falls while a level is held, so the datasheet requires rst_n low before VDD falls.
     - vdd_absent: every switch gate off after the rail ramp and through 5 s of hold; vdd_absent_rail_current.
     - met
   * - R2.3
     - alterparam takes effect only after a reset, which draws new mismatch, so a trim search reads codes on different dies.
     - blocks the trim mismatch rows' meaning
     - The trim pins are sources stepped with alter, and the temperature changes without a reset. Each trim run reads code 16 again at the end and fails unless it repeats exactly.
     - trim (lulad/trim.py), tests/test_trim.py.
     - met
   * - R2.4
     - Synchronising the binary level bits one by one can command 11 or 00 for one clock on 3-to-6 and run a wrong sequence.
     - blocks step_settle for such a host
     - level[1:0] is Gray coded (00, 01, 11, 10 for 0, 3, 6, 9 V), so each 3 V step changes one bit. Larger jumps need both bits moved together by a handshake, as the datasheet says.
     - logic_bench; drive commands the Gray codes.
     - met
   * - C1
     - With the rails up and VDD ramped in 1 us, the converter slews after its tail line charges, every copy carries the Miller current, and rail - vbias9 reached 6.03 V (ff, 27 C, VDD 1.62 V, rails +5%). The capacitor on the cascode gate line only delays the sinks.
     - blocks SOA for fast VDD ramps
     - lulad_sinkgate holds the generator cascodes off until vref is present, VDD is above an undervoltage lockout and a copy of the OTA's M1 current shows that the converter regulates, and then latches the release until the lockout or a restart clears it (attempt 3, reviewed twice before it was built, R4 and R5). Attempts 1 and 2 and the failures of the first cut are in doc/failures.rst.
     - Project bench vdd_fast (rails up, VDD in 1 us, rst_n after it, then 0-9-0 after the settle window) and supply_order (vref before and after VDD, 20 us and 1 ms ramps, a dip and a removal of VDD), each with |Vgs|, |Vds| and |Vgd| rows at every corner, and both at eight crossings (make crossings).
     - met: vdd_fast |Vgs| 4.73 V (ff), supply_order 4.88 V (ff); at the crossings at most 4.74 and 4.87 V
   * - C2
     - m3u and the inner nodes of the M6d limiter were held only by 5 fF wire-load estimates while their switch was off, so XL3 saw 5.26 V in rails_first at ff.
     - degrades SOA margin
     - NMOS devices gated by p3u and p6d hold m3u and the limiter's inner nodes at vbias6 while S3 and S6 are not commanded on.
     - rails_first and vdd_absent at every corner and at the crossings.
     - met, 4.61 V in rails_first (tt)
   * - C3
     - The shifter bench fed vbias9 and vbias6 from ideal sources.
     - shifter_delay not measured as specified
     - The shifter bench biases both domains from the converter, the mirror and both rail generators at code 16, and fails unless the operating point is the converter's on state at the first edge.
     - shifter.delay_ns in both configurations, and shifter_delay_mismatch on 30 dies.
     - met, 6.04 ns (ss), 4.71 ns over 30 dies
   * - C4
     - lulad/post.py had no tests of its own.
     - degrades trust in the whole-circuit figures
     - Known-answer tests for level decoding, settle and hold error in both orders, quiescent and summed power, the end of the supply ramps in both supply orders, the vbias settle, the vdd_absent hold and switch drives, and garbled or missing input.
     - tests/test_post.py.
     - met
   * - C5
     - Nothing showed that reltol 1e-4 is converged for the clocked whole circuit.
     - degrades trust in every clocked figure
     - The drive bench was run at tt_27C_1v80 with reltol 1e-5 outside CI (make reltol).
     - The record in the README: settle 516.2 against 516.0 ns, summed power 230.2 uW in both, |Vgs| 4.60 against 4.59 V.
     - met
   * - R3.1
     - The soft start of attempt 2 still let rail - vbias9 reach 5.60 V (code 16) and 5.86 V (code 31) at ff, 105 C, VDD 1.62 V with res and cap low, because its ramp is spent while the tail line charges.
     - blocks SOA at a crossing
     - Attempt 2 not built.
     - The reviewer's scratch runs; vdd_fast at the crossings.
     - not built
   * - R3.2
     - The soft start's tau of at least Cc R1 and the 10 us converter start cannot both hold (11.2 us at tt, 15.6 us at ss in the startup bench with the cell added).
     - blocks converter_start
     - Attempt 2 not built.
     - startup.start_us.
     - not built, 2.87 us today
   * - R3.3
     - A slower settle of vbias would end rails_first within 5 us of its last sample, where lulad.post refuses the figure.
     - blocks the rails_first settle rows if settle grows
     - Any fix that slows the settle must lengthen rails_first.
     - rails_first at ss_n40C_1v62.
     - no change needed yet
   * - R3.4
     - With vref present before VDD and a VDD ramp of 20 us to 1 ms, or a dip below 1.45 V, the OTA loses headroom, the copies run high and rail - vbias9 reached 8.65 V (tt, 27 C, whole circuit, scratch).
     - blocks SOA with vref before VDD
     - The sink gate's lockout holds the sinks while VDD is low (attempt 3). On the design before it, the supply_order bench's first form gave 8.29 V at tt_27C_1v80 on the schematic.
     - supply_order at every corner and at the crossings.
     - met, supply_order 4.88 V (ff)
   * - R3.5
     - The scratch figures of attempt 2 were taken without signoff's compatibility mode and with nominal passives at ss and ff.
     - cosmetic
     - Later scratch figures (attempt 3) use signoff's headers and mode.
     - none
     - noted
   * - R4.1
     - With vref present before VDD and a slow VDD ramp (100 us to 1 ms), the first cut of the sink gate released the sinks while the OTA lacked headroom, and v9 - vbias9 reached 7.86 V at ss_n40C_1v62 (1 ms) and 7.87 V at sf, -40 C (100 us). Its lockout failed towards release below about 1.5 V, and its regulation sense opened on over-current.
     - blocks SOA with vref before VDD
     - The lockout's mirror sits on the divider side, so a starved comparator holds the sinks. Release needs a window on M1's share of the tail and sets a latch.
     - supply_order (20 us and 1 ms ramps, a dip, vref first) at every corner and at the crossings; the reviewer's decks rerun on the revised cell.
     - met, supply_order 4.88 V (ff), settle 15.6 and 16.3 us (ss)
   * - R4.2
     - VDD dips to 1.45 V at sf, -40 C re-released the sinks of the first cut (7.87 V), and a dip to 1.3 V gave 5.31 V on recovery.
     - blocks SOA on a brown-out
     - As R4.1. The window keeps the sinks held while fb runs above vref on recovery.
     - supply_order (dip to 1.3 V); the reviewer's dip decks rerun on the revised cell (4.84 V at code 31).
     - met, supply_order (dip to 1.3 V) at every corner
   * - R4.3
     - 50 mV of 1 MHz ripple on VDD at 1.62 V and -40 C chopped the first cut's sinks every cycle (v9 - vbias9 down to 2.2 V), and 2 us droops of 50 to 100 mV dropped them.
     - degrades function
     - Once released, only the lockout or a restart of the start-up branch asserts hold.
     - the reviewer's ripple decks rerun on the revised cell (one release, no hold afterwards).
     - held in scratch
   * - R4.4
     - The first cut's release ratio XPD/XND at regulation was 1.12 on a 3.6 sigma die at sf, -40 C, code 0, where below 1.0 the sinks never release.
     - degrades margin
     - The clearing NMOS is 30 um long instead of 20 um, so release comes at about a quarter of the tail, half of M1's regulated share.
     - trim_bias9_mismatch and the 200-die trim run; the vbias settle rows.
     - met, trim on 30 dies and on 200 dies (doc/mismatch.rst)
   * - R4.5
     - Rail - vbias overshoots its settled value by about 0.24 V after release, so a top die at code 31 would reach about 5.2 V.
     - holds, margin reduced
     - None yet.
     - 1 us ramps at code 31 in scratch: 5.09 V worst over 16 corners.
     - holds
   * - R4.6
     - The first cut's default state at low VDD leaned towards release.
     - root of R4.1
     - The latch is set only through the lockout, the running converter and the window, and MIM capacitors bring hold and the over-current node up with VDD.
     - vdd_fast, supply_order, rails_first.
     - met, vdd_fast 4.73 V (ff)
   * - R4.7
     - VDD first, rails last, code 31, ss, 105 C, VDD 1.62 V, res and cap low: 5.44 V on xshift6u.xup2 (5.52 V in a chain run). The design before the sink gate gave the same.
     - degrades margin, predates the change
     - Not changed. When the rails ramp with the sinks already on, G lags the rail and A is held back by the string's capacitance, which the sink gate does not touch.
     - The reviewer's whole-circuit run only. The vdd_first rows run code 16.
     - holds, 5.44 V
   * - R4.8
     - With vref after VDD, the first cut's hold oscillated with a 1 to 2 us period while vref was 0.
     - cosmetic
     - The latch replaces the first cut's sense path, and su holds it while the converter is off.
     - none
     - noted
   * - R4.9
     - Costs to the rows: loop margins, converter start, the settle after the later supply, vdd_absent, quiescent power.
     - holds
     - None needed.
     - loop, startup, rails_first, vdd_first, vdd_absent and drive at every corner.
     - met: phase margin 63.0 deg and gain margin 16.0 dB (ff), start 3.48 us (ss), settle 11.0 us (rails first, ss), quiescent 81.3 uW
   * - R4.10
     - Lockout thresholds of the first cut in slow sweeps: drop at 1.49 to 1.51 V and release at 1.53 to 1.54 V at five corners, at least 79 mV below 1.62 V; sf, -40 C failed (R4.1).
     - holds except at sf
     - The revised comparator holds when starved, so at sf, -40 C it drops at 1.523 V and releases at 1.543 V (R5.3).
     - the reviewer's sweeps.
     - holds
   * - R4.11
     - vref present with 20 us and 100 us VDD ramps, and vref following VDD with 3 to 20 us ramps: at most 4.99 and 5.09 V in bias-chain runs, except sf at 100 us (R4.1).
     - holds
     - None.
     - supply_order (20 us ramp), rails_first, vdd_first.
     - holds
   * - R4.12
     - The new cell's own stresses are at most 1.62 V, and in the released state the first cut left XNH weakly on (ncas 3 to 9 mV lower at 105 C).
     - holds
     - The revised latch drives hold to ground once released.
     - the SOA check of every whole-circuit bench.
     - holds
   * - R5.1
     - With VDD and the rails up, vref stepped up after VDD: the revised sink gate released at once, and v9 - vbias9 reached 6.57 V at code 31 (bias chain, sf, -40 C) and |Vgs| 5.91 V in the whole circuit (sf, -40 C, core extracted). With vref absent the lockout passes and the window reads inside while the converter relaxes with its tail in triode.
     - blocks SOA with vref after VDD
     - A threshold NMOS on vref marks vref present and is a condition of release, and e is cleared unless vref is present, the lockout passes and the start-up branch is idle.
     - supply_order (vref removed and restored in 1 us and in 100 us with VDD up) at every corner and at the crossings; the reviewer's decks rerun (4.86 to 4.92 V).
     - met, supply_order 4.88 V (ff)
   * - R5.2
     - With vref held at 0 V the revised cell chopped the sinks (released 20 to 85% of the time).
     - degrades, sinks released out of regulation
     - As R5.1.
     - supply_order; the reviewer's 1 ms vref ramps rerun (one release each).
     - met, supply_order
   * - R5.3
     - A slow VDD sweep to 1.3 V at sf, -40 C: the converter leaves regulation (9.6 mV of error) just before the lockout drops at 1.523 V, and the hysteresis there is only 20 mV.
     - holds, no margin at sf, -40 C
     - Not changed. The lockout cannot rise much further below the 1.62 V supply minimum.
     - the reviewer's sweep rerun: 4.85 V at code 31.
     - holds
   * - R5.4
     - 50 mV of ripple on VDD at 1.62 V: no hold, but rail - vbias swings by about 0.3 V at 100 kHz through the converter's supply rejection, as before the sink gate.
     - holds for the sink gate
     - None.
     - the reviewer's ripple decks.
     - holds
   * - R5.5
     - Window margins at regulation: the e ratio is at least 1.89 (sf, -40 C, code 0) and the over ratio at least 1.24 (fs, -40 C) over 17 corner cases, and every one of 22 mismatch dies released.
     - holds, answers R4.4
     - None.
     - the reviewer's replica and mismatch runs.
     - holds
   * - R5.6
     - VDD ramps of 1 ms and 1 us at code 31: one release each, peaks at most 4.99 V (1 ms) and 5.11 V (1 us).
     - holds
     - None.
     - vdd_fast and supply_order at every corner.
     - holds
   * - R5.7
     - Release comes as the start-up overshoot decays, with fb 30 to 64 mV above vref, while the cell's comment said release waited until fb had not run past vref.
     - cosmetic
     - The comment now says release is refused while M1 takes most of the tail.
     - none
     - mended
   * - R5.8
     - VDD removed for 2 us and back in 1 us: hold is low for 0.02 to 0.16 us while VDD is between 0.8 and 1.1 V.
     - cosmetic, the peak is not affected
     - None.
     - the reviewer's deck rerun: 4.91 V.
     - noted
   * - R5.9
     - rails_first and vdd_first at ss_n40C_1v62 with the core extracted: vbias settles in 10.5 and 11.0 us after the later supply (rails first) and 2.3 and 3.5 us (VDD first).
     - holds
     - None.
     - the rails_first and vdd_first settle rows.
     - met, 10.5 and 11.0 us (rails first, ss)
   * - R5.10
     - The sink gate draws about 1.6 uA from VDD once released (about 3 uW).
     - holds
     - None.
     - quiescent.
     - met, quiescent 81.3 uW against 77.9 uW before
   * - D1
     - A rail ramped with the sinks already on (VDD first, or the rails re-applied with VDD held) lifts rail - vbias about 0.6 V, because G is charged only by ib: 5.47 V at code 31 at ss, 105 C, VDD 1.62 V, passives low, rails +5%.
     - degrades SOA margin
     - A 0.39 pF MIM capacitor from ib to ground in lulad_railgen. XPM charges it on a ramp and XPC copies that current into G, so G's charge is supplied in proportion to the ramp rate (doc/failures.rst).
     - rails_reapplied (rails removed and re-applied in 10 us with VDD held, code 31, then 0-9-0) with |Vgs|, |Vds|, |Vgd| and rise rows at every corner; vdd_first_code31 and rails_reapplied at the nine crossings and the 2 us re-apply at tt in doc/corners.rst.
     - met, rise at most 0.027 V and |Vgs| 4.88 V in rails_reapplied (ss); at the crossings rise at most 4.0 mV and vdd_first at code 31 at most 4.87 V (5.47 V before); 2 us re-apply at tt 51 mV
   * - D2
     - The model settles 45 ns early on jumps (615 against 660 ns at ff_105C_1v98), because jumps reuse the timing of adjacent steps.
     - degrades the model for timing
     - Each switch conducts through ron + rvolt abs(v), fitted to block runs of the adjacent steps and of the jumps 0-6-0-9-3-9-0.
     - The model bench runs a second transistor period of jumps, and the rows model_steps_settle and model_jumps_settle hold each period's settle error within 5%.
     - met, settle error 0.25% on both periods (tt), against -9.8% on the jumps before
   * - D3
     - CI took 24 minutes on 8 cores with three drawn blocks, and the power-up benches held a 5 ns step where nothing switches.
     - blocks the next blocks and the mode
     - The power-up benches run the clock only where the sequencer acts, vdd_fast releases rst_n once vbias has settled, runs end once their figures are shown, and supply_order, which has no clock, takes steps of up to 500 ns.
     - doc/bench_time.rst shows each shortened bench beside its deck at bf90816 at every corner, every figure within 1% (10 mV), and the README gives CI's wall time.
     - met, make test 13.7 minutes against 24.0, the shortened benches at 39 to 86% of their earlier run time
   * - D4
     - The vbias settle after the later supply is 18.3 and 18.8 us at ff, 105 C, VDD 1.98 V, passives high, against 20 us.
     - degrades margin
     - The sink gate's over node has a 20 fF capacitor to VDD instead of 70 fF, so release follows the converter's recovery sooner. The rest is the fb kick of the drawn converter on a 1 us VDD step and the 2 uA slew of vbias.
     - supply_order and the power-up benches at the nine crossings (doc/corners.rst).
     - open, 18.0 us at ff, 105 C, VDD 1.98 V, passives high against the 15 us aim with all seven analog blocks extracted (15.9 us with only the core drawn, 18.8 us before the fix, limit 20 us met), listed in signoff/pending
   * - E1
     - rail - vbias stays 4.5 V whatever the rail, so at ss_n40C_1v62 with rails -5% vbias5 is 0.63 V and the ia5 drain below the 0.3 V tap resistor about 0.33 V, too little for a cascoded sink, and ia5 falls.
     - degrades the trim margin of the 5.4 V rail
     - lulad6_sinks builds its own cascode line from a copy on pg, grounded by the same hold. A line 0.15 V below ncas, as planned, left ia5 1.8% low against ia9, so the line sits at ncas with wide, weakly inverted cascodes, and the sinks keep the mirror's unit for matching.
     - headroom (least Vds above Vdsat of the third set) at every corner, the lulad6 trim rows at every corner and on 30 dies, and the untrimmed spread printed after the sign-off runs.
     - trim rows met (5.4 V rail 4.416 V at ss after trim, 4.375 V worst of 30 dies, .ci/run at 322f945); headroom -0.003 V at ss against 0.1 V with ia5 0.7% low there, open in signoff/pending after three attempts (doc/failures.rst)
   * - E2
     - In the 5.4 V domain the floating shifter's latch NMOS loses its body bias, its inverter trips below the clamped low level, and S5 and S1 may never switch.
     - may block the 5.4 V and 1.8 V levels
     - The static trip bench found lulad_fshift at -0.19 V of margin in the 5.4 V domain and 0.12 V in the 7.2 V domain at ss. Both lower domains take lulad6_fshift, with XDN2 lengthened to 3 um and XDN1 to 2 um.
     - trip (python3 -m lulad.trip) with rows trip_margin_9, _7 and _5 of at least 0.2 V at every corner, make crossings6 (the trip bench at ten sf and fs crossings and the drive at three crossings), and the shifter delay rows of the drive bench.
     - met, least margin 0.53 V (5.4 V domain, ss, .ci/run at 322f945) and 0.37 V at sf, -40 C, rails -5% (doc/lulad6_crossings.rst); the 9 V domain's lulad_fshift 0.22 V there
   * - E3
     - A larger maximum step alone saves 35 to 50% at best while the clock runs, and lulad6 adds about nine whole-circuit runs.
     - degrades the CI budget
     - As D3: the clock runs only where the sequencer acts and each run is cut to what its figures need.
     - .ci/run's wall time and doc/bench_time.rst.
     - met, 13.7 minutes on 8 cores with 81 minutes of CPU time before lulad6, and 24.8 minutes with lulad6 (143 minutes of run time, .ci/run at 322f945), 52.5 minutes (328 minutes of run time, .ci/run at dfa35d6) on a slower machine, and 19.6 minutes (113 minutes of run time, .ci/run at 97c4687)
   * - E4
     - The plan put M6d and its limiter in the output stage's v9 n-well, but they are NMOS devices in the substrate, and XI6P needs a well at v6.
     - would fail LVS or DRC
     - Only S9, S6, M6u and S6's weak pulls share the v9 well. XI6P shares a v6 well with M3u and the S3 limiter, whose bodies are also at v6, and every NMOS device sits in a p-tap compartment of the substrate.
     - DRC and LVS of lulad_outstage in lulad_blocks, and every whole-circuit row with the output stage extracted.
     - met, no DRC error in the kit's KLayout deck or Magic's full rules, 35 devices and 12 ports matched
   * - F1
     - With VDD ramped alongside the rails, M3d pulls g3 down while S3's weak pull conducts, and channel charge takes w3a to 11.45 V.
     - blocks SOA rows
     - Clamps from each inner node to v3.
     - together, every corner and crossing.
     - met
   * - F2
     - The datasheet let v6 lead v9, turning S6 on between the rails, and gave rails-first settles without their 10 us VDD ramp.
     - misleads a user
     - The datasheet orders v9 and v6 and names the ramp.
     - none
     - mended
   * - F3
     - hvi ended at the edge of the 3 V shifter, the output stage and the floating shifter, 0.125 um from a tap against 0.18 um (hvdifftap.22), a rule the sign-off's DRC does not report.
     - breaks a kit rule
     - hvi 0.18 um beyond those blocks.
     - lulad.hvi on every drawn block in make test; tests/test_hvi.py.
     - met
