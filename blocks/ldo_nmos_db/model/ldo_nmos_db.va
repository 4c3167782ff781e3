// Behavioural model of the regulator ldo_nmos_db, for SYSTEM simulation only (never inside a signed-off block).
// Compiled by OpenVAF (`openvaf ldo_nmos_db.va`), loaded in ngspice 45 with `pre_osdi`. Every parameter is
// fitted or derived from the transistor-level regulator by `python -m igalo.ldo_model fit` (make model)
// (blocks/ldo_nmos_db/model/ldo_nmos_db_params.yaml, one set per corner); the defaults below only make the
// module compile. Structure (the names follow the transistor-level block, labs/04_regulator/README.md):
//
//   error amplifier   e = VREF + vos - fbr*V(vi); dominant stage n1 = a0*e / (1 + s/wp1), clamped;
//                     fast path aff*e (the FF input from VOUT); load-adaptive bias: wp1 and aff scale with
//                     x = il/(il + iad) as (1 + kf*x) and (1 + kaff*x); the drive passes a third pole fp3 (the
//                     gate path's lag above 10 MHz; 1 THz, i.e. absent, where the fit does not need it); output H
//                     follows its target through a first-order stage (second pole wp2) whose current is limited
//                     to +-islew (slew)
//   SC level shifter  C_S as a battery: V(cs) charges to vb0 + vb1*VIN with tau_sc = R_eq*C_S (eq. 12), from 0
//                     at start-up; gate G = H + V(cs); H is clamped to [hmin, VIN - hhd] (the amplifier's
//                     output range), so the gate tops out at VIN - hhd + V(cs): dropout
//   pass device       EKV-form hv NMOS fitted to ldo_pass: I = ispec*(F(if) - F(ir))*(1 + lam*VDS), gate
//                     capacitances cgs (to VOUT) and cgd (to VIN)
//   supply coupling   input-referred: kline at DC, kac through a high-pass at 1/(2 pi tau_ps)
//   divider, Iq       VOUT/rdiv; iq0 + kq*I_pass from VIN to VSS (bias, clocking)
//   clock ripple      a spur in series with the output: ripple p-p (interpolated over the pass current) as a
//                     sine at f_clk, only when clocked = 1; its phase is integrated on node ph (monitor ck)
// Ports: vin vref vout vss, g (amplifier side of the gate), gp (pass device's gate; g and gp are the same node
// in normal use, apart only for the loop-gain probe), h and cs (monitors), ck (clock phase monitor, 0..VIN).
`include "constants.vams"
`include "disciplines.vams"
// softplus ln(1 + e^x), as a macro, in the form that never overflows (limexp would bend it for large x)
`define SP(x) ((x) > 0.0 ? (x) + ln(1.0 + exp(-(x))) : ln(1.0 + exp(x)))

module ldo_nmos_db_va(vin, vref, vout, vss, g, gp, h, cs, ck);
    inout vin, vref, vout, vss, g, gp, h, cs, ck;
    electrical vin, vref, vout, vss, g, gp, h, cs, ck;
    electrical vi, n1, n3, ph, lp, gi;

    // amplifier and loop
    parameter real fbr = 0.8333;        // divider ratio R2/(R1+R2)
    parameter real vos = 0.0;           // input-referred offset (fitted: VOUT at nominal)
    parameter real a0 = 3000.0;         // DC gain of the main path (V/V)
    parameter real fp1 = 2.0e3;         // dominant pole of the main path (Hz)
    parameter real aff = 0.1;           // fast-path gain (V/V)
    parameter real fp2 = 50.0e6;        // output stage pole (Hz)
    parameter real fp3 = 1.0e12;        // third pole of the drive (Hz); the default leaves it out of the band
    parameter real iad = 1.0e-3;        // adaptive bias: x = il/(il + iad) rises from 0 (no load) towards 1
    parameter real kf = 0.0;            // main-path bandwidth grows as fp1*(1 + kf*x)
    parameter real kaff = 0.0;          // fast path grows as aff*(1 + kaff*x) (kaff > -1)
    parameter real islew = 1.0e-3;      // output stage current limit (A) into ch
    parameter real ch = 1.0e-12;        // output stage capacitance (F)
    parameter real hq = 0.6;            // H at zero main-path drive (V)
    parameter real hmin = 0.05;         // lowest H (V)
    parameter real hhd = 0.1;           // H headroom below VIN (V)
    parameter real kline = 0.0;         // DC line sensitivity of the reference point (V/V of VIN)
    parameter real rload = 0.0;         // DC load sensitivity of the reference point (V/A of pass current)
    parameter real vnom = 1.5;          // VIN at which kline is zero
    // SC shifter
    parameter real vb0 = 0.0;
    parameter real vb1 = 1.0;
    parameter real tau_sc = 12.0e-6;
    parameter real rg = 100.0;          // gate drive resistance (pole with the gate capacitance far above the loop)
    parameter real kac = 0.0;           // input-referred VIN coupling above 1/(2 pi tau_ps) (PSRR, clocked SC)
    parameter real tau_ps = 10.0e-6;
    // pass device
    parameter real ispec = 1.0;
    parameter real vt0 = 0.7;
    parameter real nslope = 1.3;
    parameter real lam = 0.05;
    parameter real cgs = 5.0e-12;
    parameter real cgd = 1.0e-12;
    // divider and quiescent current
    parameter real rdiv = 23.5e3;
    parameter real iq0 = 70.0e-6;
    parameter real kq = 0.0;
    // clock ripple
    parameter real clocked = 1.0;
    parameter real rip0 = 1.0e-3;        // p-p at no load
    parameter real rip20 = 3.0e-3;       // p-p at i20
    parameter real fck0 = 1.0e6;         // clock at no load
    parameter real fck20 = 1.1e6;        // clock at i20
    parameter real i20 = 20.0e-3;

    real icl, cla, clb, e, xad, fp1e, affe, vdrv, ht, hmx, ut, vp, xf, xr, ff, fr, ip, il, frac, fck, vsp, vbt, ihs, xs;


    analog begin
        ut = `P_K * $temperature / `P_Q;
        // pass device (EKV form), source = internal output vi, drain = vin
        // BEGIN SOLUTION
        vp = (V(gp, vss) - vt0) / nslope;
        xf = (vp - V(vi, vss)) / ut;
        xr = (vp - V(vin, vss)) / ut;
        ff = `SP(xf / 2.0);
        fr = `SP(xr / 2.0);
        ip = ispec * (ff * ff - fr * fr) * (1.0 + lam * V(vin, vi));
        I(vin, vi) <+ ip;
        // END SOLUTION
        I(gp, vi) <+ cgs * ddt(V(gp, vi));
        I(gp, vin) <+ cgd * ddt(V(gp, vin));
        // load current seen by the regulator (pass current less the divider)
        il = ip - V(vi, vss) / rdiv;
        // divider (also the bleeder) and quiescent current
        I(vi, vss) <+ V(vi, vss) / rdiv;
        I(vin, vss) <+ (iq0 + kq * ip) * V(vin, vss) / (V(vin, vss) + 0.05);
        // error amplifier: main path with a dominant pole, clamped beyond +-2 V of drive
        // supply coupling referred to the input: kline at DC, kac above 1/(2 pi tau_ps) (high-pass of VIN)
        I(lp, vss) <+ V(lp, vss) - V(vin, vss) + tau_ps * ddt(V(lp, vss));
        e = V(vref, vss) + vos - fbr * V(vi, vss) - kline * (V(vin, vss) - vnom) - kac * V(vin, lp) + rload * il;
        // (smooth max of il and 0: no kink, no division by zero while the operating point is searched)
        xad = 1.0e-6 * `SP(il / 1.0e-6);
        xad = xad / (xad + iad);
        fp1e = fp1 * (1.0 + kf * xad);
        affe = aff * (1.0 + kaff * xad);
        // (macro arguments hold no comma; one contribution per branch: two contributions to I(n1) came out
        // wrong from OpenVAF here, the main path lost its gain)
        cla = (V(n1, vss) - 2.0) / 0.05;
        clb = (-V(n1, vss) - 2.0) / 0.05;
        icl = 1000.0 * (`SP(cla) - `SP(clb)) * 0.05;
        I(n1, vss) <+ (-a0 * e + V(n1, vss)) * fp1e / fp1 + icl + ddt(V(n1, vss)) / (2.0 * `M_PI * fp1);
        // the drive through the third pole (node n3 follows hq + n1 + affe*e at fp3)
        I(n3, vss) <+ V(n3, vss) - (hq + V(n1, vss) + affe * e) + ddt(V(n3, vss)) / (2.0 * `M_PI * fp3);
        vdrv = V(n3, vss);
        hmx = V(vin, vss) - hhd;
        // smooth clamp of the target to [hmin, hmx] (10 mV corners)
        ht = hmin + 0.01 * `SP((vdrv - hmin) / 0.01);
        ht = hmx - 0.01 * `SP((hmx - ht) / 0.01);
        // output stage: first order at fp2 with its current limited to islew
        // BEGIN SOLUTION
        xs = (ht - V(h, vss)) * 2.0 * `M_PI * fp2 * ch / islew;
        // algebraic limiter: its slope never vanishes, so H keeps a DC path while the operating point is searched
        ihs = islew * xs / sqrt(1.0 + xs * xs);
        I(h, vss) <+ -ihs + ch * ddt(V(h, vss)) + 1.0e-9 * (V(h, vss) - ht);
        // END SOLUTION
        // SC shifter: C_S as a battery charging to V_B with tau_sc
        // BEGIN SOLUTION
        vbt = vb0 + vb1 * V(vin, vss);
        I(cs, vss) <+ (V(cs, vss) - vbt) + tau_sc * ddt(V(cs, vss));
        // gate = H + V(C_S), driven through rg (the gate node is not ideal: the loop probe needs its impedance)
        V(gi, vss) <+ V(h, vss) + V(cs, vss);
        I(gi, g) <+ V(gi, g) / rg;
        // END SOLUTION
        // clock: phase integrated on ph (only when clocked), ripple as a series spur at the output
        frac = il / i20;
        if (frac < 0.0) frac = 0.0;
        if (frac > 1.0) frac = 1.0;
        fck = fck0 + (fck20 - fck0) * frac;
        // clocked = 1: the phase ramps at fck (a transient from uic: no DC path); clocked = 0: ph held at 0
        I(ph, vss) <+ -clocked * fck * 1.0e-6 + 1.0e-6 * ddt(V(ph, vss)) + (1.0 - clocked) * V(ph, vss);
        vsp = clocked * 0.5 * (rip0 + (rip20 - rip0) * frac) * sin(2.0 * `M_PI * V(ph, vss));
        V(ck, vss) <+ clocked * 0.5 * V(vin, vss) * (1.0 + sin(2.0 * `M_PI * V(ph, vss)));
        if (clocked > 0.5) $bound_step(0.05 / fck);
        V(vout, vi) <+ vsp;
    end
endmodule
