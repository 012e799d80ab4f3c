* sah -- ping-pong bottom-plate flip-around sample-and-hold on one ota_sh
* Used by: selaaf (closes the loop: holds u2 = int2's output for one CLK period as y).
* Supply: AVDD 3.0-3.6 V.  Current: that of ota_sh (the switches draw none).
* Two sets A and B of Cs = 1 pF cap_cmim per side.  Plates named physically: the top plate
* (cap_cmim's first pin, Metal3) goes to vcm while tracking and to the ota_sh input in hold;
* the bottom plate goes to u2 (inp/inn) while tracking and to the ota_sh output yt in hold.
* Each CLK period the tracking set opens its top-plate switch first (trkX_e, DR-8), then its
* bottom-plate switch (trkX); the hold set breaks, then the new set flips around ota_sh and
* holds the sample for the whole next period (zero-order hold), while the old set tracks.
* yt (ytp/ytn) is the loop's feedback tap; Ro (rppd, 8 kohm) isolates it from the ADC's kick.
* Measured, schematic, bench sah_edges (typ / slow / fast; 500 ohm source, ADC model, 5 uA):
*   held error at 0: below 1 nV (no mismatch in the schematic); residual gain error
*   -0.022% / -0.014% / -0.031%; even part below 0.01 mV; swap settling to 0.01% of FS
*   82.6 / 91.8 / 74.2 ns; kick area (mean of yt - y_held over a hold) -0.025% / -0.020% /
*   -0.032% of the held value at +-FS.  These hold with the CMFB phase edges >= 58 ns away
*   from CLK rising; a p2 -> p1 edge 1.5 ns before CLK rising gave -0.07% gain error (slow).
* Off (en_hv low; clkgen holds trk*=trk*_e=1, hld*=0, p1=1; bias pulls vcm to VSS): both sets
* track with their top plates at vcm, the ota_sh inputs are tied to vcm, ota_sh is off and
* its outputs high-impedance; no DC path from inp/inn, no floating node.
.subckt sah AVDD VSS inp inn ytp ytn outp outn vcm ibn p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb trkB trkBb trkB_e trkB_eb hldB hldBb en_hv
* ---- the hold amplifier: vgp/vgn are its inputs (virtual grounds in hold)
Xota AVDD VSS vgp vgn ytp ytn vcm ibn p1 p1b p2 p2b en_hv ota_sh
* ---- off state: one inverter; the ota_sh inputs are tied to vcm while en_hv is low (both
* hold switches are open then, so they would float); clamps W = 1 um (leakage only; 0.6 um
* stalled the operating point at slow, -40 C)
XMen_n en_b en_hv VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMen_p en_b en_hv AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMoff_vgp vgp en_b vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_vgn vgn en_b vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
* ---- Ro: 8 kohm per side (Ro * 2 pF = 16 ns typ, 17.6 ns at wcs; DR-1)
XRop ytp outp VSS rppd w=1u l=30.9u b=0
XRon ytn outn VSS rppd w=1u l=30.9u b=0
* ==== capacitor set A ====
* Cs = 1 pF per side (separate instances; common-centroid comes with the layout)
XCsAp tAp bAp cap_cmim w=25.8u l=25.8u
XCsAn tAn bAn cap_cmim w=25.8u l=25.8u
* bottom plate to u2 while tracking: TG N 3u/0.45u + P 6u/0.4u, Ron <= 1.6 kohm over
* 0.9-2.1 V at slow, 3.0 V (Ron*Cs <= 2 ns)
XMtbAp_n inp trkA bAp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbAp_p inp trkAb bAp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMtbAn_n inn trkA bAn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbAn_p inn trkAb bAn AVDD sg13_hv_pmos w=6u l=0.4u ng=1
* top plate to vcm while tracking (early switch, opens first): smallest TG, N 1u + P 2u,
* Ron ~ 3 kohm at vcm (tracking tau ~ 5 ns with the bottom switch and a 500 ohm source);
* its channel charge, taken at vcm and equal on both sides, is the sampled error
XMttAp_n tAp trkA_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttAp_p tAp trkA_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMttAn_n tAn trkA_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttAn_p tAn trkA_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* hold: top plate to the ota_sh input (p side to vgn: negative feedback), N 1u + P 2u
* (at the virtual ground, carries only settling current)
XMhtAp_n tAp hldA vgn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtAp_p tAp hldAb vgn AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMhtAn_n tAn hldA vgp VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtAn_p tAn hldAb vgp AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* hold, bottom plate: a copy of hldA delayed by two small inverters (~1 ns), so the bottom
* plate leaves yt after the top plate has left the ota_sh input; else the bottom switch's
* signal-dependent charge reaches the input node through Cs and is carried into the next
* hold (measured: held gain error -0.09% with one phase, -0.04% with the delayed copy,
* sah_edges, typ, schematic)
XMdA1_n hldAdb hldA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMdA1_p hldAdb hldA AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMdA2_n hldAd hldAdb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMdA2_p hldAd hldAdb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* bottom plate to yt, same TG as the u2 side (Ron*Cs <= 2 ns inside the hold loop)
XMhbAp_n bAp hldAd ytp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbAp_p bAp hldAdb ytp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMhbAn_n bAn hldAd ytn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbAn_p bAn hldAdb ytn AVDD sg13_hv_pmos w=6u l=0.4u ng=1
* ==== capacitor set B ====
* Cs = 1 pF per side (separate instances; common-centroid comes with the layout)
XCsBp tBp bBp cap_cmim w=25.8u l=25.8u
XCsBn tBn bBn cap_cmim w=25.8u l=25.8u
* bottom plate to u2 while tracking: TG N 3u/0.45u + P 6u/0.4u, Ron <= 1.6 kohm over
* 0.9-2.1 V at slow, 3.0 V (Ron*Cs <= 2 ns)
XMtbBp_n inp trkB bBp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbBp_p inp trkBb bBp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMtbBn_n inn trkB bBn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMtbBn_p inn trkBb bBn AVDD sg13_hv_pmos w=6u l=0.4u ng=1
* top plate to vcm while tracking (early switch, opens first): smallest TG, N 1u + P 2u,
* Ron ~ 3 kohm at vcm (tracking tau ~ 5 ns with the bottom switch and a 500 ohm source);
* its channel charge, taken at vcm and equal on both sides, is the sampled error
XMttBp_n tBp trkB_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttBp_p tBp trkB_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMttBn_n tBn trkB_e vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMttBn_p tBn trkB_eb vcm AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* hold: top plate to the ota_sh input (p side to vgn: negative feedback), N 1u + P 2u
* (at the virtual ground, carries only settling current)
XMhtBp_n tBp hldB vgn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtBp_p tBp hldBb vgn AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMhtBn_n tBn hldB vgp VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMhtBn_p tBn hldBb vgp AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* hold, bottom plate: a copy of hldB delayed by two small inverters (~1 ns), so the bottom
* plate leaves yt after the top plate has left the ota_sh input; else the bottom switch's
* signal-dependent charge reaches the input node through Cs and is carried into the next
* hold (measured: held gain error -0.09% with one phase, -0.04% with the delayed copy,
* sah_edges, typ, schematic)
XMdB1_n hldBdb hldB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMdB1_p hldBdb hldB AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMdB2_n hldBd hldBdb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMdB2_p hldBd hldBdb AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* bottom plate to yt, same TG as the u2 side (Ron*Cs <= 2 ns inside the hold loop)
XMhbBp_n bBp hldBd ytp VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbBp_p bBp hldBdb ytp AVDD sg13_hv_pmos w=6u l=0.4u ng=1
XMhbBn_n bBn hldBd ytn VSS sg13_hv_nmos w=3u l=0.45u ng=1
XMhbBn_p bBn hldBdb ytn AVDD sg13_hv_pmos w=6u l=0.4u ng=1
* ---- wire loads (estimated, dropped once the cell is drawn)
Cw_inp inp VSS 5f
Cw_inn inn VSS 5f
Cw_bAp bAp VSS 5f
Cw_bAn bAn VSS 5f
Cw_bBp bBp VSS 5f
Cw_bBn bBn VSS 5f
Cw_tAp tAp VSS 5f
Cw_tAn tAn VSS 5f
Cw_tBp tBp VSS 5f
Cw_tBn tBn VSS 5f
Cw_vgp vgp VSS 5f
Cw_vgn vgn VSS 5f
Cw_ytp ytp VSS 5f
Cw_ytn ytn VSS 5f
Cw_outp outp VSS 5f
Cw_outn outn VSS 5f
Cw_hldAd hldAd VSS 2f
Cw_hldAdb hldAdb VSS 2f
Cw_hldBd hldBd VSS 2f
Cw_hldBdb hldBdb VSS 2f
.ends sah
