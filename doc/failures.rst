Design failures
===============

Each failure met while building LULAD, with its cause and its fix. The run or scratch simulation that showed it is named where it matters.

Bias chain
----------

Impact ionisation in the high-voltage NMOS cascodes
   At 7.4 V of Vds and L = 2 um, substrate current was about equal to the channel current, so the rail-side mirror of ib carried twice its current and vbias9 sat about 90 mV from vbias6. Fix: the ia and ib cascodes sit in an isolated p-well (deep n-well) with the body tied to the source, so that current returns through the sink. The drawn mirror must keep the deep n-well.

Follower bias port left open
   Port ic of lulad_railgen was not connected inside the cell, so ic was zero and vbias drifted. Fix: the follower source is on ic, with a short poly link from ic to vbias.

Miller capacitor across the loop break
   With the compensation capacitor from pg to fb inside lulad_vtoi, the loop broken at pg showed a phase that rose with frequency. The capacitor closes a local positive loop through the OTA's non-inverting input. Fix: the zero resistor (about 57 kohm) and the capacitor (about 5 pF) moved into lulad_mirror, around the master.

Trim step too coarse and not monotonic
   Narrow 1 um copies carry far more current per um than wide ones, so the LSB was 3.5 times too large and code 15 read above code 16. Fix: every PMOS copy is built from one 1.08 um finger.

Channel length beyond the model bins
   L of 30 to 50 um gave "could not find a valid modelname". The g5v0d10v5 models end at L = 20 um, so long devices are stacks.

Power-up overshoot of rail - vbias
   In scratch transients of the bias chain, rail - vbias reached 5.89 V (rails and VDD together, ss), 5.72 V (rails first) and 5.55 V (VDD first). Two causes were found. While the converter starts, the master and its copies carry about twice their final current for 1 to 2 us, so A and vbias dip. When the rails ramp with the sinks already on, ib cannot slew G fast enough and rail - A approaches ia x R2. Cutting ib from ia/8 to ia/16 lowered the second bound but did not close the gap.

Cascode gates with VDD absent
   Bench vdd_absent at ff_105C_1v98 found 6.51 V between gate and source of the ia cascode of the 9 V generator (xmirror.xka9): with VDD at 0 V the cascode gate sits at 0 V while leakage from the rail lifts its source.

Floating shifters with VDD absent
   Bench vdd_absent at ff_105C_1v98 found every floating shifter output at its vb with the rails up and VDD at 0 V, so S9 saw 3.1 V of gate drive and the output sat at v9.

Sequencer and simulation
------------------------

One-hot recoding of the phase register
   Yosys recoded the two-bit phase as one-hot, whose unused codes (all zeros among them) would lock up. Fix: synthesis with -nofsm, so every code of the phase is legal.

Power-gating cells in the mapped netlist
   abc chose lpflow isolation cells. Fix: dfflibmap and abc run with -dont_use on the lpflow and probe cells.

Flip-flops missing their input at the default tolerance
   At ngspice's default reltol with a 2 ns step, the on3 flip-flop missed its input on the closing edge of the sequence, so the 0-to-3 step took five edges. Fix: reltol = 1e-4 in every run of the configuration. It was once dropped to save run time, and the drive bench's settle time moved from 522 ns to 797 ns, so it stays.

Body-resistance nodes in the saved vectors
   A plain "save all" also stores three internal body nodes of every BSIM4 device, about four times the vectors that the safe-operating-area check needs. Fix: the build writes one .save card for each MOS terminal of each whole-circuit bench (python3 -m lulad.netlist).
