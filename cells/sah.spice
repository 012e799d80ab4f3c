* sah -- ping-pong flip-around sample-and-hold
.subckt sah AVDD VSS inp inn ytp ytn outp outn vcm ibn p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb
+ trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb en_hv

* hold amplifier
* vgp/vgn are virtual grounds in hold
Xota AVDD VSS vgp vgn ytp ytn vcm ibn p1 p1b p2 p2b en_hv ota_sh

* off state
* Tie the ota_sh inputs to vcm while en_hv is low, because both hold switches are open then.
* W = 1 um: leakage only (0.6 um stalled the operating point at slow, -40 C)
XMen_n en_b en_hv VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMen_p en_b en_hv AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMoff_vgp vgp en_b vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_vgn vgn en_b vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1

* kick isolation
* Ro 8 kohm per side: Ro * 2 pF = 16 ns typ, 17.6 ns at wcs
XRop ytp outp VSS rppd w=1u l=30.9u b=0
XRon ytn outn VSS rppd w=1u l=30.9u b=0

* ==== capacitor set A ====
* Cs = 1 pF per side as four 0.25 pF units, interleaved A/B in the drawn array
XCsAp1 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAp2 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAp3 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAp4 tAp bAp cap_cmim w=12.9u l=12.9u
XCsAn1 tAn bAn cap_cmim w=12.9u l=12.9u
XCsAn2 tAn bAn cap_cmim w=12.9u l=12.9u
XCsAn3 tAn bAn cap_cmim w=12.9u l=12.9u
XCsAn4 tAn bAn cap_cmim w=12.9u l=12.9u

* bottom plate to u2 while tracking
* Ron <= 1.6 kohm over 0.9-2.1 V at slow, 3.0 V: Ron*Cs <= 2 ns
XMtbAp_n inp trkA bAp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbAp_p inp trkAb bAp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMtbAn_n inn trkA bAn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbAn_p inn trkAb bAn AVDD sg13_hv_pmos w=6u l=0.4u ng=1

* bottom-plate dummies
* Half size, gates inverted: they take back the channel charge that the track switch leaves on
* the floating plates, else the set makes on a displaced pair and kicks vgp/vgn.
XMdbAp_n bAp trkAb bAp VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbAp_p bAp trkA bAp AVDD sg13_hv_pmos w=3u l=0.4u ng=1
XMdbAn_n bAn trkAb bAn VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbAn_p bAn trkA bAn AVDD sg13_hv_pmos w=3u l=0.4u ng=1

* top plate to vcm while tracking; opens first (DR-8)
* smallest TG: its channel charge is taken at vcm, equal on both sides
XMttAp_n tAp trkA_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttAp_p tAp trkA_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMttAn_n tAn trkA_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttAn_p tAn trkA_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1

* hold, top plate to the ota_sh input
* p side to vgn for negative feedback; carries settling current only
XMhtAp_n tAp hldA vgn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtAp_p tAp hldAb vgn AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMhtAn_n tAn hldA vgp VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtAn_p tAn hldAb vgp AVDD sg13_hv_pmos w=2u l=0.4u ng=1

* hold, bottom plate to yt
* Switch on the late copy hldA_l, so the bottom plate leaves yt after the top plate has left
* the ota_sh input; else its signal-dependent charge is carried into the next hold.
XMhbAp_n bAp hldA_l ytp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbAp_p bAp hldA_lb ytp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMhbAn_n bAn hldA_l ytn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbAn_p bAn hldA_lb ytn AVDD sg13_hv_pmos w=6u l=0.4u ng=1

* ==== capacitor set B ====
* Cs = 1 pF per side as four 0.25 pF units, interleaved A/B in the drawn array
XCsBp1 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBp2 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBp3 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBp4 tBp bBp cap_cmim w=12.9u l=12.9u
XCsBn1 tBn bBn cap_cmim w=12.9u l=12.9u
XCsBn2 tBn bBn cap_cmim w=12.9u l=12.9u
XCsBn3 tBn bBn cap_cmim w=12.9u l=12.9u
XCsBn4 tBn bBn cap_cmim w=12.9u l=12.9u

* bottom plate to u2 while tracking
* Ron <= 1.6 kohm over 0.9-2.1 V at slow, 3.0 V: Ron*Cs <= 2 ns
XMtbBp_n inp trkB bBp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbBp_p inp trkBb bBp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMtbBn_n inn trkB bBn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbBn_p inn trkBb bBn AVDD sg13_hv_pmos w=6u l=0.4u ng=1

* bottom-plate dummies
* Half size, gates inverted: they take back the channel charge that the track switch leaves on
* the floating plates, else the set makes on a displaced pair and kicks vgp/vgn.
XMdbBp_n bBp trkBb bBp VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbBp_p bBp trkB bBp AVDD sg13_hv_pmos w=3u l=0.4u ng=1
XMdbBn_n bBn trkBb bBn VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMdbBn_p bBn trkB bBn AVDD sg13_hv_pmos w=3u l=0.4u ng=1

* top plate to vcm while tracking; opens first (DR-8)
* smallest TG: its channel charge is taken at vcm, equal on both sides
XMttBp_n tBp trkB_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttBp_p tBp trkB_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMttBn_n tBn trkB_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttBn_p tBn trkB_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1

* hold, top plate to the ota_sh input
* p side to vgn for negative feedback; carries settling current only
XMhtBp_n tBp hldB vgn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtBp_p tBp hldBb vgn AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMhtBn_n tBn hldB vgp VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtBn_p tBn hldBb vgp AVDD sg13_hv_pmos w=2u l=0.4u ng=1

* hold, bottom plate to yt
* Switch on the late copy hldB_l, so the bottom plate leaves yt after the top plate has left
* the ota_sh input; else its signal-dependent charge is carried into the next hold.
XMhbBp_n bBp hldB_l ytp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbBp_p bBp hldB_lb ytp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMhbBn_n bBn hldB_l ytn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbBn_p bBn hldB_lb ytn AVDD sg13_hv_pmos w=6u l=0.4u ng=1

.ends sah
