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
   In scratch transients of the bias chain, rail - vbias reached 5.89 V (rails and VDD together, ss), 5.72 V (rails first) and 5.55 V (VDD first). Two causes were found. While the converter starts, ia runs about 50% high for about 2 us, so A dips to rail - 6.0 V at ss. When the rails ramp with the sinks already on, ib cannot slew G fast enough and the string's capacitance to the substrate holds A back. Fix: ib is ia/16, a 1.4 pF MIM capacitor on the cascode gate line (ncas) holds the ia and ib cascodes off for a few us after the converter starts, and the R2 string sits over an n-well tied to its rail, so its parasitic capacitance carries A with a rail ramp. The scratch peak fell to 5.13 V at worst (VDD first, ff). The capacitor acts as a delay, so a VDD ramp faster than about 3 us still overshoots (5.74 V at tt for 1 us, in scratch).

Rejected power-up fixes
   An RC filter between nbias and the sink gates starved the OTA tail while it charged, so the converter hung at fb of about 1.0 V and vbias settled 15 to 27 us late. A capacitor from pg to VDD raised the overshoot to 6.0 V. A capacitor from G to the rail loaded A through the replica and stretched the vbias6 settle to 9.8 us.

Spurious trim failure at ff
   After a new device moved the mismatch draws, one ff die needed true gmin stepping for its operating point, and the trim command took ngspice's intermediate warning for an error. Fix: a failed gmin step is accepted when a later method converges. A failed source step or a fallback to a transient operating point still fails the run.

Cascode gates with VDD absent
   Bench vdd_absent at ff_105C_1v98 found 6.51 V between gate and source of the ia cascode of the 9 V generator (xmirror.xka9). With VDD at 0 V the cascode gate sits at 0 V while leakage from the rail lifts its source. Fix: a small PMOS from each cascode source to ground with its gate on VDD, off whenever VDD is up. The same bench then gave 4.43 V.

Floating shifters with VDD absent
   A first vdd_absent bench took the settled state from an operating point, which put every floating shifter output at its vb, so S9 saw 3.1 V of gate drive and the output sat at v9. The operating point is not a state that the circuit reaches: from a rail ramp with VDD at 0 V the skewed latches come up with out at hv. Fix: the bench ramps the rails and holds them for 5 s of simulated time, so leakage acts and no operating point picks a latch state.

Shifters and output stage
-------------------------

6 V shifters stuck short of vbias6
   The latch skew was too strong. The out pull-up let out fall only to 3.6 V, where a strong pull-down held outb low. The 9 V domain hid this because body effect raises that device's threshold there. Fix: both devices cut to W = 0.42 um, L = 0.5 um.

Hard-switched M6d
   M6d as two L = 20 um devices switched at their own gate slewed S6's gate at about 150 V/us, and at turn-off their channel charge pulled the gate 1.2 V below vbias6 (|Vgs| of S6 5.66 V at tt). Their middle node also reached -15 V. Fix: a short switch in series with long-channel devices on a fixed gate, for both M6d and M3u.

Floating nodes of the M6d current source
   rails_first at ff_105C_1v98 gave |Vgs| of 5.71 V on M6d. The nodes between the long-channel devices carried only their 0.12 um^2 junctions and jumped above v9 for about 60 ns while vbias6 slid down. Fix: a 5 fF wire-load estimate on each node, which the drawn stack of 20 um devices will exceed.

lulad_shift3 without VDD
   The 3 V shifter kept its last output after VDD fell. Fix: a long PMOS from v3 to its latch node, gated by VDD, drives the output to 0 without VDD.

VDD removed with a level held
   In scratch runs at tt the floating latches kept their state when VDD fell with a level held, so S9, S6 or S3 stayed on (never two together). A latch in the hv to vb domain has no VDD information and no weak pull can overturn it without static current. The datasheet requires rst_n low before VDD falls.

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
