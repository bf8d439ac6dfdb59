// ============================================================================
// refbuf.va -- reference buffer model, one buffer per instance
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module refbuf(vdda, vss, vin, out);
    inout vdda, vss, vin, out;
    electrical vdda, vss, vin, out;
    electrical loop, gate;

    // ------------------------------------------------------------------------
    // Parameters, taken at code 128 with no load
    // ------------------------------------------------------------------------
    // output follower and its sink
    (* type="instance" *) parameter real sink   = 4.0e-3 from (0:inf);
    (* type="instance" *) parameter real gm     = 32e-3  from (0:inf);
    (* type="instance" *) parameter real gmb    = 6e-3   from [0:inf);

    // trim: output shift per unit of ln W, and the width against code 128
    (* type="instance" *) parameter real weight = 0.1    from [0:inf);
    (* type="instance" *) parameter real width  = 1.0    from (0:inf);

    // loop through the replica, and the output against the input that it holds
    (* type="instance" *) parameter real gain   = 1e3    from (1:inf);
    (* type="instance" *) parameter real ugb    = 10e6   from (0:inf);
    (* type="instance" *) parameter real offset = 0.0;

    // gate driver, gate and output capacitors
    (* type="instance" *) parameter real gdrive = 10e-3  from (0:inf);
    (* type="instance" *) parameter real cgate  = 0.0    from [0:inf);
    (* type="instance" *) parameter real cgs    = 0.0    from [0:inf);
    (* type="instance" *) parameter real cout   = 20e-12 from (0:inf);

    real slope, gms, ratio, level, spec, overdrive, pole;
    real replica, target, channel, sheet;
    integer step;

    analog begin
        // ------------------------------------------------------------------------
        // Follower law
        // ------------------------------------------------------------------------
        // EKV forward current, I = spec*F^2 with F = ln(1 + exp(u)) and
        // u = (Vg/slope - Vs)/(2 Vt). The sink current and gm + gmb fix the
        // inversion level F0 through I/((gm + gmb) Vt) = F0/(1 - exp(-F0)).
        gms   = gm + gmb;
        slope = gms/gm;
        ratio = max(sink/(gms*$vt), 1.01);

        // Newton from above, where the residual is convex and falls monotonically
        level = ratio;
        for (step = 0; step < 30; step = step + 1)
            level = level - (level - ratio*(1 - exp(-level)))/(1 - ratio*exp(-level));
        spec      = sink/(level*level);
        overdrive = 2*$vt*ln(exp(level) - 1);

        // ------------------------------------------------------------------------
        // Loop
        // ------------------------------------------------------------------------
        // The replica runs at the follower's density, so its source sits one
        // overdrive below gate/slope. The loop gain is gain/(1 + s/pole), and
        // the amplifier holds the replica at vin + offset.
        replica = V(gate, vss)/slope - overdrive;
        target  = slope*(V(vin, vss) + offset + overdrive) + slope*gain*(V(vin, vss) + offset - replica);
        pole    = `M_TWO_PI*ugb/gain;
        I(loop, vss) <+ V(loop, vss) - target;
        I(loop, vss) <+ ddt(V(loop, vss))/pole;

        // gate driver
        I(vss, gate) <+ gdrive*(V(loop, vss) - V(gate, vss));
        I(gate, vss) <+ ddt(cgate*V(gate, vss));
        I(gate, out) <+ ddt(cgs*V(gate, out));

        // ------------------------------------------------------------------------
        // Output follower, sink and decoupling
        // ------------------------------------------------------------------------
        // A wider follower holds the same current at a source higher by
        // weight*ln(width).
        channel = (V(gate, vss)/slope - V(out, vss) + weight*ln(width))/(2*$vt);
        if (channel > 40)
            sheet = channel;
        else
            sheet = ln(1 + exp(channel));
        I(vdda, out) <+ spec*sheet*sheet;
        I(out, vss)  <+ sink;
        I(out, vss)  <+ ddt(cout*V(out, vss));
    end
endmodule
