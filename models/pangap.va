`include "constants.vams"
`include "disciplines.vams"

module pangap(vdd, vss, vref,
              trim_slope_4, trim_slope_3, trim_slope_2, trim_slope_1, trim_slope_0,
              trim_curv_3, trim_curv_2, trim_curv_1, trim_curv_0,
              enable, ready_n);
    inout vdd, vss, vref;
    input trim_slope_4, trim_slope_3, trim_slope_2, trim_slope_1, trim_slope_0;
    input trim_curv_3, trim_curv_2, trim_curv_1, trim_curv_0;
    input enable;
    output ready_n;
    electrical vdd, vss, vref;
    electrical trim_slope_4, trim_slope_3, trim_slope_2, trim_slope_1, trim_slope_0;
    electrical trim_curv_3, trim_curv_2, trim_curv_1, trim_curv_0;
    electrical enable, ready_n;
    electrical nvbe;

    // temperature
    parameter real tnom = 27 from (-`P_CELSIUS0:inf);      // C

    // vbe1 diode
    parameter real nf0 = 1.018 from (0:inf);               // 1
    parameter real tnf = 1.5e-4;                           // 1/K
    // the kit's npn13G2 card at Nx = 10 and vbic_is = 1 (is*Nx/4, xis/nf, ea)
    parameter real is0 = 1.2025e-16 from (0:inf);          // A
    parameter real xti = 2.26;                             // 1
    parameter real eg = 1.056;                             // eV

    // mix currents
    parameter real ip0 = 1e-6;                             // A
    parameter real ip1 = 1e-6/300;                         // A/K
    parameter real ip2 = 0;                                // A/K^2
    parameter real iq0 = 1e-6;                             // A
    parameter real iq1 = -1e-6/300;                        // A/K
    parameter real iq2 = 0;                                // A/K^2

    // slope dac
    parameter real w0 = 0.0867;                            // 1
    parameter real w1 = 0.1734;                            // 1
    parameter real w2 = 0.3468;                            // 1
    parameter real w3 = 0.6936;                            // 1
    parameter real w4 = 1.3872;                            // 1
    parameter integer ref_code = 16 from [0:31];           // code

    // summing stages, each near nf(T)*VT*ln(64)
    parameter real a1 = 0.1095;                            // V
    parameter real a2 = 0.1095;                            // V
    parameter real a3 = 0.1095;                            // V
    parameter real a4 = 0.1095;                            // V
    parameter real b1 = 3.81e-4;                           // V/K
    parameter real b2 = 3.81e-4;                           // V/K
    parameter real b3 = 3.81e-4;                           // V/K
    parameter real b4 = 3.81e-4;                           // V/K
    parameter real c1 = 0;                                 // V/K^2
    parameter real c2 = 0;                                 // V/K^2
    parameter real c3 = 0;                                 // V/K^2
    parameter real c4 = 0;                                 // V/K^2
    parameter real vos = 0;                                // V

    // output
    parameter real rout = 100 from (0:inf);                // ohm

    // noise
    // stack white noise is four stages of 20 nV/rtHz, flicker is the integrated 1/f budget of 25 uV
    parameter real nw_stack = 40e-9 from [0:inf);          // V/rtHz
    parameter real nf_stack = 8e-6 from [0:inf);           // V/rtHz at 1 Hz
    parameter real nw_vbe = 15e-9 from [0:inf);            // V/rtHz
    parameter real nf_vbe = 100e-9 from [0:inf);           // V/rtHz at 1 Hz
    parameter real i1n = 1e-6 from (0:inf);                // A
    parameter real tn = 27 from (-`P_CELSIUS0:inf);        // C
    parameter real cvbe = 26e-12 from [0:inf);             // F

    // supply
    parameter real idd = 270e-6;                           // A

    // logic inputs and ready_n
    // the trim and enable receivers are hv nmos gates against a load, which switch near 0.6 V
    // whatever vdd is, between the 0.12 V and 1.08 V levels of the 1.2 V logic
    parameter real vth = 0.6 from (0:inf);                 // V
    parameter real vwidth = 20e-3 from (0:inf);            // V
    parameter real ron = 1e3 from (0:inf);                 // ohm

    analog function real level;
        input pin, threshold, width;
        real pin, threshold, width;
        begin
            level = 0.5*(1 + tanh((pin - threshold)/width));
        end
    endfunction

    real supply, t, t0, dt, vt, nf, isat;
    real slope0, slope1, slope2, slope3, slope4, curv0, curv1, curv2, curv3;
    real on, lnd, x, ip, iq, i1, vbe1, vstack, vtarget;
    real nfn, vtn, gvbe, gn;

    analog begin
        supply = V(vdd, vss);
        t = $temperature;
        t0 = tnom + `P_CELSIUS0;
        dt = t - t0;
        vt = `P_K*t/`P_Q;

        // diode law
        nf = nf0*(1 + tnf*dt);
        isat = is0*pow(t/t0, xti)*exp(eg*(t/t0 - 1)/(nf*vt));

        // logic levels
        on = level(V(enable, vss), vth, vwidth);
        slope4 = level(V(trim_slope_4, vss), vth, vwidth);
        slope3 = level(V(trim_slope_3, vss), vth, vwidth);
        slope2 = level(V(trim_slope_2, vss), vth, vwidth);
        slope1 = level(V(trim_slope_1, vss), vth, vwidth);
        slope0 = level(V(trim_slope_0, vss), vth, vwidth);
        curv3 = level(V(trim_curv_3, vss), vth, vwidth);
        curv2 = level(V(trim_curv_2, vss), vth, vwidth);
        curv1 = level(V(trim_curv_1, vss), vth, vwidth);
        curv0 = level(V(trim_curv_0, vss), vth, vwidth);

        // slope dac, unity at ref_code
        lnd = w4*(slope4 - (ref_code/16) % 2)
            + w3*(slope3 - (ref_code/8) % 2)
            + w2*(slope2 - (ref_code/4) % 2)
            + w1*(slope1 - (ref_code/2) % 2)
            + w0*(slope0 - ref_code % 2);

        // vbe1 current and voltage
        x = (8*curv3 + 4*curv2 + 2*curv1 + curv0)/32;
        ip = ip0 + ip1*dt + ip2*dt*dt;
        iq = iq0 + iq1*dt + iq2*dt*dt;
        i1 = exp(lnd)*((1 - x)*ip + x*iq);
        vbe1 = nf*vt*ln(i1/isat);

        // summing stages
        vstack = (a1 + b1*dt + c1*dt*dt) + (a2 + b2*dt + c2*dt*dt)
               + (a3 + b3*dt + c3*dt*dt) + (a4 + b4*dt + c4*dt*dt);
        vtarget = vbe1 + vstack + vos;

        // output
        // VREF and ready_n follow enable at once, so the model has no wake-up time. OpenVAF has no
        // working timer or transition filter to delay them, and a transient that needs the settling
        // must use the transistors.
        I(vref, vss) <+ (V(vref, vss) - on*(vtarget + V(nvbe, vss)))/rout;

        // ready_n, open drain, released without enable or supply
        I(ready_n, vss) <+ on*level(supply, vth, vwidth)*V(ready_n, vss)/ron;

        // vbe1 noise node
        // The white noise of vbe1 is a current that scales with i1, as shot noise does, into the
        // diode's conductance and the capacitance on vbe. nvbe carries no bias, only this noise,
        // and its pole moves with i1, so with the slope code.
        nfn = nf0*(1 + tnf*(tn - tnom));
        vtn = `P_K*(tn + `P_CELSIUS0)/`P_Q;
        gn = i1n/(nfn*vtn);
        gvbe = i1/(nf*vt);
        I(nvbe, vss) <+ gvbe*V(nvbe, vss) + ddt(cvbe*V(nvbe, vss));
        I(nvbe, vss) <+ white_noise(nw_vbe*nw_vbe*gn*gn*i1/i1n, "vbe");

        // output noise
        // Each source is a current through rout and gives its parameter's density as open-circuit
        // voltage.
        I(vref, vss) <+ white_noise(nw_stack*nw_stack/(rout*rout), "stack");
        I(vref, vss) <+ flicker_noise(nf_stack*nf_stack/(rout*rout), 1, "stack_flicker");
        I(vref, vss) <+ flicker_noise(nf_vbe*nf_vbe/(rout*rout), 1, "vbe_flicker");

        // supply current
        I(vdd, vss) <+ on*idd*tanh(supply/0.1);
    end
endmodule
