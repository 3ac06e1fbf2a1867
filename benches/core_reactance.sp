* THEMBS core_reactance: the core alone from rf to vss at 915 MHz, codes 0, 16 and 31

* gates from bench levels through 1 Mohm, so the hold adds little loss; the base group's
* gate leakage at fast (about 43 nA) drops about 43 mV across it
vsupply vdd 0 {vdd}
vbase base_level 0 0
vtrim0 trim0_level 0 0
vtrim1 trim1_level 0 0
vtrim2 trim2_level 0 0
vtrim3 trim3_level 0 0
vtrim4 trim4_level 0 0
rbase base_level gate_base 1meg
rtrim0 trim0_level gate_trim0 1meg
rtrim1 trim1_level gate_trim1 1meg
rtrim2 trim2_level gate_trim2 1meg
rtrim3 trim3_level gate_trim3 1meg
rtrim4 trim4_level gate_trim4 1meg

* replica parked low, oscillator loads held through off switches
rrep_base rep_base 0 100k
rrep_trim0 rep_trim0 0 100k
rrep_trim1 rep_trim1 0 100k
rrep_trim2 rep_trim2 0 100k
rrep_trim3 rep_trim3 0 100k
rrep_trim4 rep_trim4 0 100k
rreplica replica 0 100k
rref0 ref0 0 100k
rref1 ref1 0 100k

vrf rf 0 dc 0 ac 1
xcore rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 0 thembs_core

.control
set num_threads=1
op
set high = "$&v(vdd)"

* code 0
alter vbase dc = 0
ac lin 1 915e6 915e6
let value = imag(1/(-i(vrf)))
set x0_code0 = "$&value"
alter vbase dc = $high
ac lin 1 915e6 915e6
let value = imag(1/(-i(vrf)))
set x1_code0 = "$&value"

* code 16
alter vtrim4 dc = $high
alter vbase dc = 0
ac lin 1 915e6 915e6
let value = imag(1/(-i(vrf)))
set x0_code16 = "$&value"
let value = real(1/(-i(vrf)))
set r0_code16 = "$&value"
alter vbase dc = $high
ac lin 1 915e6 915e6
let value = imag(1/(-i(vrf)))
set x1_code16 = "$&value"
let value = real(1/(-i(vrf)))
set r1_code16 = "$&value"

* code 31
alter vtrim0 dc = $high
alter vtrim1 dc = $high
alter vtrim2 dc = $high
alter vtrim3 dc = $high
alter vbase dc = 0
ac lin 1 915e6 915e6
let value = imag(1/(-i(vrf)))
set x0_code31 = "$&value"
alter vbase dc = $high
ac lin 1 915e6 915e6
let value = imag(1/(-i(vrf)))
set x1_code31 = "$&value"

* vectors do not outlive their .ac plot, so the figures travel as variables
let mean_code0 = ($x0_code0 + $x1_code0)/2
let mean_code16 = ($x0_code16 + $x1_code16)/2
let mean_code31 = ($x0_code31 + $x1_code31)/2
let trim_down = mean_code16 - mean_code0
let trim_up = mean_code31 - mean_code16
let r_diff = abs($r0_code16 - $r1_code16)
echo "x0_code0 = $x0_code0"
echo "x1_code0 = $x1_code0"
echo "x0_code16 = $x0_code16"
echo "x1_code16 = $x1_code16"
echo "x0_code31 = $x0_code31"
echo "x1_code31 = $x1_code31"
echo "mean_code16 = $&mean_code16"
echo "trim_down = $&trim_down"
echo "trim_up = $&trim_up"
echo "r0_code16 = $r0_code16"
echo "r1_code16 = $r1_code16"
echo "r_diff = $&r_diff"
.endc
.end
