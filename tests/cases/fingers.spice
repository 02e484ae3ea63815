* two_fingers, extracted by Magic
.subckt two_fingers d g s vdd vss
X0 d g s vss sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.5u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=0.5u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=2.72p pd=16.68u as=0.5n ps=2.7m w=8u l=0.5u pre_layout=0
X4 d net_body vss rppd l=10u w=0.5u
X5 s net_lone vss rppd l=10u w=0.5u
C0 d s 1.5f
C1 net_body vss 2f
C2 net_floating vss 6.5f
C3 net_floating d 0.1f
.ends
