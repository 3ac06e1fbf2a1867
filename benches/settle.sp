* THEMBS settle: base driver, core and antenna under a 640 kb/s FM0 stream
.include spice/thembs_core.sp
.include spice/thembs_driver.sp
.include spice/thembs_edge_timer.sp
.include spice/thembs_bias.sp

* KLU solves this deck about three times faster than the default sparse solver
.option klu

vsupply vdd 0 {vdd}
iref vdd iref 1u

* FM0 bits 0 1 0 0 1 1, half-bit 781.25 ns, through 1 kohm into a kit buffer
vfm0 fm0_source 0 pwl(0 0 399.5n 0 400.5n {vdd} 1180.75n {vdd} 1181.75n 0 1962n 0
+ 1963n {vdd} 3524.5n {vdd} 3525.5n 0 4305.75n 0 4306.75n {vdd} 5087n {vdd}
+ 5088n 0 5868.25n 0 5869.25n {vdd} 6649.5n {vdd} 6650.5n 0 8212n 0
+ 8213n {vdd} 9774.5n {vdd} 9775.5n 0)
rfm0 fm0_source fm0_pin 1k
xfm0_buffer data fm0_pin vdd 0 sg13g2_buf_1
xfm0_invert data_b data vdd 0 sg13g2_inv_2

* static inverted inputs for the parked and replica drivers, code 16
rhigh vdd high_pin 1k
rlow low_pin 0 1k
xhigh_buffer high high_pin vdd 0 sg13g2_buf_1
xlow_buffer low low_pin vdd 0 sg13g2_buf_1

* bias, oscillator current off
xbias iref low iosc pbias nlow nlow_replica phold_replica vdd vdd 0 thembs_bias
riosc vdd iosc 100k

* array drivers
xtimer_base data late iref pbias vdd 0 thembs_edge_timer
xdrive_base data_b gate_base late late iref pbias nlow pbias vdd 0 thembs_driver size=1 m_phold=4 $ as in thembs_analog
xdrive_trim0 high gate_trim0 low high iref pbias nlow pbias vdd 0 thembs_driver size={8/504}
xdrive_trim1 high gate_trim1 low high iref pbias nlow pbias vdd 0 thembs_driver size={16/504}
xdrive_trim2 high gate_trim2 low high iref pbias nlow pbias vdd 0 thembs_driver size={32/504}
xdrive_trim3 high gate_trim3 low high iref pbias nlow pbias vdd 0 thembs_driver size={64/504}
xdrive_trim4 low gate_trim4 low high iref pbias nlow pbias vdd 0 thembs_driver size={128/504}

* replica drivers in trickle
xdrive_rep_base high rep_base low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={63/504} l_phold=1u m_phold=2
xdrive_rep_trim0 high rep_trim0 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={1/504} l_phold=16u
xdrive_rep_trim1 high rep_trim1 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={2/504} l_phold=8u
xdrive_rep_trim2 high rep_trim2 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={4/504} l_phold=4u
xdrive_rep_trim3 high rep_trim3 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={8/504} l_phold=2u
xdrive_rep_trim4 low rep_trim4 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={16/504} l_phold=1u

xcore rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 0 thembs_core

* core wiring, estimate
* The core's schematic holds devices only, for lvs. These are the estimates that its
* sizes were made with. The drawn core carries far more (design notes, Core layout),
* and these lines go when the extracted core replaces the schematic.
cwire_gate_base gate_base 0 25.2f $ 0.05 fF per unit
cwire_gate_trim0 gate_trim0 0 0.4f
cwire_gate_trim1 gate_trim1 0 0.8f
cwire_gate_trim2 gate_trim2 0 1.6f
cwire_gate_trim3 gate_trim3 0 3.2f
cwire_gate_trim4 gate_trim4 0 6.4f
cwire_rf rf 0 21.8f $ sets the mean at code 16
cwire_rep_base rep_base 0 3.15f $ one eighth of the array's
cwire_rep_trim0 rep_trim0 0 0.05f
cwire_rep_trim1 rep_trim1 0 0.1f
cwire_rep_trim2 rep_trim2 0 0.2f
cwire_rep_trim3 rep_trim3 0 0.4f
cwire_rep_trim4 rep_trim4 0 0.8f
cwire_replica replica 0 2f $ equal on the replica and both references
cwire_ref0 ref0 0 2f
cwire_ref1 ref1 0 2f

* oscillator side off, its open load gates leave only leakage
rreplica replica 0 1g
rref0 ref0 0 1g
rref1 ref1 0 1g

* bench antenna and rectifier resistor
lantenna rf antenna_coil 43.5n
rcoil antenna_coil antenna_source 6.25
rsource antenna_source rectifier 43.75
rrectifier rectifier 0 50

.control
save v(gate_base) v(vdd)
* Steps are kept at 2 ns or less: with 5 ns steps the MOSCAPs' non-quasi-static model ran
* away at the fast corner.
tran 2n 10556.25n
compose edges values 400n 1181.25n 1962.5n 3525n 4306.25n 5087.5n 5868.75n 6650n 8212.5n 9775n
let stop = 10556.25n

* error 78 ns after each edge, as a share of that edge's step
let worst = 0
let index = 3
while index < length(edges)
  let t_edge = edges[index]
  let t_sample = t_edge + 78n
  let t_before = t_edge - 1n
  if index < length(edges) - 1
    let t_final = edges[index + 1] - 1n
  else
    let t_final = stop - 1n
  end
  meas tran v_before find v(gate_base) at=$&t_before
  meas tran v_sample find v(gate_base) at=$&t_sample
  meas tran v_final find v(gate_base) at=$&t_final
  let error = 100 * abs(v_sample - v_final) / abs(v_final - v_before)
  if error > worst
    let worst = error
  end
  let index = index + 1
end
echo "error_pct = $&worst"

* slew 10 to 90 percent on a late rising and falling edge
let low_level = 0.1 * v(vdd)[0]
let high_level = 0.9 * v(vdd)[0]
meas tran rise_time trig v(gate_base) val=$&low_level rise=5 targ v(gate_base) val=$&high_level rise=5
meas tran fall_time trig v(gate_base) val=$&high_level fall=5 targ v(gate_base) val=$&low_level fall=5
let slew_ns = rise_time * 1e9
if fall_time > rise_time
  let slew_ns = fall_time * 1e9
end
echo "slew_ns = $&slew_ns"
.endc
.end
