* THEMBS relaxation oscillator
.subckt thembs_osc replica ref0 ref1 osc_en sel0 sel1 iosc osc_clk vdd vss wp1=0.6u wp3=0.3u lp3=1.5u wn1=0.3u wn3=0.15u ln3=1.5u wsrc=6u wsw=1u wsense=1u wp2=0.6u wn2=0.6u

* enable and load decode
xenable_inv enable_b osc_en vdd vss sg13g2_inv_1
xrep_match rep_match sel1 sel0 vdd vss sg13g2_xnor2_1
xrep_nand rep_off rep_match osc_en vdd vss sg13g2_nand2_1
xref0_nand ref0_off sel1 sel0 osc_en vdd vss sg13g2_nand3b_1
xref1_nand ref1_off sel0 sel1 osc_en vdd vss sg13g2_nand3b_1
xrep_inv rep_on rep_off vdd vss sg13g2_inv_1
xref0_inv ref0_on ref0_off vdd vss sg13g2_inv_1
xref1_inv ref1_on ref1_off vdd vss sg13g2_inv_1

* bias mirrors, 1 uA in
xpdiode iosc iosc vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpcopy ngate iosc vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xndiode ngate ngate vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpoff iosc osc_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnoff ngate enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* charge and discharge
xpsource source iosc vdd vdd sg13_lv_pmos w={wsrc} l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpswitch charge discharging source vdd sg13_lv_pmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnswitch discharge discharging sink vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnsink sink ngate vss vss sg13_lv_nmos w={wsrc} l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* split load gates, each half in its strong direction
xrep_pcurrent replica rep_off charge vdd sg13_lv_pmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrep_ncurrent replica rep_on discharge vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref0_pcurrent ref0 ref0_off charge vdd sg13_lv_pmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref0_ncurrent ref0 ref0_on discharge vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref1_pcurrent ref1 ref1_off charge vdd sg13_lv_pmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref1_ncurrent ref1 ref1_on discharge vss sg13_lv_nmos w={wsw} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sense gates and parking
xrep_nsense replica rep_on sense vss sg13_lv_nmos w={wsense} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrep_psense replica rep_off sense vdd sg13_lv_pmos w={wsense} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrep_park replica rep_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xref0_nsense ref0 ref0_on sense vss sg13_lv_nmos w={wsense} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref0_psense ref0 ref0_off sense vdd sg13_lv_pmos w={wsense} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref0_park ref0 ref0_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xref1_nsense ref1 ref1_on sense vss sg13_lv_nmos w={wsense} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref1_psense ref1 ref1_off sense vdd sg13_lv_pmos w={wsense} l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xref1_park ref1 ref1_off vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsense_off sense enable_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* load wiring, estimate
crep_wire replica vss 20f
cref0_wire ref0 vss 20f
cref1_wire ref1 vss 20f

* schmitt comparator
xpinput pmid sense vdd vdd sg13_lv_pmos w={wp1} l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpoutput compare sense pmid vdd sg13_lv_pmos w={wp2} l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpfeedback vss compare pmid vdd sg13_lv_pmos w={wp3} l={lp3} ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnoutput compare sense nmid vss sg13_lv_nmos w={wn2} l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xninput nmid sense vss vss sg13_lv_nmos w={wn1} l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnfeedback vdd compare nmid vss sg13_lv_nmos w={wn3} l={ln3} ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* direction and clock out
xdischarging discharging compare vdd vss sg13g2_inv_1
xclock osc_clk compare vdd vss sg13g2_inv_1
.ends thembs_osc
