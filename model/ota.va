// ota_va: behavioural model of the first integrator's class-AB OTA (ip/ota.spice in ip/core.spice),
// for settling and distortion runs of the integrator. Continuous time only (OpenVAF).
//
// A differential transconductor with an ideal common-mode output at vcmo. All voltages are taken
// from vss. Per output ("a side"), the current the OTA drives into outp (and draws from outn) is
//
//   i_law = ipeak * x / (1 + |x|^knee)^(1/knee),  x = (gm/2) v_id / ipeak,  v_id = V(inp) - V(inn)
//   i_o + tnd ddt(i_o) + tnd2^2 ddt(ddt(i_o)) = i_law
//
// less the output conductance's current and the output capacitance's:
//
//   i_r  = (gm/a0) v_s (1 + |v_od/vsw|^nsw / (nsw + 1)),   v_s = v_od/2, v_od = V(outp) - V(outn)
//
// The law: d(i_law)/d(v_id) = gm/2 for small v_id (gm = d(i_outp - i_outn)/d(v_id), the half
// circuit's transconductance, as ota_op measures it), rising to +-ipeak (each output's class-AB
// limit) for large v_id, knee setting how sharply; both fitted to the transistors' transfer
// (meas/ota_fit.py). The non-dominant poles (the NCA gates, which the input pair's steered
// current charges before the output devices follow, then the copy into the NMOS NCA), fitted
// from the transistors' gm(f) as tnd = c1/(2 pi) and tnd2 = sqrt(c2)/(2 pi), delay the output
// current, so a large step slews at ipeak / C_L after the NCA's delay. The DC gain v_od/v_id = gm / g_side =
// a0 / (1 + |v_od/vsw|^nsw) falls near the swing limits (d(i_r)/d(v_s) = g_side, the output
// conductance a side). cout: each output's own capacitance to vss (the OTA's drains and the
// output wiring; a deck keeps the CMFB's capacitors beside it). cin: each input's capacitance in
// differential drive (mostly the input pair's gate to source, the tail node following the common
// mode), so cin/2 between inp and inn, and none in common mode: a grounded cin gave the summing
// nodes a common-mode load the pair does not have and stepped the integrator 0.6 % long
// (doc/failures.md, entry 32). The common mode of the outputs is held at V(vcmo) by gcm on each
// output (to vss: vcmo only senses). The model has no supply and no power-down.
`include "constants.vams"
`include "disciplines.vams"

module ota_va(inp, inn, outp, outn, vcmo, vss);
    inout inp, inn, outp, outn, vcmo, vss;
    electrical inp, inn, outp, outn, vcmo, vss;
    electrical ix, iy;

    parameter real gm    = 1.0e-3   from (0:inf);   // S, d(i_outp - i_outn)/d(v_id)
    parameter real ipeak = 60e-6    from (0:inf);   // A, each output's class-AB limit
    parameter real knee  = 2.0      from [1:inf);   // the law's sharpness (1: soft, large: hard)
    parameter real a0    = 800      from (0:inf);   // DC gain v_od/v_id at v_od = 0
    parameter real vsw   = 0.5      from (0:inf);   // V, v_od where the gain has halved
    parameter real nsw   = 4        from [1:inf);   // how steeply it falls there
    parameter real tnd   = 2e-9     from (0:inf);   // s, first-order term of the NCA's delay
    parameter real tnd2  = 0.5e-9   from (0:inf);   // s, root of its second-order term
    parameter real cout  = 0.15e-12 from [0:inf);   // F, a side, to vss (the OTA's own)
    parameter real cin   = 0        from [0:inf);   // F, each input, differential drive
    parameter real gcm   = 10e-3    from (0:inf);   // S, common-mode hold a side

    real vid, x, ilaw, io, vod, vs, ir, vocm;
    real rx;

    analog begin
        rx = 1 / gm;
        vid = V(inp, vss) - V(inn, vss);
        // class-AB law, a side
        x = 0.5 * gm * vid / ipeak;
        ilaw = ipeak * x / pow(1 + pow(abs(x), knee), 1 / knee);
        // non-dominant poles: i_o follows i_law through tnd and tnd2; nodes ix and iy carry i_o
        // and tnd2 d(i_o)/dt as voltages across rx
        I(ix, vss) <+ (tnd2 * ddt(V(ix, vss)) - V(iy, vss)) / rx;
        I(iy, vss) <+ (tnd2 * ddt(V(iy, vss)) + V(ix, vss) + tnd / tnd2 * V(iy, vss) - rx * ilaw) / rx;
        io = V(ix, vss) / rx;
        // output conductance: gain a0 at v_od = 0, falling near the swing limits
        vod = V(outp, vss) - V(outn, vss);
        vs = 0.5 * vod;
        ir = gm / a0 * vs * (1 + pow(abs(vod / vsw), nsw) / (nsw + 1));
        // common mode held at vcmo
        vocm = 0.5 * (V(outp, vss) + V(outn, vss));
        I(outp, vss) <+ -io + ir + gcm * (vocm - V(vcmo, vss));
        I(outn, vss) <+  io - ir + gcm * (vocm - V(vcmo, vss));
        I(outp, vss) <+ cout * ddt(V(outp, vss));
        I(outn, vss) <+ cout * ddt(V(outn, vss));
        I(inp, inn)  <+ 0.5 * cin * ddt(V(inp, inn));
    end
endmodule
