* int2 -- second RC integrator
.subckt int2 AVDD VSS u1p u1n yp yn up un vcm ibn p1 p1b p2 p2b rst_hv rst_hvb en_hv

* OTA
* sump non-inverting, sumn inverting input
XOTA AVDD VSS sump sumn up un vcm ibn p1 p1b p2 p2b en_hv ota_int

* input resistors
* 200 kohm; w = 2 um for ratio matching (<= 0.3%);
* four segments each, so the line's distributed delay (~RC/6) reaches the loop (DR-15)
XRinp1 u1p rinp_1 VSS rppd w=2u l=386.850u b=0
XRinp2 rinp_1 rinp_2 VSS rppd w=2u l=386.850u b=0
XRinp3 rinp_2 rinp_3 VSS rppd w=2u l=386.850u b=0
XRinp4 rinp_3 sump VSS rppd w=2u l=386.850u b=0
XRinn1 u1n rinn_1 VSS rppd w=2u l=386.850u b=0
XRinn2 rinn_1 rinn_2 VSS rppd w=2u l=386.850u b=0
XRinn3 rinn_2 rinn_3 VSS rppd w=2u l=386.850u b=0
XRinn4 rinn_3 sumn VSS rppd w=2u l=386.850u b=0

* feedback resistors
* 200 kohm, yp onto the input that the negative input drives: subtracts y
XRfbp1 yp rfbp_1 VSS rppd w=2u l=386.850u b=0
XRfbp2 rfbp_1 rfbp_2 VSS rppd w=2u l=386.850u b=0
XRfbp3 rfbp_2 rfbp_3 VSS rppd w=2u l=386.850u b=0
XRfbp4 rfbp_3 sumn VSS rppd w=2u l=386.850u b=0
XRfbn1 yn rfbn_1 VSS rppd w=2u l=386.850u b=0
XRfbn2 rfbn_1 rfbn_2 VSS rppd w=2u l=386.850u b=0
XRfbn3 rfbn_2 rfbn_3 VSS rppd w=2u l=386.850u b=0
XRfbn4 rfbn_3 sump VSS rppd w=2u l=386.850u b=0

* integrating capacitors
* 2.445 pF: a2 = Ts/(R C) = 0.799; top plate on the virtual ground
XC2p sumn up cap_cmim w=40.32u l=40.32u
XC2n sump un cap_cmim w=40.32u l=40.32u

* reset gate logic
* rst_on = NAND(en_hv, rst_hvb): closed on int_rst or while EN is low
XMna1 rst_on en_hv nand_mid VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMna2 nand_mid rst_hvb VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMpa1 rst_on en_hv AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XMpa2 rst_on rst_hvb AVDD AVDD sg13_hv_pmos w=0.6u l=0.4u ng=1
XMni rst_onb rst_on VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMpi rst_onb rst_on AVDD AVDD sg13_hv_pmos w=1.2u l=0.4u ng=1

* reset switches
* Ron ~ 8 kohm at vcm, far below the 12.5 us reset; near-minimum W and L = 1 um keep the
* released leakage at pA (DR-2)
XMrp_n sumn rst_on up VSS sg13_hv_nmos w=1u l=1u ng=1
XMrp_p sumn rst_onb up AVDD sg13_hv_pmos w=2u l=1u ng=1
XMrn_n sump rst_on un VSS sg13_hv_nmos w=1u l=1u ng=1
XMrn_p sump rst_onb un AVDD sg13_hv_pmos w=2u l=1u ng=1

* wire loads
Cw_sump sump VSS 5f
Cw_sumn sumn VSS 5f
.ends int2
