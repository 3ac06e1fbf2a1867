`timescale 1ns / 1fs

// Behavioural branch and oscillator for the logic bench. The branch follows the
// Verilog-A model of the port impedance, with C0 and C1 linear in the parked
// units under the same parameter names. The replica is one eighth of the branch,
// and every load the oscillator times adds the same wiring. Its period is
// proportional to that capacitance plus a delay that does not scale with the load.
//
// Each corner's values are fitted to the oscillator bench's periods and counts
// per LSB in the design notes (Oscillator), with C_ref0 = 71.17 fF and C_ref1 =
// 108.20 fF (Reflection against the code) and the 5 fF load wiring estimate
// (Oscillator). The reference pair gives ns_per_ff and delay_ns, and the
// replica's periods at code 16 give C0(16) and C1(16). The slope is set so that
// the count sum of both states falls by the counts per LSB from code 16 to code
// 17. It comes out 1.4 to 1.6 times the eight units of c1 - c0 that the unit's
// C-V gives at 915 MHz (Unit characterisation), so these values describe the
// replica as the oscillator sees it, not the branch at rf. The table below is
// the only place that holds them.
module thembs_branch_model #(
    parameter int corner = 0,  // 0 tt, 1 slow, 2 fast
    // branch capacitance in F, per state, linear in the code, and the oscillator
    //                                slow              fast              tt
    parameter real c0_zero   = corner == 1 ? 459.29e-15 : corner == 2 ? 510.65e-15 : 480.88e-15,
    parameter real c0_slope  = corner == 1 ?  7.175e-15 : corner == 2 ?  6.768e-15 :  6.670e-15,
    parameter real c1_zero   = corner == 1 ? 734.21e-15 : corner == 2 ? 783.92e-15 : 761.62e-15,
    parameter real c1_slope  = corner == 1 ?  7.175e-15 : corner == 2 ?  6.768e-15 :  6.670e-15,
    parameter real ns_per_ff = corner == 1 ?    0.13503 : corner == 2 ?    0.06616 :    0.08777,
    parameter real delay_ns  = corner == 1 ?      5.015 : corner == 2 ?      3.310 :      4.175,
    // references and load wiring, bench only
    parameter real wiring = 5.0e-15,
    parameter real c_ref0 = 71.17e-15,
    parameter real c_ref1 = 108.20e-15
) ();

  initial if (corner < 0 || corner > 2) $fatal(1, "no corner %0d", corner);

  function automatic real branch(input real code, input int state);
    return state != 0 ? c1_zero + c1_slope * code : c0_zero + c0_slope * code;
  endfunction

  function automatic real period_of(input real capacitance);
    return ns_per_ff * (capacitance + wiring) * 1.0e15 + delay_ns;
  endfunction

  // replica at any code, a fractional one included
  function automatic real replica_period_ns(input real code, input int state);
    return period_of(branch(code, state) / 8.0);
  endfunction

  function automatic real reference_period_ns(input int state);
    return period_of(state != 0 ? c_ref1 : c_ref0);
  endfunction

endmodule
