* THEMBS oscillator timing: the period of each load, the fixed share and the replica gate
* while timed. The start-up is in osc.sp.
.include spice/thembs_bias.sp
.include spice/thembs_osc.sp
.include spice/thembs_driver.sp
.include spice/thembs_core.sp

* oscillator supply, as in osc.sp
vsupply vdd 0 {vdd}
voscillator vdd_osc 0 {vdd}
iref vdd iref 1u
cpad_iref iref 0 1p

* enable at 250 ns with C_ref0, then C_ref1, and the replica at code 16 in state 0 and
* state 1
* Boost gives the replica drivers their edge current while the replica settles, before
* enable and in the first 100 ns of each replica window, and is low while a load is timed.
venable enable_source 0 pwl(0 0 250n 0 251n {vdd})
vboost boost_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0
+ 3300n 0 3301n {vdd} 3400n {vdd} 3401n 0)
vstate state_source 0 pwl(0 0 3300n 0 3301n {vdd})
vsel0 sel0_source 0 pwl(0 {vdd} 1300n {vdd} 1301n 0)
vsel1 sel1_source 0 pwl(0 0 1300n 0 1301n {vdd} 2300n {vdd} 2301n 0)
renable enable_source enable_pin 1k
rboost boost_source boost_pin 1k
rstate state_source state_pin 1k
rsel0 sel0_source sel0_pin 1k
rsel1 sel1_source sel1_pin 1k
xenable_buffer osc_en enable_pin vdd 0 sg13g2_buf_1
xboost_buffer boost boost_pin vdd 0 sg13g2_buf_1
xboost_invert boost_b boost vdd 0 sg13g2_inv_1
xstate_buffer state state_pin vdd 0 sg13g2_buf_1
xstate_invert state_b state vdd 0 sg13g2_inv_2
xsel0_buffer sel0 sel0_pin vdd 0 sg13g2_buf_1
xsel1_buffer sel1 sel1_pin vdd 0 sg13g2_buf_1

* code 16
rhigh vdd high_pin 1k
rlow low_pin 0 1k
xhigh_buffer high high_pin vdd 0 sg13g2_buf_1
xlow_buffer low low_pin vdd 0 sg13g2_buf_1

xbias iref osc_en iosc pbias nlow nlow_replica phold_replica vdd vdd 0 thembs_bias
xosc replica ref0 ref1 osc_en sel0 sel1 iosc osc_clk vdd_osc 0 thembs_osc
xclock_load clock_out osc_clk vdd 0 sg13g2_buf_1

* replica drivers, one eighth of each array group's
xdrive_rep_base state_b rep_base boost boost_b iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={63/504} l_phold=1u m_phold=2
xdrive_rep_trim0 high rep_trim0 boost boost_b iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={1/504} l_phold=16u
xdrive_rep_trim1 high rep_trim1 boost boost_b iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={2/504} l_phold=8u
xdrive_rep_trim2 high rep_trim2 boost boost_b iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={4/504} l_phold=4u
xdrive_rep_trim3 high rep_trim3 boost boost_b iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={8/504} l_phold=2u
xdrive_rep_trim4 low rep_trim4 boost boost_b iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={16/504} l_phold=1u

* array parked at vss and rf on the rectifier resistor; neither is timed here
xcore rf replica ref0 ref1 0 0 0 0 0 0
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 0 thembs_core
* core wiring, estimate, replica side
* The core's schematic holds devices only, for lvs. These are the estimates that its
* sizes were made with. The drawn core carries far more (design notes, Core layout),
* and these lines go when the extracted core replaces the schematic.
cwire_rep_base rep_base 0 3.15f $ one eighth of the array's
cwire_rep_trim0 rep_trim0 0 0.05f
cwire_rep_trim1 rep_trim1 0 0.1f
cwire_rep_trim2 rep_trim2 0 0.2f
cwire_rep_trim3 rep_trim3 0 0.4f
cwire_rep_trim4 rep_trim4 0 0.8f
cwire_replica replica 0 2f $ equal on the replica and both references
cwire_ref0 ref0 0 2f
cwire_ref1 ref1 0 2f
cwire_rf rf 0 21.8f
rrectifier rf 0 50

* ngspice sets trtol to 1 in the calibrated bench, whose logic is an XSPICE device, and the
* period moves with it, so this deck takes it too.
.option trtol=1

.control
save v(osc_clk) v(rep_base) v(replica) v(xosc.sense) v(xosc.compare)
* The step cap keeps comparator flips out of single long steps (see the design notes).
tran 1n 4300n 0 0.1n
let half = 0.5*maximum(v(osc_clk))

* settled periods, 25 cycles each from 400 ns into every window
meas tran ref0_first when v(osc_clk)=$&half rise=1 td=800n
meas tran ref0_last when v(osc_clk)=$&half rise=26 td=800n
meas tran ref1_first when v(osc_clk)=$&half rise=1 td=1700n
meas tran ref1_last when v(osc_clk)=$&half rise=26 td=1700n
meas tran rep0_first when v(osc_clk)=$&half rise=1 td=2700n
meas tran rep0_last when v(osc_clk)=$&half rise=26 td=2700n
meas tran rep1_first when v(osc_clk)=$&half rise=1 td=3700n
meas tran rep1_last when v(osc_clk)=$&half rise=26 td=3700n
let period_rep0_ns = (rep0_last - rep0_first)*4e7
let period_rep1_ns = (rep1_last - rep1_first)*4e7
let period_ref0_ns = (ref0_last - ref0_first)*4e7
let period_ref1_ns = (ref1_last - ref1_first)*4e7
let longest = max(max(period_rep0_ns, period_rep1_ns), max(period_ref0_ns, period_ref1_ns))
let freq_mhz = 1000/longest

* load-independent share of the C_ref0 period
* A straight line through the two references' periods against their capacitance, the
* core's cap_cmim at its typical value plus the 2 fF core wiring estimate each. The
* oscillator's own capacitance and the comparator's delay both land in the intercept.
let cref0_ff = 72.86 + 2
let cref1_ff = 108.65 + 2
let slope_ns_per_ff = (period_ref1_ns - period_ref0_ns)/(cref1_ff - cref0_ff)
let fixed_ns = period_ref0_ns - slope_ns_per_ff*cref0_ff
let fixed_share_pct = 100*fixed_ns/period_ref0_ns

* replica load swing while timed in state 0, overshoot included
meas tran swing_v pp v(replica) from=2700n to=3300n
let swing_mv = swing_v*1000

* comparator thresholds on the C_ref1 ramp, the slowest of the bench
* Sense is read where compare has moved a tenth of the supply, the onset of the Schmitt
* trigger's flip. Later in the flip its output kicks sense back through the sense gate.
let high_level = 0.9*maximum(v(osc_clk))
let low_level = 0.1*maximum(v(osc_clk))
meas tran threshold_high_v find v(xosc.sense) when v(xosc.compare)=$&high_level fall=5 td=1700n
meas tran threshold_low_v find v(xosc.sense) when v(xosc.compare)=$&low_level rise=5 td=1700n
let threshold_high_mv = threshold_high_v*1000
let threshold_low_mv = threshold_low_v*1000
let hysteresis_mv = threshold_high_mv - threshold_low_mv

* replica gate ripple while timed, state 0 and state 1
meas tran ripple0 pp v(rep_base) from=2700n to=3300n
meas tran ripple1 pp v(rep_base) from=3700n to=4300n
let rep_gate_ripple_mv = ripple0*1000
let rep_gate_ripple1_mv = ripple1*1000
meas tran rep_gate_low_v avg v(rep_base) from=3200n to=3300n
meas tran rep_gate_high_v avg v(rep_base) from=4200n to=4300n
let rep_gate_low_mv = rep_gate_low_v*1000

echo "period_rep0_ns = $&period_rep0_ns"
echo "period_rep1_ns = $&period_rep1_ns"
echo "period_ref0_ns = $&period_ref0_ns"
echo "period_ref1_ns = $&period_ref1_ns"
echo "freq_mhz = $&freq_mhz"
echo "fixed_share_pct = $&fixed_share_pct"
echo "fixed_ns = $&fixed_ns"
echo "slope_ns_per_ff = $&slope_ns_per_ff"
echo "swing_mv = $&swing_mv"
echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_low_mv = $&threshold_low_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rep_gate_low_mv = $&rep_gate_low_mv"
echo "rep_gate_ripple_mv = $&rep_gate_ripple_mv"
echo "rep_gate_ripple1_mv = $&rep_gate_ripple1_mv"
.endc
.end
