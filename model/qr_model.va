// qr_model: behavioural model of the quotaref reference, continuous time only
`include "disciplines.vams"
`include "constants.vams"

module qr_model(vbat, vss, vref);
inout vbat, vss, vref;
electrical vbat, vss, vref;

// reference point of every law
parameter real t0 = 300.15 from (0:inf);
parameter real vnom = 3.0 from (0:inf);

// generator: leg currents at t0 and vnom, and their law
parameter real i1_0 = 10.4e-9 from (0:inf);
parameter real i2_0 = 10.4e-9 from (0:inf);
parameter real i3_0 = 10.4e-9 from (0:inf);
parameter real i4_0 = 10.4e-9 from (0:inf);
parameter real iq_0 = 10.4e-9 from [0:inf);
parameter real law_m = 1.0;
parameter real law_m2 = 0.0;
parameter real law_kv = 0.0;

// pnp: saturation current law of the stack's emitter
parameter real is0 = 4e-18 from (0:inf);
parameter real xti = 6.0;
parameter real eg = 1.11 from (0:inf);

// SCM stages: aspect ratios, source slope factor and specific current per square
parameter real s1_1 = 0.25 / 3 from (0:inf);
parameter real s1_2 = 0.25 / 4 from (0:inf);
parameter real s1_3 = 0.25 / 6 from (0:inf);
parameter real s1_4 = 0.25 / 11 from (0:inf);
parameter real s2 = 1.0 from (0:inf);
parameter real ns0 = 1.47 from (0:inf);
parameter real ns1 = -1.2e-3;
parameter real isq0 = 2.4e-7 from (0:inf);
parameter real xisq = -1.2;

// buffer: offset, its supply slope, output resistance (1/gm) and slew current
parameter real vos0 = 0.0;
parameter real vos1 = 0.0;
parameter real vos2 = 0.0;
parameter real vos_kv = 0.0;
parameter real rout = 5e6 from (0:inf);
parameter real tail_0 = 40e-9 from (0:inf);

// supply current and turn-on
parameter real idd_0 = 160e-9 from (0:inf);
parameter real idd_m = 1.0;
parameter real idd_kv = 0.0;
parameter real von = 2.0 from (0:inf);
parameter real vw = 0.05 from (0:inf);

analog function real scm_f;
    input alpha, i;
    real alpha, i, sa, si;
    begin
        sa = sqrt(1.0 + alpha * i);
        si = sqrt(1.0 + i);
        // sqrt(1 + y) - 1 written as y/(sqrt(1 + y) + 1): weak inversion keeps its digits
        scm_f = sa - si + ln((alpha * i / (sa + 1.0)) / (i / (si + 1.0)));
    end
endfunction

real tk, vt, r, x, dv, law_t, on;
real i1, i2, i3, i4, ie, veb;
real ns, isq, vx1, vx2, vx3, vx4;
real vos, vtarget, iout, isrc, isnk, islew, idd;

analog begin
    tk = $temperature;
    vt = $vt;
    r = tk / t0;
    x = ln(r);
    dv = V(vbat, vss) - vnom;
    on = 1.0 / (1.0 + exp(-(V(vbat, vss) - von) / vw));

    // generator law
    law_t = exp(law_m * x + law_m2 * x * x) * (1.0 + law_kv * dv);
    i1 = i1_0 * law_t;
    i2 = i2_0 * law_t;
    i3 = i3_0 * law_t;
    i4 = i4_0 * law_t;

    // emitter voltage of the stack's pnp, which carries the four legs and iq
    ie = i1 + i2 + i3 + i4 + iq_0 * law_t;
    veb = vt * (ln(ie / is0) - xti * x) - eg * (r - 1.0);

    // four SCM stages: vx_k = n_s phi_t F(alpha_k, i_f2k)
    ns = ns0 + ns1 * (tk - t0);
    isq = isq0 * pow(r, xisq);
    vx1 = ns * vt * scm_f(1.0 + (s2 / s1_1) * (i1 + i2 + i3 + i4) / i1, i1 / (isq * s2));
    vx2 = ns * vt * scm_f(1.0 + (s2 / s1_2) * (i2 + i3 + i4) / i2, i2 / (isq * s2));
    vx3 = ns * vt * scm_f(1.0 + (s2 / s1_3) * (i3 + i4) / i3, i3 / (isq * s2));
    vx4 = ns * vt * scm_f(1.0 + (s2 / s1_4) * i4 / i4, i4 / (isq * s2));

    // buffer
    vos = vos0 + vos1 * (tk - t0) + vos2 * (tk - t0) * (tk - t0) + vos_kv * dv;
    vtarget = on * (veb + vx1 + vx2 + vx3 + vx4 + vos);

    // one output pole: 1/gm into the load, slewing at the tail current
    islew = on * tail_0 * law_t + 1e-15;
    iout = islew * tanh((vtarget - V(vref, vss)) / (islew * rout));
    isrc = 0.5 * (iout + sqrt(iout * iout + 1e-24));
    isnk = isrc - iout;
    I(vbat, vref) <+ isrc;
    I(vref, vss) <+ isnk;

    // supply current of the core and the buffer
    idd = on * idd_0 * pow(r, idd_m) * (1.0 + idd_kv * dv);
    I(vbat, vss) <+ idd;
end

endmodule
