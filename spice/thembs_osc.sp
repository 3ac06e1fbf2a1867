* THEMBS relaxation oscillator
.subckt thembs_osc replica ref0 ref1 osc_en sel0 sel1 iosc osc_clk vdd vss

* enable and load decode, kit cells
xenable_inv enable_b osc_en vdd vss sg13g2_inv_1
xrep_match rep_match sel1 sel0 vdd vss sg13g2_xnor2_1
xrep_nand rep_off rep_match osc_en vdd vss sg13g2_nand2_1
xref0_nand ref0_off sel1 sel0 osc_en vdd vss sg13g2_nand3b_1
xref1_nand ref1_off sel0 sel1 osc_en vdd vss sg13g2_nand3b_1
xrep_inv rep_on rep_off vdd vss sg13g2_inv_1
xref0_inv ref0_on ref0_off vdd vss sg13g2_inv_1
xref1_inv ref1_on ref1_off vdd vss sg13g2_inv_1

* bias mirrors, 1 uA in
xpdiode iosc iosc vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit of every PMOS copy
xpcopy ngate iosc vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA into the NMOS diode
xndiode ngate ngate vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unit of the sink
xpoff iosc osc_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, bias off
xnoff ngate enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, bias off

* timing currents, steered rather than switched
* Each source always conducts, into the load or into a dump diode near the middle of the
* triangle, so its drain barely moves at a reversal. A switched-off source swings to the rail
* and dumps that charge into the load at the next reversal, and the step fed straight back
* into the comparator, which cost ngspice ten or more Newton iterations per point.
* Counts per LSB go as (T - a)/T^2 for a period T with a load-independent part a, which
* peaks at T = 2a. With a near 3.6 ns at slow, 10 copies of iref put C_ref0 near 10.5 ns
* there. Twelve copies gain 14 % more counts but cost 57 % more time points in every
* bench that runs the oscillator, which the trim bench's runs in CI cannot afford.
xpsource source iosc vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 copies, counts per LSB above 8.5 at slow
xpswitch charge discharging source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain on the load
xpdump pdump charging source vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of xpswitch
xpdump_diode pdump pdump vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ near the middle of the triangle
xnsink sink ngate vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 copies, equal to the source
xnswitch discharge discharging sink vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small drain on the load
xndump ndump charging sink vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of xnswitch
xndump_diode ndump ndump vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ near the middle of the triangle

* keepers while disabled, so no node floats between off devices
xcharge_keep charge osc_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xdischarge_keep discharge enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* split load gates
* A full transmission gate carrying the timing current is nearly off between 0.45 and 0.65 V
* at the slow corner. Here the PMOS half only charges and the NMOS half only discharges, each
* with its source on the steered current node.
xrep_pcurrent replica rep_off charge vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same on every load
xrep_ncurrent replica rep_on discharge vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same on every load
xref0_pcurrent ref0 ref0_off charge vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same on every load
xref0_ncurrent ref0 ref0_on discharge vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same on every load
xref1_pcurrent ref1 ref1_off charge vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same on every load
xref1_ncurrent ref1 ref1_on discharge vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same on every load

* park level, near the middle of the triangle while enabled and vss when not
* A load that is not timed waits at this level. Were it held at vss, every change of sel would
* move the replica's top plate by half a volt, and its slices would carry that step onto the
* trickle-held MOSCAP gates.
xppark_enable park_top enable_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ switch
xppark park park park_top vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ within 30 mV of the middle over corners
xnpark park park park_bottom vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long, 0.6 to 3 uA
xnpark_enable park_bottom osc_en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ switch
xnpark_off park enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, vss when off

* sense gates and park switches
* The comparator reads the load itself through a transmission gate that carries no timing
* current, so the gate's resistance does not move the thresholds.
xrep_nsense replica rep_on sense vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ lag under 0.3 ns at slow
xrep_psense replica rep_off sense vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ lag under 0.3 ns at slow
xrep_park replica rep_off park vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xref0_nsense ref0 ref0_on sense vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ lag under 0.3 ns at slow
xref0_psense ref0 ref0_off sense vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ lag under 0.3 ns at slow
xref0_park ref0 ref0_off park vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xref1_nsense ref1 ref1_on sense vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ lag under 0.3 ns at slow
xref1_psense ref1 ref1_off sense vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ lag under 0.3 ns at slow
xref1_park ref1 ref1_off park vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xnsense_off sense enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, comparator input defined when off

* load wiring, estimate for an oscillator placed beside the core
crep_wire replica vss 5f
cref0_wire ref0 vss 5f
cref1_wire ref1 vss 5f

* schmitt comparator
* Feedback devices of the input devices' length. The NMOS feedback is half its input
* device's width, the ratio that kept the first cut's DC hysteresis within 0.21 to 0.33 V
* over the corners, and longer feedback devices spread it more. The PMOS feedback is at the
* kit's minimum, a quarter of its input device. That lowers the falling threshold's share
* of the hysteresis and shortens the period more than the comparator's fixed delay, which
* lifted the counts per LSB at slow from 8.3 to 9.7 (osc bench, design notes).
xpinput pmid sense vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ sets the falling threshold with xpfeedback
xpoutput compare sense pmid vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ small load on sense
xpfeedback vss compare pmid vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, a quarter of xpinput
xnoutput compare sense nmid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ small load on sense
xninput nmid sense vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ sets the rising threshold with xnfeedback
xnfeedback vdd compare nmid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ half of xninput

* direction and clock out
* The Schmitt trigger drives one small inverter and nothing else. With two kit inverters on
* compare its output took about 1 ns to cross at tt, and its drain swing kicked sense back
* through the sense gate against the decision for longer.
xpdischarging discharging compare vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ drives the switches directly
xndischarging discharging compare vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ half of xpdischarging
xcharging charging discharging vdd vss sg13g2_inv_1
xclock osc_clk charging vdd vss sg13g2_inv_1
.ends thembs_osc
