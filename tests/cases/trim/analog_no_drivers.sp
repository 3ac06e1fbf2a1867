* small top level in the form of thembs_analog, for the trim bench's tests
.subckt thembs_analog rf iref state boost trim0 osc_clk vdd vss

* logic interface
xbuffer_state state_buffered state vdd vss sg13g2_buf_1
xinput_trim0 inb_trim0 trim0 vdd vss sg13g2_inv_2

* array drivers

* replica driver

xcore rf replica ref0 ref1 gate_base gate_trim0
+ rep_base vss thembs_core
.ends thembs_analog
