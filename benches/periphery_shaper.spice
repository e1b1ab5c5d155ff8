* thalpix shaper and discriminator bias, bench side

* Every line is a diode-connected copy of the device it biases, fed by an
* ideal bench current. Cascode lines use narrow diodes for their extra drop.
.subckt periphery_shaper vb_sh vb_shp vb_shcasp vb_shcasn vb_disc vb_trim vddp vss

* shaper tail, 3.4 uA
Ish vddp vb_sh dc 3.4u
XDSH vb_sh vb_sh vss vss sg13_lv_nmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* shaper folding sources, 2 uA
Ishp vb_shp vss dc 2u
XDSHP vb_shp vb_shp vddp vddp sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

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
