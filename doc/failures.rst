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

Overshoot of rail - vbias on a fast VDD ramp
   With the rails up and VDD ramped in 1 us (rails +5%, VDD 1.62 V), rail - vbias9 reached 6.04 V at tt and 27 C in a scratch transient of the bias chain, and the vdd_fast bench gave 5.72 V of |Vgs| on xshift9.xcl2 at tt_27C_1v80 on the schematic, and 5.97 V with the core extracted. The converter waits about 4 us for the nbias line, and with it the OTA tail, to charge while the start-up branch holds fb near 0.7 V. It then slews fb to vref, and while it slews the master carries the Miller capacitor's current on top of the R1 current. Every copy of pg follows, so ia, ib, ic and the tail run up to about 50% high. The capacitor on the cascode gate line only delayed the sinks, so a fast ramp outran it. With vref present before VDD the same copies ran high whenever the OTA lacked headroom (a slow VDD ramp or a dip below 1.45 V), and rail - vbias9 reached 8.29 V in the first form of the supply_order bench (tt_27C_1v80, schematic). Three attempts are recorded below, and the third is built.

Attempt 1 against the fast-ramp overshoot: smaller tail and Miller capacitor
   The Miller current during slewing is at most the OTA tail, so the tail was cut to one or two sink units. With Cc kept at 5 pF the scratch peak fell to 4.97 V, but fb slewed at tail/Cc and the converter took 22 us to start (converter_start allows 10 us). With Cc cut to 1.25 to 2.45 pF to keep the start fast, fb overshot by 8 to 11% and the peak stayed between 5.1 and 5.3 V. Rejected.

Attempt 2 against the fast-ramp overshoot: soft start on the reference
   An RC of about 3.2 us (1 Mohm of res_high_po, 3.2 pF of MIM) between vref and the OTA, discharged while VDD is absent, so that the copies approach their final current from below when tau is at least Cc R1. Scratch runs at tt, ss and ff at 27 C gave 4.6 V peaks. The review of the change, run before it was built, found it fails at ff, 105 C, VDD 1.62 V with res and cap low (5.60 V at code 16, 5.86 V at code 31), because the ramp is used up while the tail line charges, and that the converter_start row cannot hold at the same time (11.2 us at tt_27C_1v80, 15.6 us at ss_n40C_1v62 in the startup bench with the cell added). Not built.

Attempt 3 against the fast-ramp overshoot: sinks held off until the converter regulates (built)
   lulad_sinkgate holds the ia and ib cascodes of both generators off, by turning off the cascode bias copy in the mirror and grounding ncas, until vref is present, VDD is above an undervoltage lockout set by a resistor ratio against vref, and a copy of the OTA's M1 current shows that fb has reached vref. The release is then latched until the lockout or a restart of the start-up branch clears it. The sinks are released into a settled converter and rail - vbias approaches its target from below. Its first cut and its revision were each reviewed before they were merged, and the failures those reviews found are the three notes below. The converter gained ports d1 and su, the mirror gained nbias, ncas and hold and lost the capacitor on ncas. The cost is a slower vbias settle after the later supply (about 11 us at ss_n40C_1v62 in rails_first, against 4.75 us before), so rails_first now runs to 45 us and vdd_fast commands its 0-9-0 after the 20 us settle window.

First cut of the sink gate: released out of regulation
   The review of the first cut of lulad_sinkgate, run before its layout changes were built, found two failures and a false hold (doc/design_review.rst, R4.1 to R4.3). With vref present before a slow VDD ramp, v9 - vbias9 reached 7.86 V at ss_n40C_1v62 (1 ms ramp) and 7.87 V at sf, -40 C (100 us ramp), and a dip of VDD to 1.45 V at sf re-released the sinks. The lockout's PMOS mirror sat on its output side, so at low VDD the mirror lost headroom and the output fell towards release. The regulation sense also opened on over-current, because with the OTA out of headroom M1 still carries its share. Separately, 50 mV of 1 MHz ripple on VDD at 1.62 V and -40 C swung fb enough to chop the sinks on and off every cycle. Fix: the mirror moved to the divider side, so that a starved comparator holds the sinks. Release now needs a window (M1 above about a quarter and below about four fifths of the tail) and sets a latch that only the lockout or a restart of the start-up branch clears, so ripple and brief over-current do nothing once the sinks are released. The reviewer's failing decks gave 4.55 to 4.84 V with the revised cell, with no false hold under the ripple.

Power-up state of the regulation window
   The revised cell first released the sinks 3.5 us after a 1 us VDD ramp at tt, while the converter still waited for its tail line, and v9 - vbias9 reached 6.13 V in a scratch run of the bias chain. The drain junction of the M1 copy (XPD, 20 um wide) to its n-well had carried e up with VDD, and the nbias copy that clears it carries only nanoamperes until nbias has charged. Fix: e is cleared while the over-current node is high, and a 70 fF MIM capacitor from that node to VDD makes it come up high. The same run then released at 20.5 us and peaked at 4.63 V.

Sink gate with vref after VDD
   The second review of the sink gate found that with VDD and the rails up and vref absent the lockout passes, because its vref transistor is then off, and the converter relaxes through its start-up branch with the OTA tail in triode, where the window reads inside. The latch released and held the sinks repeatedly, and when vref stepped up it released at once, so v9 - vbias9 reached 6.57 V at code 31 in a bias-chain run at sf, -40 C, and 5.91 V of |Vgs| in the whole circuit with the core extracted. A comparator of vref against a divider tap at 0.4 VDD was tried first. Alone it did not cure the step (6.35 to 6.62 V in the same runs), because e, discharged by nanoamperes only, remembered M1's current from the relaxation. On a slow vref ramp it also chopped the sinks near its threshold, which the lockout's hysteresis moves the wrong way once released. Fix: e is cleared unless vref is present, the lockout passes and the start-up branch is idle, and a threshold NMOS on vref against a weak pull-up marks vref present. The failing decks then gave 4.86 to 4.92 V, and 1 ms vref ramps released once.

Rejected power-up fixes
   An RC filter between nbias and the sink gates starved the OTA tail while it charged, so the converter hung at fb of about 1.0 V and vbias settled 15 to 27 us late. A capacitor from pg to VDD raised the overshoot to 6.0 V. A capacitor from G to the rail loaded A through the replica and stretched the vbias6 settle to 9.8 us.

Spurious trim failure at ff
   After a new device moved the mismatch draws, one ff die needed true gmin stepping for its operating point, and the trim command took ngspice's intermediate warning for an error. Fix: a failed gmin step is accepted when a later method converges. A failed source step or a fallback to a transient operating point still fails the run.

Cascode gates with VDD absent
   Bench vdd_absent at ff_105C_1v98 found 6.51 V between gate and source of the ia cascode of the 9 V generator (xmirror.xka9). With VDD at 0 V the cascode gate sits at 0 V while leakage from the rail lifts its source. Fix: a small PMOS from each cascode source to ground with its gate on VDD, off whenever VDD is up. The same bench then gave 4.43 V.

Floating shifters with VDD absent
   A first vdd_absent bench took the settled state from an operating point, which put every floating shifter output at its vb, so S9 saw 3.1 V of gate drive and the output sat at v9. The operating point is not a state that the circuit reaches: from a rail ramp with VDD at 0 V the skewed latches come up with out at hv. Fix: the bench ramps the rails and holds them for 5 s of simulated time, so leakage acts and no operating point picks a latch state.

Rail ramp with the sinks already on
   With VDD up and the sinks released, a rail ramped in 10 us lifted rail - vbias about 0.6 V above its settled value, because G was charged only by ib, about 0.13 uA, against roughly 0.27 pF of its own capacitance to ground, and the follower lagged A. The new rails_reapplied bench (rails removed and re-applied with VDD held, trim code 31) gave a rise of 0.575 V on v9 - vbias9 and 5.37 V of |Vgs| at tt_27C_1v80 on the schematic. A capacitor from G to the rail was tried at about 0.8 and 2 pF in scratch runs of that bench. It pushed G through the replica into A, whose 2.4 Mohm string turned the excess into a lift of vbias, and G's added charge stretched the power-up settle of vbias6 past 25 us. Fix: a 0.39 pF MIM capacitor from ib to ground (XCB). On a ramp XPM also charges it and XPC copies that current into G, so the extra current scales with the ramp rate as G's own demand does. 1.15 pF overshot by 2.2 V on the ramp, and 0.29 pF left 66 mV of rise on v6 - vbias6 at ff_105C_1v98. With 0.39 pF the rise is at most 27 mV at the three corners and 0 at the review's crossing (ss, 105 C, VDD 1.62 V, passives low, rails +5%), where vdd_first at code 31 fell from 5.47 V to 4.85 V.

Slow vbias settle after a VDD dip
   In supply_order at ff, 105 C, VDD 1.98 V with passives high, vbias6 took 18.8 us to settle after VDD came back in 1 us from its dip to 1.3 V, against 20 us. The step couples through the compensation capacitor and lifts fb to about 1.73 V, which decays back to vref in about 6 us, and release waits for it. The over node of the sink gate then fell at about 0.25 V/us, because its 70 fF capacitor to VDD was discharged by the difference of two copies of tens of nA, so release came 11.5 us after VDD was back. The fb kick belongs to the drawn converter and mirror and was left. Fix: that capacitor cut to about 20 fF, which still carries over up with a 1 us VDD ramp (vdd_fast). Release now comes about 8.5 us after VDD, and the same run gave 15.9 us with the rail generator's ramp capacitor in place.

Stack nodes of the sink gate left at impossible voltages
   The first CI run with the shortened benches failed supply_order at ss_n40C_1v62 with 12.26 V of |Vds| and 11.70 V of |Vgd| on XCN3, whose source-side stack node c2 jumped from 9 mV to 12.26 V in one step while vref ramped back and the converter's start-up branch toggled run. Nothing in the 1.62 V domain can drive a node there. c2 and the other stack nodes of lulad_sinkgate carried only sub-femtofarad junctions and no wire-load estimate, and with both neighbours off ngspice kept the charge error of a step on them. The same run gave 10.84 V with a 200 ns maximum step and 6.13 V with 100 ns, so the step size only changed its size. With 1 fF on each c2 still reached 4.99 V. Fix: 3 fF wire-load estimates on the nine stack nodes, as the other schematic blocks carry on theirs. The failing run then kept every stack node between -0.13 and 1.71 V.

Shifters and output stage
-------------------------

6 V shifters stuck short of vbias6
   The latch skew was too strong. The out pull-up let out fall only to 3.6 V, where a strong pull-down held outb low. The 9 V domain hid this because body effect raises that device's threshold there. Fix: both devices cut to W = 0.42 um, L = 0.5 um.

Hard-switched M6d
   M6d as two L = 20 um devices switched at their own gate slewed S6's gate at about 150 V/us, and at turn-off their channel charge pulled the gate 1.2 V below vbias6 (|Vgs| of S6 5.66 V at tt). Their middle node also reached -15 V. Fix: a short switch in series with long-channel devices on a fixed gate, for both M6d and M3u.

Floating nodes of the M6d current source
   rails_first at ff_105C_1v98 gave |Vgs| of 5.71 V on M6d. The nodes between the long-channel devices carried only their 0.12 um^2 junctions and jumped above v9 for about 60 ns while vbias6 slid down. A 5 fF wire-load estimate on each node hid it, so the stress figure rested on the estimate. Fix: small NMOS devices gated by p6d tie m6d and the three inner nodes of the stack to vbias6 whenever S6 is not commanded on.

Floating node m3u
   While M3U was off, m3u sat between two off PMOS devices, held only by its 5 fF estimate, and when vbias6 rode up with v6 on a rail ramp XL3 saw 5.26 V from gate to source (rails_first, ff_105C_1v98). Fix: an NMOS gated by p3u holds m3u at vbias6 while M3U is off, so XL3 has no gate drive then.

lulad_shift3 without VDD
   The 3 V shifter kept its last output after VDD fell. Fix: a long PMOS from v3 to its latch node, gated by VDD, drives the output to 0 without VDD.

Floating latches after the wire-load estimates went
   Once the drawn shifter replaced its schematic, vdd_absent found S9 on at every corner (3.18 V of gate drive at tt_27C_1v80, 3.48 V at ss_n40C_1v62) and S3 on at ss. The same happened with the shifter's schematic once its wire-load estimates were removed, so the latch's power-up state had rested on a 3 fF estimate on outb. Through the rail ramp the switch gate wiring holds out towards ground while vb stays near hv, and the latch then resolves from there as leakage pulls vb down. Doubling the leakage skew device mended ff only. Fix: a 50 fF MIM capacitor from out to hv inside lulad_fshift carries out up with the ramp. Scratch runs gave at most 0.004 V of gate drive at the three corners, and the shifter delay at ss_n40C_1v62 rose from 3.3 to 5.8 ns.

VDD removed with a level held
   In scratch runs at tt the floating latches kept their state when VDD fell with a level held, so S9, S6 or S3 stayed on (never two together). A latch in the hv to vb domain has no VDD information and no weak pull can overturn it without static current. The datasheet requires rst_n low before VDD falls.

Channel charge on S3's weak pull-down
   The bench together ramps VDD and vref in 9 us with the rails in 10 us, rst_n low and the host's clock running at full swing. At ff, 105 C, VDD 1.62 V, passives low, rails -5% the off-drivers engaged late in the ramp, and M3d pulled g3 from 0.65 V to ground at 5.22 us while the six 20 um devices of the g3 pull were weakly on. Their channel charge landed on w3a, which holds only its junctions and wiring, and took it to 11.45 V (11.42 V of |Vds| on XW3A, 10.24 V of |Vgd| on XW3B). At the sign-off corners the inner nodes reached 4.3 to 6.6 V with v3 near 1.3 V and nothing driving them. With the clock following VDD the off-drivers engaged earlier and w3a reached 5.08 V at the same crossing, so the power-up benches, which ramp VDD and the rails one after the other, never showed it. Fix: a diode-connected NMOS from each of the five inner nodes to v3, which conducts only above v3 + vtn. In the same runs every inner node stayed at or below 2.28 V, and the worst figures of the bench are on other devices.

Sequencer and simulation
------------------------

One-hot recoding of the phase register
   Yosys recoded the two-bit phase as one-hot, whose unused codes (all zeros among them) would lock up. Fix: synthesis with -nofsm, so every code of the phase is legal.

Power-gating cells in the mapped netlist
   abc chose lpflow isolation cells. Fix: dfflibmap and abc run with -dont_use on the lpflow and probe cells.

Flip-flops missing their input at the default tolerance
   At ngspice's default reltol with a 2 ns step, the on3 flip-flop missed its input on the closing edge of the sequence, so the 0-to-3 step took five edges. Fix: reltol = 1e-4 in every run of the configuration. It was once dropped to save run time, and the drive bench's settle time moved from 522 ns to 797 ns, so it stays.

Illegal patterns that left a gate undriven
   The extended sequencer bench forces each of the 56 output patterns that no sequence produces. Eight of them (for example en9 alone, or on6 without off3) were held for ever, because the illegal term covered only two on-drivers, or an on-driver with its own off-driver, so the gate of S6 or S3 was left undriven. The bench counted 23 failures. Fix: an on-driver without both off-drivers of its own rest pattern is illegal too. The sequencer grew from 50 to 53 cells.

Body-resistance nodes in the saved vectors
   A plain "save all" also stores three internal body nodes of every BSIM4 device, about four times the vectors that the safe-operating-area check needs. Fix: the build writes one .save card for each MOS terminal of each whole-circuit bench (python3 -m lulad.netlist).

First clock edge lost from vdd_fast
   With the host clock started only 1 us before rst_n, itself released once vbias had settled, the worst |Vgd| of vdd_fast at tt_27C_1v80 fell from 9.33 V to 9.09 V (scratch run, core extracted). The old deck's first clock edge came 2 ns after VDD reached its full value, and that edge engages the off-drivers, so xshift6u switched while vbias9 was still far from its target. Fix: the clock also runs for 1 us from the end of the VDD ramp, and the figure returned to 9.3303 V.

A larger maximum step with the clock running
   With the maximum step of vdd_fast raised from 5 ns to 50 ns for the whole run, the run took 165 s against 243 s at 5 ns at tt_27C_1v80, but between clock edges the step grew to 24 ns. Not used: a clocked bench keeps ngspice's default maximum step, which is its 5 ns print step, and runs its clock for less time instead.

Layout of the core
------------------

Head resistance of the segmented R1
   R1 drawn as 24 segments of 53 um matched its schematic in LVS but simulated 1.9% high, because the kit's model adds about 525 ohm of contact head to every segment, and the typical die then trimmed to code 20. Fix: the schematic writes R1 as the same 24 segments, 52 um each (300.2 kohm a half against 300.1 kohm before), and the layout draws them so.

Contacts that missed their wires
   In the converter, met1 extensions started a fixed distance from the diffusion edge and missed the shorter li stripe of a centred contact column, the vdd rail began just past the tap ring's met1, and the PMOS gate bus stopped short of the outermost diode-connected drain. In the shifter, the vdd strap started above the tap metal and the vss rail was sized to the narrower well, leaving an XPD2 source open. Each was an open in the first LVS. Fix: wires start on the metal they join and buses run one stripe past the outer device.

Spacing met in the first DRC runs
   met1 enclosed the end mcon of a column by 0.03 um where 0.06 um is needed (m1.5), a gate contact sat 0.19 um from a p-tap where P+ diffusion needs 0.235 um (Magic only), mcon arrays on a 0.36 um pitch outgrew li drawn for licons on a 0.34 um pitch (ct.4), inverter and switch pitches in the mirror drifted into a met1 spacing error, and two n-well rectangles overlapping by 10 nm left a sliver. Each was mended in its script.

Dummies that LVS keeps
   signoff's LVS drops a dummy only when its gate, source and drain are on one net. A half unit of the mirror with its dummy gate on vdd would have been an extra device, so those dummy gates are tied to their own drain.

Body ties of the isolated cascodes
   Magic joins a p-well pocket to its body tap only within about 1.1 um of the device. The cascodes' p-taps sit 0.5 um from their diffusion, so each body extracts on its own source.

Layout of the rest of the macro
-------------------------------

A schematic-only fault once its block was drawn
   The planted fault of lulad that entered one R2 segment of the rail generator as l=1843 patched only the schematic. With the generator simulated from its extraction, signoff refused the extracted netlist as no extraction of the patched schematic, so trim_bias9 came out not measured, which is no catch. Fix: the fault sizes all six segments at l=623 and the serpentine is drawn to that size, so LVS still matches and the trim bench misses its row (3.56 V after the trim at tt_27C_1v80, code 31).

Implants between separate diffusions
   In the 3 V shifter and the output stage, devices on separate diffusions 0.6 to 1 um apart left psdm and nsdm gaps under their 0.38 um spacing and hvntm gaps under its 0.7 um spacing. Fix: each implant is drawn over its diffusions with those gaps closed.

Node names of the stage bench's buffers
   The first stage run found no voltage on the inner node of the sequencer-type buffers. In a configuration of kind analog signoff simulates kit cells as Magic extracts them, where the node is a_27_47 and not the kit netlist's a_27_47#, so the safe-operating-area list named nodes that did not exist. Fix: the stage bench's list is written from signoff's own extraction of the buffer.

Rail generator spacing
   The 2 um link XRL had an rpm box 1.09 um wide against 1.27 um, its head sat 0.42 um from the substrate tap against 0.48 um (Magic only) with its psdm 0.095 um from the tap's, the ib via stack sat 0.9 um from the ramp capacitor where the bottom plate needs 1.2 um to other met3 and Magic 1.34 um, and 0.33 um met3 landing pads under via3 were below the minimum area. Each was mended in the script.

Length of a bent resistor
   Magic reads each U-bend of the serpentine, at a 1.0 um leg pitch, as one pitch of length, so a segment of n legs of length h extracts as n h + (n - 1) um. Each R2 segment is 11 legs of 75.725 um (842.975 um against 843 um) and XRT 4 legs of 78.75 um (318 um), with contact heads only at the segment ends, so the schematic keeps its lengths.

Output stage wiring
   The first layouts of the output stage had the hold row 0.11 um from its tap strip, ring splits drawn across each other because they were not sorted, li slivers at the ring corners, met2 around a single via1/via2 stack short of its 0.085 um enclosure (reported by KLayout as via2.5), the g3 trunk 0.3 um from the 4 um met3 out bus where wide metal needs 0.4 um, short met1 enclosures at stack ends, and gate pads 0.115 um from straps on 0.28 um stripes. The first LVS found v6 shorted to vbias6 where the vbias6 track under the limiter crossed the gate line of the stack. Each was mended in the script.

Resistor values of the sink gate
   The divider's comment gave about 18 Mohm, but res_high_po_0p69 simulates at about 471 ohm/um plus a 525 ohm head, so its 6393 um come to about 3.0 Mohm and draw 0.6 uA from VDD. Drawn as equal straight segments, each with its own heads, the divider and the tail would have simulated high. Fix: the schematic lists the drawn segments, each shortened so that every resistor keeps its earlier value with its heads (XRA1 4 x 61.66 um, XRA2 17 x 61.01 um, XRB1 to XRB4 21 x 59.51 um, XRT1 and XRT2 9 x 57.90 um), and the comment gives 3.0 Mohm.

Fingers that LVS accepts and the copy does not
   XPD and XPO of the sink gate, drawn as four 5 um fingers, passed LVS and merged to w=20 nf=4, but they then carried 24% more current than one 20 um finger (93 against 75 nA at ss_n40C_1v62), as their copy of the OTA's load finger no longer matched. over rested at 0.57 V instead of 0.12 V, and supply_order at ss_n40C_1v62 failed, with vbias9 not settled after the return at 82 us. Fix: single 20 um fingers, as the converter's load fingers are drawn.

Stack nodes of the sink gate without their estimates
   With the 3 fF estimates removed and the first compact stacks drawn (about 0.05 fF of wiring and 0.12 um2 of diffusion on each inner node), supply_order at ss_n40C_1v62 left c1 at 4.7 V, c2 at 7.0 V and en at 7.8 V in a 1.62 V domain. None of the safe-operating-area rows is exceeded by such a node, so only a probe of the nodes showed it. On c1 and c2 it was trapezoidal ringing on an isolated node, gone under gear. On en, the node inside the 30 um sink (20 um and 10 um, as the kit has no model above l = 20 um), it was the charge of the two channels forming while nbias rose, landing on a node with nearly no capacitance, and it stayed under gear. Fix: small PMOS keepers pull each inner node of the two NMOS stacks to VDD while the device below it is off, an NMOS pulls p1 down through l3 while its pull-ups are off, and a PMOS with its gate on nbias clamps en until nbias is up. The logic is unchanged and the keepers carry no static current. In the same run every stack node then stayed between -0.66 V and VDD + 0.56 V. The keepers' wiring gives those nodes 4 to 9 fF, and a probe run of the final extraction with the keepers deleted and their wiring kept was also clean, so the keepers are not the only cure in that run.

Sink gate spacing
   met3 islands under the MIM connections were below the 0.24 um2 minimum area (m3.6), and the via2 strapping a MIM bottom plate sat 0.05 um from capm where 0.1 um is needed (capm.8). Both were mended in the script.

Thick-oxide marker on the block edge
   The 3 V shifter, the output stage and the floating shifter drew hvi as the block's bounding box, which their outer taps' implants set, so a tap lay 0.125 um inside the marker's edge where hvdifftap.22 asks 0.18 um (one in each shifter, two in the output stage). Neither the kit's KLayout deck nor Magic's rules, which the sign-off's DRC runs, report that rule. Fix: hvi is drawn 0.18 um beyond each of these blocks, and lulad.hvi checks hvdifftap.21 to .23 on every drawn block in make test. The extractions are unchanged.

The sink gate's wiring and the D4 settle
   With all seven analog blocks extracted, make crossings gave 18.04 us of vbias6 settle in supply_order at ff, 105 C, VDD 1.98 V, passives high, after VDD came back in 1 us from its dip, against 15.87 us with only the core drawn and 20 us allowed. Scratch runs of the drawn sink gate alone in supply_order at ss_n40C_1v62 gave about 1.3 us of the change, from the wiring on its slow nodes (about 24 fF on e and 18 fF on over). Not mended: the over node's capacitor to VDD, cut from 70 to 20 fF for D4, must still carry over up with a 1 us VDD ramp, and a smaller one was not tried. The review's 15 us aim stays open in signoff/pending.

Behavioural model
-----------------

Transition charge inflated by trapezoidal ringing
   The model draws each switch's transition charge as Q |ddt(s)|. Under the trapezoidal method the derivative of the sharp switch state rang, and the absolute value summed the ringing, so a 1 pC toggle drew 8 pC in a smoke run. Fix: the model decks run with method=gear, and the same run then gave 1.00 pC.

Output node undefined at the first iteration
   The first operating-point iteration starts with every lag chain at 0 V, so every switch is off and out is left floating. ngspice warned of a singular matrix at out and recovered by gmin stepping, which the model bench counts as a simulator error. Fix: each switch has a 1 pS leak (goff).

One timing per switch
   With one delay and one on-resistance per switch, fitted as the mean of the steps that engage it, the model settled every step of the tt period in 475 to 479 ns against 440 to 516 ns on the transistors (worst 479 against 516 ns). S3 and S6 engage about twice as late, and their time constant differs, when they pull the load down rather than up. Fix: each switch has an up and a down delay and resistance, chosen by the sign of rail - out, and every step then came within 0.5 ns.


Jumps timed as adjacent steps
   The model took each switch's delay and resistance from adjacent 3 V steps alone, so on a period of two- and three-level jumps it settled 45 to 59 ns early at the three corners (614.9 against 659.6 ns at ff_105C_1v98, 543.9 against 603.0 ns at tt_27C_1v80), although the drive power agreed within 0.5%. The switches cannot sustain their small-signal current across 6 or 9 V, so the output slews before it settles, and block runs of the jumps gave exponential time constants 12 to 67% longer than the 3 V step of the same switch and direction. Fix: each switch conducts through ron + rvolt abs(v), fitted together with ton to the adjacent steps and the jumps of block runs, and the model bench runs a transistor period of jumps beside the period of steps. In model bench runs at commit ad4fc8a both periods then settled within 1.6 ns of the transistors at the three corners.

Six-level mode
--------------

Floating latch in the 7.2 V and 5.4 V domains
   With vb at 0.63 to 1.17 V the latch NMOS of lulad_fshift keeps little body bias, and the inverter that it drives trips below the level that the clamped pull-down reaches while the old state still holds the pull-up on. The static trip bench (python3 -m lulad.trip) gave -0.19 V of margin at ss_n40C_1v62, -0.11 V at tt and -0.02 V at ff in the 5.4 V domain, and 0.12 V in the 7.2 V domain at ss. A first variant with XDN2 at L = 2 um gave 0.31 V at ss but 0.13 V at sf, -40 C, rails -5%. Fix: lulad6_fshift lengthens XDN2 to 3 um and XDN1 to 2 um, and serves both lower domains. The 9 V domain keeps the drawn lulad_fshift (0.22 V at that sf crossing, make crossings6).

Quick runs without signoff's start-up file
   A deck run by hand read the latch's pulled-down level as 1.80 V where the same deck under signoff read 1.40 V, and at sf it stopped on the kit's model check (Pclm negative in one bin). signoff runs ngspice with ngbehavior=hsa and ng_nomodcheck. A helper's first sizing of the third sink set was off for the same reason (trim bit 2 carried about five times its share). Fix: scratch runs use signoff's .spiceinit through SPICE_USERINIT_DIR.

Output stage holds that bypassed the limiter
   The limiter holds were first copied from lulad_outstage, with one tying the switch node of S5 to vbias5 under p5d. The falling shifter output rests near its clamp level for 10 to 15 ns, about 1.9 V above vbias5 in the 5.4 V domain, so the hold was still on when the inverter turned XM5D on, and g5 fell from 8.55 V to 0.57 V in 8 ns (|Vgs| 5.74 V on S5 at ss). Holds of L = 8 um limited the bypass but their channel charge pulled the limiter's inner node 0.6 V below vbias7 (5.10 V on XL7A at ff). Fix: no hold on the switch nodes of S7 and S5, and one short hold on the limiter's inner node (4.66 V worst in the stage bench).

Channel charge on the weak pulls' inner node
   The first crossing runs of lulad6 (make crossings6) put 11.51 V across XW5A and 11.20 V across XW7A in the drive at fs, 105 C, VDD 1.98 V, rails +5%, where the three sign-off corners stayed at 9.52 V. While S5 is on, the last device of its weak pull is saturated with its drain at vbias5. When XM5U drives g5 back to v9, that channel fills at once, and the charge drawn from the small inner node w5a took it from 7.8 V to -2.17 V for about 2 ns. Fix: a diode-connected PMOS from v5p4 under w5a and w7a conducts only below v5p4 - |vtp|. In the same run w5a then stayed above 3.86 V and the worst |Vds| was 9.53 V, with the other figures unchanged; at ff_105C_1v98 every figure was unchanged.

Headroom of the third sink set
   At rails -5% the 5.4 V generator leaves about 0.36 V at the ia5 drain below its tap resistor. The unit sink needs 0.15 V of Vdsat at -40 C and its cascode about 0.04 V, so 0.1 V of margin on both needs 0.40 V. A cascode line 0.15 V below ncas, as planned, put the sink's drain near 0.30 V at tt, where the unit still gains about 1% of current per 0.1 V of drain, and ia5 came out 1.8% low against ia9. The built cell keeps the line at ncas with wide, weakly inverted cascodes, so ia5 is 0.6 to 0.7% low at every corner, and at ss the ia cascode enters triode (headroom -0.003 V at code 16, run headroom at ss_n40C_1v62). A third try lowered the line until the sink and its cascode shared the margin (cascode line diode XDL at w = 0.84 um), which gave 0.066 V of headroom at ss but put ia5 3.5% low (2.7% at tt) and rail - vbias5 at 4.32 V untrimmed, so it was not kept. The row sinks_headroom stays open in signoff/pending with the built cell's figure.

Reset lock-up of the six-level sequencer
   lulad_seq holds every off-driver on an illegal pattern. With ten drivers, a pattern of three or four off-drivers down and nothing on would then stay illegal for ever. Fix: on an illegal pattern only an off-driver whose own on-driver is high waits a clock, and the others engage at once.
