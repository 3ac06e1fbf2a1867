* THEMBS core wiring, estimate
.subckt thembs_core_wiring rf replica ref0 ref1 gate_base gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4
+ rep_base rep_trim0 rep_trim1 rep_trim2 rep_trim3 rep_trim4 vss

* The core's schematic holds devices only, for lvs. These are the estimates that its sizes
* were made with, instanced beside every core. The drawn core carries far more (design
* notes, Core layout), and this block goes when the extracted core replaces the schematic.
cwire_gate_base gate_base vss 25.2f $ 0.05 fF per unit
cwire_gate_trim0 gate_trim0 vss 0.4f
cwire_gate_trim1 gate_trim1 vss 0.8f
cwire_gate_trim2 gate_trim2 vss 1.6f
cwire_gate_trim3 gate_trim3 vss 3.2f
cwire_gate_trim4 gate_trim4 vss 6.4f
cwire_rf rf vss 21.8f $ sets the mean at code 16
cwire_rep_base rep_base vss 3.15f $ one eighth of the array's
cwire_rep_trim0 rep_trim0 vss 0.05f
cwire_rep_trim1 rep_trim1 vss 0.1f
cwire_rep_trim2 rep_trim2 vss 0.2f
cwire_rep_trim3 rep_trim3 vss 0.4f
cwire_rep_trim4 rep_trim4 vss 0.8f
cwire_replica replica vss 2f $ equal on the replica and both references
cwire_ref0 ref0 vss 2f
cwire_ref1 ref1 vss 2f
.ends thembs_core_wiring
