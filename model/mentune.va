// ==================================================================================================
// mentune.va: behavioural model of the Mentune filter
// ==================================================================================================
`include "disciplines.vams"

// One transconductor from (xp, xn) into (yp, yn): i = gm v + gm3 v^3 with v = V(xp, xn), half of
// i onto each side, and its input noise (white level vn, flicker corner fc) carried through gm.
// Each biquad, in differential voltages, with C and g a side's capacitance and conductance:
//   C_A dvA/dt = g1 vin - g2 vA - g3 vB - g_A vA
//   C_B dvB/dt = g4 vA - g_B vB
`define transconductor(xp, xn, yp, yn, gm, gm3, vn, fc, white, flicker) \
    I(yn, yp) <+ 0.5 * ((gm) * V(xp, xn) + (gm3) * V(xp, xn) * V(xp, xn) * V(xp, xn)); \
    I(yn, yp) <+ white_noise(0.25 * (gm) * (gm) * (vn) * (vn), white); \
    I(yn, yp) <+ flicker_noise(0.25 * (gm) * (gm) * (vn) * (vn) * (fc), 1, flicker);

module mentune_model(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical a1p, a1n, b1p, b1n, a2p, a2n;

    // ---- gm_cell_in (g11, g21) ----------------------------------------------------------------
    parameter real gm_in      = 344e-6   from (0:inf);     // S
    parameter real gm3_in     = -1e-4    from [-1:1];      // A/V^3
    parameter real gout_in    = 4.7e-6   from [0:inf);     // S per side
    parameter real cin_in     = 0.49e-12 from [0:inf);     // F per side
    parameter real cout_in    = 0.39e-12 from [0:inf);     // F per side
    parameter real vn_in      = 22e-9    from [0:inf);     // V/sqrt(Hz), differential input
    parameter real fc_in      = 400e3    from [0:inf);     // Hz

    // ---- gm_cell (g12 to g14, g22 to g24) -----------------------------------------------------
    parameter real gm         = 338e-6   from (0:inf);
    parameter real gm3        = -1e-4    from [-1:1];
    parameter real gout       = 4.7e-6   from [0:inf);
    parameter real cin        = 0.49e-12 from [0:inf);
    parameter real cout       = 0.39e-12 from [0:inf);
    parameter real vn         = 22e-9    from [0:inf);
    parameter real fc         = 400e3    from [0:inf);

    // ---- Node loads per side outside the cells (MIM pair, wire, output load) ------------------
    parameter real c_a1       = 2.0e-12  from [0:inf);     // F
    parameter real c_b1       = 8.0e-12  from [0:inf);
    parameter real c_a2       = 5.0e-12  from [0:inf);
    parameter real c_b2       = 3.0e-12  from [0:inf);

    real c_in_node, c_a_node1, c_b_node1, c_a_node2, c_b_node2, g_a_node, g_b_node;

    analog begin
        // node totals per side
        c_in_node = cin_in;
        c_a_node1 = c_a1 + cout_in + 2 * cout + 2 * cin;
        c_b_node1 = c_b1 + cout + cin + cin_in;
        c_a_node2 = c_a2 + cout_in + 2 * cout + 2 * cin;
        c_b_node2 = c_b2 + cout + cin;
        g_a_node  = gout_in + 2 * gout;
        g_b_node  = gout;

        // biquad 1
        `transconductor(inp, inn, a1p, a1n, gm_in, gm3_in, vn_in, fc_in, "g11 white", "g11 flicker")
        `transconductor(a1n, a1p, a1p, a1n, gm, gm3, vn, fc, "g12 white", "g12 flicker")
        `transconductor(b1n, b1p, a1p, a1n, gm, gm3, vn, fc, "g13 white", "g13 flicker")
        `transconductor(a1p, a1n, b1p, b1n, gm, gm3, vn, fc, "g14 white", "g14 flicker")

        // biquad 2
        `transconductor(b1p, b1n, a2p, a2n, gm_in, gm3_in, vn_in, fc_in, "g21 white", "g21 flicker")
        `transconductor(a2n, a2p, a2p, a2n, gm, gm3, vn, fc, "g22 white", "g22 flicker")
        `transconductor(outn, outp, a2p, a2n, gm, gm3, vn, fc, "g23 white", "g23 flicker")
        `transconductor(a2p, a2n, outp, outn, gm, gm3, vn, fc, "g24 white", "g24 flicker")

        // input node
        I(inp) <+ ddt(c_in_node * V(inp));
        I(inn) <+ ddt(c_in_node * V(inn));

        // node A and node B of each biquad: capacitance to ground, output conductance to VCM
        I(a1p) <+ ddt(c_a_node1 * V(a1p));
        I(a1n) <+ ddt(c_a_node1 * V(a1n));
        I(a1p, vcm) <+ g_a_node * V(a1p, vcm);
        I(a1n, vcm) <+ g_a_node * V(a1n, vcm);

        I(b1p) <+ ddt(c_b_node1 * V(b1p));
        I(b1n) <+ ddt(c_b_node1 * V(b1n));
        I(b1p, vcm) <+ g_b_node * V(b1p, vcm);
        I(b1n, vcm) <+ g_b_node * V(b1n, vcm);

        I(a2p) <+ ddt(c_a_node2 * V(a2p));
        I(a2n) <+ ddt(c_a_node2 * V(a2n));
        I(a2p, vcm) <+ g_a_node * V(a2p, vcm);
        I(a2n, vcm) <+ g_a_node * V(a2n, vcm);

        I(outp) <+ ddt(c_b_node2 * V(outp));
        I(outn) <+ ddt(c_b_node2 * V(outn));
        I(outp, vcm) <+ g_b_node * V(outp, vcm);
        I(outn, vcm) <+ g_b_node * V(outn, vcm);
    end
endmodule
