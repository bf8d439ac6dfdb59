// ============================================================================
// refbuf.va -- reference buffer model, one buffer per instance
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

module refbuf(vdda, vss, vin, out);
    inout vdda, vss, vin, out;
    electrical vdda, vss, vin, out;
    electrical loop, gate, rep;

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

    // share of each gate move that the gate driver's gate-source capacitor
    // puts on the amplifier output
    (* type="instance" *) parameter real share  = 0.1    from [0:1);

    // replica at its share of the follower's width and current, its source
    // capacitor, and its couplings from the output and the gate
    (* type="instance" *) parameter real scale   = 0.125  from (0:1);
    (* type="instance" *) parameter real crep    = 1e-12  from [0:inf);
    (* type="instance" *) parameter real ccouple = 0.0    from [0:inf);
    (* type="instance" *) parameter real cgsrep  = 0.0    from [0:inf);

    // gate driver, gate and output capacitors
    (* type="instance" *) parameter real gdrive = 10e-3  from (0:inf);
    (* type="instance" *) parameter real cgate  = 0.0    from [0:inf);
    (* type="instance" *) parameter real cgs    = 0.0    from [0:inf);
    (* type="instance" *) parameter real cout   = 20e-12 from (0:inf);

    real slope, gms, ratio, level, spec, overdrive;
    real transfer, rest, channel;
    real node;
    integer step;

    // ln(1 + exp(x)), the EKV interpolation from weak to strong inversion
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        // ------------------------------------------------------------------------
        // Follower law
        // ------------------------------------------------------------------------
        // EKV forward current, I = spec*F^2 with F = ln(1 + exp(u)) and
        // u = (Vg/slope - Vs)/(2 Vt). The sink current and gm + gmb fix the
        // inversion level F0 through I/((gm + gmb) Vt) = F0/(1 - exp(-F0)).
        node  = 1e-12;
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
        // The amplifier is a transconductor into the loop node, sized so that
        // the loop gain crosses unity at ugb and settles at gain, and it holds
        // the replica at vin + offset. The node's capacitor only scales the
        // transconductor and is not a circuit value.
        transfer = `M_TWO_PI*ugb*slope*node;
        rest     = slope*(V(vin, vss) + offset + overdrive);
        I(vss, loop) <+ transfer*(V(vin, vss) + offset - V(rep, vss));
        I(loop, vss) <+ transfer/(slope*gain)*(V(loop, vss) - rest);
        I(loop, vss) <+ ddt(node*(V(loop, vss) - share*V(gate, vss)));

        // replica follower, at the output follower's density
        channel = (V(gate, vss)/slope - V(rep, vss))/(2*$vt);
        I(vdda, rep) <+ scale*spec*softplus(channel)**2;
        I(rep, vss)  <+ scale*sink;
        I(rep, vss)  <+ ddt(crep*V(rep, vss));
        I(out, rep)  <+ ddt(ccouple*V(out, rep));
        I(gate, rep) <+ ddt(cgsrep*V(gate, rep));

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
        I(vdda, out) <+ spec*softplus(channel)**2;
        I(out, vss)  <+ sink;
        I(out, vss)  <+ ddt(cout*V(out, vss));
    end
endmodule
