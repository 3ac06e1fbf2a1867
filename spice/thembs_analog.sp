* THEMBS analog top level
.subckt thembs_analog rf iref state boost osc_en sel0 sel1 trim0 trim1 trim2 trim3 trim4 osc_clk vdd vss

* logic interface, kit cells
xbuffer_state state_buffered state vdd vss sg13g2_buf_1
xbuffer_boost settle boost vdd vss sg13g2_buf_1
xinvert_boost settle_b settle vdd vss sg13g2_inv_1
xbuffer_enable enable osc_en vdd vss sg13g2_buf_1
xbuffer_sel0 select0 sel0 vdd vss sg13g2_buf_1
xbuffer_sel1 select1 sel1 vdd vss sg13g2_buf_1
xbuffer_trim0 code0 trim0 vdd vss sg13g2_buf_1
xbuffer_trim1 code1 trim1 vdd vss sg13g2_buf_1
xbuffer_trim2 code2 trim2 vdd vss sg13g2_buf_1
xbuffer_trim3 code3 trim3 vdd vss sg13g2_buf_1
xbuffer_trim4 code4 trim4 vdd vss sg13g2_buf_1
xbuffer_clock osc_clk osc_raw vdd vss sg13g2_buf_1

* replica base toggles only while it is timed
xreplica_state replica_state state_buffered enable vdd vss sg13g2_and2_1

xbias iref enable iosc pbias vdd vss thembs_bias

* array drivers, sizes in base-group units (504 MOSCAP units)
* Only the base toggles while modulating, so only its driver times its own edge window.
* The trim and replica drivers take the edge current while the sequencer's boost is high,
* which covers the settling cycle after every change of code or state.
xtimer_base state_buffered late iref pbias vdd vss thembs_edge_timer
xdrive_base state_buffered gate_base late late iref pbias vdd vss thembs_driver size=1
xdrive_trim0 code0 gate_trim0 settle settle_b iref pbias vdd vss thembs_driver size=0.015873
xdrive_trim1 code1 gate_trim1 settle settle_b iref pbias vdd vss thembs_driver size=0.031746
xdrive_trim2 code2 gate_trim2 settle settle_b iref pbias vdd vss thembs_driver size=0.063492
xdrive_trim3 code3 gate_trim3 settle settle_b iref pbias vdd vss thembs_driver size=0.126984
xdrive_trim4 code4 gate_trim4 settle settle_b iref pbias vdd vss thembs_driver size=0.253968

* replica drivers, one eighth
xdrive_rep_base replica_state rep_base settle settle_b iref pbias vdd vss thembs_driver size=0.125
xdrive_rep_trim0 code0 rep_trim0 settle settle_b iref pbias vdd vss thembs_driver size=0.001984
xdrive_rep_trim1 code1 rep_trim1 settle settle_b iref pbias vdd vss thembs_driver size=0.003968
xdrive_rep_trim2 code2 rep_trim2 settle settle_b iref pbias vdd vss thembs_driver size=0.007937
xdrive_rep_trim3 code3 rep_trim3 settle settle_b iref pbias vdd vss thembs_driver size=0.015873
xdrive_rep_trim4 code4 rep_trim4 settle settle_b iref pbias vdd vss thembs_driver size=0.031746

xcore rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 vss thembs_core

xosc replica ref0 ref1 enable select0 select1 iosc osc_raw vdd vss thembs_osc
.ends thembs_analog
