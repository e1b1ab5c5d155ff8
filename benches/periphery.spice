* thalpix bias periphery, bench side: one column's reference devices

* core lines
.subckt periphery_core vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vddp vss

* Every bench source scales with vddp below 0.9 V, so the lines come up with the supply.
* Each line is decoupled, as a column line would be, so the reference devices' own noise
* stays off the pixel. The capacitors are sized to settle within about a microsecond.

* CSA load, 12 uA
Bload vb_load vss I=12u*min(1, max(0, v(vddp)/0.9))
XMload vb_load vb_load vddp vddp sg13_lv_pmos w=12u l=4u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
Cdecouple_load vb_load vddp 10p

* PMOS cascode gate, 1.8 uA
Bcasp vb_casp vss I=1.8u*min(1, max(0, v(vddp)/0.9))
XMcasp vb_casp vb_casp vddp vddp sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cdecouple_casp vb_casp vddp 2p

* NMOS cascode gate, 2 uA
Bcasn vddp vb_casn I=2u*min(1, max(0, v(vddp)/0.9))
XMcasn vb_casn vb_casn vss vss sg13_lv_nmos w=0.3u l=6u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cdecouple_casn vb_casn vss 2p

* follower sink, 1.5 uA
Bfol vddp vb_fol I=1.5u*min(1, max(0, v(vddp)/0.9))
XMfol vb_fol vb_fol vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cdecouple_fol vb_fol vss 2p

* Krummenacher tail, 200 nA for 2 nA in the pixel
Bkrum vb_krum vss I=200n*min(1, max(0, v(vddp)/0.9))
XMkrum vb_krum vb_krum vddp vddp sg13_lv_pmos w=0.5u l=4u ng=1 m=100 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cdecouple_krum vb_krum vddp 1p

* discharge tail, 2 uA for 0.2 uA in the pixel
Bdis vb_dis vss I=2u*min(1, max(0, v(vddp)/0.9))
XMdis vb_dis vb_dis vddp vddp sg13_lv_pmos w=2u l=1u ng=1 m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cdecouple_dis vb_dis vddp 2p

* delay reference, 0.6 V across 177 kOhm of rhigh (3.4 uA at tt, 0.34 uA in the pixel)
Bdly_ref dly_top vss V=0.6*min(1, max(0, v(vddp)/0.9))
XRdly dly_top dly_sense vss rhigh w=1u l=130u b=0
Vdly_sense dly_sense vss 0
Fdly vddp vb_dly Vdly_sense 1
XMdly vb_dly vb_dly vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cdecouple_dly vb_dly vss 2p

* pulse timer, 2 uA for 0.2 uA in the pixel
Bpulse vddp vb_pulse I=2u*min(1, max(0, v(vddp)/0.9))
XMpulse vb_pulse vb_pulse vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cdecouple_pulse vb_pulse vss 2p

.ends periphery_core

* shaper, discriminator and trim lines
* Every line is a diode-connected copy of the device it biases, fed by an
* ideal bench current. Cascode lines use narrow diodes for their extra drop.
.subckt periphery_shaper vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vddp vss

* shaper tail, 6.8 uA
Ish vddp vb_sh dc 6.8u
XDSH vb_sh vb_sh vss vss sg13_lv_nmos w=2.8u l=1u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u

* shaper folding sources, 4 uA
Ishp vb_shp vss dc 4u
XDSHP vb_shp vb_shp vddp vddp sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* PMOS cascode gate, 0.5 uA
Ishcasp vb_shcasp vss dc 0.5u
XDSHCASP vb_shcasp vb_shcasp vddp vddp sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NMOS cascode gate, 0.5 uA
Ishcasn vddp vb_shcasn dc 0.5u
XDSHCASN vb_shcasn vb_shcasn vss vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* discriminator tail, 1.2 uA
Idisc vddp vb_disc dc 1.2u
XDDISC vb_disc vb_disc vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* trim unit, 34 nA into four copies of the unit
* The copies keep the unit's own width, because the current of these narrow
* devices does not scale with W in weak inversion. The units run at a higher
* drain voltage and carry up to about 8 % more than a quarter of this current.
Itrim vddp vb_trim dc 34n
XDTRIM vb_trim vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u m=4

.ends periphery_shaper

.subckt periphery vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse
+ vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vddp vss
Xcore vb_load vb_casp vb_casn vb_fol vb_krum vb_dis vb_dly vb_pulse vddp vss periphery_core
Xshaper vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vddp vss periphery_shaper
.ends periphery
