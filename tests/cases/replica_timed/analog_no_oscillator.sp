* small stand-in for thembs_analog
.subckt thembs_analog rf iref state boost osc_en trim0 osc_clk vdd vss
xbuffer_state state_buffered state vdd vss sg13g2_buf_1
xdrive_rep_base inb_replica rep_base settle settle_b iref pbias nlow_replica phold_replica vdd vss
+ thembs_driver size=0.125 l_phold=1u m_phold=2
xcore rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 vss thembs_core
cwire_replica replica vss 2f $ equal on the replica and both references
.ends thembs_analog
