# LULAD

LULAD is a SKY130 hard macro for a microcontroller that drives a piezoelectric micro-dispensing actuator. It steps a 68 pF load, through 33 ohm, between 0, 3, 6 and 9 V from three external rails, with one output switch per level. The two upper switches are gated by reduced-device floating level shifters that work between a rail and a bias 4.5 V below it, built in the 8-device form with PMOS clamps at Vbias (A Study on the High-Voltage Drive Circuit for a Piezoelectric Element Control, section 4 and figure 9). All analog devices are g5v0d10v5, and a sequencer of sky130_fd_sc_hd cells turns a 2-bit level command into break-before-make enables. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 vref -> lulad_vtoi --pg,fb--> lulad_mirror --i9a..c--> lulad_railgen (v9) --> vbias9 --+
         (OTA, R1,             (master, trimmed  i6a..c--> lulad_railgen (v6) --> vbias6 --+
          start-up)             copies, sinks)      ^ trim[4:0]                           |
             |  d1, su              ^ ncas (held at 0 V until VDD is up and fb regulates)  |
             +-----> lulad_sinkgate +                                                     |
                     (VDD lockout against vref, regulation sense)                        v
 clk, rst_n, level[1:0] -> lulad_seq -> en9, off6 -> lulad_fshift x2 (v9, vbias9) --+
                                        on6, on3  -> lulad_fshift x2 (v6, vbias6) --+--> lulad_outstage --> out -- 33 ohm -- 68 pF
                                        off3, en0 -> lulad_shift3 x2 (v3)         --+    S9 S6 S3 S0
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of this tree at commit dfa35d6 with an empty HOME, beside the lock folder (`make test`, then `signoff run` on each configuration in signoff/, with the verdict SIGNOFF PASS and the lock check passed for lulad, lulad_blocks and lulad_core). Against the run at 322f945, before the output stage's clamps and the bench together, every figure of lulad's electrical table stayed within 1.5% except four that are percentages or near zero: the largest switch gate drive with VDD absent (5.6 to 4.6 mV), the model's drive power error at ff (-0.304 to -0.297%), and its settle errors (0.183 to 0.189% and 0.149 to 0.165%). The rows of lulad_blocks and lulad_core kept their worst figures, and lulad6 ended SIGNOFF OPEN with the same figures as before and the one pending row. All seven analog blocks (the converter, its mirror array, the sink gate, the rail generators, the floating and 3 V shifters and the output stage) are simulated from their extracted layouts (Magic's capacitance extraction with parallel fingers merged), and the sequencer from its synthesised netlist on the kit's cells. The wiring between blocks keeps its estimated loads, as the macro's top level is not drawn. Worst values are over the three corners tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98, and over 30 mismatch dies at tt for the mismatch rows. Every row with its full wording is in the datasheet's electrical table ([doc/electrical.rst](doc/electrical.rst), generated from this run by `make plots`).

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, drive.hold_error_mv | at most 60 mV | 0.017 mV | tt |
| function, drive.hold_error_mv | at most 60 mV | 0.044 mV | ff |
| step_settle, drive.settle_ns | at most 1000 ns | 571 ns | ff |
| shifter_delay, shifter.delay_ns | at most 25 ns | 6.30 ns | ss |
| soa_vgs / vds / vgd_drive | 5.5 / 10.5 / 10.5 V | 4.82 / 9.52 / 9.51 V | ss, ff |
| soa_vgs / vds / vgd_rails_first | 5.5 / 10.5 / 10.5 V | 4.63 / 9.45 / 9.50 V | ff |
| soa_vgs / vds / vgd_vdd_first | 5.5 / 10.5 / 10.5 V | 4.55 / 9.45 / 9.45 V | ss, ff |
| trim_bias9, trim.bias9_v | 4.2 to 4.8 V | 4.477 to 4.527 V | ss, ff |
| trim_bias6, trim.bias6_v | 4.2 to 4.8 V | 4.469 to 4.519 V | ss, ff |
| trim_bias9_mismatch | 4.2 to 4.8 V | 4.489 to 4.518 V | 30 dies |
| trim_bias6_mismatch | 4.2 to 4.8 V | 4.445 to 4.548 V | 30 dies |
| vbias9 / vbias6 settle, rails first, then VDD and vref in 10 us | at most 20 us | 11.3 / 11.8 us | ss |
| vbias9 / vbias6 settle, VDD first | at most 20 us | 3.05 / 2.89 us | ss |
| quiescent, drive.quiescent_uw | at most 120 uW | 81.3 uW | tt |
| drive_power, drive.power_uw | at most 450 uW | 230 uW | tt |
| converter_phase_margin | at least 45 deg | 62.8 deg | ff |
| converter_gain_margin | at least 10 dB | 16.1 dB | ff |
| converter_start, startup.start_us | at most 10 us | 3.98 us | ss |
| model_agreement, model.power_error_pct | -10 to 10 % | -0.30 to -0.26 % | ff, ss |
| model_drive_power (stretch), model.drive_power_uw | at most 191 uW | 165.9 uW | ff |
| logic_bench, logic.failures | 0 | 0 | RTL |
| logic_reset, reset.unknown_outputs | 0 | 0 | routed netlist |
| flow_routing, flow.route_violations | 0 | 0 | routed layout |
| flow_setup_slow / flow_hold_slow | at least 0 ns | 7.01 / 0.459 ns | slow library |
| flow_setup_fast / flow_hold_fast | at least 0 ns | 9.04 / 0.115 ns | fast library |

The model rows compare the Verilog-A model, fitted at each corner from block runs of that corner, with a transistor period of the whole circuit at the same corner. The logic rows come from the sequencer's RTL in Icarus, its routed netlist in Icarus with the kit's cell models, and its routed layout in OpenSTA at the kit's ss_n40C_1v60 and ff_n40C_1v95 libraries with a 5% derate.

The rows of lulad_core and lulad_blocks hold each drawn block alone, with zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match for each of the seven blocks.

| Row | Limit | Worst | Where |
|---|---|---|---|
| fshift_delay, shifter.delay_ns (lulad_core) | at most 25 ns | 6.30 ns | ss |
| vtoi_phase_margin, loop.phase_margin_deg (lulad_core) | at least 45 deg | 62.8 deg | ff |
| mirror_trim_bias6_mismatch (lulad_core) | 4.2 to 4.8 V | 4.445 to 4.548 V | 30 dies |
| railgen_trim_bias9, trim.bias9_v (lulad_blocks) | 4.2 to 4.8 V | 4.477 to 4.527 V | ss, ff |
| sinkgate_vbias9_settle, bias_up.vbias9_settle_us (lulad_blocks) | at most 20 us | 11.1 us | ss |
| shift3_settle and outstage_settle, stage.settle_ns (lulad_blocks) | at most 1000 ns | 581 ns | ff |
| outstage_vgs, stage.vgs_max_v (lulad_blocks) | at most 5.5 V | 4.82 V | ss |

The bench stage drives the six shifters and the output stage through 0-3-6-9-6-3-0 from sequencer-type buffers, with the bias chain of drawn blocks settled by the operating point, and times each step from 100 ns before the first driver edge of its sequence. The bench bias_up runs the bias chain alone (converter, mirror, sink gate and both generators), with VDD and the rails each ramped in 10 us, once in each order, and gives the worse order's settle after the later supply.

The trim bench also prints the untrimmed spread. On the 30 dies at tt, v9 - vbias9 at code 16 lies between 4.404 and 4.546 V (sigma 41 mV) and v6 - vbias6 between 4.393 and 4.550 V (sigma 40 mV). Code 31 gives at most 4.851 V. The production trim found codes 16, 14 and 18 at tt, ss and ff, and codes 14 to 21 on the 30 dies. The dies differ from earlier runs because the drawn blocks hold other devices (segmented resistors, keepers and fingers), which take other mismatch draws. The 200-die run of `make mismatch-trim` is in [doc/mismatch.rst](doc/mismatch.rst) (codes 9 to 22, code 31 at most 4.956 V, tree c5ebd89, with the generators and the sink gate still schematics).

The project adds rows of its own.

| Row | Limit | Worst | Where |
|---|---|---|---|
| vdd_absent_vgs / vds / vgd (rails up, VDD at 0 V, 5 s) | 5.5 / 10.5 / 10.5 V | 3.48 / 9.45 / 9.45 V | ss, ff |
| vdd_absent_rail_current | at most 20 uA | 0.146 uA | ff |
| vdd_absent_switches_off (largest switch gate drive) | at most 0.5 V | 0.005 V | ff |
| shifter_delay_mismatch (30 dies) | at most 25 ns | 4.99 ns | tt |
| vdd_fast_vgs / vds / vgd (rails up, VDD in 1 us, then 0-9-0) | 5.5 / 10.5 / 10.5 V | 4.69 / 9.51 / 9.51 V | ff |
| together_vgs / vds / vgd (VDD and vref in 9 us with the rails in 10 us, rst_n low, the host's clock running) | 5.5 / 10.5 / 10.5 V | 4.62 / 9.45 / 9.45 V | ff |
| supply_order_vgs / vds / vgd (vref before and after VDD, 20 us and 1 ms ramps, a dip and a removal of VDD) | 5.5 / 10.5 / 10.5 V | 4.88 / 9.56 / 9.61 V | ff |
| supply_order_vbias9 / vbias6_settle (worst of five returns of VDD or vref) | at most 20 us | 14.3 / 14.8 us | ss |
| rails_reapplied_vgs / vds / vgd (VDD held, rails removed and re-applied in 10 us, code 31, then 0-9-0) | 5.5 / 10.5 / 10.5 V | 4.88 / 9.51 / 9.51 V | ss, ff |
| rails_reapplied_bias9 / bias6_rise (rail - vbias above its settled value after the rails return) | at most 0.2 V | 0.000 / 0.027 V | ss |
| model_steps_settle / model_jumps_settle (model settle less transistor settle, 0-3-6-9-6-3-0 and 0-6-0-9-3-9-0) | -5 to 5 % | 0.43 / 0.16 % | ff, tt |

Against the run at ca49249, which had only the core drawn, the figures that moved most are slower bias settles and a slower start: supply_order at ss 12.8 to 14.2 us (vbias9) and 13.4 to 14.8 us (vbias6), rails_first at ss 10.6 to 11.3 us and 11.1 to 11.8 us, vdd_first at ss 2.55 to 3.05 us, converter_start at ss 3.48 to 3.98 us, and the shifter delay at ss 6.04 to 6.30 ns. Scratch runs of the sink gate alone in supply_order gave about 1.3 us of the first change, from the wiring on its slow nodes (about 24 fF on e and 18 fF on over), and of the output stage alone 0.21 ns of shifter delay at tt, from the wiring on the switch gates. The other changes were not traced to one block.

VDD, the rails and vref may come up and go down in any order with respect to each other, but v6 must never lead v9: v9 comes up no later than v6 and goes down no earlier, because S6's n-well and its off level are on v9 and S6 would otherwise conduct between the two rails. The benches ramp VDD in 1 us, 10 us, 20 us and 1 ms, bring up VDD and the rails in both orders, and apply vref before and after VDD. In each, rail - vbias is bounded by lulad_sinkgate, which holds the generator cascodes off until vref is present, VDD is above an undervoltage lockout set against vref (release near 1.53 V, drop near 1.49 V) and a copy of the OTA's M1 current shows that the converter regulates, and then latches the release until the lockout or a restart of the converter clears it. The sinks are therefore never fed the converter's start-up, slew or headroom-loss current, and rail - vbias approaches its target from below. The cell and its revision were each reviewed before they were merged (doc/design_review.rst, R4 and R5), and its failures on the way are in doc/failures.rst. It costs a slower settle after the later supply (11.0 us against 4.75 us before it, rails first at ss) and 3.4 uW of quiescent power (81.3 against 77.9 uW).

A rail that ramps while the sinks are already on (VDD first, or the rails removed and re-applied with VDD held) needs G to rise with A. The rail-side mirror of ib charges a 0.39 pF MIM capacitor from ib to ground on every ramp, and its copy puts the same current into G, which matches G's own capacitance to ground. The current therefore grows with the ramp rate as G's demand does, and rail - vbias stays near its settled value on any ramp of 10 us or slower. The bench rails_reapplied removes the rails and re-applies them in 10 us with VDD held, at trim code 31, then commands 0-9-0, and its rows hold the rise of each rail - vbias above its settled value within 0.2 V. Before the capacitor it rose 0.575 V at tt_27C_1v80 (doc/failures.rst).

Every row is met at the nine crossings of [doc/corners.rst](doc/corners.rst), and the rows of together also at a tenth (ff, 105 C, VDD 1.62 V, passives low, rails -5%), in `make crossings` (102 runs outside CI on tree 5d0a4d6, whose spice/ and layout/ are those of the CI run above, all seven analog blocks extracted). At that tenth crossing together found 11.42 V across XW3A, a device of S3's weak pull, before the pull's inner nodes were clamped (doc/failures.rst), and it now gives 8.55 V there, on another device. Over the ten crossings together gives at most 4.73 V of |Vgs| and 9.46 V of |Vds|. The ninth crossing (ss, 105 C, VDD 1.62 V, passives low, rails +5%) is where the review found its worst rail ramp (finding D1). The worst |Vgs| figures are 4.97 V in supply_order (ninth crossing), 4.93 V in rails_reapplied (ss, 105 C, VDD 1.62 V, rails -5%), 4.90 V in vdd_first at trim code 31 (ss, 27 C, VDD 1.62 V, rails +5%), against 5.47 V at the ninth crossing before the ramp capacitor, and 4.76 V in vdd_fast. rails_reapplied's rise of rail - vbias is at most 6.0 mV. With the rails re-applied in 2 us at tt_27C_1v80, faster than the specification allows, the rise is 50 mV and |Vgs| 4.87 V. The supply_order settle reaches 18.0 us (ff, 105 C, VDD 1.98 V, passives high) after VDD returns in 1 us from its dip, against 15.9 us with only the core drawn, 18.8 us before the sink gate's over node was sped up, and the 20 us limit. The review's aim of 15 us stays open in signoff/pending.

A drive run at tt_27C_1v80 with reltol 1e-5 (`make reltol`, outside CI, on tree 35d83b4, with only the core drawn and the earlier sequencer) gave 516.2 ns of settle, 230.2 uW, 81.3 uW quiescent and 4.60 V of |Vgs|, against 516.0 ns, 230.2 uW, 81.3 uW and 4.59 V at 1e-4 on the same tree.

![The drive bench at tt_27C_1v80: the output through 0-3-6-9-6-3-0 with the current drawn from each supply](doc/drive_steps.png)

![The model against its transistor period](doc/model.png)

## The model

model/lulad.va is an event-free Verilog-A model for OpenVAF. Its delays are six-stage lag chains with a sharpening threshold, and it draws the load's charge through switch resistances that rise with the voltage across them (ron + rvolt abs(v)), plus a fitted charge per switch edge from each supply. The command bench `model` (python3 -m lulad.model) fits it at each corner from that corner's block runs (the bias chain at all 32 trim codes for the Vbias offset, the shifters and output stage on adjacent 3 V steps for the charges, and on those steps and the jumps 0-6-0-9-3-9-0 for the timing), compiles it, and runs it and two transistor periods of the whole circuit, side by side, on 0-3-6-9-6-3-0 and on 0-6-0-9-3-9-0 at 80 kHz. In the CI run above the model's drive power came within 0.31% of the transistors on 0-3-6-9-6-3-0 (150.7 against 151.1 uW at tt), and within 2.7% on the jumps (920.8 against 946.2 uW at ff, against 0.5% in the run at ca49249 with only the core drawn), each period's settle within 2.5 ns (518.7 against 517.6 ns and 586.1 against 585.2 ns at tt), and rail - vbias9 within 1 mV. Timing the jumps like 3 V steps had left the model 45 to 59 ns early on the jumps (model bench runs at ad4fc8a, core extracted). The rows model_steps_settle and model_jumps_settle hold each period's settle error within 5% of the transistors' settle. The model's header states what it reproduces and where it stops, and [doc/datasheet.rst](doc/datasheet.rst) gives its equations.

## The sequencer

lulad_seq's Icarus testbench (the command bench `logic`) runs every ordered pair of levels, a command changed before each edge of every sequence, reset at every level and after the first and second edges, and all 56 output patterns that no sequence produces, checking break-before-make and the dead time on every edge. It found one design failure, recorded in doc/failures.rst. `make flow` places and routes the sequencer with the kit's stock ORFS flow by one script (flow/run.sh, sky130hd, corners slow and fast, a 5% derate, level's input delay of 0 to 30 ns and 50 fF on each output), in about two minutes. The bench `flow` times the routed result in OpenSTA at each library corner, and `reset` simulates the routed netlist in Icarus with the kit's cell models and counts the outputs still unknown after reset.

## Planted faults

Each is a patch that signoff applies to a copy of the project, and each was caught in the run above.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/small_miller_capacitor.patch (lulad_core) | the converter's Miller capacitor drawn as 16 x 16 um | vtoi_phase_margin |
| tests/faults/trim_bit_on_wrong_source.patch (lulad_core) | a trim bit wired to the wrong source in the mirror's layout | LVS |
| tests/faults/short_generator_segments.patch (lulad) | the generators' R2 segments sized at l=623 for 843 and drawn to that size, so LVS still matches, which moves the model's Vbias offset by a quarter, beyond the trim | trim_bias9 |
| tests/faults/lost_dead_time.patch (lulad) | the sequencer engages the new on-driver on the second edge | logic_bench |
| tests/faults/shift3_inb_track_short.patch (lulad_blocks) | the inb track of the 3 V shifter's layout stops one stripe short of the via over the inb pull-down's gate, leaving that gate open | LVS |

## Drawn blocks

Each block is drawn by a short klayout.db script in layout/ that writes build/gds/CELL.gds (`make gds`). The pictures are made by `make pictures`. The sign-off's DRC (the kit's KLayout deck and Magic's full rules) does not report SKY130's rules on the extent of the thick-oxide marker hvi, hvdifftap.21 to .23 (no diff or tap across its edge, 0.18 um of hvi around each diff and tap inside it, 0.18 um from it to each outside). lulad.hvi checks them on the seven GDS in `make test` and fails on any miss; every block draws hvi at least 0.18 um beyond its diffusions and taps.

| Block | Size | Matching and high voltage |
|---|---|---|
| lulad_vtoi | 93.7 x 72.9 um | input pair ABBAABBA over BAABBAAB, load pair ABBAABBAABBA, R1 as 24 interleaved 52 um segments with a dummy at each end |
| lulad_mirror | 275.5 x 165.8 um | point-symmetric array of two-finger 1.08/3 um units with dummy rows and columns, interleaved 9 V and 6 V sinks, cascodes in isolated p-wells in one deep n-well |
| lulad_fshift | 22.0 x 7.6 um | each clamp in its own n-well tied to its source, n-wells at different potentials 2.0 um apart, a 50 fF MIM from out to hv over the latch |
| lulad_railgen | 77.6 x 103.0 um | R2 as one serpentine of six 11-leg segments over an n-well tied to the rail, with a dummy leg at each side and the tap resistor at its end, under the 5 pF hold MIM; replica diode and follower side by side in the same orientation; the clamp in its own n-well at vbias; the rail well 1 um inside each side edge, so two copies side by side keep 2 um between their wells |
| lulad_sinkgate | 130.0 x 113.0 um | divider and tail as segmented resistors in one array; the lockout pair ABBA between the divider's ra and nd taps; NMOS in a p-tap ring, PMOS in one n-well at VDD; the three MIM capacitors beside hold, over and released |
| lulad_shift3 | 22.1 x 10.5 um | input inverter in a VDD n-well 2 um from the v3 well; latch and output buffer in the v3 well, the buffer on the side of out; the 20 um channel of the pull-up that acts without VDD sets the width |
| lulad_outstage | 46.5 x 31.4 um | S9, S6, M6u and S6's weak pulls in one v9 n-well; XI6P, M3u and the S3 limiter (body at v6) in a v6 n-well 3.8 um away; each well in an n-tap ring and the NMOS devices in three p-tap compartments, with the clamps of S3's weak pull in a row under it; out on a 3.95 um met3 bus, 2.5 mA/um at 10 mA against the 6.8 mA/um average that the kit's technology LEF gives for met3 at 90 C (it gives none at 105 C) |

The four blocks drawn after the core, and the rail generator's R2 in particular, keep their schematic sizes: Magic counts each bend of the serpentine at its 1 um pitch as 1 um of length, so each R2 segment of 11 legs of 75.725 um extracts as 842.975 um against 843 um. The sink gate's resistors are listed in its schematic segment by segment, as drawn, because each segment carries its own contact heads.

![lulad_vtoi](doc/lulad_vtoi_layout.png)
![lulad_mirror](doc/lulad_mirror_layout.png)
![lulad_fshift](doc/lulad_fshift_layout.png)
![lulad_railgen](doc/lulad_railgen_layout.png)
![lulad_sinkgate](doc/lulad_sinkgate_layout.png)
![lulad_shift3](doc/lulad_shift3_layout.png)
![lulad_outstage](doc/lulad_outstage_layout.png)

## Six-level mode (lulad6)

lulad6 is a second top, spice/lulad6.spice, that drives the same load between six levels in 1.8 V steps from five rails (v1p8, v3p6, v5p4, v7p2, v9). A 0-to-9-to-0 period at 80 kHz then needs 88 uW of drive against 147 uW for four levels (C V^2 f / 5, A Study on the High-Voltage Drive Circuit for a Piezoelectric Element Control, section 2). It reuses lulad_vtoi, lulad_mirror, lulad_sinkgate, lulad_railgen, lulad_shift3 and the 9 V domain's lulad_fshift from their extracted layouts, and adds four cells that are simulated from their schematics: lulad6_sinks, the 5.4 V generator's sinks on the mirror's nbias, held with the others by the sink gate; lulad6_fshift, the floating shifter with both latch NMOS lengthened for the 7.2 V and 5.4 V domains, where vb lies close to ground and lulad_fshift's latch had no trip margin (review finding E2); lulad6_outstage with six switches, S7, S5, S3 and S1 slew-limited on turn-on; and lulad6_seq, which runs lulad_seq's three edges over ten drivers. Its pins and level command are in the datasheet.

```
 vref -> vtoi -> mirror --i9a..c--> railgen (v9)   -> vbias9 (4.5 V)
                   |     --i7a..c--> railgen (v7p2) -> vbias7 (2.7 V)
                   +--nbias, pg--> lulad6_sinks --i5a..c--> railgen (v5p4) -> vbias5 (0.9 V)
 clk, rst_n, level[2:0] -> lulad6_seq -> en9 off7 off5 -> lulad_fshift x3 (v9, vbias9)   -+
                                          on7 on3        -> lulad6_fshift x2 (v7p2, vbias7) -+
                                          on5 on1        -> lulad6_fshift x2 (v5p4, vbias5) -+-> lulad6_outstage -> out
                                          off3 off1 en0  -> lulad_shift3 x3 (v3p6)          -+   S9 S7 S5 S3 S1 S0
```

Its rows are the project's own, in signoff/lulad6.toml at the same three corners with the five rails at -5% on the slow corner and +5% on the fast one. They repeat the specification's rows for six levels, and nothing of lulad's configurations changes. The figures below come from the `.ci/run` at 322f945 on a clean clone with an empty HOME, where `signoff run signoff/lulad6.toml` ended SIGNOFF OPEN, with every row met except sinks_headroom, which is listed in signoff/pending. A first run at 667e613, before the output stage's clamps (see below), gave the same figures to the digits shown, except a step settle of 481.42 against 481.53 ns. Later runs at 733de71 and at dfa35d6, which changed nothing of lulad6's cells or benches, gave the same verdicts and figures.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, drive.hold_error_mv | at most 60 mV | 0.028 mV | tt |
| function, drive.hold_error_mv | at most 60 mV | 0.060 mV | ff |
| step_settle, drive.settle_ns | at most 1000 ns | 481 ns | ff |
| shifter_delay_9 / _7 / _5, drive.delayN_ns | at most 25 ns | 6.23 / 5.38 / 6.06 ns | ss |
| trip_margin_9 / _7 / _5, trip.marginN_v | at least 0.2 V | 0.40 / 0.81 / 0.53 V | ff, ss, ss |
| soa_vgs / vds / vgd_drive | 5.5 / 10.5 / 10.5 V | 4.88 / 9.52 / 9.50 V | ff |
| soa_vgs / vds / vgd_rails_first | 5.5 / 10.5 / 10.5 V | 4.81 / 9.45 / 9.50 V | ff |
| soa_vgs / vds / vgd_vdd_first | 5.5 / 10.5 / 10.5 V | 4.59 / 9.45 / 9.45 V | ss, ff |
| trim_bias9 / 7 / 5, trim.biasN_v | 4.2 to 4.8 V | 4.477 to 4.527 / 4.473 to 4.522 / 4.416 to 4.446 V | ss, ff |
| trim_bias9 / 7 / 5_mismatch, 30 dies | 4.2 to 4.8 V | 4.483 to 4.511 / 4.443 to 4.565 / 4.375 to 4.492 V | tt |
| vbias9 / 7 / 5_settle_rails_first, VDD and vref in 10 us | at most 20 us | 12.6 / 12.8 / 15.2 us | ss |
| vbias9 / 7 / 5_settle_vdd_first | at most 20 us | 4.0 / 3.4 / 6.8 us | ss |
| sinks_headroom, headroom.headroom_v | at least 0.1 V | -0.003 V (missed, pending) | ss |
| quiescent, drive.quiescent_uw | at most 120 uW | 104.6 uW | tt |
| drive_power, drive.power_uw | at most 450 uW | 198.9 uW | tt |
| logic_bench, logic.failures | 0 | 0 | |

Untrimmed, rail - vbias over the 30 dies spans 4.385 to 4.539 V on the 9 V generator, 4.397 to 4.569 V on the 7.2 V generator and 4.322 to 4.473 V on the 5.4 V generator, which CI prints after the sign-off runs. The 5.4 V generator sits about 65 mV below the others, as its follower runs at half the current of the other two (1 uA) and ia5 comes out 0.6 to 0.7% low against ia9. At rails -5% and -40 C that generator leaves too little voltage at the ia5 drain for a sink and a saturated cascode (review finding E1), so its ia cascode works in triode there. Three attempts are recorded in doc/failures.rst. At ff the quiescent power is 129 uW, which the typical-only row does not judge. `make crossings6` runs the trip bench at ten sf and fs crossings, the drive at three crossings where a floating latch or the 3.6 V shifter is weakest, and both power-up orders with the passives at their far ends, into [doc/lulad6_crossings.rst](doc/lulad6_crossings.rst) (outside CI). The trip margin there is least at sf, -40 C, rails -5%: 0.37 V in the 5.4 V domain and 0.22 V in the 9 V domain. Its first run found 11.5 V across a weak pull device of S5 at fs, 105 C, rails +5%, which the sign-off corners had not shown, and the output stage was mended (doc/failures.rst). lulad6's new cells are not drawn yet.

## Use

The sign-off tool `signoff` is required, with ngspice 45, OpenVAF, Yosys with read_slang, Icarus Verilog, Magic and netgen, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, and Python 3 with the packages in requirements.txt (klayout among them, installed by the commands below). Only a run whose last line is SIGNOFF PASS is signed off. Open items are listed in [signoff/pending](signoff/pending), which CI prints: the assembled macro, not built yet, the settle aim of review finding D4 and lulad6's sink headroom.

| command | what it does |
|---|---|
| `make drive` | builds the netlists, runs the drive bench at tt_27C_1v80 (0-3-6-9-6-3-0 at 80 kHz) and plots the output to build/drive_tt.png |
| `make test` | builds everything from source (sequencer netlist, routed sequencer, layouts, extractions), runs the pytest suite, the thick-oxide marker check `python3 -m lulad.hvi` on every drawn block, and `signoff run` on every configuration in signoff/ |
| `make flow` | places and routes the sequencer with the kit's stock ORFS flow into build/flow (about two minutes) |
| `make plots RUN=build/signoff/lulad` | the datasheet's plots and electrical table in doc/, from the folder of a sign-off run |
| `make crossings` | every block's short bench and the power-up benches at nine corner crossings, vdd_first at trim code 31, together at a tenth, drive at one crossing and the 2 us re-apply at tt, into doc/corners.rst (outside CI, 102 runs in about 56 minutes with 8 jobs) |
| `make mismatch-trim`, `make mismatch-vdd-absent` | 200 dies of the trim and 30 of vdd_absent, into doc/mismatch.rst (outside CI) |
| `make crossings6` | lulad6's trip bench at ten sf and fs crossings, its drive at three crossings and both power-up orders at two, into doc/lulad6_crossings.rst (outside CI, 17 runs in about 15 minutes with 8 jobs) |
| `make reltol` | the drive bench at tt_27C_1v80 with reltol 1e-5 (outside CI) |

`.ci/run` calls `make test` and prints signoff/pending.

## Run time

The `.ci/run` at 97c4687 took 19.6 minutes (1174 s) for `make test` on 8 cores with four configurations, and 19.6 minutes of wall time with 115.5 minutes of CPU time (user and system) for the whole of `.ci/run`. The flow took 73 s of the build, signoff's spec check of lulad 9.8 minutes and of lulad6 7.1 minutes, and lulad_blocks and lulad_core under a minute each, where signoff runs benches and corners side by side and each ngspice run takes one core. Timed from the files of each run folder, the runs of the four configurations add up to 113 minutes (70 for lulad, 41 for lulad6), and the bench together takes 8.8 minutes of them (three runs of 149 to 189 s). On 2 cores that CPU time needs at least about 58 minutes, within the 120-minute limit. A second `.ci/run` at ab24a8d, which changes only how lulad.hvi converts its distances, took 17.7 minutes (1064 s) for `make test`, 17.7 minutes of wall time and 105.3 minutes of CPU time, with the same verdicts. The run at dfa35d6 had taken 52.5 minutes (3152 s) with 328 minutes of run time on a slower machine (108 minutes for lulad6's runs against 41 here), and the one at 322f945 24.8 minutes with 143. The runs at dfa35d6 and 97c4687 gave the same electrical table, as the three widened thick-oxide markers leave every extraction unchanged. [doc/bench_time.rst](doc/bench_time.rst) shows each shortened bench beside its earlier deck at every corner.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit per block and the tops lulad.spice and lulad6.spice |
| layout/ | one klayout.db script per drawn block, the picture script and the extraction configuration |
| rtl/ | the sequencers (lulad_seq.sv, lulad6_seq.sv) and their synthesis script |
| flow/ | the sequencer's ORFS configuration, constraints and run script |
| model/ | the Verilog-A model and the model bench's decks |
| tb/ | the sequencers' Icarus testbenches and lulad_seq's reset test on the routed netlist |
| benches/ | ngspice decks of the sign-off benches (lulad6's in benches/lulad6/), the trim decks, and the configurations of the crossing and mismatch runs |
| lulad/ | measurements, the safe-operating-area check, the trim search, the latch trip margin, the model fit, the logic, flow and reset benches, the finger merge, the thick-oxide marker check, the crossing and mismatch reports, the plots and the datasheet table |
| tests/ | pytest suite, with its own inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the open items |
| doc/ | datasheet and its electrical table, design review, design failures, crossings of lulad and lulad6, mismatch runs, plots |
