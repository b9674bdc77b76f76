`include "disciplines.vams"

module weat(VDDA, VSS, EN, CAL, VOUT);
    inout VDDA, VSS;
    input EN, CAL;
    output VOUT;
    electrical VDDA, VSS, EN, CAL, VOUT;

    // extractor output, a quartic in temperature about tref plus a supply term
    parameter real tref = 27.0;
    parameter real vnom = 1.8 from (0:inf);
    parameter real vt0 = 0.525;
    parameter real vt1 = -0.9e-3;
    parameter real vt2 = 0.0;
    parameter real vt3 = 0.0;
    parameter real vt4 = 0.0;
    parameter real kv0 = 0.0;
    parameter real kv1 = 0.0;

    // buffer offset at mid-scale and dac step, quadratics in temperature
    parameter real os0 = 0.0;
    parameter real os1 = 0.0;
    parameter real os2 = 0.0;
    parameter real st0 = 0.25e-3 from (0:inf);
    parameter real st1 = 0.0;
    parameter real st2 = 0.0;
    (* type="instance" *) parameter real offset = 0.0;

    // settling onto the sample capacitor
    parameter real tau = 1e-6 from (0:inf);
    parameter real cload = 2e-12 from (0:inf);
    parameter real goff = 1e-3 from (0:inf);
    parameter real gleak = 1e-12 from (0:inf);
    parameter real vsmooth = 0.02 from (0:inf);

    (* desc="extractor output", units="V" *) real vt;
    (* desc="offset at mid-scale", units="V" *) real vos;
    (* desc="dac step", units="V" *) real step;
    (* desc="trim code", units="" *) real code;
    (* desc="residual after trim", units="V" *) real residual;
    (* desc="settled output", units="V" *) real target;

    real dt, supply, enabled, searching;

    analog begin
        dt = $temperature - 273.15 - tref;
        supply = V(VDDA, VSS);

        vt = vt0 + dt * (vt1 + dt * (vt2 + dt * (vt3 + dt * vt4)))
             + (supply - vnom) * (kv0 + kv1 * dt);

        // the search rounds to the nearest code, so the residual lies within half a step
        vos = os0 + dt * (os1 + dt * os2) + offset;
        step = st0 + dt * (st1 + dt * st2);
        code = floor(63.5 - vos / step + 0.5);
        if (code < 0)
            code = 0;
        if (code > 127)
            code = 127;
        residual = vos + step * (code - 63.5);
        target = vt + residual;

        // en low pulls the output to VSS, cal high leaves it floating on its capacitor
        enabled = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * supply) / vsmooth));
        searching = 0.5 * (1 + tanh((V(CAL, VSS) - 0.5 * supply) / vsmooth));

        I(VOUT, VSS) <+ enabled * (1 - searching) * cload / tau * (V(VOUT, VSS) - target);
        I(VOUT, VSS) <+ (1 - enabled) * goff * V(VOUT, VSS);
        I(VOUT, VSS) <+ gleak * V(VOUT, VSS);
    end
endmodule
