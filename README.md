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

Every figure below comes from one run of `.ci/run` on a clean clone of this tree at commit a535f37 (`make test`, then `signoff run` on signoff/lulad.toml, verdict SIGNOFF OPEN, and on signoff/lulad_core.toml, verdict SIGNOFF PASS). The converter, its mirror array and the floating shifters are simulated from their extracted layouts (Magic's capacitance extraction with parallel fingers merged), and every other block (the sink gate, the rail generators, the 3 V shifters, the output stage and the sequencer) from its schematic with estimated wire loads. The model is not built. Worst values are over the three corners tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98, and over 30 mismatch dies at tt for the mismatch rows.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, drive.hold_error_mv | at most 60 mV | 0.013 mV | tt |
| function, drive.hold_error_mv | at most 60 mV | 0.029 mV | ff |
| step_settle, drive.settle_ns | at most 1000 ns | 573 ns | ff |
| shifter_delay, shifter.delay_ns | at most 25 ns | 6.04 ns | ss |
| soa_vgs / vds / vgd_drive | 5.5 / 10.5 / 10.5 V | 4.73 / 9.51 / 9.51 V | ss, ff |
| soa_vgs / vds / vgd_rails_first | 5.5 / 10.5 / 10.5 V | 4.61 / 9.45 / 9.52 V | tt, ff |
| soa_vgs / vds / vgd_vdd_first | 5.5 / 10.5 / 10.5 V | 5.11 / 9.45 / 9.45 V | ff |
| trim_bias9, trim.bias9_v | 4.2 to 4.8 V | 4.477 to 4.527 V | ss, ff |
| trim_bias6, trim.bias6_v | 4.2 to 4.8 V | 4.470 to 4.519 V | ss, ff |
| trim_bias9_mismatch | 4.2 to 4.8 V | 4.488 to 4.515 V | 30 dies |
| trim_bias6_mismatch | 4.2 to 4.8 V | 4.456 to 4.566 V | 30 dies |
| vbias9 / vbias6 settle, rails first | at most 20 us | 10.5 / 11.0 us | ss |
| vbias9 / vbias6 settle, VDD first | at most 20 us | 2.33 / 3.50 us | ss |
| quiescent, drive.quiescent_uw | at most 120 uW | 81.3 uW | tt |
| drive_power, drive.power_uw | at most 450 uW | 230 uW | tt |
| converter_phase_margin | at least 45 deg | 63.0 deg | ff |
| converter_gain_margin | at least 10 dB | 16.0 dB | ff |
| converter_start, startup.start_us | at most 10 us | 3.48 us | ss |

The rows of lulad_core hold each drawn block alone: fshift_delay 6.05 ns (ss), vtoi_phase_margin 63.0 deg (ff) and mirror_trim_bias6_mismatch 4.456 to 4.566 V over 30 dies, with zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match for each block. Both planted faults of lulad_core are caught (a Miller capacitor entered as 16 x 16 um fails vtoi_phase_margin, and a trim bit wired to the wrong source fails LVS).

The trim bench also prints the untrimmed spread. On the 30 dies at tt, v9 - vbias9 at code 16 lies between 4.394 and 4.562 V (sigma 43 mV) and v6 - vbias6 between 4.412 and 4.562 V (sigma 38 mV). Code 31 gives at most 4.844 V. The production trim found codes 16, 14 and 18 at tt, ss and ff. The 200-die run of `make mismatch-trim` is in [doc/mismatch.rst](doc/mismatch.rst) (codes 9 to 22, code 31 at most 4.956 V, tree c5ebd89, which has the same circuit as this one).

The project adds rows of its own.

| Row | Limit | Worst | Where |
|---|---|---|---|
| vdd_absent_vgs / vds / vgd (rails up, VDD at 0 V, 5 s) | 5.5 / 10.5 / 10.5 V | 3.48 / 9.45 / 9.46 V | ss, ff |
| vdd_absent_rail_current | at most 20 uA | 0.143 uA | ff |
| vdd_absent_switches_off (largest switch gate drive) | at most 0.5 V | 0.005 V | ff |
| shifter_delay_mismatch (30 dies) | at most 25 ns | 4.71 ns | tt |
| vdd_fast_vgs / vds / vgd (rails up, VDD in 1 us, then 0-9-0) | 5.5 / 10.5 / 10.5 V | 4.73 / 9.51 / 9.52 V | ff |
| supply_order_vgs / vds / vgd (vref before and after VDD, 20 us and 1 ms ramps, a dip and a removal of VDD) | 5.5 / 10.5 / 10.5 V | 4.88 / 9.56 / 9.61 V | ff |
| supply_order_vbias9 / vbias6_settle (worst of five returns of VDD or vref) | at most 20 us | 15.6 / 16.3 us | ss |

The benches ramp VDD in 1 us, 10 us, 20 us and 1 ms, bring up VDD and the rails in both orders, and apply vref before and after VDD. In each, rail - vbias is bounded by lulad_sinkgate, which holds the generator cascodes off until vref is present, VDD is above an undervoltage lockout set against vref (release near 1.53 V, drop near 1.49 V) and a copy of the OTA's M1 current shows that the converter regulates, and then latches the release until the lockout or a restart of the converter clears it. The sinks are therefore never fed the converter's start-up, slew or headroom-loss current, and rail - vbias approaches its target from below. The cell and its revision were each reviewed before they were merged (doc/design_review.rst, R4 and R5), and its failures on the way are in doc/failures.rst. It costs a slower settle after the later supply (11.0 us against 4.75 us before it, rails first at ss) and 3.4 uW of quiescent power (81.3 against 77.9 uW).

Every row is met at the eight crossings of [doc/corners.rst](doc/corners.rst) (`make crossings`, 65 runs from commits c5ebd89 to f62282e, which have this circuit and differ only in the supply_order post script; the supply_order run at ff, 105 C, VDD 1.62 V was judged before that change, with its settle windows opened at 99.9% rather than 99% of the later supply). The worst figures there are vdd_fast 4.74 V and supply_order 4.87 V (ff, 105 C, VDD 1.62 V), vdd_first 5.18 V (ff, 105 C, VDD 1.98 V, passives high), and the supply_order settle of 18.3 and 18.8 us at that crossing against its 20 us limit.

A drive run at tt_27C_1v80 with reltol 1e-5 (`make reltol`, outside CI, on this circuit) gave 516.2 ns of settle, 230.2 uW, 81.3 uW quiescent and 4.60 V of |Vgs|, against 516.0 ns, 230.2 uW, 81.3 uW and 4.59 V at the CI's 1e-4.

![The drive bench at tt_27C_1v80: the piezo voltage through 0-3-6-9-6-3-0 and the level command](doc/drive_tt.png)

The rows of the model, the logic bench, the reset test and the flow are open, as are the model's circuit fault and the logic fault. They are listed in [signoff/pending](signoff/pending), which CI prints.

## Drawn blocks

Each block is drawn by a short klayout.db script in layout/ that writes build/gds/CELL.gds (`make gds`). The pictures are made by `make pictures`.

| Block | Size | Matching and high voltage |
|---|---|---|
| lulad_vtoi | 93.7 x 72.9 um | input pair ABBAABBA over BAABBAAB, load pair ABBAABBAABBA, R1 as 24 interleaved 52 um segments with a dummy at each end |
| lulad_mirror | 275.5 x 165.8 um | point-symmetric array of two-finger 1.08/3 um units with dummy rows and columns, interleaved 9 V and 6 V sinks, cascodes in isolated p-wells in one deep n-well |
| lulad_fshift | 21.7 x 7.2 um | each clamp in its own n-well tied to its source, n-wells at different potentials 2.0 um apart, a 50 fF MIM from out to hv over the latch |

![lulad_vtoi](doc/lulad_vtoi_layout.png)
![lulad_mirror](doc/lulad_mirror_layout.png)
![lulad_fshift](doc/lulad_fshift_layout.png)

## Use

The sign-off tool `signoff` is required, with ngspice 45, Yosys with read_slang, Icarus Verilog, Magic and netgen, the sky130A PDK under `$PDK_ROOT`, and Python 3 with the packages in requirements.txt (klayout among them, installed by the commands below). Only a run whose last line is SIGNOFF PASS is signed off. Until the open items are closed the verdict of lulad.toml is SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make drive` | builds the netlists, runs the drive bench at tt_27C_1v80 (0-3-6-9-6-3-0 at 80 kHz) and plots the output to build/drive_tt.png |
| `make test` | builds everything from source (sequencer, layouts, extractions), runs the pytest suite and `signoff run` on every configuration in signoff/ |
| `make crossings` | every block's short bench and the power-up benches at eight corner crossings, and drive at one, into doc/corners.rst (outside CI, about an hour with 5 jobs) |
| `make mismatch-trim`, `make mismatch-vdd-absent` | 200 dies of the trim and 30 of vdd_absent, into doc/mismatch.rst (outside CI) |
| `make reltol` | the drive bench at tt_27C_1v80 with reltol 1e-5 (outside CI) |

`.ci/run` calls `make test` and prints signoff/pending.

## Run time

The `.ci/run` above took 25.0 minutes for `make test` on 8 cores, where signoff runs benches and corners side by side and each ngspice run takes one core. The slowest whole-circuit runs were vdd_fast at ff (12.4 minutes) and at tt (12.0 minutes) and rails_first at ff (11.3 minutes), each within its 20-minute budget.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit per block and the top lulad.spice |
| layout/ | one klayout.db script per drawn block, the picture script and the extraction configuration |
| rtl/ | the sequencer (lulad_seq.sv) and its synthesis script |
| tb/ | the sequencer's Icarus testbench |
| benches/ | ngspice decks of the sign-off benches, the trim deck, and the configurations of the crossing and mismatch runs |
| lulad/ | measurements, the safe-operating-area check, the trim search, the finger merge, the crossing and mismatch reports and the plot |
| tests/ | pytest suite, with its own inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the open items |
| doc/ | datasheet, design review, design failures, crossings and mismatch runs |
