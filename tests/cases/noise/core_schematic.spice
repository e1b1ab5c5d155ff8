* small core: a CSA with a two-unit load, a stacked sink and a MIM
.include block.spice

.subckt core in amp vdd vss
Xblock in amp vdd vss block
XCf in amp cap_cmim w=2u l=2u
.ends core
