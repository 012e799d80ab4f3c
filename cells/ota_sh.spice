* ota_sh -- two-stage Miller OTA for the hold loop
.subckt ota_sh AVDD VSS inp inn outp outn vcm ibn p1 p1b p2 p2b en_hv

* enable
XMen_n en_b en_hv VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMen_p en_b en_hv AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1

* off-state clamps
* Pull the NMOS pair's tail to VSS, every mirror gate to VSS and every PMOS gate to AVDD,
* so no node floats and no junction is forward-biased. Leakage sizes.
XMoff_ibn ibn en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_tail tail en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_x1p x1p en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMoff_x1n x1n en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMoff_cm cmfb en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_md md en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1

* bias
* unit NMOS, 4u/2u at 5 uA; L = 2 um for rds
XM0 ibn ibn VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* tail: 8 units, 40 uA
XMtail tail ibn VSS VSS sg13_hv_nmos w=32u l=2u ng=4

* input pair
* gm/Id ~ 14 at 20 uA for GBW with Cc = 1.6 pF; each side in two halves for interdigitation
XM1a x1p inp tail VSS sg13_hv_nmos w=16u l=1u ng=2
XM1b x1p inp tail VSS sg13_hv_nmos w=16u l=1u ng=2
XM2a x1n inn tail VSS sg13_hv_nmos w=16u l=1u ng=2
XM2b x1n inn tail VSS sg13_hv_nmos w=16u l=1u ng=2

* stage-1 loads
* 25 uA each (pair 20 uA + bleed 5 uA), 5x copies of md; L = 1 um for gain
XM3 x1p md AVDD AVDD sg13_hv_pmos w=10u l=1u ng=2
XM4 x1n md AVDD AVDD sg13_hv_pmos w=10u l=1u ng=2

* CMFB inverter
* unit NMOS on cmfb into a 1/5-size PMOS diode: three inversions, negative CM loop
XMc md cmfb VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMd md md AVDD AVDD sg13_hv_pmos w=2u l=1u ng=1

* anti-latch bleed
* One unit per side pulls x1 low when both inputs start low and the pair starves, so the
* outputs rise and the inputs follow back into range (sah_edges started latched without it).
XMbp x1p ibn VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMbn x1n ibn VSS VSS sg13_hv_nmos w=4u l=2u ng=1

* stage 2
* sink 26 units, 130 uA per side (102 uA at slow): twice the worst ADC kick through Ro (DR-14)
* PMOS scaled with its current, gm/Id ~ 10, for a low output impedance while the kick arrives
XM5 outp x1p AVDD AVDD sg13_hv_pmos w=130u l=0.5u ng=13
XM6 outp ibn VSS VSS sg13_hv_nmos w=104u l=2u ng=13
XM7 outn x1n AVDD AVDD sg13_hv_pmos w=130u l=0.5u ng=13
XM8 outn ibn VSS VSS sg13_hv_nmos w=104u l=2u ng=13

* Miller compensation
* Cc = 1.6 pF for beta*Cc >= 1.3 pF (DR-6); Rz ~ 1.5/gm5 puts the zero in the left half plane
XCcp zp outp cap_cmim w=32.7u l=32.7u
XRzp zp x1p VSS rppd w=1u l=9.4u b=0
XCcn zn outn cap_cmim w=32.7u l=32.7u
XRzn zn x1n VSS rppd w=1u l=9.4u b=0

* switched-capacitor CMFB
* sense caps 200 fF per side; switched caps 100 fF; W = 1 um switches, CM charge only
XCap cmfb outp cap_cmim w=11.55u l=11.55u
XCan cmfb outn cap_cmim w=11.55u l=11.55u
XCbp cbtp cbbp cap_cmim w=8.16u l=8.16u
XCbn cbtn cbbn cap_cmim w=8.16u l=8.16u
* p1: switched caps between ibn and vcm
XS1a_n cbtp p1 ibn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1a_p cbtp p1b ibn AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS1b_n cbbp p1 vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1b_p cbbp p1b vcm AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS1c_n cbtn p1 ibn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1c_p cbtn p1b ibn AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS1d_n cbbn p1 vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1d_p cbbn p1b vcm AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* p2: switched caps between cmfb and the outputs
XS2a_n cbtp p2 cmfb VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2a_p cbtp p2b cmfb AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS2b_n cbbp p2 outp VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2b_p cbbp p2b outp AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS2c_n cbtn p2 cmfb VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2c_p cbtn p2b cmfb AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS2d_n cbbn p2 outn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2d_p cbbn p2b outn AVDD sg13_hv_pmos w=1u l=0.4u ng=1

.ends ota_sh
