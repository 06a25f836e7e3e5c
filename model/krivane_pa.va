// ============================================================================
// krivane_pa.va  two-stage behavioural model of the krivane PA
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module krivane_pa(in_p, in_n, out_p, out_n);
    inout in_p, in_n, out_p, out_n;
    electrical in_p, in_n, out_p, out_n;

    // resonator states: voltage and normalised inductor current of each tank
    electrical xa, ia, xb, ib, xc, ic;

    // interstage, the voltage at the output-stage bases
    electrical mid;

    // ------------------------------------------------------------------------
    // Stage 1: X1, driver and X2
    // ------------------------------------------------------------------------
    parameter real rin1  = 100     from (0:inf);
    parameter real gain1 = 10      from (0:inf);
    parameter real fa    = 80e9    from (0:inf);
    parameter real qa    = 1.5     from (0:inf);
    parameter real fb    = 46e9    from (0:inf);
    parameter real qb    = 1.5     from (0:inf);
    parameter real vsat1 = 1       from (0:inf);
    parameter real p1    = 2       from [0.5:20];
    parameter real rout1 = 100     from (0:inf);

    // ------------------------------------------------------------------------
    // Stage 2: output core and X3
    // ------------------------------------------------------------------------
    parameter real rin2  = 100     from (0:inf);
    parameter real gain2 = 3       from (0:inf);
    parameter real fc    = 70e9    from (0:inf);
    parameter real qc    = 1.5     from (0:inf);
    parameter real vsat2 = 1       from (0:inf);
    parameter real p2    = 2       from [0.5:20];
    parameter real rout2 = 100     from (0:inf);

    // leak on each tank's current state, so the operating point is regular
    parameter real gleak = 1e-9    from [0:inf);

    real vin, u1, r1, vmid, u2, r2;

    analog function real rapp;
        input x, vsat, p;
        real x, vsat, p;
        begin
            rapp = x / pow(1 + pow(x * x / (vsat * vsat) + 1e-30, p), 0.5 / p);
        end
    endfunction

    analog begin
        // input resistance, rin1/2 a side to ground
        vin = V(in_p, in_n);
        I(in_p) <+ V(in_p) / (rin1 / 2);
        I(in_n) <+ V(in_n) / (rin1 / 2);

        // X1 tank: unit peak at fa, Q of qa
        I(xa) <+ V(xa) + qa / (`M_TWO_PI * fa) * ddt(V(xa)) + V(ia) - vin;
        I(ia) <+ ddt(V(ia)) / (`M_TWO_PI * fa * qa) + gleak * V(ia) - V(xa);

        // driver gain and compression
        u1 = gain1 * V(xa);
        r1 = rapp(u1, vsat1, p1);

        // X2 tank
        I(xb) <+ V(xb) + qb / (`M_TWO_PI * fb) * ddt(V(xb)) + V(ib) - r1;
        I(ib) <+ ddt(V(ib)) / (`M_TWO_PI * fb * qb) + gleak * V(ib) - V(xb);

        // driver output resistance into the output-stage input resistance
        I(mid) <+ (V(mid) - V(xb)) / rout1 + V(mid) / rin2;
        vmid = V(mid);

        // output gain and compression
        u2 = gain2 * vmid;
        r2 = rapp(u2, vsat2, p2);

        // X3 tank
        I(xc) <+ V(xc) + qc / (`M_TWO_PI * fc) * ddt(V(xc)) + V(ic) - r2;
        I(ic) <+ ddt(V(ic)) / (`M_TWO_PI * fc * qc) + gleak * V(ic) - V(xc);

        // differential Thevenin output, rout2/2 a side
        I(out_p) <+ (V(out_p) - V(xc) / 2) / (rout2 / 2);
        I(out_n) <+ (V(out_n) + V(xc) / 2) / (rout2 / 2);
    end
endmodule
