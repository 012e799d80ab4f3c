* int1 -- first RC integrator of the loop: ota_int, Rin1/Rfb1 (rppd), C1 (cap_cmim), reset
* (up - un) = ((xp - xn) - (yp - yn)) / (s R C1), R = 200 kohm (Rin1 199 kohm + the 1 kohm
* source), C1 = 7.70 pF: a1 = Ts/(R C1) = 0.2535.
* Used by: selaaf (x from the pins through 1 kohm; y from the S/H tap yt; u drives int2's R2).
* Schematic figures, bench loop_int1, ibn = 5 uA (typ / slow / fast): OTA loop PM 67.3 / 64.1 /
* 61.8 deg at 25.5 / 38.0 / 21.2 MHz, CM loop PM 73.6 / 68.7 / 79.0 deg, OTA gain with the R2
* load 73.3 / 76.0 / 70.6 dB; released reset switch 0.004 / 0.0001 / 1.65 pA at 0.4 V.
* Reset: a transmission gate across each C1, closed when rst_hv is high or en_hv is low
* (NAND of en_hv and rst_hvb, made here from hv devices; rst_hv itself is not needed).
.subckt int1 AVDD VSS xp xn yp yn up un vcm ibn p1 p1b p2 p2b rst_hv rst_hvb en_hv
* OTA: sump = non-inverting input, sumn = inverting input
XOTA AVDD VSS sump sumn up un vcm ibn p1 p1b p2 p2b en_hv ota_int
* input resistors: 199 kohm (+1 kohm source = Rfb1); w = 2 um for ratio matching (<= 0.3%)
XRinp xp sump VSS rppd w=2u l=1539.7u b=0
XRinn xn sumn VSS rppd w=2u l=1539.7u b=0
* feedback resistors: 200 kohm, yp onto the input that xn drives (subtracts y from x)
XRfbp yp sumn VSS rppd w=2u l=1547.4u b=0
XRfbn yn sump VSS rppd w=2u l=1547.4u b=0
* integrating capacitors: 7.70 pF, top plate (PLUS) on the virtual ground
XC1p sumn up cap_cmim w=71.59u l=71.59u
XC1n sump un cap_cmim w=71.59u l=71.59u
* reset gate logic: rst_on = NAND(en_hv, rst_hvb) = rst_hv OR NOT en_hv; rst_onb its inverse
XMna1 rst_on en_hv nand_mid VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMna2 nand_mid rst_hvb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMpa1 rst_on en_hv AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XMpa2 rst_on rst_hvb AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XMni rst_onb rst_on VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMpi rst_onb rst_on AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1
* reset switches across C1: Ron ~ 8 kohm at vcm (typ), Ron*C1 ~ 60 ns << the 12.5 us
* reset; near-minimum width and L = 1 um keep the released leakage at pA (DR-2: <= 1 nA
* at +-0.4 V; 1.65 pA at fast, 85 C, channel and junctions, bench loop_int1)
XMrp_n sumn rst_on up VSS sg13_hv_nmos w=1u l=1u ng=1
XMrp_p sumn rst_onb up AVDD sg13_hv_pmos w=2u l=1u ng=1
XMrn_n sump rst_on un VSS sg13_hv_nmos w=1u l=1u ng=1
XMrn_p sump rst_onb un AVDD sg13_hv_pmos w=2u l=1u ng=1
* wire loads (estimated, dropped once the cell is drawn)
Cw_sump sump VSS 5f
Cw_sumn sumn VSS 5f
.ends int1
