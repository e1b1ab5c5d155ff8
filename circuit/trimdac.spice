* thalpix trim DAC

* out_p goes to the disc's trim_p and out_n to its trim_n, so a higher code
* raises the threshold. Every unit is its own instance and draws its own
* mismatch.
.subckt trimdac code0 code1 code2 code3 code4 code5 out_p out_n vb_trim vdd vss

* bit 0, 1 unit
* gm/ID 20, L 16u: about 9 nA per unit from a narrow long device
* switches are minimum size and driven by static levels
XU0_0 bit0 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XS0 out_p code0 bit0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 1, 2 units
XU1_0 bit1 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU1_1 bit1 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XS1 out_p code1 bit1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 2, 4 units
XU2_0 bit2 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU2_1 bit2 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU2_2 bit2 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU2_3 bit2 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XS2 out_p code2 bit2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 3, 8 units
XU3_0 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU3_1 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU3_2 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU3_3 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU3_4 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU3_5 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU3_6 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU3_7 bit3 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XS3 out_p code3 bit3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 4, 16 units
XU4_0 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_1 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_2 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_3 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_4 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_5 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_6 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_7 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_8 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_9 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_10 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_11 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_12 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_13 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_14 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU4_15 bit4 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XS4 out_p code4 bit4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bit 5, 32 units
XU5_0 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_1 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_2 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_3 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_4 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_5 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_6 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_7 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_8 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_9 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_10 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_11 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_12 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_13 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_14 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_15 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_16 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_17 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_18 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_19 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_20 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_21 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_22 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_23 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_24 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_25 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_26 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_27 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_28 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_29 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_30 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XU5_31 bit5 vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XS5 out_p code5 bit5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* half scale, always on
XUH_0 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_1 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_2 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_3 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_4 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_5 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_6 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_7 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_8 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_9 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_10 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_11 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_12 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_13 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_14 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_15 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_16 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_17 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_18 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_19 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_20 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_21 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_22 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_23 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_24 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_25 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_26 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_27 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_28 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_29 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_30 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XUH_31 half vb_trim vss vss sg13_lv_nmos w=0.2u l=16u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
XSH out_n vdd half vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends trimdac
