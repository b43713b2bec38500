# LULAD

LULAD is a SKY130 hard macro for a microcontroller that drives a piezoelectric micro-dispensing actuator. It steps a 68 pF load, through 33 ohm, between 0, 3, 6 and 9 V from three external rails, with one output switch per level. The two upper switches are gated by reduced-device floating level shifters that work between a rail and a bias 4.5 V below it, built in the 8-device form with PMOS clamps at Vbias (A Study on the High-Voltage Drive Circuit for a Piezoelectric Element Control, section 4 and figure 9). All analog devices are g5v0d10v5, and a sequencer of sky130_fd_sc_hd cells turns a 2-bit level command into break-before-make enables. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 vref -> lulad_vtoi --pg,fb--> lulad_mirror --i9a..c--> lulad_railgen (v9) --> vbias9 --+
         (OTA, R1,             (master, trimmed  i6a..c--> lulad_railgen (v6) --> vbias6 --+
          start-up)             copies, sinks)      ^ trim[4:0]                           |
                                                                                          v
 clk, rst_n, level[1:0] -> lulad_seq -> en9, off6 -> lulad_fshift x2 (v9, vbias9) --+
                                        on6, on3  -> lulad_fshift x2 (v6, vbias6) --+--> lulad_outstage --> out -- 33 ohm -- 68 pF
                                        off3, en0 -> lulad_shift3 x2 (v3)         --+    S9 S6 S3 S0
```

## Results

Every figure below comes from one run of `make test` on this tree (`signoff run signoff/lulad.toml`, verdict SIGNOFF OPEN), simulated on the schematic netlists with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the model is not built. Worst values are over the three corners tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98, and over 30 mismatch dies at tt for the mismatch rows.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, drive.hold_error_mv | at most 60 mV | 0.013 mV | tt |
| function, drive.hold_error_mv | at most 60 mV | 0.029 mV | ff |
| step_settle, drive.settle_ns | at most 1000 ns | 591 ns | ff (3 to 6) |
| shifter_delay, shifter.delay_ns | at most 25 ns | 3.29 ns | ss |
| soa_vgs / vds / vgd_drive | 5.5 / 10.5 / 10.5 V | 4.68 / 9.50 / 9.51 V | ff |
| soa_vgs / vds / vgd_rails_first | 5.5 / 10.5 / 10.5 V | 5.26 / 9.45 / 9.46 V | ff |
| soa_vgs / vds / vgd_vdd_first | 5.5 / 10.5 / 10.5 V | 5.06 / 9.45 / 9.45 V | ff |
| trim_bias9, trim.bias9_v | 4.2 to 4.8 V | 4.480 to 4.528 V | ss, ff |
| trim_bias6, trim.bias6_v | 4.2 to 4.8 V | 4.473 to 4.520 V | ss, ff |
| trim_bias9_mismatch | 4.2 to 4.8 V | 4.490 to 4.513 V | 30 dies |
| trim_bias6_mismatch | 4.2 to 4.8 V | 4.448 to 4.612 V | 30 dies |
| vbias9 / vbias6 settle, rails first | at most 20 us | 8.90 / 9.37 us | ss |
| vbias9 / vbias6 settle, VDD first | at most 20 us | 2.06 / 3.45 us | ss |
| quiescent, drive.quiescent_uw | at most 120 uW | 78.0 uW | tt (level 3) |
| drive_power, drive.power_uw | at most 450 uW | 226 uW | tt |
| converter_phase_margin | at least 45 deg | 71.3 deg | ff |
| converter_gain_margin | at least 10 dB | 15.5 dB | ss |
| converter_start, startup.start_us | at most 10 us | 3.16 us | ss |

The trim bench also prints the untrimmed spread. On the 30 dies at tt, v9 - vbias9 at code 16 lies between 4.411 and 4.580 V (sigma 44 mV) and v6 - vbias6 between 4.411 and 4.613 V (sigma 46 mV). Code 31 gives at most 4.882 V. The production trim found codes 16, 14 and 18 at tt, ss and ff.

The project adds its own rows for the state with the rails up and VDD absent (bench vdd_absent, rails ramped and held for 5 s of simulated time). Every switch stays off (largest gate drive 0.003 V), the rails deliver at most 0.084 uA, and the largest |Vgs| in the hold is 5.18 V (ff).

![The drive bench at tt_27C_1v80: the piezo voltage through 0-3-6-9-6-3-0 and the level command](doc/drive_tt.png)

The rows of the model, the logic bench, the reset test and the flow are open, as are the three drawn cells and the four planted faults. They are listed in [signoff/pending](signoff/pending), which CI prints.

## Use

The sign-off tool `signoff` is required, with ngspice 45, Yosys with read_slang, Icarus Verilog, the sky130A PDK under `$PDK_ROOT`, and Python 3 with the packages in requirements.txt (installed by both commands below). Only a run whose last line is SIGNOFF PASS is signed off. Until the open items are closed the verdict is SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make drive` | builds the sequencer netlist, runs the drive bench at tt_27C_1v80 (0-3-6-9-6-3-0 at 80 kHz) and plots the output to build/drive_tt.png |
| `make test` | builds everything from source, runs the pytest suite and `signoff run` on every configuration in signoff/ |

`.ci/run` calls `make test` and prints signoff/pending.

## Run time

The figures come from the `make test` run above on 8 cores, where signoff runs benches and corners side by side and each ngspice run takes one core. The whole run took 10.0 minutes of wall time (66 CPU minutes). The slowest whole-circuit runs were drive at tt (8.0 minutes), rails_first at ss (7.2 minutes) and vdd_first at tt (6.9 minutes), each within its 10-minute budget.

## Layout of the repository

| path | contents |
|---|---|
| spice/ | one subcircuit per block and the top lulad.spice |
| rtl/ | the sequencer (lulad_seq.sv) and its synthesis script |
| tb/ | the sequencer's Icarus testbench |
| benches/ | ngspice decks of the sign-off benches, and the trim deck |
| lulad/ | measurements, the safe-operating-area check, the trim search and the plot |
| tests/ | pytest suite, with its own inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | datasheet, design review and design failures |
