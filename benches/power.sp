* THEMBS power while modulating FM0 data zeros at 640 kb/s, code 16
.include spice/thembs_bias.sp
.include spice/thembs_driver.sp
.include spice/thembs_edge_timer.sp
.include spice/thembs_core.sp
.include spice/thembs_osc.sp
.include spice/thembs_analog.sp

vdd vdd 0 {vdd}
ireference 0 iref dc 1u

* FM0 data zeros toggle every half-bit
vstate state_source 0 pulse(0 {vdd} 1u 1n 1n 780.25n 1.5625u)
rstate state_source state 1k

* code 16, oscillator off
vhigh high_source 0 {vdd}
vlow low_source 0 0
rtrim4 high_source trim4 1k
rtrim3 low_source trim3 1k
rtrim2 low_source trim2 1k
rtrim1 low_source trim1 1k
rtrim0 low_source trim0 1k
renable low_source osc_en 1k
rboost low_source boost 1k
rsel0 low_source sel0 1k
rsel1 low_source sel1 1k
rcal_fault low_source cal_fault 1k

xdut rf iref state boost osc_en sel0 sel1 trim0 trim1 trim2 trim3 trim4 cal_fault osc_clk vdd 0 thembs_analog
cosc_clk_load osc_clk 0 2f

* bench antenna and rectifier
rsource 0 coil 43.75
rcoil coil inner 6.25
lantenna inner antenna 43.5n
rrectifier antenna rf 50

.control
save i(vdd) v(vdd) v(iref) v(xdut.gate_base)
* The base gate toggles with every half-bit; 2 ns steps stopped the run with the
* eight-instance base group.
tran 1n 11.0u 0 0.5n
* three whole bit periods after settling; 1 uA into iref gives uW = volts
meas tran supply_current avg i(vdd) from=6.25u to=10.9375u
meas tran supply_voltage avg v(vdd) from=6.25u to=10.9375u
meas tran reference_voltage avg v(iref) from=6.25u to=10.9375u
let supply_uw = -supply_current * supply_voltage * 1e6
let reference_uw = reference_voltage
let total_uw = supply_uw + reference_uw
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "total_uw = $&total_uw"
.endc
.end
