* THEMBS unit_cv: one MOSCAP unit and its cap_cmim slice at 915 MHz
.include spice/thembs_driver.sp
.include spice/thembs_bias.sp

* unit as in the core's rep_trim0 group
.param unit_w=0.465u unit_l=0.28u slice_w=1.42u slice_l=1.425u gate_wire=0.05f
.csparam unit_w={unit_w} unit_l={unit_l} gate_wire={gate_wire}
.csparam branch_c0=580f branch_c1=870f

* gate port: MOSCAP through a sense source, plus its share of gate wire
vgate gate 0 dc 0 ac 1
vsense gate gate_mos 0
xmos 0 gate_mos 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1
+ as=0.158p ad=0.158p ps=1.61u pd=1.61u
cwire gate 0 {gate_wire}

* slice port: the unit's slice, bottom plate at AC ground
vslice top 0 dc 0 ac 1
xslice top 0 cap_cmim w={slice_w} l={slice_l}

* base group as in the core, held by its own driver in trickle and measured at its top plate
vsupply vdd 0 {vdd}
iref vdd iref 1u
vlevel level_source 0 0
rlevel level_source level_pin 1k
xlevel_buffer level level_pin vdd 0 sg13g2_buf_1
xlevel_invert level_b level vdd 0 sg13g2_inv_2
rlow low_pin 0 1k
xlow_buffer low low_pin vdd 0 sg13g2_buf_1
rhigh vdd high_pin 1k
xhigh_buffer high high_pin vdd 0 sg13g2_buf_1
xbias iref low iosc pbias nlow nlow_replica phold_replica vdd vdd 0 thembs_bias
riosc vdd iosc 100k
xdrive level_b group_gate low high iref pbias nlow pbias vdd 0 thembs_driver size=1 m_phold=4 $ as the base driver
xmos_group 0 group_gate 0 0 sg13_lv_nmos w={unit_w} l={unit_l} ng=1 m=504
+ as=0.158p ad=0.158p ps=1.61u pd=1.61u
cwire_group group_gate 0 {504*gate_wire}
xslice_group group_top group_gate cap_cmim w=33.06u l=33.06u
vgroup group_top 0 dc 0 ac 1

.control
set num_threads=1
let omega = 2*pi*915e6

* The unit's gate node is about 200 kohm at 915 MHz, so any kit feed resistor or probe on it
* would dominate the loss. The series impedance is therefore put together from the gate and
* slice ports: z_unit = z_slice + 1/y_gate, which is exactly what the top plate sees.
op
set vdd_level = "$&v(vdd)"

* state 1, gate at vdd
alter vgate dc = $vdd_level
alter vlevel dc = $vdd_level
op
let leak = i(vsense) * 1e9
let leak_area = leak / (unit_w * unit_l * 1e12)
echo "gate_leak_na = $&leak"
echo "gate_leak_na_per_um2 = $&leak_area"
ac lin 1 915e6 915e6
let z_unit = 1/(-i(vslice)) + 1/(-i(vgate))
let y_mos = imag(i(vsense))
let y_unit = -1/imag(z_unit)
let r_unit = real(z_unit)
let z_group = 1/(-i(vgroup))
let y_group = -1/imag(z_group)
let r_group = real(z_group)
set cm1 = "$&y_mos"
set y1 = "$&y_unit"
set rr1 = "$&r_unit"
set yd1 = "$&y_group"
set rd1 = "$&r_group"

* state 0, gate at vss
alter vgate dc = 0
alter vlevel dc = 0
ac lin 1 915e6 915e6
let z_unit = 1/(-i(vslice)) + 1/(-i(vgate))
let y_mos = imag(i(vsense))
let y_unit = -1/imag(z_unit)
let r_unit = real(z_unit)
let y_slice = imag(-i(vslice))
set cm0 = "$&y_mos"
set y0 = "$&y_unit"
set rr0 = "$&r_unit"
set cslice = "$&y_slice"
let z_group = 1/(-i(vgroup))
let y_group = -1/imag(z_group)
let r_group = real(z_group)
set yd0 = "$&y_group"
set rd0 = "$&r_group"

* C0 averaged over a triangle on the gate, 0.2 V and 0.04 V peak to peak
foreach swing 0.2 0.04
  set total = 0
  foreach point 0 1 2 3 4 5 6 7 8 9 10
    let bias = $swing * ($point/10 - 0.5)
    alter vgate dc = $&bias
    ac lin 1 915e6 915e6
    let z_unit = 1/(-i(vslice)) + 1/(-i(vgate))
    let weight = 1 - 0.5*(($point = 0) + ($point = 10))
    let total = $total - weight/imag(z_unit)/10
    set total = "$&total"
  end
  if $swing = 0.2
    set average_large = $total
  else
    set average_small = $total
  end
end

let cm0_ff = $cm0 / omega * 1e15
let cm1_ff = $cm1 / omega * 1e15
let cm_ratio = $cm1 / $cm0
let c0_ff = $y0 / omega * 1e15
let c1_ff = $y1 / omega * 1e15
let unit_ratio = $y1 / $y0
let slice_ff = $cslice / omega * 1e15
let slice_over_cm0 = $cslice / ($cm0 + omega*gate_wire)

* loss read as the branch's: the unit's (or the base group's) Q applied to the 0.580 and
* 0.870 pF branch, r = R_unit c_unit / C_branch
let r0_ohm = $rr0 * $y0 / (omega * branch_c0)
let r1_ohm = $rr1 * $y1 / (omega * branch_c1)
let r0_driver_ohm = $rd0 * $yd0 / (omega * branch_c0)
let r1_driver_ohm = $rd1 * $yd1 / (omega * branch_c1)
let c0_swing_ratio = $average_large / $y0
let c0_swing_small_ratio = $average_small / $y0

echo "cm0_ff = $&cm0_ff"
echo "cm1_ff = $&cm1_ff"
echo "cm_ratio = $&cm_ratio"
echo "slice_ff = $&slice_ff"
echo "slice_over_cm0 = $&slice_over_cm0"
echo "c0_ff = $&c0_ff"
echo "c1_ff = $&c1_ff"
echo "unit_ratio = $&unit_ratio"
echo "r0_ohm = $&r0_ohm"
echo "r1_ohm = $&r1_ohm"
echo "r0_driver_ohm = $&r0_driver_ohm"
echo "r1_driver_ohm = $&r1_driver_ohm"
echo "c0_swing_ratio = $&c0_swing_ratio"
echo "c0_swing_small_ratio = $&c0_swing_small_ratio"
.endc
.end
