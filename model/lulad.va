// LULAD behavioural model, event-free, for OpenVAF.
//
// Reproduces, at the corner whose block runs set its parameters:
//   rail - vbias against trim code, within a few mV of the converter and
//   rail generators at that temperature (quadratic fit over codes 0 to 31);
//   the step from a level command to the output, as a dead time and one time
//   constant per switch, fitted on the output stage's adjacent 3 V steps;
//   the charge drawn from each supply per switch transition (gate, shifter
//   and output-node charge), on top of the load's own share, which the
//   external load draws through the switch.
// It stops short of: power-up, supply order and reset (the sequencer is taken
// out of reset and vbias as settled), the safe operating area of any device,
// the rails' own impedance, and the sequencer's clock power, which is
// lumped into the quiescent currents. Jumps of two levels or more reuse the
// per-switch charges of adjacent steps.
//
// Delays are gamma-shaped lag chains with a sharpening threshold, so the
// model has no events. cross, timer, transition, idtmod and absdelay compile
// under OpenVAF and give wrong results, so none is used.

`include "constants.vams"
`include "disciplines.vams"

`define STAGES 6

module lulad_model(vdd, vss, v3, v6, v9, level0, level1,
                   trim0, trim1, trim2, trim3, trim4, out, vbias9, vbias6);
    inout vdd, vss, v3, v6, v9, out, vbias9, vbias6;
    input level0, level1, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, v3, v6, v9, level0, level1;
    electrical trim0, trim1, trim2, trim3, trim4, out, vbias9, vbias6;

    // lag chains: release and engage copies of the four switch selects
    electrical [1:`STAGES] r0, r3, r6, r9, e0, e3, e6, e9;

    // sequencer, in the bench's own timing
    parameter real tclk = 100e-9 from (0:inf);
    parameter real tsample = 50e-9 from [0:inf);

    // switches: driver to conduction, and time constant with the load
    parameter real toff = 5e-9 from [0:inf);
    parameter real ton0 = 5e-9 from [0:inf);
    parameter real ton3 = 5e-9 from [0:inf);
    parameter real ton6 = 5e-9 from [0:inf);
    parameter real ton9 = 5e-9 from [0:inf);
    parameter real ron0 = 500 from (0:inf);
    parameter real ron3 = 500 from (0:inf);
    parameter real ron6 = 500 from (0:inf);
    parameter real ron9 = 500 from (0:inf);

    // charge per switch transition, drawn from each supply [C]
    parameter real q0_vdd = 0, q3_vdd = 0, q6_vdd = 0, q9_vdd = 0;
    parameter real q0_v3 = 0, q3_v3 = 0, q6_v3 = 0, q9_v3 = 0;
    parameter real q0_v6 = 0, q3_v6 = 0, q6_v6 = 0, q9_v6 = 0;
    parameter real q0_v9 = 0, q3_v9 = 0, q6_v9 = 0, q9_v9 = 0;

    // quiescent currents [A]
    parameter real iq_vdd = 0, iq_v3 = 0, iq_v6 = 0, iq_v9 = 0;

    // rail - vbias = a + b (code - 16) + c (code - 16)^2 [V]
    parameter real bias9_a = 4.5, bias9_b = 0.02, bias9_c = 0;
    parameter real bias6_a = 4.5, bias6_b = 0.02, bias6_c = 0;
    parameter real rbias = 1e3 from (0:inf);

    // logic threshold width and select sharpness
    parameter real vwidth = 0.02 from (0:inf);
    parameter real swidth = 0.04 from (0:inf);

    real half, b0, b1, code, w0, w3, w6, w9;
    real trel, t0, t3, t6, t9;
    real s0, s3, s6, s9, a0, a3, a6, a9;
    real bias9, bias6;
    genvar k;

    analog function real logic;
        input x, threshold, width;
        real x, threshold, width;
        logic = 0.5 * (1 + tanh((x - threshold) / width));
    endfunction

    analog begin
        half = V(vdd, vss) / 2;

        // level command, gray coded
        b0 = logic(V(level0, vss), half, vwidth);
        b1 = logic(V(level1, vss), half, vwidth);
        w0 = (1 - b1) * (1 - b0);
        w3 = (1 - b1) * b0;
        w6 = b1 * b0;
        w9 = b1 * (1 - b0);

        // release on the sampling edge, engage two clocks later
        trel = (tsample + toff) / (`STAGES - 1.0 / 3);
        t0 = (tsample + 2 * tclk + ton0) / (`STAGES - 1.0 / 3);
        t3 = (tsample + 2 * tclk + ton3) / (`STAGES - 1.0 / 3);
        t6 = (tsample + 2 * tclk + ton6) / (`STAGES - 1.0 / 3);
        t9 = (tsample + 2 * tclk + ton9) / (`STAGES - 1.0 / 3);

        // lag chains
        I(r0[1]) <+ V(r0[1]) - w0 + trel * ddt(V(r0[1]));
        I(r3[1]) <+ V(r3[1]) - w3 + trel * ddt(V(r3[1]));
        I(r6[1]) <+ V(r6[1]) - w6 + trel * ddt(V(r6[1]));
        I(r9[1]) <+ V(r9[1]) - w9 + trel * ddt(V(r9[1]));
        I(e0[1]) <+ V(e0[1]) - w0 + t0 * ddt(V(e0[1]));
        I(e3[1]) <+ V(e3[1]) - w3 + t3 * ddt(V(e3[1]));
        I(e6[1]) <+ V(e6[1]) - w6 + t6 * ddt(V(e6[1]));
        I(e9[1]) <+ V(e9[1]) - w9 + t9 * ddt(V(e9[1]));
        for (k = 2; k <= `STAGES; k = k + 1) begin
            I(r0[k]) <+ V(r0[k]) - V(r0[k - 1]) + trel * ddt(V(r0[k]));
            I(r3[k]) <+ V(r3[k]) - V(r3[k - 1]) + trel * ddt(V(r3[k]));
            I(r6[k]) <+ V(r6[k]) - V(r6[k - 1]) + trel * ddt(V(r6[k]));
            I(r9[k]) <+ V(r9[k]) - V(r9[k - 1]) + trel * ddt(V(r9[k]));
            I(e0[k]) <+ V(e0[k]) - V(e0[k - 1]) + t0 * ddt(V(e0[k]));
            I(e3[k]) <+ V(e3[k]) - V(e3[k - 1]) + t3 * ddt(V(e3[k]));
            I(e6[k]) <+ V(e6[k]) - V(e6[k - 1]) + t6 * ddt(V(e6[k]));
            I(e9[k]) <+ V(e9[k]) - V(e9[k - 1]) + t9 * ddt(V(e9[k]));
        end

        // a switch conducts once engaged and until released: break before make
        s0 = logic(V(e0[`STAGES]), 0.5, swidth) * logic(V(r0[`STAGES]), 0.5, swidth);
        s3 = logic(V(e3[`STAGES]), 0.5, swidth) * logic(V(r3[`STAGES]), 0.5, swidth);
        s6 = logic(V(e6[`STAGES]), 0.5, swidth) * logic(V(r6[`STAGES]), 0.5, swidth);
        s9 = logic(V(e9[`STAGES]), 0.5, swidth) * logic(V(r9[`STAGES]), 0.5, swidth);

        // output switches
        I(vss, out) <+ s0 * V(vss, out) / ron0;
        I(v3, out) <+ s3 * V(v3, out) / ron3;
        I(v6, out) <+ s6 * V(v6, out) / ron6;
        I(v9, out) <+ s9 * V(v9, out) / ron9;

        // transition charge, each edge of a switch once
        a0 = abs(ddt(s0));
        a3 = abs(ddt(s3));
        a6 = abs(ddt(s6));
        a9 = abs(ddt(s9));
        I(vdd, vss) <+ iq_vdd + q0_vdd * a0 + q3_vdd * a3 + q6_vdd * a6 + q9_vdd * a9;
        I(v3, vss) <+ iq_v3 + q0_v3 * a0 + q3_v3 * a3 + q6_v3 * a6 + q9_v3 * a9;
        I(v6, vss) <+ iq_v6 + q0_v6 * a0 + q3_v6 * a3 + q6_v6 * a6 + q9_v6 * a9;
        I(v9, vss) <+ iq_v9 + q0_v9 * a0 + q3_v9 * a3 + q6_v9 * a6 + q9_v9 * a9;

        // floating-domain biases against the trim code
        code = logic(V(trim0, vss), half, vwidth) + 2 * logic(V(trim1, vss), half, vwidth)
             + 4 * logic(V(trim2, vss), half, vwidth) + 8 * logic(V(trim3, vss), half, vwidth)
             + 16 * logic(V(trim4, vss), half, vwidth);
        bias9 = bias9_a + bias9_b * (code - 16) + bias9_c * (code - 16) * (code - 16);
        bias6 = bias6_a + bias6_b * (code - 16) + bias6_c * (code - 16) * (code - 16);
        I(v9, vbias9) <+ (V(v9, vbias9) - bias9) / rbias;
        I(v6, vbias6) <+ (V(v6, vbias6) - bias6) / rbias;
    end
endmodule
