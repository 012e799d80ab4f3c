* ota_int -- two-stage Miller OTA for the integrators
.subckt ota_int AVDD VSS inp inn outp outn vcm ibn p1 p1b p2 p2b en_hv
* enable inverter (no static current)
XMen_n en_hvb en_hv VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMen_p en_hvb en_hv AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1

* ---- bias from ibn (5 uA typ) ----
* ibn diode: 5 uA in strong inversion (Vgs ~0.9 V), L = 4 um like the stage-1 loads it biases
XMb0 ibn ibn VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* copy into the PMOS diode: same device, 5 uA
XMb1 vbp ibn VSS VSS sg13_hv_nmos w=5u l=4u ng=1
* PMOS diode: 5 uA at Vsg ~0.73 V (typ); tail (x4) and output loads (x7) are its copies
XMbp vbp vbp AVDD AVDD sg13_hv_pmos w=24u l=1u ng=2
* off: bias nodes to the rails
XMoff_ibn ibn en_hvb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_vbp vbp en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1

* ---- stage 1 ----
* PMOS pair into long main loads on ibn (low 1/f) and weakly inverted CM loads on cm1,
* the mid-point of two rppd across x1 (local CMFB), which hold x1 near 0.67 V for stage 2
* tail: 4 x the PMOS diode = 20 uA
XMt tail vbp AVDD AVDD sg13_hv_pmos w=96u l=1u ng=8
* input pair: 10 uA each, gm/Id ~ 16 (164 uS, weak inversion) for GBW and thermal noise;
* 400 um^2 per device with L = 2 um for 1/f noise and offset; bulk at tail (no body effect)
XM1a x1p inp tail tail sg13_hv_pmos w=200u l=2u ng=8
XM1b x1n inn tail tail sg13_hv_pmos w=200u l=2u ng=8
* NMOS main loads: 7 uA (1.4 x ibn) on the fixed ibn bias, strong inversion and L = 4 um
* so their gm (~45 uS) and 1/f noise add little to the pair's, which sets most of the noise
XM3a x1p ibn VSS VSS sg13_hv_nmos w=7u l=4u ng=1
XM3b x1n ibn VSS VSS sg13_hv_nmos w=7u l=4u ng=1
* NMOS CM loads: the remaining ~3 uA, gates at the resistor mid-point cm1 (diodes for the
* common mode); weak inversion puts x1 at ~0.67 V, where stage 2 has a high gm/Id; long
* (80 um^2) for 1/f
XM3ca x1p cm1 VSS VSS sg13_hv_nmos w=20u l=4u ng=2
XM3cb x1n cm1 VSS VSS sg13_hv_nmos w=20u l=4u ng=2
* local CMFB resistors: 800 kohm each (3077 sq): with ro of the loads they set the stage-1
* differential gain (~ 40 dB); their noise current is small against the pair's gm
XRcma x1p cm1 VSS rppd w=0.5u l=1536u b=0
XRcmb x1n cm1 VSS rppd w=0.5u l=1536u b=0
XMoff_cm1 cm1 en_hvb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
* off: the PMOS pair's tail (its n-well) and drains to VSS, so none floats and no junction
* is forward-biased; to AVDD the pair would conduct through the CM resistors (DR-16)
XMoff_tail tail en_hvb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_x1p x1p en_hvb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_x1n x1n en_hvb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* ---- stage 2 ----
* NMOS common source: ~27 uA per side at x1 = Vgs(M3c) ~ 0.67 V, gm ~ 440 uS (gm/Id 16);
* L = 0.8 um keeps its gate (part of x1's capacitance, which sets the Rz pole) small
XM5a outp x1p VSS VSS sg13_hv_nmos w=54u l=0.8u ng=6
XM5b outn x1n VSS VSS sg13_hv_nmos w=54u l=0.8u ng=6
* PMOS loads: 7 x the PMOS diode; the CMFB sets cmc ~20 mV above vbp for M5's ~27 uA
XM6a outp cmc AVDD AVDD sg13_hv_pmos w=168u l=1u ng=12
XM6b outn cmc AVDD AVDD sg13_hv_pmos w=168u l=1u ng=12
* Miller compensation: Cc = 0.9 pF sets GBW = gm1/(2 pi Cc); Rz = 8 kohm puts the zero in
* the LHP near the output pole, below the x1 pole 1/(Rz Cx1)
XCca zcp outp cap_cmim w=24.5u l=24.5u
XCcb zcn outn cap_cmim w=24.5u l=24.5u
XRza x1p zcp VSS rppd w=1u l=31u b=0
XRzb x1n zcn VSS rppd w=1u l=31u b=0

* ---- switched-capacitor CMFB (p1: refresh Cr; p2: Cr across Cs) ----
* cmc settles to vbp + (output CM - vcm)
* Cs 200 fF: 2 Cs against ~0.8 pF of M6 gates passes ~1/3 of the output CM to cmc
XCsa cmc outp cap_cmim w=11.5u l=11.5u
XCsb cmc outn cap_cmim w=11.5u l=11.5u
* Cr 100 fF: refresh rate fs*Cr against Cs sets the CMFB's charge-sharing step
XCra crtp crbp cap_cmim w=8.2u l=8.2u
XCrb crtn crbn cap_cmim w=8.2u l=8.2u
* transmission gates: minimum size (Ron*C << half period); charge injection is common mode
XMs1a_n crtp p1 vbp VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs1a_p crtp p1b vbp AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMs2a_n crbp p1 vcm VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs2a_p crbp p1b vcm AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMs3a_n crtp p2 cmc VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs3a_p crtp p2b cmc AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMs4a_n crbp p2 outp VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs4a_p crbp p2b outp AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMs1b_n crtn p1 vbp VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs1b_p crtn p1b vbp AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMs2b_n crbn p1 vcm VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs2b_p crbn p1b vcm AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMs3b_n crtn p2 cmc VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs3b_p crtn p2b cmc AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
XMs4b_n crbn p2 outn VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMs4b_p crbn p2b outn AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
* off: output loads off
XMoff_cmc cmc en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1

* wire loads (estimated, dropped once the cell is drawn)
Cw_x1p x1p VSS 5f
Cw_x1n x1n VSS 5f
Cw_cmc cmc VSS 5f
Cw_outp outp VSS 10f
Cw_outn outn VSS 10f
.ends ota_int
