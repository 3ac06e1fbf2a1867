* THEMBS oscillator: start-up on C_ref0 and the idle current
* The period of each load, the fixed share and the replica gate while timed are in
* osc_timing.sp, which runs outside CI.
.include spice/thembs_bias.sp
.include spice/thembs_osc.sp
.include spice/thembs_driver.sp
.include spice/thembs_core.sp

* The oscillator has its own supply source so that its idle current can be read alone.
vsupply vdd 0 {vdd}
voscillator vdd_osc 0 {vdd}
iref vdd iref 1u
cpad_iref iref 0 1p

* enable at 250 ns with C_ref0, the replica at code 16 in state 0 and its drivers boosted
* before enable, as in osc_timing.sp
venable enable_source 0 pwl(0 0 250n 0 251n {vdd})
vboost boost_source 0 pwl(0 {vdd} 150n {vdd} 151n 0)
vstate state_source 0 dc 0
vsel0 sel0_source 0 dc {vdd}
vsel1 sel1_source 0 dc 0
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
save v(osc_en) v(osc_clk) i(voscillator)
* The step cap keeps comparator flips out of single long steps (see the design notes).
tran 1n 1100n 0 0.1n
let half = 0.5*maximum(v(osc_clk))

* idle current with osc_en low
meas tran idle_current avg i(voscillator) from=200n to=245n
let idle_na = -idle_current*1e9

* start-up on C_ref0: every period from enable against the settled one; start_ns is the
* end of the first period from which on every period stays within 2%
meas tran enable_time when v(osc_en)=$&half rise=1
meas tran settled_first when v(osc_clk)=$&half rise=1 td=800n
meas tran settled_last when v(osc_clk)=$&half rise=11 td=800n
let settled = (settled_last - settled_first)/10
let start_ns = -1
let edge = 1
meas tran previous when v(osc_clk)=$&half rise=1 td=$&enable_time
while previous < settled_last
  let edge = edge + 1
  meas tran next when v(osc_clk)=$&half rise=$&edge td=$&enable_time
  if abs((next - previous)/settled - 1) > 0.02
    let start_ns = -1
  else
    if start_ns < 0
      let start_ns = (next - enable_time)*1e9
    end
  end
  let previous = next
end

echo "start_ns = $&start_ns"
echo "idle_na = $&idle_na"
.endc
.end
