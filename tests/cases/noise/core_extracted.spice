* extracted form of the small core: flat, drain and source swapped on one device, a finger
* split, a stack's inner net unlabelled and a tied-off dummy
.subckt core in amp vdd vss
X0 vss in xblock_x vss sg13_lv_nmos w=10u l=0.5u
X1 amp xblock_vb xblock_x vss sg13_lv_nmos w=2u l=0.5u
X2 xblock_x xblock_vb amp vss sg13_lv_nmos w=2u l=0.5u
X3 amp xblock_vb vdd vdd sg13_lv_pmos w=2u l=1u
X4 vdd xblock_vb amp vdd sg13_lv_pmos w=2u l=1u
X5 in xblock_bias net_3_1 vss sg13_lv_nmos w=0.3u l=2u
X6 net_3_1 xblock_bias vss vss sg13_lv_nmos w=0.3u l=2u
X7 vss vss vss vss sg13_lv_nmos w=0.3u l=2u
X8 in amp cap_cmim w=2u l=2u
Cw0 in vss 1e-15
.ends core
