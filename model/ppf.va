// Two-stage RC polyphase filter of henqg, stage 2 tuned by the replica loop and the code.
`include "constants.vams"
`include "disciplines.vams"

module henqg_ppf(inp, inn, out0, out1, out2, out3, b0, b1, b2, b3);
    inout inp, inn, out0, out1, out2, out3, b0, b1, b2, b3;
    electrical inp, inn, out0, out1, out2, out3, b0, b1, b2, b3;

    // CODE AND LOOP
    parameter integer code = 8 from [0:15];
    parameter real n0 = 16;                          // base leg of the code mirror, in LSB
    parameter real mirror = 0.25;                    // LSB current over the string current
    parameter real string_units = 6;                 // string units between VRB and VRT
    parameter real string_r = 1.5e3 from (0:inf);    // one string unit at tnom
    parameter real string_tc1 = 0;
    parameter real string_tc2 = 0;
    parameter real loop_e0 = 0;                      // replica conductance over its ideal
    parameter real loop_e1 = 0;                      // the same, per code step
    parameter real ac_e0 = 0;                        // unit at 60 GHz and VCM over the replica
    parameter real ac_e1 = 0;

    // STAGE 1
    parameter real r1 = 68 from (0:inf);
    parameter real r1_tc1 = 0;
    parameter real r1_tc2 = 0;
    parameter real r1_cpar = 0 from [0:inf);         // to substrate, half at each end
    parameter real c1 = 39e-15 from (0:inf);
    parameter real c1_tc1 = 0;
    parameter real c1_tc2 = 0;

    // STAGE 2
    parameter real unit_count = 8;
    parameter real bridge_c = 0 from [0:inf);        // input to output of one unit, the gate bridge
    parameter real unit_cin = 0 from [0:inf);        // one unit at its input, junction and gate
    parameter real unit_gin = 0;
    parameter real unit_cout = 0 from [0:inf);       // one unit at its output
    parameter real unit_gout = 0;
    parameter real cm1 = 0;                          // G per volt of the unit's common-mode swing, gate following
    parameter real cm2 = 0;
    parameter real ds2 = 0;                          // G per volt squared across the unit
    parameter real c2 = 13.5e-15 from (0:inf);
    parameter real c2_tc1 = 0;
    parameter real c2_tc2 = 0;
    parameter real rn = 530 from (0:inf);            // neutralizer from the lagging stage-2 input
    parameter real rn_tc1 = 0;
    parameter real rn_tc2 = 0;
    parameter real rn_cpar = 0 from [0:inf);
    parameter real feed_r = 70e3 from (0:inf);       // common-mode feed of each stage-2 input

    // WIRING AND LOAD
    parameter real wire_b = 0 from [0:inf);          // stage-2 input to ground
    parameter real wire_out = 0 from [0:inf);        // output to ground
    parameter real wire_bridge = 0 from [0:inf);     // stage-2 input to its own output
    parameter real wire_in = 0 from [0:inf);         // each filter input to ground
    parameter real wire_c2 = 0 from [0:inf);         // beside C2
    parameter real wire_rn = 0 from [0:inf);         // beside the neutralizer
    parameter real wire_bb = 0 from [0:inf);         // between neighbouring stage-2 inputs
    parameter real wire_c1_even = 0 from [0:inf);    // beside C1 of branches 0 and 2, which share R1's input
    parameter real wire_c1_odd = 0 from [0:inf);     // beside C1 of branches 1 and 3
    parameter real wire_r1_odd = 0 from [0:inf);     // beside R1 of branches 1 and 3
    parameter real wire_through_even = 0 from [0:inf);   // filter input straight to outputs 0 and 2
    parameter real wire_through_c1 = 0 from [0:inf);     // C1's input straight to outputs 1 and 3
    parameter real wire_through_r1 = 0 from [0:inf);     // R1's input straight to outputs 1 and 3
    parameter real load_g = 0;                       // output follower and its wiring
    parameter real load_c = 0 from [0:inf);

    // BRANCH MISMATCH
    parameter real dr1_0 = 0, dr1_1 = 0, dr1_2 = 0, dr1_3 = 0;
    parameter real dc1_0 = 0, dc1_1 = 0, dc1_2 = 0, dc1_3 = 0;
    parameter real dg2_0 = 0, dg2_1 = 0, dg2_2 = 0, dg2_3 = 0;
    parameter real dc2_0 = 0, dc2_1 = 0, dc2_2 = 0, dc2_3 = 0;
    parameter real drn_0 = 0, drn_1 = 0, drn_2 = 0, drn_3 = 0;

    real dt, r1_t, c1_t, c2_t, rn_t, string_t, g_replica, g2;

    // large-signal factor of a unit's conductance, 1 at rest
    analog function real swing;
        input input_v, output_v;
        real input_v, output_v;
        swing = 1 + cm1 * 0.5 * (input_v + output_v) + cm2 * 0.25 * (input_v + output_v) * (input_v + output_v)
                + ds2 * (input_v - output_v) * (input_v - output_v);
    endfunction

    analog begin
        dt = $temperature - 300.15;

        // stage-2 conductance set by the loop
        string_t = string_r * (1 + string_tc1 * dt + string_tc2 * dt * dt);
        g_replica = (n0 + code) * mirror / (string_units * string_t) * (1 + loop_e0 + loop_e1 * (code - 8));
        g2 = unit_count * g_replica * (1 + ac_e0 + ac_e1 * (code - 8));

        r1_t = r1 * (1 + r1_tc1 * dt + r1_tc2 * dt * dt);
        c1_t = c1 * (1 + c1_tc1 * dt + c1_tc2 * dt * dt);
        c2_t = c2 * (1 + c2_tc1 * dt + c2_tc2 * dt * dt);
        rn_t = rn * (1 + rn_tc1 * dt + rn_tc2 * dt * dt);

        // stage 1, inputs tied in pairs
        I(inp, b0) <+ V(inp, b0) / (r1_t * (1 + dr1_0));
        I(inp, b1) <+ V(inp, b1) / (r1_t * (1 + dr1_1));
        I(inn, b2) <+ V(inn, b2) / (r1_t * (1 + dr1_2));
        I(inn, b3) <+ V(inn, b3) / (r1_t * (1 + dr1_3));
        I(inp, b0) <+ (c1_t * (1 + dc1_0) + wire_c1_even) * ddt(V(inp, b0));
        I(inn, b1) <+ (c1_t * (1 + dc1_1) + wire_c1_odd) * ddt(V(inn, b1));
        I(inn, b2) <+ (c1_t * (1 + dc1_2) + wire_c1_even) * ddt(V(inn, b2));
        I(inp, b3) <+ (c1_t * (1 + dc1_3) + wire_c1_odd) * ddt(V(inp, b3));
        I(inp, b1) <+ wire_r1_odd * ddt(V(inp, b1));
        I(inn, b3) <+ wire_r1_odd * ddt(V(inn, b3));
        I(inp) <+ (r1_cpar + wire_in) * ddt(V(inp));
        I(inn) <+ (r1_cpar + wire_in) * ddt(V(inn));
        I(inp, out0) <+ wire_through_even * ddt(V(inp, out0));
        I(inn, out2) <+ wire_through_even * ddt(V(inn, out2));
        I(inn, out1) <+ wire_through_c1 * ddt(V(inn, out1));
        I(inp, out3) <+ wire_through_c1 * ddt(V(inp, out3));
        I(inp, out1) <+ wire_through_r1 * ddt(V(inp, out1));
        I(inn, out3) <+ wire_through_r1 * ddt(V(inn, out3));
        I(b0, b1) <+ wire_bb * ddt(V(b0, b1));
        I(b1, b2) <+ wire_bb * ddt(V(b1, b2));
        I(b2, b3) <+ wire_bb * ddt(V(b2, b3));
        I(b3, b0) <+ wire_bb * ddt(V(b3, b0));
        I(b0) <+ 0.5 * r1_cpar * ddt(V(b0));
        I(b1) <+ 0.5 * r1_cpar * ddt(V(b1));
        I(b2) <+ 0.5 * r1_cpar * ddt(V(b2));
        I(b3) <+ 0.5 * r1_cpar * ddt(V(b3));

        // stage 2 units, G (1 + j r) with r = w bridge_c / G of one unit, and their large-signal factor
        I(b0, out0) <+ g2 * (1 + dg2_0) * swing(V(b0), V(out0)) * V(b0, out0) + (unit_count * bridge_c + wire_bridge) * ddt(V(b0, out0));
        I(b1, out1) <+ g2 * (1 + dg2_1) * swing(V(b1), V(out1)) * V(b1, out1) + (unit_count * bridge_c + wire_bridge) * ddt(V(b1, out1));
        I(b2, out2) <+ g2 * (1 + dg2_2) * swing(V(b2), V(out2)) * V(b2, out2) + (unit_count * bridge_c + wire_bridge) * ddt(V(b2, out2));
        I(b3, out3) <+ g2 * (1 + dg2_3) * swing(V(b3), V(out3)) * V(b3, out3) + (unit_count * bridge_c + wire_bridge) * ddt(V(b3, out3));

        // stage 2 capacitors from the leading input
        I(b1, out0) <+ (c2_t * (1 + dc2_0) + wire_c2) * ddt(V(b1, out0));
        I(b2, out1) <+ (c2_t * (1 + dc2_1) + wire_c2) * ddt(V(b2, out1));
        I(b3, out2) <+ (c2_t * (1 + dc2_2) + wire_c2) * ddt(V(b3, out2));
        I(b0, out3) <+ (c2_t * (1 + dc2_3) + wire_c2) * ddt(V(b0, out3));

        // neutralizers from the lagging input
        I(b3, out0) <+ V(b3, out0) / (rn_t * (1 + drn_0)) + wire_rn * ddt(V(b3, out0));
        I(b0, out1) <+ V(b0, out1) / (rn_t * (1 + drn_1)) + wire_rn * ddt(V(b0, out1));
        I(b1, out2) <+ V(b1, out2) / (rn_t * (1 + drn_2)) + wire_rn * ddt(V(b1, out2));
        I(b2, out3) <+ V(b2, out3) / (rn_t * (1 + drn_3)) + wire_rn * ddt(V(b2, out3));

        // shunts at each stage-2 input
        I(b0) <+ (unit_count * unit_gin + 1 / feed_r) * V(b0) + (unit_count * unit_cin + wire_b + 0.5 * rn_cpar) * ddt(V(b0));
        I(b1) <+ (unit_count * unit_gin + 1 / feed_r) * V(b1) + (unit_count * unit_cin + wire_b + 0.5 * rn_cpar) * ddt(V(b1));
        I(b2) <+ (unit_count * unit_gin + 1 / feed_r) * V(b2) + (unit_count * unit_cin + wire_b + 0.5 * rn_cpar) * ddt(V(b2));
        I(b3) <+ (unit_count * unit_gin + 1 / feed_r) * V(b3) + (unit_count * unit_cin + wire_b + 0.5 * rn_cpar) * ddt(V(b3));

        // shunts at each output
        I(out0) <+ (unit_count * unit_gout + load_g) * V(out0) + (unit_count * unit_cout + wire_out + load_c + 0.5 * rn_cpar) * ddt(V(out0));
        I(out1) <+ (unit_count * unit_gout + load_g) * V(out1) + (unit_count * unit_cout + wire_out + load_c + 0.5 * rn_cpar) * ddt(V(out1));
        I(out2) <+ (unit_count * unit_gout + load_g) * V(out2) + (unit_count * unit_cout + wire_out + load_c + 0.5 * rn_cpar) * ddt(V(out2));
        I(out3) <+ (unit_count * unit_gout + load_g) * V(out3) + (unit_count * unit_cout + wire_out + load_c + 0.5 * rn_cpar) * ddt(V(out3));
    end
endmodule
