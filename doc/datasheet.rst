LULAD datasheet
===============

LULAD is a hard macro for a microcontroller on SKY130 that steps a piezoelectric micro-dispensing actuator (68 pF through 33 ohm) between 0, 3, 6 and 9 V. Each level has one output switch tied to its rail, so the load is charged in 3 V steps and the energy per 0-3-6-9-6-3-0 period is a third of a single 9 V swing. The two upper switches are gated from floating level shifters that work between a rail and a bias 4.5 V below it. Each shifter is the reduced-device form with PMOS clamps at Vbias, two devices fewer than a cross-coupled stage (A Study on the High-Voltage Drive Circuit for a Piezoelectric Element Control, section 4 and figure 9). All analog devices are g5v0d10v5 and the sequencer is sky130_fd_sc_hd logic on VDD.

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
     - 1.2 V reference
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
     - bias trim code, 16 nominal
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

Each 3 V step changes one bit, so a host in another clock domain may pass the bits through separate synchronisers for single steps. A jump of two levels or more changes both bits on 3-to-9 and 0-to-6, so such a host must move both bits together (for example with a handshake). level must meet setup and hold at the rising edge of clk.

A change runs three clock edges. The first releases the old level's on-driver and the new level's off-driver, the second engages the old level's off-driver, and the third engages the new on-driver, so the new switch turns on at least one clock after the old one is off. The new on-driver engages two clocks after the sampling edge. A command that changes during a sequence is taken when the sequence ends. An output pattern that no sequence produces forces the reset state at the next edge.

Power-up, reset and trim
------------------------

rst_n must be low while VDD rises, and must be asserted before VDD falls, because the floating shifters hold their state when VDD is removed with a level held. Assertion clears every on-driver at once, and the off-drivers of S6 and S3 engage one clock later. After reset no level is held, so any command, 0 included, starts a sequence. The first command's on-driver appears on the sixth rising edge of clk after rst_n is released. VDD, the rails and vref may come up in any order, with VDD ramps from 1 us to 1 ms. The generator sinks are held off until vref is present, VDD is above an undervoltage lockout of about 1.53 V and the converter regulates, so vbias9 and vbias6 start near their rails and approach their targets from below. They settle within 20 us of the later of VDD and vref, and a level command must wait for that. When VDD falls below about 1.49 V, or vref is removed, the sinks are dropped until the conditions hold again, and vbias drifts back towards its rail. The lockout is a brown-out guard and not a supply monitor: below 1.62 V the macro is outside its specification.

Both biases are set by one 5-bit code from a resistor ratio. The code covers -7.0% to +6.5% around code 16 in steps of about 0.43% (19 mV on 4.5 V). The production trim reads v9 - vbias9 at 27 C and chooses the code closest to 4.5 V. Every code is safe for the oxide in steady state: code 31 gives at most 4.96 V between v9 and vbias9, on the 30 simulated dies of the sign-off run at the typical corner and on the 200 dies of doc/mismatch.rst.

Performance
-----------

The performance table is in the README, from the sign-off run recorded there. The converter, its mirror array and the floating shifters are simulated from their extracted layouts, and every other block from its schematic with estimated wire loads.
