// THEMBS branch at rf, the series impedance of the array in each state.
// Z = r + 1/(j w C) per state, with C linear in the trim code because every code step
// parks the same number of units high instead of low. r and C do not depend on frequency,
// so the model holds near the frequency at which it was fitted.

`include "disciplines.vams"

module thembs_branch(rf, vss);
    inout rf, vss;
    electrical rf, vss;
    electrical plate;

    // branch in state 0 and state 1, at code 0 and per code
    parameter real c0_zero = 0.5e-12 from (0:inf);
    parameter real c0_slope = 0.0 from (-inf:inf);
    parameter real c1_zero = 0.8e-12 from (0:inf);
    parameter real c1_slope = 0.0 from (-inf:inf);
    parameter real r0 = 0.0 from [0:inf);
    parameter real r1 = 0.0 from [0:inf);

    // data state and trim code
    (*type="instance"*) parameter integer state = 0 from [0:1];
    (*type="instance"*) parameter real code = 0 from [0:31];

    real c, r;

    analog begin
        if (state == 0) begin
            c = c0_zero + c0_slope * code;
            r = r0;
        end else begin
            c = c1_zero + c1_slope * code;
            r = r1;
        end

        // loss in series with the capacitance
        V(rf, plate) <+ r * I(rf, plate);
        I(plate, vss) <+ c * ddt(V(plate, vss));
    end
endmodule
