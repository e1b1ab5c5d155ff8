* thalpix CR-RC shaper

.subckt shaper in out fb reset vref_sh vb_sh vb_shp vb_shcasp vb_shcasn vdd vss

* input branch, R1 in series with the follower's own 1/gm
* The loop gain across the pulse band is low, so both time constants are set
* near 20 ns to place the peak about 30 ns after the step. R1 with the
* 40 kOhm source and C1 gives 20 ns, Rf2 (1.17 MOhm) with Cf2 gives 19 ns.
XR1 in mid vss rhigh w=0.5u l=25u b=0
XC1 sum mid cap_cmim w=10.33u l=10.33u

* feedback
* Rf2 is rhigh rather than a MOS transconductor. A 3 MOhm transconductor in
* weak inversion saturates at a few tens of mV, far below the 150 to 300 mV
* pulse, and a linear one needs more overdrive than 1.2 V allows. C1 and Cf2
* are doubled (charge gain stays 10) so that Rf2 is about 1.2 MOhm, and it is
* split in four so that its distributed capacitance is modelled.
XCf2 fb sum cap_cmim w=3.27u l=3.27u
XRF1 fb rf1 vss rhigh w=0.5u l=90u b=0
XRF2 rf1 rf2 vss rhigh w=0.5u l=90u b=0
XRF3 rf2 rf3 vss rhigh w=0.5u l=90u b=0
XRF4 rf3 sum vss rhigh w=0.5u l=90u b=0

* reset across the feedback while the discharge runs
* With Cf2 held empty while amp is pulled back, the shaper does not differentiate that
* return into an undershoot. Minimum size keeps its charge injection near 0.4 fC.
XMreset fb reset sum vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, sum is the inverting input
* gm/ID 25, L 1.5u: weak inversion for gm per current and noise, 12 um2 for offset.
* With a 3.4 uA tail sum moved by 35 mV on a 5 ke hit at ff_hot, where R1 is lowest,
* and the pair's tanh cut that peak by 19 %. The 6.8 uA tail doubles the loop gain.
XM1 fold_sum sum tail vss sg13_lv_nmos w=8u l=1.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 fold_ref vref_sh tail vss sg13_lv_nmos w=8u l=1.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 14, L 1u: 6.8 uA, stays saturated with 0.25 V at the tail
XMT tail vb_sh vss vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u

* folding current sources
* gm/ID 10, L 2u: 4 uA each, low gm keeps their noise and mismatch small
XMP1 fold_sum vb_shp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMP2 fold_ref vb_shp vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cascodes
* gm/ID 26, L 0.5u: weak inversion for the smallest saturation voltage
XMC1 out vb_shcasp fold_sum vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMC2 mirror vb_shcasp fold_ref vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* gm/ID 21, L 0.5u: moderate inversion, fast
XMNC1 out vb_shcasn sink_out vss sg13_lv_nmos w=0.34u l=0.5u ng=1 as=0.1156p ad=0.1156p ps=1.36u pd=1.36u
XMNC2 mirror vb_shcasn sink_ref vss sg13_lv_nmos w=0.34u l=0.5u ng=1 as=0.1156p ad=0.1156p ps=1.36u pd=1.36u

* output mirror, diode on the reference side so out inverts from sum
* gm/ID 12, L 2u: low gm keeps its noise off the input
XMN1 sink_out mirror vss vss sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XMN2 sink_ref mirror vss vss sg13_lv_nmos w=0.2u l=2u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* wire loads
XCw_sum sum vss cparasitic c=2f
XCw_mid mid vss cparasitic c=1f
XCw_out out vss cparasitic c=3f
XCw_fold_sum fold_sum vss cparasitic c=1f
XCw_mirror mirror vss cparasitic c=1f

.ends shaper
