* THEMBS analog top level
.subckt thembs_analog rf iref state boost osc_en sel0 sel1 trim0 trim1 trim2 trim3 trim4 cal_fault osc_clk vdd vss

* logic interface, kit cells
xbuffer_state state_buffered state vdd vss sg13g2_buf_1
xbuffer_boost settle boost vdd vss sg13g2_buf_1
xinvert_boost settle_b settle vdd vss sg13g2_inv_1
xbuffer_enable enable osc_en vdd vss sg13g2_buf_1
xbuffer_sel0 select0 sel0 vdd vss sg13g2_buf_1
xbuffer_sel1 select1 sel1 vdd vss sg13g2_buf_1
xbuffer_clock osc_clk osc_raw vdd vss sg13g2_buf_1
xinvert_fault fault_b cal_fault vdd vss sg13g2_inv_1

* driver inputs, one kit inverter per group shared by the array's and the replica's driver
* The output switches' gate capacitance couples a driver's output to its inb, so inb needs a
* low resistance to keep the driver's loss at 915 MHz down.
xinput_base inb_base state_buffered vdd vss sg13g2_inv_2
xinput_replica inb_replica state_buffered enable vdd vss sg13g2_nand2_2
xinput_trim0 inb_trim0 trim0 vdd vss sg13g2_inv_2
xinput_trim1 inb_trim1 trim1 vdd vss sg13g2_inv_2
xinput_trim2 inb_trim2 trim2 vdd vss sg13g2_inv_2
xinput_trim3 inb_trim3 trim3 vdd vss sg13g2_inv_2
xinput_trim4 inb_trim4 trim4 vdd vss sg13g2_inv_2

xbias iref enable iosc pbias nlow nlow_replica phold_replica fault_b vdd vss thembs_bias

* array drivers, sizes in base-group units (504 MOSCAP units)
* Only the base toggles while modulating, so only its driver times its own edge window.
* The trim and replica drivers take the edge current while the sequencer's boost is high,
* which covers the settling cycle after every change of code or state.
xtimer_base state_buffered late iref pbias vdd vss thembs_edge_timer
xdrive_base inb_base gate_base late late iref pbias nlow pbias vdd vss thembs_driver size=1 m_phold=4 $ four holds for 504 units' leakage
xdrive_trim0 inb_trim0 gate_trim0 settle settle_b iref pbias nlow pbias vdd vss thembs_driver size=0.015873
xdrive_trim1 inb_trim1 gate_trim1 settle settle_b iref pbias nlow pbias vdd vss thembs_driver size=0.031746
xdrive_trim2 inb_trim2 gate_trim2 settle settle_b iref pbias nlow pbias vdd vss thembs_driver size=0.063492
xdrive_trim3 inb_trim3 gate_trim3 settle settle_b iref pbias nlow pbias vdd vss thembs_driver size=0.126984
xdrive_trim4 inb_trim4 gate_trim4 settle settle_b iref pbias nlow pbias vdd vss thembs_driver size=0.253968

* replica drivers, one eighth; the replica base toggles only while it is timed
xdrive_rep_base inb_replica rep_base settle settle_b iref pbias nlow_replica phold_replica vdd vss thembs_driver size=0.125 l_phold=1u m_phold=2
xdrive_rep_trim0 inb_trim0 rep_trim0 settle settle_b iref pbias nlow_replica phold_replica vdd vss thembs_driver size=0.001984 l_phold=16u
xdrive_rep_trim1 inb_trim1 rep_trim1 settle settle_b iref pbias nlow_replica phold_replica vdd vss thembs_driver size=0.003968 l_phold=8u
xdrive_rep_trim2 inb_trim2 rep_trim2 settle settle_b iref pbias nlow_replica phold_replica vdd vss thembs_driver size=0.007937 l_phold=4u
xdrive_rep_trim3 inb_trim3 rep_trim3 settle settle_b iref pbias nlow_replica phold_replica vdd vss thembs_driver size=0.015873 l_phold=2u
xdrive_rep_trim4 inb_trim4 rep_trim4 settle settle_b iref pbias nlow_replica phold_replica vdd vss thembs_driver size=0.031746 l_phold=1u

xcore rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 vss thembs_core

* core wiring, estimate
* The core's schematic holds devices only, for lvs. These are the estimates that its
* sizes were made with. The drawn core carries far more (design notes, Core layout),
* and these lines go when the extracted core replaces the schematic.
cwire_gate_base gate_base vss 25.2f $ 0.05 fF per unit
cwire_gate_trim0 gate_trim0 vss 0.4f
cwire_gate_trim1 gate_trim1 vss 0.8f
cwire_gate_trim2 gate_trim2 vss 1.6f
cwire_gate_trim3 gate_trim3 vss 3.2f
cwire_gate_trim4 gate_trim4 vss 6.4f
cwire_rf rf vss 21.8f $ sets the mean at code 16
cwire_rep_base rep_base vss 3.15f $ one eighth of the array's
cwire_rep_trim0 rep_trim0 vss 0.05f
cwire_rep_trim1 rep_trim1 vss 0.1f
cwire_rep_trim2 rep_trim2 vss 0.2f
cwire_rep_trim3 rep_trim3 vss 0.4f
cwire_rep_trim4 rep_trim4 vss 0.8f
cwire_replica replica vss 2f $ equal on the replica and both references
cwire_ref0 ref0 vss 2f
cwire_ref1 ref1 vss 2f

xosc replica ref0 ref1 enable select0 select1 iosc osc_raw vdd vss thembs_osc
.ends thembs_analog
