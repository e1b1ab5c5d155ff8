* thalpix test-charge injector

.subckt injector inj vtest_hi vtest_lo in vdd vss

* inj inverter
XMinvp inj_b inj vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMinvn inj_b inj vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* level selector
* This is an inverter supplied from the test levels, so vtest_hi must stay well above the
* PMOS threshold and vtest_lo well below vdd minus the NMOS threshold.
XMhi bottom inj_b vtest_hi vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMlo bottom inj_b vtest_lo vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* injection capacitor, 4.8 fF with the fringe
XCinj in bottom cap_cmim w=1.735u l=1.735u

.ends injector
