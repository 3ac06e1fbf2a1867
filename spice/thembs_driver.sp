* THEMBS current-starved gate driver
.subckt thembs_driver inb out nwindow pwindow iref pbias nlow phold vdd vss size=1 l_phold=0.6u m_phold=1

* edge path widths, scaled with the group down to the kit minimum
.param w_nout={max(0.15u, size*2u)}
.param w_pout={max(0.15u, size*4u)}
.param w_nwin={max(0.15u, size*1u)}
.param w_pwin={max(0.15u, size*2u)}
.param w_nedge={max(0.15u, size*20u)}
.param w_pedge={max(0.15u, size*60u)}

* Wide devices are folded into fingers of about 5 um. A single sg13_lv finger of 60 um
* carries a tenth of the current of six 10 um fingers in the kit's model.
.param ng_nout={max(1, floor(w_nout/5u+0.5))}
.param ng_pout={max(1, floor(w_pout/5u+0.5))}
.param ng_nwin={max(1, floor(w_nwin/5u+0.5))}
.param ng_pwin={max(1, floor(w_pwin/5u+0.5))}
.param ng_nedge={max(1, floor(w_nedge/5u+0.5))}
.param ng_pedge={max(1, floor(w_pedge/5u+0.5))}

* rail holds
* The loss a driver adds at rf, referred through its slice, does not depend on the group's
* size, so every array driver needs the same resistance at the rail. A gate at vss draws no
* leakage, so the low side holds with about 20 nA from its own weak-inversion mirror, where a
* short channel keeps the loss at 915 MHz near 1/R. The high side supplies the gate leakage
* and keeps the 0.25 uA trickle. The array's drivers take nlow and pbias for the two holds.
* The plain unit leaks 0.63 nA at fast and 85 C, 0.32 uA for the base's 504 units, so the
* base takes four high-side holds (m_phold=4).
* The replica is timed at 50 to 120 MHz, where holds of that strength partly short a small
* group's MOSCAP (design review R10), so its drivers take the weak replica biases. Their low
* side is about 0.6 nA on every group. At fast it does not hold the state-0 gates of the base
* and of the sixteen units, which rise by about 20 mV/us over a whole window (design notes,
* One replica low-side hold on every group). Their high side grows with the group through
* l_phold (16 um for one unit down to 1 um for sixteen), 0.24 to 0.69 nA per unit at tt.
* Length rather than m keeps the hold's drain capacitance the same on every group.
xntrickle out nlow ntrickle vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 2 Mohm at vss, short channel
xntrickle_switch ntrickle inb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum
xptrickle out phold ptrickle vdd sg13_lv_pmos w=0.15u l={l_phold} ng=1 m={m_phold} as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.25 uA on pbias
xptrickle_switch ptrickle inb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum

* edge path output switches
xnout out inb nsource vss sg13_lv_nmos w={w_nout} l=0.13u ng={ng_nout} $ 100 uA with under 0.1 V drop
+ as={w_nout*0.19u*(1+1/ng_nout)} ad={w_nout*0.19u*(1+1/ng_nout)}
+ ps={(w_nout/ng_nout+0.38u)*(ng_nout+1)} pd={(w_nout/ng_nout+0.38u)*(ng_nout+1)}
xpout out inb psource vdd sg13_lv_pmos w={w_pout} l=0.13u ng={ng_pout} $ 100 uA with under 0.1 V drop
+ as={w_pout*0.19u*(1+1/ng_pout)} ad={w_pout*0.19u*(1+1/ng_pout)}
+ ps={(w_pout/ng_pout+0.38u)*(ng_pout+1)} pd={(w_pout/ng_pout+0.38u)*(ng_pout+1)}

* edge mirrors behind the window switches
* Both window gates are late from thembs_edge_timer for the base, so the window switch of
* the side about to drive is already closed when in changes and opens when late catches up.
* The trim and replica drivers get the sequencer's boost and its inverse instead.
xnedge nedge iref vss vss sg13_lv_nmos w={w_nedge} l=0.5u ng={ng_nedge} $ about 100 uA, slew 35 ns into 2.5 pF
+ as={w_nedge*0.19u*(1+1/ng_nedge)} ad={w_nedge*0.19u*(1+1/ng_nedge)}
+ ps={(w_nedge/ng_nedge+0.38u)*(ng_nedge+1)} pd={(w_nedge/ng_nedge+0.38u)*(ng_nedge+1)}
xpedge pedge pbias vdd vdd sg13_lv_pmos w={w_pedge} l=0.5u ng={ng_pedge} $ about 100 uA, slew 30 ns into 2.5 pF
+ as={w_pedge*0.19u*(1+1/ng_pedge)} ad={w_pedge*0.19u*(1+1/ng_pedge)}
+ ps={(w_pedge/ng_pedge+0.38u)*(ng_pedge+1)} pd={(w_pedge/ng_pedge+0.38u)*(ng_pedge+1)}

* window switches
xnwin nsource nwindow nedge vss sg13_lv_nmos w={w_nwin} l=0.13u ng={ng_nwin} $ small drain at nsource
+ as={w_nwin*0.19u*(1+1/ng_nwin)} ad={w_nwin*0.19u*(1+1/ng_nwin)}
+ ps={(w_nwin/ng_nwin+0.38u)*(ng_nwin+1)} pd={(w_nwin/ng_nwin+0.38u)*(ng_nwin+1)}
xpwin psource pwindow pedge vdd sg13_lv_pmos w={w_pwin} l=0.13u ng={ng_pwin} $ small drain at psource
+ as={w_pwin*0.19u*(1+1/ng_pwin)} ad={w_pwin*0.19u*(1+1/ng_pwin)}
+ ps={(w_pwin/ng_pwin+0.38u)*(ng_pwin+1)} pd={(w_pwin/ng_pwin+0.38u)*(ng_pwin+1)}

* internal wiring, estimate
* Without it these nodes float between two off devices, and the transient stopped with
* 'timestep too small' at the base's edges. The source nodes reach the output through the
* switch that is on, so their estimate scales with the group to keep the replica one eighth.
cwire_nsource nsource vss {size*1f}
cwire_psource psource vss {size*1f}
cwire_ntrickle ntrickle vss 1f
cwire_ptrickle ptrickle vss 1f
cwire_nedge nedge vss 1f
cwire_pedge pedge vss 1f
.ends thembs_driver
