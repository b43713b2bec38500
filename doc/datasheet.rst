LULAD datasheet
===============

LULAD is a hard macro for a microcontroller on SKY130 that steps a piezoelectric micro-dispensing actuator (68 pF through 33 ohm) between 0, 3, 6 and 9 V. Each level has one output switch tied to its rail, so the load is charged in 3 V steps and the energy per 0-3-6-9-6-3-0 period is a third of a single 9 V swing, 1.84 nJ or 147 uW at 80 kHz. The two upper switches are gated from floating level shifters that work between a rail and a bias 4.5 V below it. Each shifter is the reduced-device form with PMOS clamps at Vbias, two devices fewer than a cross-coupled stage (A Study on the High-Voltage Drive Circuit for a Piezoelectric Element Control, section 4 and figure 9). All analog devices are g5v0d10v5 and the sequencer is sky130_fd_sc_hd logic on VDD.

.. image:: drive_steps.png
   :width: 800

The output through 0-3-6-9-6-3-0 at tt_27C_1v80 with the current drawn from each supply (VDD as its mean over each clock period).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V logic and bias supply, ground
   * - v3, v6, v9
     - supply
     - 3, 6 and 9 V rails within 5%, which must source and sink current
   * - vref
     - input
     - 1.2 V reference, 1 kohm source impedance or less
   * - clk
     - input
     - 10 MHz clock
   * - rst_n
     - input
     - asynchronous active-low reset
   * - level1, level0
     - input
     - level command, Gray coded, sampled on the rising edge of clk
   * - trim4 to trim0
     - input
     - bias trim code, 16 nominal, static
   * - out
     - output
     - actuator drive
   * - vbias9, vbias6
     - output
     - floating-domain biases, 4.5 V below v9 and v6 (vbias9 is the production trim test pin)

Level command
-------------

.. list-table::
   :header-rows: 1

   * - level1 level0
     - Output
   * - 00
     - 0 V (S0 on)
   * - 01
     - 3 V (S3 on)
   * - 11
     - 6 V (S6 on)
   * - 10
     - 9 V (S9 on)

Each 3 V step changes one bit, so a host in another clock domain may pass the bits through separate synchronisers for single steps. A jump of two levels or more changes both bits on 3-to-9 and 0-to-6, so such a host must move both bits together (for example with a handshake).

A change runs three clock edges. The first samples the command and releases the old level's on-driver and the new level's off-driver, the second engages the old level's off-driver, and the third engages the new on-driver. The new switch therefore turns on at least one clock after the old one is off. A command that changes during a sequence is taken when the sequence ends. An output pattern that no sequence produces, including an on-driver without both off-drivers of its own level, forces the reset state at the next edge.

::

   clk          __/~~\__/~~\__/~~\__/~~\__/~~\__
   level        ==X== 6 V ========================
   edge              1     2     3
   on3 (old)    ~~~~~~\___________________________
   off6 (new)   ~~~~~~\___________________________
   off3 (old)   ____________/~~~~~~~~~~~~~~~~~~~~~
   on6 (new)    __________________/~~~~~~~~~~~~~~~
   out          3 V .......................\__/~~ 6 V, settled about 220 ns after edge 3

.. list-table:: Logic timing, as constrained in the sequencer's flow
   :header-rows: 1

   * - Parameter
     - Value
   * - clk period
     - 100 ns
   * - level changes after a rising edge of clk (input delay)
     - 0 to 30 ns, then stable until the next rising edge
   * - transition of clk, rst_n and level
     - 0.5 ns
   * - rst_n
     - asynchronous assertion, release retimed by two flip-flops inside
   * - timing derate
     - 0.95 early, 1.05 late

Measured from a level change to the output inside 60 mV of its new rail, a step takes the wait for the next rising edge, two clocks, and about 220 ns of slew and settle (518 ns at tt with the change 90 ns before an edge).

.. image:: drive_settle.png
   :width: 800

Power-up, power-down and reset
------------------------------

rst_n must be low while VDD rises, and must be asserted before VDD falls, because the floating shifters hold their state when VDD is removed with a level held. Assertion clears every on-driver at once, and the off-drivers of S6 and S3 engage one clock later. After reset no level is held, so any command, 0 included, starts a sequence. The first command's on-driver appears on the sixth rising edge of clk after rst_n is released.

VDD, the rails and vref may come up in any order with respect to each other, with VDD ramps from 1 us to 1 ms, but v6 must never lead v9: v9 must come up no later than v6 and go down no earlier. v6 ahead of v9 fails, because S6's n-well and its off level are both on v9, so S6 is not held off, its source junction to the n-well is forward biased, and it conducts between the two rails. The generator sinks are held off until vref is present, VDD is above an undervoltage lockout of about 1.53 V and the converter regulates, so vbias9 and vbias6 start near their rails and approach their targets from below. They settle within 20 us of the later of VDD and vref, and a level command must wait for that. When VDD falls below about 1.49 V, or vref is removed, the sinks are dropped until the conditions hold again, and vbias drifts back towards its rail. The lockout is a brown-out guard and not a supply monitor: below 1.62 V the macro is outside its specification.

With VDD held, the rails may be removed and re-applied with ramps of 10 us or slower. While a rail ramps with the sinks on, rail - vbias stays within 0.2 V of its settled value at any trim code (the rails_reapplied rows, at code 31).

To power down, assert rst_n and then remove VDD and the rails in any order, with v9 going down no earlier than v6. With the rails up and VDD at 0 V every output switch stays off and the rails draw under 1 uA (the vdd_absent rows).

.. image:: power_up.png
   :width: 800

Trim
----

Both biases are set by one 5-bit code from a resistor ratio. The code covers -7.0% to +6.5% around code 16 in steps of about 0.43% (19 mV on 4.5 V). The production trim reads v9 - vbias9 at 27 C and chooses the code closest to 4.5 V. Every code is safe for the oxide in steady state: code 31 gives at most 4.96 V between v9 and vbias9, on the 30 simulated dies of the sign-off run at the typical corner and on the 200 dies of doc/mismatch.rst.

.. image:: trim.png
   :width: 800

Electrical characteristics
--------------------------

Every row of the specification and the project's own rows, with the worst figure over the corners tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98 (or over 30 mismatch dies at tt_27C_1v80), from the sign-off run named in the README. "analog extracted" means all seven analog blocks (the converter, its mirror array, the sink gate, the rail generators, the floating and 3 V shifters and the output stage) simulated from their extracted layouts, and the sequencer from its synthesised netlist on the kit's cells. The logic rows come from the RTL, the routed netlist and the routed layout of the sequencer.

.. include:: electrical.rst

The rows vbias9_settle_rails_first and vbias6_settle_rails_first come from a bench that brings up the rails first and then ramps VDD and vref in 10 us, so they are the worst settle for that ramp only and not for every allowed VDD ramp. The supply_order rows, where VDD also returns in 1 us, give later settles.

Every row also holds at the nine corner crossings of doc/corners.rst (fast and slow process at both temperature ends with VDD and the rails at both ends, and passives high and low), and the together rows also at ff, 105 C, VDD 1.62 V, passives low, rails -5%. These were run outside CI on the circuit of that sign-off run.

Behavioural model
-----------------

model/lulad.va is an event-free Verilog-A model of the macro for OpenVAF, with the same pins except clk, rst_n and vref. It takes the sequencer as running and out of reset and vbias as settled. It must run with method=gear, because the trapezoidal method rings in the derivative of the sharp switch states and inflates the transition charge.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - level decode
     - smooth thresholds at VDD/2 select one switch per level
   * - step timing
     - each switch is released tsample + toff after a command and engaged tsample + 2 tclk + ton later, through six-stage lag chains, with ton, ron and rvolt taken for charging up or down by the sign of rail - out
   * - output
     - each switch is a resistance ron + rvolt abs(rail - out) from its rail to out, so the external load draws its own C dV from the rail, and a jump of 6 or 9 V slews before it settles
   * - transition charge
     - each switch draws a fitted charge from VDD and from each rail on each of its edges, on top of the quiescent currents
   * - Vbias offset
     - rail - vbias = a + b (code - 16) + c (code - 16)^2 for each domain

The model bench (python3 -m lulad.model) fits the parameters at each corner from block runs of that corner: the bias chain at every trim code for the offset, the shifters and output stage on adjacent 3 V steps for the charges, and the same blocks on adjacent steps and on the jumps 0-6-0-9-3-9-0 for the timing. For each switch and direction, ton, ron and rvolt are fitted by least squares to the 10% and settle times of every block step that engages it, using the closed-form step response of a switch of ron + rvolt abs(v) in series with the 33 ohm load resistor. S3 charging up and S6 charging down only ever move 3 V, so their rvolt stays 0. The bench then runs the model and a transistor period of the whole circuit on 0-3-6-9-6-3-0 and on 0-6-0-9-3-9-0, both at 80 kHz, with the two transistor periods side by side. It compares their drive power (total less the mean quiescent power of the six levels) and their settle, the slowest level command to out inside 60 mV of the new rail.

.. list-table:: Model against transistors, model bench runs at commit ad4fc8a, core extracted
   :header-rows: 1

   * - Corner
     - Steps settle, transistors
     - Steps settle error
     - Jumps settle, transistors
     - Jumps settle error
     - Jumps settle error with 3 V step timing
   * - tt_27C_1v80
     - 516.0 ns
     - +1.3 ns (+0.25%)
     - 603.0 ns
     - +1.5 ns (+0.25%)
     - -59.2 ns (-9.8%)
   * - ss_n40C_1v62
     - 491.7 ns
     - +0.9 ns (+0.18%)
     - 569.5 ns
     - +0.9 ns (+0.16%)
     - -58.6 ns (-10.3%)
   * - ff_105C_1v98
     - 572.8 ns
     - +0.5 ns (+0.08%)
     - 659.6 ns
     - +1.2 ns (+0.18%)
     - -44.7 ns (-6.8%)

The last column is the model as fitted before rvolt was added (adjacent 3 V steps only, rvolt 0), run on the same jump stimulus outside the bench. Each single level settles within 8.4 ns of the transistors on both periods, the worst being 6 V to 0 V, whose switch S0 fits its 3, 6 and 9 V steps only within 7.8 to 9.3 ns.

.. image:: model.png
   :width: 800

The model does not cover power-up, supply order, reset, the safe operating area of any device, the rails' own impedance, or the sequencer's clock power, which is part of the quiescent currents. Jumps of two levels or more reuse the charges fitted on adjacent steps. With every analog block extracted, the drive power on the jumps period comes within 2.7% of the transistors (ff_105C_1v98, the sign-off run named in the README), against 0.6% with only the core drawn.

Six-level mode (lulad6)
-----------------------

lulad6 is a second top on the same shifters that steps the load between six levels, 0 to 9 V in 1.8 V steps, from five rails. Each step moves the load by 1.8 V, so a 0-to-9-to-0 period at 80 kHz needs C V^2 f / 5 = 88 uW of drive against 147 uW for four levels (A Study on the High-Voltage Drive Circuit for a Piezoelectric Element Control, section 2). It reuses the converter, the mirror, the sink gate, the rail generator, the floating shifter of the 9 V domain and the 3 V shifter (run on v3p6), all from their extracted layouts. Its own cells are lulad6_sinks (the 5.4 V generator's sinks on the mirror's nbias, held by the sink gate with the others, so one trim code sets all three generators), lulad6_fshift (the floating shifter with both latch NMOS lengthened, for the 7.2 V and 5.4 V domains, where vb lies close to ground), lulad6_outstage and lulad6_seq. These are simulated from their schematics, as they are not drawn.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss, vref, clk, rst_n, trim4 to trim0, out
     - as lulad
     - as lulad
   * - v1p8, v3p6, v5p4, v7p2, v9
     - supply
     - 1.8, 3.6, 5.4, 7.2 and 9 V rails within 5%, which must source and sink current
   * - level2, level1, level0
     - input
     - level command, Gray coded, sampled on the rising edge of clk
   * - vbias9, vbias7, vbias5
     - output
     - floating-domain biases, 4.5 V below v9, v7p2 and v5p4 (vbias9 is the production trim test pin)

.. list-table::
   :header-rows: 1

   * - level2 level1 level0
     - Output
   * - 000
     - 0 V (S0 on)
   * - 001
     - 1.8 V (S1 on)
   * - 011
     - 3.6 V (S3 on)
   * - 010
     - 5.4 V (S5 on)
   * - 110
     - 7.2 V (S7 on)
   * - 111
     - 9 V (S9 on)
   * - 100, 101
     - ignored, the output holds its level; with no level held (after reset) they select 0 V

A change runs the same three edges as in lulad over ten drivers (en9, off7, on7, off5, on5, on3, off3, on1, off1, en0), and each step changes one bit. S7 and S5 (PMOS, n-well at v9) are turned on through slew limiters towards vbias7 and vbias5 and off to v9, S3 and S1 (NMOS) through slew limiters towards v7p2 and v5p4 and off to ground, because each of them turns on against the output on some step. A pattern of the drivers that no sequence produces forces the reset state.

lulad6 is judged by its own rows in signoff/lulad6.toml, which repeat the specification's for six levels and five rails at the same three corners, with each rail at -5% on the slow corner and +5% on the fast one. The figures are in the README.

Not covered
-----------

Noise is not simulated. The rails are ideal sources in every bench, so their own impedance and ripple are not covered. Every analog block is simulated from its own extracted layout, but the wiring between blocks is still an estimate, as the macro's top level is not drawn. The transistor benches use the sequencer as mapped by its own synthesis script onto the kit's cells, not the routed netlist of the flow, which only the reset test and the timing rows use. Antenna rules, density and the macro's top-level layout are not checked. The mismatch runs cover 30 dies in CI and 200 dies of the trim outside CI.
