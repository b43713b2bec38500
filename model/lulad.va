// LULAD behavioural model, event-free, for OpenVAF.
//
// Fitted at one corner from block runs of that corner (python3 -m lulad.model),
// it reproduced the whole circuit at tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98
// at 80 kHz, code 16:
//   rail - vbias against trim code within 1 mV (quadratic over codes 0 to 31);
//   the period's settle into 60 mV within 1.6 ns, on 0-3-6-9-6-3-0 and on the
//   jumps 0-6-0-9-3-9-0, and each level's settle within 8.4 ns;
//   drive power, total less quiescent, within 0.6% on both periods.
// Each switch conducts through ron + rvolt |V(rail, out)|, so a jump slews
// before it settles. ton, ron and rvolt of a switch and direction are fitted
// together to the 10% and settle times of every block step that engages it,
// adjacent steps and jumps alike; a switch that only ever moves 3 V (S3 up,
// S6 down) keeps rvolt at 0.
// The drive energy is the load's own C dV from each rail, which the external
// load draws through the switches, plus a fitted charge per switch edge from
// each supply (gate, shifter and output-node charge).
// It stops short of power-up, supply order and reset (the sequencer is taken as
// running and vbias as settled), the safe operating area of any device, the
// rails' own impedance, and the sequencer's clock power, which sits in the
// quiescent currents. Jumps of two levels or more reuse the charges of
// adjacent steps. Run it with method=gear: trapezoidal ringing in ddt of the
// sharp switch states inflates the transition charge.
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
    electrical [1:`STAGES] r0, r3, r6, r9, u0, u3, u6, u9, d0, d3, d6, d9;

    // sequencer, in the bench's own timing
    parameter real tclk = 100e-9 from (0:inf);
    parameter real tsample = 50e-9 from [0:inf);

    // switches: driver to conduction, on-resistance and its rise per volt across the switch,
    // charging the load up or down
    parameter real toff = 5e-9 from [0:inf);
    parameter real ton0_up = 5e-9 from [0:inf);
    parameter real ton0_down = 5e-9 from [0:inf);
    parameter real ton3_up = 5e-9 from [0:inf);
    parameter real ton3_down = 5e-9 from [0:inf);
    parameter real ton6_up = 5e-9 from [0:inf);
    parameter real ton6_down = 5e-9 from [0:inf);
    parameter real ton9_up = 5e-9 from [0:inf);
    parameter real ton9_down = 5e-9 from [0:inf);
    parameter real ron0_up = 500 from (0:inf);
    parameter real ron0_down = 500 from (0:inf);
    parameter real ron3_up = 500 from (0:inf);
    parameter real ron3_down = 500 from (0:inf);
    parameter real ron6_up = 500 from (0:inf);
    parameter real ron6_down = 500 from (0:inf);
    parameter real ron9_up = 500 from (0:inf);
    parameter real ron9_down = 500 from (0:inf);
    parameter real rvolt0_up = 0 from [0:inf);
    parameter real rvolt0_down = 0 from [0:inf);
    parameter real rvolt3_up = 0 from [0:inf);
    parameter real rvolt3_down = 0 from [0:inf);
    parameter real rvolt6_up = 0 from [0:inf);
    parameter real rvolt6_down = 0 from [0:inf);
    parameter real rvolt9_up = 0 from [0:inf);
    parameter real rvolt9_down = 0 from [0:inf);
    parameter real goff = 1e-12 from [0:inf);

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

    // logic threshold width, direction sense width and select sharpness
    parameter real vwidth = 0.02 from (0:inf);
    parameter real vsense = 0.01 from (0:inf);
    parameter real swidth = 0.04 from (0:inf);

    real half, b0, b1, code, w0, w3, w6, w9;
    real trel, tu0, tu3, tu6, tu9, td0, td3, td6, td9;
    real up0, up3, up6, up9, s0, s3, s6, s9, g0, g3, g6, g9, a0, a3, a6, a9;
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
        tu0 = (tsample + 2 * tclk + ton0_up) / (`STAGES - 1.0 / 3);
        tu3 = (tsample + 2 * tclk + ton3_up) / (`STAGES - 1.0 / 3);
        tu6 = (tsample + 2 * tclk + ton6_up) / (`STAGES - 1.0 / 3);
        tu9 = (tsample + 2 * tclk + ton9_up) / (`STAGES - 1.0 / 3);
        td0 = (tsample + 2 * tclk + ton0_down) / (`STAGES - 1.0 / 3);
        td3 = (tsample + 2 * tclk + ton3_down) / (`STAGES - 1.0 / 3);
        td6 = (tsample + 2 * tclk + ton6_down) / (`STAGES - 1.0 / 3);
        td9 = (tsample + 2 * tclk + ton9_down) / (`STAGES - 1.0 / 3);

        // lag chains
        I(r0[1]) <+ V(r0[1]) - w0 + trel * ddt(V(r0[1]));
        I(r3[1]) <+ V(r3[1]) - w3 + trel * ddt(V(r3[1]));
        I(r6[1]) <+ V(r6[1]) - w6 + trel * ddt(V(r6[1]));
        I(r9[1]) <+ V(r9[1]) - w9 + trel * ddt(V(r9[1]));
        I(u0[1]) <+ V(u0[1]) - w0 + tu0 * ddt(V(u0[1]));
        I(u3[1]) <+ V(u3[1]) - w3 + tu3 * ddt(V(u3[1]));
        I(u6[1]) <+ V(u6[1]) - w6 + tu6 * ddt(V(u6[1]));
        I(u9[1]) <+ V(u9[1]) - w9 + tu9 * ddt(V(u9[1]));
        I(d0[1]) <+ V(d0[1]) - w0 + td0 * ddt(V(d0[1]));
        I(d3[1]) <+ V(d3[1]) - w3 + td3 * ddt(V(d3[1]));
        I(d6[1]) <+ V(d6[1]) - w6 + td6 * ddt(V(d6[1]));
        I(d9[1]) <+ V(d9[1]) - w9 + td9 * ddt(V(d9[1]));
        for (k = 2; k <= `STAGES; k = k + 1) begin
            I(r0[k]) <+ V(r0[k]) - V(r0[k - 1]) + trel * ddt(V(r0[k]));
            I(r3[k]) <+ V(r3[k]) - V(r3[k - 1]) + trel * ddt(V(r3[k]));
            I(r6[k]) <+ V(r6[k]) - V(r6[k - 1]) + trel * ddt(V(r6[k]));
            I(r9[k]) <+ V(r9[k]) - V(r9[k - 1]) + trel * ddt(V(r9[k]));
            I(u0[k]) <+ V(u0[k]) - V(u0[k - 1]) + tu0 * ddt(V(u0[k]));
            I(u3[k]) <+ V(u3[k]) - V(u3[k - 1]) + tu3 * ddt(V(u3[k]));
            I(u6[k]) <+ V(u6[k]) - V(u6[k - 1]) + tu6 * ddt(V(u6[k]));
            I(u9[k]) <+ V(u9[k]) - V(u9[k - 1]) + tu9 * ddt(V(u9[k]));
            I(d0[k]) <+ V(d0[k]) - V(d0[k - 1]) + td0 * ddt(V(d0[k]));
            I(d3[k]) <+ V(d3[k]) - V(d3[k - 1]) + td3 * ddt(V(d3[k]));
            I(d6[k]) <+ V(d6[k]) - V(d6[k - 1]) + td6 * ddt(V(d6[k]));
            I(d9[k]) <+ V(d9[k]) - V(d9[k - 1]) + td9 * ddt(V(d9[k]));
        end

        // charging up while out lies below the switch's rail, down while above
        up0 = logic(V(vss, out), 0, vsense);
        up3 = logic(V(v3, out), 0, vsense);
        up6 = logic(V(v6, out), 0, vsense);
        up9 = logic(V(v9, out), 0, vsense);

        // a switch conducts once engaged and until released: break before make
        s0 = logic(V(r0[`STAGES]), 0.5, swidth)
           * (up0 * logic(V(u0[`STAGES]), 0.5, swidth) + (1 - up0) * logic(V(d0[`STAGES]), 0.5, swidth));
        s3 = logic(V(r3[`STAGES]), 0.5, swidth)
           * (up3 * logic(V(u3[`STAGES]), 0.5, swidth) + (1 - up3) * logic(V(d3[`STAGES]), 0.5, swidth));
        s6 = logic(V(r6[`STAGES]), 0.5, swidth)
           * (up6 * logic(V(u6[`STAGES]), 0.5, swidth) + (1 - up6) * logic(V(d6[`STAGES]), 0.5, swidth));
        s9 = logic(V(r9[`STAGES]), 0.5, swidth)
           * (up9 * logic(V(u9[`STAGES]), 0.5, swidth) + (1 - up9) * logic(V(d9[`STAGES]), 0.5, swidth));
        // a switch's resistance rises with the voltage across it, so jumps slew
        g0 = s0 * (up0 / (ron0_up + rvolt0_up * abs(V(vss, out)))
                   + (1 - up0) / (ron0_down + rvolt0_down * abs(V(vss, out))));
        g3 = s3 * (up3 / (ron3_up + rvolt3_up * abs(V(v3, out)))
                   + (1 - up3) / (ron3_down + rvolt3_down * abs(V(v3, out))));
        g6 = s6 * (up6 / (ron6_up + rvolt6_up * abs(V(v6, out)))
                   + (1 - up6) / (ron6_down + rvolt6_down * abs(V(v6, out))));
        g9 = s9 * (up9 / (ron9_up + rvolt9_up * abs(V(v9, out)))
                   + (1 - up9) / (ron9_down + rvolt9_down * abs(V(v9, out))));

        // output switches, with a leak that keeps out defined while all are off
        I(vss, out) <+ (g0 + goff) * V(vss, out);
        I(v3, out) <+ (g3 + goff) * V(v3, out);
        I(v6, out) <+ (g6 + goff) * V(v6, out);
        I(v9, out) <+ (g9 + goff) * V(v9, out);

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
