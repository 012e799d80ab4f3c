* selaaf -- anti-aliasing front end, top level
.subckt selaaf AVDD DVDD VSS INP INN OUTP OUTN CLK EN READY seq_bias_ok seq_int_rst seq_ready

* clocks and the domain crossings up (CLK, EN, int_rst); phases for both capacitor sets
Xclk AVDD DVDD VSS CLK EN int_rst en_hv rst_hv rst_hvb p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb
+ trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb clkgen

* bias: three 5 uA references, vcm = AVDD/2, bias_ok (down-shifted to DVDD)
Xbias AVDD DVDD VSS en_hv ibn_i1 ibn_i2 ibn_sh vcm seq_bias_ok bias

* the loop: int1 -> int2 -> sah; sah's tap yt feeds both integrators
Xint1 AVDD VSS INP INN ytp ytn u1p u1n vcm ibn_i1 p1 p1b p2 p2b rst_hv rst_hvb en_hv int1
Xint2 AVDD VSS u1p u1n ytp ytn u2p u2n vcm ibn_i2 p1 p1b p2 p2b rst_hv rst_hvb en_hv int2
Xsah AVDD VSS u2p u2n ytp ytn OUTP OUTN vcm ibn_sh p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb hldA_l hldA_lb
+ trkB trkBb trkB_e trkB_eb hldB hldBb hldB_l hldB_lb en_hv sah

* sequencer output drivers
* The sequencer's logic (rtl/seq.sv) runs beside this cell in simulation, on the ports seq_*;
* its drivers are kit cells here, so the int_rst shifter and READY see real gates.
Xdrv_rst int_rst seq_int_rst DVDD VSS sg13g2_buf_1
Xdrv_rdy READY seq_ready DVDD VSS sg13g2_buf_2

* wire loads from the floorplan (design/floorplan.py, doc/floorplan.md)
Cw_u1p u1p VSS 1.1f
Cw_u1n u1n VSS 1.1f
Cw_u2p u2p VSS 11.4f
Cw_u2n u2n VSS 12.2f
Cw_ytp ytp VSS 27.1f
Cw_ytn ytn VSS 38.8f
Cw_vcm vcm VSS 69.4f
Cw_ibn_i1 ibn_i1 VSS 37.6f
Cw_ibn_i2 ibn_i2 VSS 23.2f
Cw_ibn_sh ibn_sh VSS 18.6f
Cw_p1 p1 VSS 67.6f
Cw_p1b p1b VSS 74.6f
Cw_p2 p2 VSS 67.4f
Cw_p2b p2b VSS 74.7f
Cw_en_hv en_hv VSS 71.6f
Cw_rst_hv rst_hv VSS 58.4f
Cw_rst_hvb rst_hvb VSS 58.6f
Cw_int_rst int_rst VSS 1.2f
Cw_bias_ok seq_bias_ok VSS 7.4f
Cw_INP INP VSS 1.1f
Cw_INN INN VSS 1.1f
Cw_OUTP OUTP VSS 41.3f
Cw_OUTN OUTN VSS 29.1f

* S/H phase nets, clkgen to sah's switch rows
Cw_trkA trkA VSS 15.0f
Cw_trkAb trkAb VSS 15.1f
Cw_trkA_e trkA_e VSS 13.7f
Cw_trkA_eb trkA_eb VSS 7.1f
Cw_hldA hldA VSS 8.0f
Cw_hldAb hldAb VSS 14.0f
Cw_hldA_l hldA_l VSS 14.7f
Cw_hldA_lb hldA_lb VSS 15.6f
Cw_trkB trkB VSS 15.3f
Cw_trkBb trkBb VSS 15.4f
Cw_trkB_e trkB_e VSS 13.9f
Cw_trkB_eb trkB_eb VSS 6.9f
Cw_hldB hldB VSS 7.8f
Cw_hldBb hldBb VSS 14.2f
Cw_hldB_l hldB_l VSS 6.6f
Cw_hldB_lb hldB_lb VSS 5.7f
.ends selaaf
