* ota_sh -- fully differential two-stage Miller OTA with switched-capacitor CMFB
* Used by: sah (flip-around hold, one ota_sh for both capacitor sets).  Supply: AVDD 3.0-3.6 V.
* Drives Rfb1||Rfb2 = 100 kohm per side at yt and, through Ro, the ADC's 2 pF per side.
* Measured, schematic, 5 uA into ibn (figures typ / slow / fast unless one corner is named):
*   Bench ota_sh_ol: AVDD current 221 / 218 / 224 uA without the reference; off 0.04 nA /
*   0.00002 nA / 3.2 nA; A0 73.6 / 74.7 / 71.6 dB and open-loop unity gain 24.9 / 26.2 /
*   24.5 MHz with 100 kohm and Ro + 2 pF per side; swing (gain -6 dB) +-1.35 / 1.22 / 1.47 V
*   per side; slew rate 27 / 33 V/us differential (typ / slow).
*   Hold loop (bench loop_sh, CMFB in p1): PM 92.3 / 98.6 / 86.8 deg, loop unity gain
*   22.0 / 23.0 / 21.5 MHz, CM PM 71.7 / 78.3 / 65.8 deg.  Swap settling to 0.01% of FS
*   82.6 / 91.8 / 74.2 ns (bench sah_edges).  Hold output noise at yt 273 / 253 / 288 uVrms
*   differential; at the pins, with Ro's kT/C on 2 pF, 90 / 78 / 101 uVrms (ota_sh_ol).
* Input devices: the tail node is held by the input pair's sources when off (no current).
* Off (en_hv low): ibn and every mirror gate at VSS, every PMOS gate at AVDD, outputs
* high-impedance (both output devices off), the stage-1 load gates (md) at AVDD, cmfb at VSS.
* CMFB: sense caps ca* hold vcm - v(ibn) across them; cb* are refreshed between vcm and ibn
* on p1 and put in parallel with ca* on p2, so cmfb = v(ibn) + (output CM - vcm).  cmfb drives
* a unit NMOS (mc) whose current a PMOS diode (md) mirrors 5x into the stage-1 loads: three
* inversions, so the CM loop through both stages is negative.
.subckt ota_sh AVDD VSS inp inn outp outn vcm ibn p1 p1b p2 p2b en_hv
* ---- enable: one inverter, no static current
XMen_n en_b en_hv VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMen_p en_b en_hv AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* ---- off-state clamps (sized for leakage only; on resistance irrelevant)
XMoff_ibn ibn en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_x1p x1p en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMoff_x1n x1n en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMoff_cm cmfb en_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMoff_md md en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* ---- bias: 5 uA reference sunk by a unit NMOS (W/L = 4u/2u, Vgs ~ 0.8 V); L = 2 um for rds
XM0 ibn ibn VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* tail 8 units = 40 uA: 20 uA per input device
XMtail tail ibn VSS VSS sg13_hv_nmos w=32u l=2u ng=4
* ---- input pair: gm/Id ~ 14 at 20 uA for GBW with Cc = 1.6 pF; L = 1 um for stage-1 gain
XM1 x1p inp tail VSS sg13_hv_nmos w=32u l=1u ng=4
XM2 x1n inn tail VSS sg13_hv_nmos w=32u l=1u ng=4
* ---- stage-1 loads: 25 uA each (20 uA pair + 5 uA bleed), 5x mirrors of md; Vsg ~ 1.0 V,
* L = 1 um (PMOS gm/gds ~ 500)
XM3 x1p md AVDD AVDD sg13_hv_pmos w=10u l=1u ng=2
XM4 x1n md AVDD AVDD sg13_hv_pmos w=10u l=1u ng=2
* ---- CMFB inverter: unit NMOS on cmfb (5 uA when cmfb = v(ibn)) into a 1/5-size PMOS diode
XMc md cmfb VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMd md md AVDD AVDD sg13_hv_pmos w=2u l=1u ng=1
* ---- anti-latch bleed, 1 unit (5 uA) per side: in hold the input common mode follows the
* output common mode through Cs; if both start low the pair starves, M3/M4 turn off and
* nothing pulls x1 down.  The bleed then pulls x1 low, M5/M7 raise the outputs and the
* inputs follow back into range (without it sah_edges started latched at 0.3 V, slow)
XMbp x1p ibn VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMbn x1n ibn VSS VSS sg13_hv_nmos w=4u l=2u ng=1
* ---- stage 2: PMOS common source, 80 uA per side (16 units) so the sink side takes the
* ADC kick (<= 0.4 V / Ro = 50 uA at FS) at 0.6x bias without the output leaving class A;
* M5/M7 wide (gm/Id ~ 10) for a low output impedance while the kick arrives (the input pair
* then carried at most 88% of the tail, 91% with W = 40 um; sah_edges, typ)
XM5 outp x1p AVDD AVDD sg13_hv_pmos w=80u l=0.5u ng=8
XM6 outp ibn VSS VSS sg13_hv_nmos w=64u l=2u ng=8
XM7 outn x1n AVDD AVDD sg13_hv_pmos w=80u l=0.5u ng=8
XM8 outn ibn VSS VSS sg13_hv_nmos w=64u l=2u ng=8
* ---- Miller compensation: Cc = 1.6 pF (beta*Cc >= 1.3 pF with beta ~ 0.9, DR-6),
* Rz ~ 2.5 kohm ~ 1.5/gm5 puts the zero in the left half plane
XCcp zp outp cap_cmim w=32.7u l=32.7u
XRzp zp x1p VSS rppd w=1u l=9.4u b=0
XCcn zn outn cap_cmim w=32.7u l=32.7u
XRzn zn x1n VSS rppd w=1u l=9.4u b=0
* ---- SC CMFB: sense caps 200 fF per side, switched caps 100 fF per side
XCap cmfb outp cap_cmim w=11.55u l=11.55u
XCan cmfb outn cap_cmim w=11.55u l=11.55u
XCbp cbtp cbbp cap_cmim w=8.16u l=8.16u
XCbn cbtn cbbn cap_cmim w=8.16u l=8.16u
* p1: cb top to ibn (the reference for cmfb), cb bottom to vcm (small TGs, W = 1 um: only CM charge moves)
XS1a_n cbtp p1 ibn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1a_p cbtp p1b ibn AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS1b_n cbbp p1 vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1b_p cbbp p1b vcm AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS1c_n cbtn p1 ibn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1c_p cbtn p1b ibn AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS1d_n cbbn p1 vcm VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS1d_p cbbn p1b vcm AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* p2: cb top to cmfb, cb bottom to the outputs
XS2a_n cbtp p2 cmfb VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2a_p cbtp p2b cmfb AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS2b_n cbbp p2 outp VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2b_p cbbp p2b outp AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS2c_n cbtn p2 cmfb VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2c_p cbtn p2b cmfb AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XS2d_n cbbn p2 outn VSS sg13_hv_nmos w=1u l=0.45u ng=1
XS2d_p cbbn p2b outn AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* ---- wire loads (estimated, dropped once the cell is drawn)
Cw_x1p x1p VSS 5f
Cw_x1n x1n VSS 5f
Cw_outp outp VSS 5f
Cw_outn outn VSS 5f
Cw_cmfb cmfb VSS 5f
Cw_md md VSS 5f
Cw_tail tail VSS 5f
.ends ota_sh
