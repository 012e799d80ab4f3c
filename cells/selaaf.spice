* selaaf -- anti-aliasing front end: continuous-time delta-sigma loop with no quantizer,
* closed through a ping-pong flip-around sample-and-hold (top level: wires and wire loads only).
* Supplies: AVDD 3.0-3.6 V (analog), DVDD 1.08-1.32 V (core), VSS.
* Pins: INP/INN from the instrumentation amplifier (1 kohm per side), OUTP/OUTN held samples to
*   the ADC (2 pF per side), CLK 2.56 MHz and EN at DVDD level, READY at DVDD level.
* Loop: u1 = a1/(sTs) (x - y), u2 = a2/(sTs) (u1 - y), y[n] = u2 sampled at CLK rising + d,
*   held for one period at the tap yt, which feeds Rfb1/Rfb2; OUTP/OUTN follow yt through Ro (DR-1).
* The wake-up sequencer rtl/seq.sv is core-domain logic. In simulation its logic runs in
*   Icarus through ngspice's d_cosim beside this subcircuit (benches/frame.inc), on the ports
*   seq_bias_ok (from the bias block, DVDD level), seq_int_rst and seq_ready (its logic outputs);
*   its output drivers, kit standard cells on DVDD, are here, so lvlshift and the READY pin are
*   driven by real gates.
.subckt selaaf AVDD DVDD VSS INP INN OUTP OUTN CLK EN READY seq_bias_ok seq_int_rst seq_ready

* clocks and the domain crossings up (CLK, EN, int_rst); phases for both capacitor sets
Xclk AVDD DVDD VSS CLK EN int_rst en_hv rst_hv rst_hvb p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb trkB trkBb trkB_e trkB_eb hldB hldBb clkgen

* bias: three 5 uA references, vcm = AVDD/2, bias_ok (down-shifted to DVDD)
Xbias AVDD DVDD VSS en_hv ibn_i1 ibn_i2 ibn_sh vcm seq_bias_ok bias

* the loop: int1 -> int2 -> sah; sah's tap yt feeds both integrators
Xint1 AVDD VSS INP INN ytp ytn u1p u1n vcm ibn_i1 p1 p1b p2 p2b rst_hv rst_hvb en_hv int1
Xint2 AVDD VSS u1p u1n ytp ytn u2p u2n vcm ibn_i2 p1 p1b p2 p2b rst_hv rst_hvb en_hv int2
Xsah AVDD VSS u2p u2n ytp ytn OUTP OUTN vcm ibn_sh p1 p1b p2 p2b
+ trkA trkAb trkA_e trkA_eb hldA hldAb trkB trkBb trkB_e trkB_eb hldB hldBb en_hv sah

* the sequencer's output drivers (kit cells on DVDD): int_rst to its level shifter, READY to the pin
Xdrv_rst int_rst seq_int_rst DVDD VSS sg13g2_buf_1
Xdrv_rdy READY seq_ready DVDD VSS sg13g2_buf_2

* wire loads between blocks (estimated for a ~250 um x 200 um floorplan, 0.1 fF/um)
Cw_u1p u1p VSS 15f
Cw_u1n u1n VSS 15f
Cw_u2p u2p VSS 15f
Cw_u2n u2n VSS 15f
Cw_ytp ytp VSS 30f
Cw_ytn ytn VSS 30f
Cw_vcm vcm VSS 40f
Cw_ibn_i1 ibn_i1 VSS 15f
Cw_ibn_i2 ibn_i2 VSS 15f
Cw_ibn_sh ibn_sh VSS 15f
Cw_p1 p1 VSS 30f
Cw_p1b p1b VSS 30f
Cw_p2 p2 VSS 30f
Cw_p2b p2b VSS 30f
Cw_en_hv en_hv VSS 30f
Cw_rst_hv rst_hv VSS 20f
Cw_rst_hvb rst_hvb VSS 20f
Cw_int_rst int_rst VSS 10f
Cw_bias_ok seq_bias_ok VSS 10f
.ends selaaf
