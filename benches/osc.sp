* THEMBS oscillator: start-up and the period of each load, replica at code 16
.include spice/thembs_bias.sp
.include spice/thembs_osc.sp
.include spice/thembs_driver.sp
.include spice/thembs_core.sp

* The oscillator has its own supply source so that its idle current can be read alone.
vsupply vdd 0 {vdd}
voscillator vdd_osc 0 {vdd}
iref vdd iref 1u

* enable at 250 ns with C_ref0, then C_ref1, the replica in state 0 and state 1, and sel 11
* Boost gives the replica drivers their edge current while the replica settles, before
* enable and in the first 100 ns of each replica window, and is low while a load is timed.
venable enable_source 0 pwl(0 0 250n 0 251n {vdd})
vboost boost_source 0 pwl(0 {vdd} 150n {vdd} 151n 0 1050n 0 1051n {vdd} 1150n {vdd} 1151n 0
+ 1400n 0 1401n {vdd} 1500n {vdd} 1501n 0)
vstate state_source 0 pwl(0 0 1400n 0 1401n {vdd})
vsel0 sel0_source 0 pwl(0 {vdd} 800n {vdd} 801n 0 1750n 0 1751n {vdd})
vsel1 sel1_source 0 pwl(0 0 800n 0 801n {vdd} 1050n {vdd} 1051n 0 1750n 0 1751n {vdd})
renable enable_source enable_pin 1k
rboost boost_source boost_pin 1k
rstate state_source state_pin 1k
rsel0 sel0_source sel0_pin 1k
rsel1 sel1_source sel1_pin 1k
xenable_buffer osc_en enable_pin vdd 0 sg13g2_buf_1
xboost_buffer boost boost_pin vdd 0 sg13g2_buf_1
xboost_invert boost_b boost vdd 0 sg13g2_inv_1
xstate_buffer state state_pin vdd 0 sg13g2_buf_1
xsel0_buffer sel0 sel0_pin vdd 0 sg13g2_buf_1
xsel1_buffer sel1 sel1_pin vdd 0 sg13g2_buf_1

* code 16
rhigh vdd high_pin 1k
rlow low_pin 0 1k
xhigh_buffer high high_pin vdd 0 sg13g2_buf_1
xlow_buffer low low_pin vdd 0 sg13g2_buf_1

xbias iref osc_en iosc pbias vdd 0 thembs_bias
xosc replica ref0 ref1 osc_en sel0 sel1 iosc osc_clk vdd_osc 0 thembs_osc
xclock_load clock_out osc_clk vdd 0 sg13g2_buf_1

* replica drivers, one eighth of each array group's
xdrive_rep_base state rep_base boost boost_b iref pbias vdd 0 thembs_driver size={63/504}
xdrive_rep_trim0 low rep_trim0 boost boost_b iref pbias vdd 0 thembs_driver size={1/504}
xdrive_rep_trim1 low rep_trim1 boost boost_b iref pbias vdd 0 thembs_driver size={2/504}
xdrive_rep_trim2 low rep_trim2 boost boost_b iref pbias vdd 0 thembs_driver size={4/504}
xdrive_rep_trim3 low rep_trim3 boost boost_b iref pbias vdd 0 thembs_driver size={8/504}
xdrive_rep_trim4 high rep_trim4 boost boost_b iref pbias vdd 0 thembs_driver size={16/504}

* array parked at vss and rf on the rectifier resistor; neither is timed here
xcore rf replica ref0 ref1 0 0 0 0 0 0
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 0 thembs_core
rrectifier rf 0 50

.control
save v(osc_en) v(osc_clk) v(rep_base) i(voscillator)
tran 0.1n 2000n
let half = 0.5*maximum(v(osc_clk))

* idle current with osc_en low
meas tran idle_current avg i(voscillator) from=200n to=245n
let idle_na = -idle_current*1e9

* start-up on C_ref0: every period from enable against the settled one; start_ns is the
* end of the first period from which on every period stays within 2%
meas tran enable_time when v(osc_en)=$&half rise=1
meas tran settled_first when v(osc_clk)=$&half rise=1 td=600n
meas tran settled_last when v(osc_clk)=$&half rise=11 td=600n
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

* settled periods, ten cycles each near the end of every window
meas tran ref0_first when v(osc_clk)=$&half rise=1 td=600n
meas tran ref0_last when v(osc_clk)=$&half rise=11 td=600n
meas tran ref1_first when v(osc_clk)=$&half rise=1 td=860n
meas tran ref1_last when v(osc_clk)=$&half rise=11 td=860n
meas tran rep0_first when v(osc_clk)=$&half rise=1 td=1200n
meas tran rep0_last when v(osc_clk)=$&half rise=11 td=1200n
meas tran rep1_first when v(osc_clk)=$&half rise=1 td=1550n
meas tran rep1_last when v(osc_clk)=$&half rise=11 td=1550n
meas tran sel11_first when v(osc_clk)=$&half rise=1 td=1810n
meas tran sel11_last when v(osc_clk)=$&half rise=11 td=1810n
let period_rep0_ns = (rep0_last - rep0_first)*1e8
let period_rep1_ns = (rep1_last - rep1_first)*1e8
let period_ref0_ns = (ref0_last - ref0_first)*1e8
let period_ref1_ns = (ref1_last - ref1_first)*1e8
let period_sel11_ns = (sel11_last - sel11_first)*1e8
let longest = max(max(period_rep0_ns, period_rep1_ns), max(period_ref0_ns, period_ref1_ns))
let freq_mhz = 1000/longest

* replica gate ripple while timed, state 0 and state 1
meas tran ripple0 pp v(rep_base) from=1200n to=1400n
meas tran ripple1 pp v(rep_base) from=1550n to=1750n
let rep_gate_ripple_mv = max(ripple0, ripple1)*1000
meas tran rep_gate_low_v avg v(rep_base) from=1350n to=1400n
meas tran rep_gate_high_v avg v(rep_base) from=1700n to=1750n

echo "start_ns = $&start_ns"
echo "period_rep0_ns = $&period_rep0_ns"
echo "period_rep1_ns = $&period_rep1_ns"
echo "period_ref0_ns = $&period_ref0_ns"
echo "period_ref1_ns = $&period_ref1_ns"
echo "period_sel11_ns = $&period_sel11_ns"
echo "freq_mhz = $&freq_mhz"
echo "rep_gate_ripple_mv = $&rep_gate_ripple_mv"
echo "idle_na = $&idle_na"
.endc
.end
