# Clock gate onto the kit's integrated cell
# The RTL writes the gate as a latch and an AND. Left alone, synthesis maps them
# to a separate latch and AND cell that neither CTS nor the timer treats as a
# clock gate.
set pattern [file join [file dirname [info script]] clock_gate_pattern.v]
yosys proc
yosys opt_clean
yosys extract -map $pattern -swap \$and A,B
yosys select -assert-count 1 t:sg13g2_lgcp_1
yosys select -assert-none t:\$dlatch
yosys 
set found [string trim [tee -q -s result.string select -list t:sg13g2_lgcp_1]]
set module [lindex [split $found /] 0]
yosys cd $module
yosys rename [string range $found [expr {[string length $module] + 1}] end] clock_gate
yosys cd ..
