* small top level in the form of thembs_analog, for the trim bench's tests
.subckt thembs_analog rf iref state boost trim0 osc_clk vdd vss

* logic interface
xbuffer_state state_buffered state vdd vss sg13g2_buf_1
xinput_trim0 inb_trim0 trim0 vdd vss sg13g2_inv_2

* array drivers
xtimer_base state_buffered late iref pbias vdd vss thembs_edge_timer
xdrive_base inb_base gate_base late late iref pbias nlow vdd vss thembs_driver size=1
xdrive_trim0 inb_trim0 gate_trim0 settle settle_b iref pbias nlow vdd vss
+ thembs_driver size=0.015873 $ continued line

* replica driver
xdrive_rep_base inb_replica rep_base settle settle_b iref pbias nlow vdd vss thembs_driver size=0.125

xcore rf replica ref0 ref1 gate_base gate_trim0
+ rep_base vss thembs_core
.ends thembs_analog
