* int2 -- second RC integrator of the loop: ota_int, R2/Rfb2 (rppd), C2 (cap_cmim), reset
* (up - un) = ((u1p - u1n) - (yp - yn)) / (s R C2), R = 200 kohm, C2 = 2.445 pF:
* a2 = Ts/(R C2) = 0.799.
* Used by: selaaf (u1 from int1; y from the S/H tap yt; u drives the S/H tracking set).
* Schematic figures, bench loop_int2, ibn = 5 uA (typ / slow / fast): OTA loop PM 70.7 / 75.6 /
* 65.9 deg at 16.9 / 21.3 / 14.9 MHz, CM loop PM 72.3 / 68.3 / 76.4 deg, OTA gain 79.8 / 81.5 /
* 78.2 dB; released reset switch 0.004 / 0.0001 / 1.65 pA at 0.4 V.
* Reset: a transmission gate across each C2, closed when rst_hv is high or en_hv is low
* (NAND of en_hv and rst_hvb, made here from hv devices; rst_hv itself is not needed).
.subckt int2 AVDD VSS u1p u1n yp yn up un vcm ibn p1 p1b p2 p2b rst_hv rst_hvb en_hv
* OTA: sump = non-inverting input, sumn = inverting input
XOTA AVDD VSS sump sumn up un vcm ibn p1 p1b p2 p2b en_hv ota_int
* input resistors R2: 200 kohm, equal to Rfb2; w = 2 um for ratio matching
XRinp u1p sump VSS rppd w=2u l=1547.4u b=0
XRinn u1n sumn VSS rppd w=2u l=1547.4u b=0
* feedback resistors: 200 kohm, yp onto the input that u1n drives (subtracts y from u1)
XRfbp yp sumn VSS rppd w=2u l=1547.4u b=0
XRfbn yn sump VSS rppd w=2u l=1547.4u b=0
* integrating capacitors: 2.445 pF, top plate (PLUS) on the virtual ground
XC2p sumn up cap_cmim w=40.32u l=40.32u
XC2n sump un cap_cmim w=40.32u l=40.32u
* reset gate logic: rst_on = NAND(en_hv, rst_hvb) = rst_hv OR NOT en_hv; rst_onb its inverse
XMna1 rst_on en_hv nand_mid VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMna2 nand_mid rst_hvb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMpa1 rst_on en_hv AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XMpa2 rst_on rst_hvb AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XMni rst_onb rst_on VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMpi rst_onb rst_on AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
* reset switches across C2: Ron ~ 8 kohm at vcm (typ), Ron*C2 ~ 20 ns << the 12.5 us
* reset; near-minimum width and L = 1 um keep the released leakage at pA (DR-2: <= 1 nA
* at +-0.4 V; 1.65 pA at fast, 85 C, channel and junctions, bench loop_int2)
XMrp_n sumn rst_on up VSS sg13_hv_nmos w=1u l=1u ng=1
XMrp_p sumn rst_onb up AVDD sg13_hv_pmos w=2u l=1u ng=1
XMrn_n sump rst_on un VSS sg13_hv_nmos w=1u l=1u ng=1
XMrn_p sump rst_onb un AVDD sg13_hv_pmos w=2u l=1u ng=1
* wire loads (estimated, dropped once the cell is drawn)
Cw_sump sump VSS 5f
Cw_sumn sumn VSS 5f
.ends int2
