* three units of an extracted core, two carrying the RF flag by gate net
.subckt thembs_core rf gate_a gate_b vss
X0 vss gate_a vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0 ps=0 w=0.15u l=0.2u pre_layout=0 rfmode=1
X1 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0 ps=0 w=0.15u l=0.2u pre_layout=0
X2 vss gate_b vss vss sg13_lv_nmos ad=0.1p pd=1.3u as=0 ps=0 w=0.15u l=0.2u pre_layout=0 rfmode=1
X3 rf gate_a cap_cmim w=1.47u l=1.47u
C0 gate_a vss 0.3f
.ends
