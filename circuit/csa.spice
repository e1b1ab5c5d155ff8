* thalpix charge amplifier and output follower

.subckt csa in amp out vb_load vb_casp vb_casn vb_fol vdd vss

* input branch
* gm/ID 20, L 0.5u: gm 237 uS at 11.6 uA with Cgs well under the sensor capacitance
XMin x in vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* gm/ID 15, L 0.5u: two fingers to keep the drain capacitance on amp small
XMcasn amp vb_casn x vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* load
* gm/ID 11, L 0.5u: two fingers, same reason
XMcasp amp vb_casp y vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
* gm/ID 6, L 4u: its drain current noise adds straight to the input device's, so it runs at the
* lowest gm that the headroom above amp allows at ss_cold (Vds 0.26 V at a Vdsat of 0.26 V).
* Its noise is still about 0.85 of the input device's.
XMload y vb_load vdd vdd sg13_lv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* follower
* gm/ID 26, L 0.25u: weak inversion for a small drop from amp to out
XMfol vdd amp out vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 16, L 1u: 1.45 uA
XMsink out vb_fol vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends csa
