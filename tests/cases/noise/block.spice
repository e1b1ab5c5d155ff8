* block of the small core
.subckt block in amp vdd vss
XMin x in vss vss sg13_lv_nmos w=10u l=0.5u
XMcas amp vb x vss sg13_lv_nmos w=4u l=0.5u ng=2
XMloada amp vb vdd vdd sg13_lv_pmos w=2u l=1u
XMloadb amp vb vdd vdd sg13_lv_pmos w=2u l=1u
XMsink1 in bias s1 vss sg13_lv_nmos w=0.3u l=2u
XMsink2 s1 bias vss vss sg13_lv_nmos w=0.3u l=2u
.ends block
