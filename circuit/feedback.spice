* thalpix CSA feedback

.subckt feedback in fb rst dis vref vb_krum vb_dis vdd vss

* feedback capacitor, 8.0 fF with fringe
XCf in fb cap_cmim w=2.255u l=2.255u

* reset switch
* Its source sits at the input level when open, so Vgs is near -0.3 V and it does not leak.
XMrst fb rst in vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Krummenacher pair
* gm/ID 30, L 4u: 2 nA tail
XMktail kc vb_krum vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gm/ID 32, L 1u: weak inversion, Rf = 2/gm about 62 MOhm, small gate on fb
XMkref in vref kc vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkfb vss fb kc vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Krummenacher half-tail sink
* A copy of the tail runs through a replica of the pair into two diode stacks, and a third
* stack sinks Ikrum/2 from the input. We use stacks of four minimum-length devices because
* a single long NMOS at 1 nA sits near 20 mV at ff_hot, out of saturation, and the 2:1
* ratio then drifts by a third.
XMkcopy kr vb_krum vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMkrep1 km vref kr vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkrep2 km vref kr vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* gm/ID 28, four in series, 0.6 um2 each: the sink must hold Ikrum/2 within about
* 10 % under mismatch, or the pair runs out of range and amp rails.
XMkdiodea1 km km kma1 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkdiodea2 kma1 km kma2 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkdiodea3 kma2 km kma3 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkdiodea4 kma3 km vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkdiodeb1 km km kmb1 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkdiodeb2 kmb1 km kmb2 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkdiodeb3 kmb2 km kmb3 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMkdiodeb4 kmb3 km vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMksink1 in km ks1 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMksink2 ks1 km ks2 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMksink3 ks2 km ks3 vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMksink4 ks3 km vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* km carries 1 nA and takes about 0.5 us to settle, so a kick from amp's swing on each hit
* would still be on the sink at the next hit. This capacitor keeps it quiet.
XCkm km vss cap_cmim w=3u l=3u

* discharge tail
* gm/ID 27, L 1u: 0.2 uA in two units, each matching the sink-bias copy
XMdtaila dc vb_dis vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMdtailb dc vb_dis vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The tail stays on and is steered into vss while dis is low.
XMdsteer vss dis dc vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* On its own the tail would need about 30 ns to lift dc by 0.4 V to the pair's level,
* so dis kicks dc by about that much through this capacitor at both edges. It is sized
* against the drawn dc, which carries about 10 fF of wiring and junctions.
XCkick dc dis cap_cmim w=2.4u l=2.4u

* discharge pair
* gm/ID 30, L 0.25u: weak inversion for a low source-gate drop under the tail
XMdref in vref dc vdd sg13_lv_pmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdfb dl fb dc vdd sg13_lv_pmos w=3u l=0.25u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* gm/ID 28: holds the fb side at the input level, so both pair devices see the same Vds
XMdload dl dl vss vss sg13_lv_nmos w=0.4u l=0.25u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u

* discharge sink bias
* A tail copy through a replica pair feeds a diode that is always on, so the sink gate is
* charged from a live node when the pulse starts. The copy runs at four times the sink's
* current, and the diode's fingers are the sink's, so the 4:1 ratio holds.
XMdcopy dr vb_dis vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMdrep1 dg vref dr vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMdrep2 dg vref dr vdd sg13_lv_pmos w=6u l=0.25u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* gm/ID 28, L 0.25u: Vgs at the input level, and little channel charge in the sink
XMddiode dg dg vss vss sg13_lv_nmos w=1.6u l=0.25u ng=8 as=0.408p ad=0.304p ps=5.76u pd=4.32u
* At every turn-on the sink gate and the edge of dis_b take charge from dg. On the diode
* alone dg fell by over 100 mV and took 20 ns to recover, so the sink lagged the pair and
* amp first moved the wrong way. The reservoir holds dg within about 20 mV.
XCres dg vss cap_cmim w=5u l=5u

* discharge sink
XMdpass sg dis dg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* While dis is low the sink gate is grounded and its source sits at vdd. With Vgs near
* zero this device would leak about 0.5 nA into the input at ff_hot.
XMdclamp sg dis_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdsink in sg dis_b vss sg13_lv_nmos w=0.4u l=0.25u ng=2 as=0.136p ad=0.076p ps=2.16u pd=1.16u
* The pass switch alone leaves sg well short of dg for several ns, because it shares charge
* with dg and the falling sink source pulls sg down. This capacitor lifts sg at turn-on.
XMdkick dis sg dis vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* sink gate compensation
* The dummy gate swings opposite to the sink gate, so the two overlap charges cancel at the
* input when the pulse ends instead of staying on Cf. Source and drain are both the input,
* so the dummy never conducts.
XMdcpass sgc dis_b dg vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdcclamp sgc dis vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMddummy in sgc in vss sg13_lv_nmos w=0.15u l=0.25u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dis inverter
* The wide NMOS carries the sink current with under 0.5 mV drop.
XMinvp dis_b dis vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMinvn dis_b dis vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends feedback
