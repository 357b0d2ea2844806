`include "disciplines.vams"
`include "constants.vams"

// Ladder segment k of 2^k units, shorted where bit k of the shorted-unit count is set
`define SEGMENT(k, error, shorted) (ru*(1 << k)*(1 + error)*((((shorted) >> k) % 2) ? rho : 1.0))

module anntrim(inp, inn, out, avdd, vss);
    inout inp, inn, out, avdd, vss;
    electrical inp, inn, out, avdd, vss;
    electrical x;

    // TRIM CODE
    (*type="instance"*) parameter integer code = 0 from [-31:31];

    // FROM THE BLOCK SIMULATIONS
    parameter real iogm = 43e-3 from (0:inf);     // pair I/gm at tref (V)
    parameter real tref = 300.15 from (0:inf);    // temperature of the block simulations (K)
    parameter real rb = 50.4e3 from (0:inf);      // fixed part of each load (ohm)
    parameter real ru = 301 from (0:inf);         // ladder unit (ohm)
    parameter real rho = 0.035 from [0:1);        // fraction of its value that a shorted segment keeps
    parameter real a1 = 14 from (0:inf);          // first-stage gain
    parameter real a0 = 1e5 from (0:inf);         // DC gain
    parameter real fp = 10 from (0:inf);          // dominant pole (Hz)

    // MISMATCH AND SYSTEMATIC OFFSETS
    // One model card is one part, so these are model parameters like the ones above.
    parameter real dvt = 0;                       // pair threshold difference (V)
    parameter real db = 0;                        // (Rb right - Rb left)/Rb
    parameter real el0 = 0, el1 = 0, el2 = 0, el3 = 0, el4 = 0, el5 = 0;   // left segments, relative
    parameter real er0 = 0, er1 = 0, er2 = 0, er3 = 0, er4 = 0, er5 = 0;   // right segments, relative
    parameter real vos2 = 0;                      // stage-2 offset at its own inputs (V)

    real rleft, rright, iogm_t, vos;
    integer shorted_left, shorted_right;

    analog begin
        // LOADS
        // The left ladder keeps 31 - c units and the right one 31 + c, out of 63.
        shorted_left = 32 + code;
        shorted_right = 32 - code;
        rleft = rb*(1 - db/2)
            + `SEGMENT(0, el0, shorted_left) + `SEGMENT(1, el1, shorted_left)
            + `SEGMENT(2, el2, shorted_left) + `SEGMENT(3, el3, shorted_left)
            + `SEGMENT(4, el4, shorted_left) + `SEGMENT(5, el5, shorted_left);
        rright = rb*(1 + db/2)
            + `SEGMENT(0, er0, shorted_right) + `SEGMENT(1, er1, shorted_right)
            + `SEGMENT(2, er2, shorted_right) + `SEGMENT(3, er3, shorted_right)
            + `SEGMENT(4, er4, shorted_right) + `SEGMENT(5, er5, shorted_right);

        // INPUT OFFSET
        // I/gm is n kT/q in weak inversion, so it scales with absolute temperature. With
        // matched loads and segments, ln(rright/rleft) = 2 atanh(c ru (1 - rho)/r0).
        iogm_t = iogm*$temperature/tref;
        vos = dvt + iogm_t*ln(rright/rleft) + vos2/a1;

        // GAIN AND DOMINANT POLE
        I(x) <+ V(x) - a0*(V(inp) - V(inn) + vos);
        I(x) <+ ddt(V(x))/(2*`M_PI*fp);
        V(out) <+ (V(avdd) + V(vss))/2 + V(x);
    end
endmodule
