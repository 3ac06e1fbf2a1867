* THEMBS replica_match: the array against eight replicas, small signal at 915 MHz
.include spice/thembs_core.sp
.include spice/thembs_driver.sp
.include spice/thembs_bias.sp

* Both states side by side at code 16, every driver in trickle. The oscillator's
* triangle is absent here, so this is the capacitance that the drivers and wiring add,
* and the osc bench gives what the timed replica reads on top of it.
vsupply vdd 0 {vdd}
iref 0 iref dc 1u
cpad_iref iref 0 1p

* static inverted inputs through kit buffers
rhigh vdd high_pin 1k
rlow low_pin 0 1k
xhigh_buffer high high_pin vdd 0 sg13g2_buf_1
xlow_buffer low low_pin vdd 0 sg13g2_buf_1
xbias iref low iosc pbias nlow nlow_replica phold_replica vdd vdd 0 thembs_bias
riosc vdd iosc 100k

* state 0
xdrive0_base high gate0_base low high iref pbias nlow pbias vdd 0 thembs_driver size={504/504} m_phold=4
xdrive0_trim0 high gate0_trim0 low high iref pbias nlow pbias vdd 0 thembs_driver size={8/504}
xdrive0_trim1 high gate0_trim1 low high iref pbias nlow pbias vdd 0 thembs_driver size={16/504}
xdrive0_trim2 high gate0_trim2 low high iref pbias nlow pbias vdd 0 thembs_driver size={32/504}
xdrive0_trim3 high gate0_trim3 low high iref pbias nlow pbias vdd 0 thembs_driver size={64/504}
xdrive0_trim4 low gate0_trim4 low high iref pbias nlow pbias vdd 0 thembs_driver size={128/504}
xdrive0_rep_base high rep0_base low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={504/4032} l_phold=1u m_phold=2
xdrive0_rep_trim0 high rep0_trim0 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={8/4032} l_phold=16u
xdrive0_rep_trim1 high rep0_trim1 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={16/4032} l_phold=8u
xdrive0_rep_trim2 high rep0_trim2 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={32/4032} l_phold=4u
xdrive0_rep_trim3 high rep0_trim3 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={64/4032} l_phold=2u
xdrive0_rep_trim4 low rep0_trim4 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={128/4032} l_phold=1u
xcore0 rf0 replica0 ref0_0 ref1_0 gate0_base gate0_trim0 gate0_trim1 gate0_trim2 gate0_trim3 gate0_trim4
+ rep0_base rep0_trim0 rep0_trim1 rep0_trim2 rep0_trim3 rep0_trim4 0 thembs_core
vrf0 rf0 0 dc 0 ac 1
vreplica0 replica0 0 dc 0 ac 1
rref0_0 ref0_0 0 1g
rref1_0 ref1_0 0 1g
* core wiring, estimate
* The core's schematic holds devices only, for lvs. These are the estimates that its
* sizes were made with. The drawn core carries far more (design notes, Core layout),
* and these lines go when the extracted core replaces the schematic.
cwire_gate0_base gate0_base 0 25.2f $ 0.05 fF per unit
cwire_gate0_trim0 gate0_trim0 0 0.4f
cwire_gate0_trim1 gate0_trim1 0 0.8f
cwire_gate0_trim2 gate0_trim2 0 1.6f
cwire_gate0_trim3 gate0_trim3 0 3.2f
cwire_gate0_trim4 gate0_trim4 0 6.4f
cwire_rf0 rf0 0 21.8f $ sets the mean at code 16
cwire_rep0_base rep0_base 0 3.15f $ one eighth of the array's
cwire_rep0_trim0 rep0_trim0 0 0.05f
cwire_rep0_trim1 rep0_trim1 0 0.1f
cwire_rep0_trim2 rep0_trim2 0 0.2f
cwire_rep0_trim3 rep0_trim3 0 0.4f
cwire_rep0_trim4 rep0_trim4 0 0.8f
cwire_replica0 replica0 0 2f $ equal on the replica and both references
cwire_ref0_0 ref0_0 0 2f
cwire_ref1_0 ref1_0 0 2f

* state 1
xdrive1_base low gate1_base low high iref pbias nlow pbias vdd 0 thembs_driver size={504/504} m_phold=4
xdrive1_trim0 high gate1_trim0 low high iref pbias nlow pbias vdd 0 thembs_driver size={8/504}
xdrive1_trim1 high gate1_trim1 low high iref pbias nlow pbias vdd 0 thembs_driver size={16/504}
xdrive1_trim2 high gate1_trim2 low high iref pbias nlow pbias vdd 0 thembs_driver size={32/504}
xdrive1_trim3 high gate1_trim3 low high iref pbias nlow pbias vdd 0 thembs_driver size={64/504}
xdrive1_trim4 low gate1_trim4 low high iref pbias nlow pbias vdd 0 thembs_driver size={128/504}
xdrive1_rep_base low rep1_base low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={504/4032} l_phold=1u m_phold=2
xdrive1_rep_trim0 high rep1_trim0 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={8/4032} l_phold=16u
xdrive1_rep_trim1 high rep1_trim1 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={16/4032} l_phold=8u
xdrive1_rep_trim2 high rep1_trim2 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={32/4032} l_phold=4u
xdrive1_rep_trim3 high rep1_trim3 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={64/4032} l_phold=2u
xdrive1_rep_trim4 low rep1_trim4 low high iref pbias nlow_replica phold_replica vdd 0 thembs_driver size={128/4032} l_phold=1u
xcore1 rf1 replica1 ref0_1 ref1_1 gate1_base gate1_trim0 gate1_trim1 gate1_trim2 gate1_trim3 gate1_trim4
+ rep1_base rep1_trim0 rep1_trim1 rep1_trim2 rep1_trim3 rep1_trim4 0 thembs_core
vrf1 rf1 0 dc 0 ac 1
vreplica1 replica1 0 dc 0 ac 1
rref0_1 ref0_1 0 1g
rref1_1 ref1_1 0 1g
* core wiring, estimate
cwire_gate1_base gate1_base 0 25.2f $ 0.05 fF per unit
cwire_gate1_trim0 gate1_trim0 0 0.4f
cwire_gate1_trim1 gate1_trim1 0 0.8f
cwire_gate1_trim2 gate1_trim2 0 1.6f
cwire_gate1_trim3 gate1_trim3 0 3.2f
cwire_gate1_trim4 gate1_trim4 0 6.4f
cwire_rf1 rf1 0 21.8f $ sets the mean at code 16
cwire_rep1_base rep1_base 0 3.15f $ one eighth of the array's
cwire_rep1_trim0 rep1_trim0 0 0.05f
cwire_rep1_trim1 rep1_trim1 0 0.1f
cwire_rep1_trim2 rep1_trim2 0 0.2f
cwire_rep1_trim3 rep1_trim3 0 0.4f
cwire_rep1_trim4 rep1_trim4 0 0.8f
cwire_replica1 replica1 0 2f $ equal on the replica and both references
cwire_ref0_1 ref0_1 0 2f
cwire_ref1_1 ref1_1 0 2f

.control
ac lin 1 915meg 915meg
let array0_ff = 1e15 / (2 * pi * 915e6 * imag(1 / i(vrf0)))
let replica0_ff = 8e15 / (2 * pi * 915e6 * imag(1 / i(vreplica0)))
let excess0_ff = replica0_ff - array0_ff
let array1_ff = 1e15 / (2 * pi * 915e6 * imag(1 / i(vrf1)))
let replica1_ff = 8e15 / (2 * pi * 915e6 * imag(1 / i(vreplica1)))
let excess1_ff = replica1_ff - array1_ff
* eight replicas against the array, top-plate wiring included on both sides
echo "array0_ff = $&array0_ff"
echo "replica0_ff = $&replica0_ff"
echo "excess0_ff = $&excess0_ff"
echo "array1_ff = $&array1_ff"
echo "replica1_ff = $&replica1_ff"
echo "excess1_ff = $&excess1_ff"
.endc
.end
