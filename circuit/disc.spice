* thalpix discriminator

* A current sunk from trim_p raises the threshold, one sunk from trim_n lowers
* it. The trim DAC's out_p goes to trim_p and its out_n to trim_n.
.subckt disc inp inn out trim_p trim_n vb_disc vdd vss

* input pair
* gm/ID 27, L 1u: weak inversion, 4 um2 each for offset
XM1 trim_n inp tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 trim_p inn tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 10, L 2u: 1.2 uA
XMT tail vb_disc vss vss sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* mirror load
* gm/ID 9, L 1.5u: its offset is scaled down by gm/ID against the pair's
XMP1 trim_n trim_n vdd vdd sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP2 trim_p trim_n vdd vdd sg13_lv_pmos w=0.6u l=1.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* second stage
* MP3 is weaker than the load, so x trips while trim_p is still below its
* balance level. That costs about 4 mV of fixed offset and saves about 1 ns
* of the slow rise of trim_p from rest.
* gm/ID 8 at the trip point, L 1u
XMP3 x trim_p vdd vdd sg13_lv_pmos w=0.25u l=1u ng=1 as=0.085p ad=0.085p ps=1.18u pd=1.18u
* gm/ID 10, L 2u: about 1 uA
XMN3 x vb_disc vss vss sg13_lv_nmos w=0.33u l=2u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u

* hysteresis
* About 55 nA is steered into trim_n while out is high, which lowers the
* threshold by about 3 mV until the pulse has fallen back. At rest the same
* current goes to vdd, so the sink's drain never jumps and cannot kick
* vb_disc through the long device's gate.
* gm/ID 7, L 30u: 55 nA from the shared line
XMHS hyst vb_disc vss vss sg13_lv_nmos w=0.15u l=30u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMH trim_n out hyst vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHD vdd y2 hyst vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output inverters
XI1P y1 x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1N y1 x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P y2 y1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XI2N y2 y1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3P out y2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XI3N out y2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads
XCw_tail tail vss cparasitic c=1f
XCw_trim_p trim_p vss cparasitic c=1f
XCw_trim_n trim_n vss cparasitic c=1f
XCw_x x vss cparasitic c=1f

.ends disc
