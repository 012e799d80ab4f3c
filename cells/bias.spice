* bias -- constant-gm bias, start-up, AVDD-good, vcm
.subckt bias AVDD DVDD VSS en_hv ibn_i1 ibn_i2 ibn_sh vcm bias_ok
* enable inverter
XMEN1 en_b en_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMEN2 en_b en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* core, 5 uA per branch; L = 8 um on both mirrors for low supply sensitivity
XMP1 n1 pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMP2 pg pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMN1 n1 n1 VSS VSS sg13_hv_nmos w=16u l=8u ng=1
* M2 = 4 x M1 as four instances for matching; rs ~ 21 kohm sets 5 uA
XMN2A pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XMN2B pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XMN2C pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XMN2D pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XRS src VSS VSS rppd w=1u l=83u b=0
* off: pg to AVDD, n1 to VSS
XMOFF1 pg en_hv AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMOFF2 n1 en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* start-up kick; weak (l = 2 um) so it does not overshoot far
XMS pg st VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
* run detector: pc (1.25 uA) against nw (~0.4 uA)
XMPC run pg AVDD AVDD sg13_hv_pmos w=3u l=8u ng=1
XMNW run vcm VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1
XMRUNOFF run en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* st = NOR(run, en_b)
XMST1 st run VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMST2 st en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMST3 st1 run AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMST4 st en_b st1 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* AVDD-good sense
* Two legs straight from AVDD balance when AVDD = Vbe1 + Ra*(Vbe1/Rc + dVbe/Rb), so the trip
* rests on Vbe and dVbe, not on the bias current. Rc/Rb makes it flat over temperature; the
* ratio of Ra to Rb and Rc sets its level. Retune by the length of every Ra segment alike.
* switch wide so its drop stays small against Ra
XMPS vsw sg AVDD AVDD sg13_hv_pmos w=8u l=0.4u ng=2
* gate RC, about 20 ns, so the legs and the pnp devices are not switched in a few ps
XRSG en_b sg VSS rppd w=0.5u l=192u b=0
XCSG sg VSS cap_cmim w=12u l=12u
* hysteresis: Rh in series while AVDD is low, shorted once good
XRH vsw vh VSS rppd w=1u l=93u b=0
XMPH vh hg vsw AVDD sg13_hv_pmos w=4u l=0.4u ng=1
* gate RC, about 20 ns: the hysteresis loop regenerates at the trip, so its switch
* must not step the legs
XRHG det hg VSS rppd w=0.5u l=192u b=0
XCHG hg VSS cap_cmim w=12u l=12u
* off: legs held at VSS; the rppd and pnp devices at zero bias leave them nearly
* floating, and a few uV of coupling then stalls the step
XMLOFF1 vh en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLOFF2 e1 en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMLOFF3 y2 en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* legs, Ra 0.5 um rppd in eight matched segments each
XRA1A vh ra1a VSS rppd w=0.5u l=377.3u b=0
XRA1B ra1a ra1b VSS rppd w=0.5u l=377.3u b=0
XRA1C ra1b ra1c VSS rppd w=0.5u l=377.3u b=0
XRA1D ra1c ra1d VSS rppd w=0.5u l=377.3u b=0
XRA1E ra1d ra1e VSS rppd w=0.5u l=377.3u b=0
XRA1F ra1e ra1f VSS rppd w=0.5u l=377.3u b=0
XRA1G ra1f ra1g VSS rppd w=0.5u l=377.3u b=0
XRA1H ra1g e1 VSS rppd w=0.5u l=377.3u b=0
XRA2A vh ra2a VSS rppd w=0.5u l=377.3u b=0
XRA2B ra2a ra2b VSS rppd w=0.5u l=377.3u b=0
XRA2C ra2b ra2c VSS rppd w=0.5u l=377.3u b=0
XRA2D ra2c ra2d VSS rppd w=0.5u l=377.3u b=0
XRA2E ra2d ra2e VSS rppd w=0.5u l=377.3u b=0
XRA2F ra2e ra2f VSS rppd w=0.5u l=377.3u b=0
XRA2G ra2f ra2g VSS rppd w=0.5u l=377.3u b=0
XRA2H ra2g y2 VSS rppd w=0.5u l=377.3u b=0
* Rc, CTAT current, six segments each
XRC1A e1 rc1a VSS rppd w=0.5u l=359u b=0
XRC1B rc1a rc1b VSS rppd w=0.5u l=359u b=0
XRC1C rc1b rc1c VSS rppd w=0.5u l=359u b=0
XRC1D rc1c rc1d VSS rppd w=0.5u l=359u b=0
XRC1E rc1d rc1e VSS rppd w=0.5u l=359u b=0
XRC1F rc1e VSS VSS rppd w=0.5u l=359u b=0
XRC2A y2 rc2a VSS rppd w=0.5u l=359u b=0
XRC2B rc2a rc2b VSS rppd w=0.5u l=359u b=0
XRC2C rc2b rc2c VSS rppd w=0.5u l=359u b=0
XRC2D rc2c rc2d VSS rppd w=0.5u l=359u b=0
XRC2E rc2d rc2e VSS rppd w=0.5u l=359u b=0
XRC2F rc2e VSS VSS rppd w=0.5u l=359u b=0
* Rb, dVbe over Rb is the PTAT part; 2 um wide for matching
XRBA y2 rb1 VSS rppd w=2u l=450u b=0
XRBB rb1 e2 VSS rppd w=2u l=450u b=0
* pnpMPA 1:24, common centroid (Q1 at the centre of a 5 x 5 array)
XQ1 VSS VSS e1 pnpMPA a=2p p=6u
XQ2_1 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_2 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_3 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_4 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_5 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_6 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_7 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_8 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_9 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_10 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_11 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_12 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_13 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_14 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_15 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_16 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_17 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_18 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_19 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_20 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_21 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_22 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_23 VSS VSS e2 pnpMPA a=2p p=6u
XQ2_24 VSS VSS e2 pnpMPA a=2p p=6u
* ~100 fF on e1 to match Q2's junctions and Rb on y2, so both inputs settle alike; with
* Q1's 3 fF alone the pnp stalled the step at -40 C when the legs were switched
XCE1 e1 VSS cap_cmim w=8u l=8u
* comparator: e1 against y2, tail from the mirror
* 800 um^2 pmos pair for offset, small enough to settle in the start-up time;
* n-well at AVDD for the mirror's headroom when hot
XMPT tail pg AVDD AVDD sg13_hv_pmos w=4.8u l=8u ng=1
XMC1 d1 e1 tail AVDD sg13_hv_pmos w=40u l=20u ng=4
XMC2 o1 y2 tail AVDD sg13_hv_pmos w=40u l=20u ng=4
* mirror, degenerated by 0.25 V of rppd so its offset is a fraction of the pair's;
* wide for a low gate voltage at ss, hot
XMC3 d1 d1 s3 VSS sg13_hv_nmos w=8u l=20u ng=1
XMC4 o1 d1 s4 VSS sg13_hv_nmos w=8u l=20u ng=1
XRS3 s3 VSS VSS rppd w=0.5u l=480u b=0
XRS4 s4 VSS VSS rppd w=0.5u l=480u b=0
* gain stage at the mirror's current density and drop, so n2 flips at balance
XMC5 n2 o1 s5 VSS sg13_hv_nmos w=1u l=5u ng=1
XRS5 s5 VSS VSS rppd w=0.5u l=960u b=0
XMC6 n2 pg AVDD AVDD sg13_hv_pmos w=1.2u l=8u ng=1
* done_b
XMDB1 done_b done VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMDB2 done_b done AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* off: tail, d1 and o1 to VSS; n2 held low until the start-up is done, so the
* comparator's own settling never reads as good
XMCOFF1 tail en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMCOFF2 o1 en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMCOFF3 n2 done_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMCOFF4 d1 en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* o1 tied to d1 until done, so the comparator starts from balance, not from the
* rail its inputs' unequal settling drove it to
XMEQ o1 done_b d1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* 150 fF holds n2 against det's edge coupled back, so bias_ok does not chatter
XCN2 n2 VSS cap_cmim w=10u l=10u
* det high while AVDD is low
XMS1 det n2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS2 det n2 AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMG1 good det VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMG2 good det AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* start-up done delay
* 0.25 uA into 0.3 pF holds bias_ok low for about 2 us after the loop runs, until current and vcm settle.
XMPD done pg AVDD AVDD sg13_hv_pmos w=0.6u l=8u ng=1
XMDRST done en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XCD done VSS cap_cmim w=14u l=14u
* ok_hv = done AND good
XMA1 okb done x_and VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2 x_and good VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA3 okb done AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMA4 okb good AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMA5 ok_hv okb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA6 ok_hv okb AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* down-shift to DVDD
* hv gates take the AVDD-level input; a dead AVDD or DVDD reads 0.
XMB1 okd_b ok_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2 okd_b ok_hv DVDD DVDD sg13_hv_pmos w=1.5u l=0.4u ng=1
XMB3 bias_ok okd_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB4 bias_ok okd_b DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1
* outputs, 1:1 core copies
XMO1 ibn_i1 pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMO2 ibn_i2 pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMO3 ibn_sh pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
* vcm divider
XMPV vtop en_b AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XRV1 vtop vr1 VSS rppd w=1u l=155u b=0
XRV2 vr1 vr2 VSS rppd w=1u l=155u b=0
XRV3 vr2 vr3 VSS rppd w=1u l=155u b=0
XRV4 vr3 vcm VSS rppd w=1u l=155u b=0
XRV5 vcm vr5 VSS rppd w=1u l=155u b=0
XRV6 vr5 vr6 VSS rppd w=1u l=155u b=0
XRV7 vr6 vr7 VSS rppd w=1u l=155u b=0
XRV8 vr7 vbot VSS rppd w=1u l=155u b=0
XMNV vbot en_hv VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
* vcm off clamp and 5 pF
XMNVD vcm en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XCV vcm VSS cap_cmim w=57.7u l=57.7u
* wire loads (estimated, dropped once the cell is drawn)
Cw_vcm vcm VSS 5f
Cw_ibn_i1 ibn_i1 VSS 5f
Cw_ibn_i2 ibn_i2 VSS 5f
Cw_ibn_sh ibn_sh VSS 5f
* The sense legs' long resistor nets and the start-up kick need their wire loads: without
* them the nodes carry a few fF and the step at the EN edge stalls ('timestep too small').
Cw_en_b en_b VSS 10f
Cw_st st VSS 10f
Cw_vsw vsw VSS 20f
Cw_vh vh VSS 20f
Cw_y2 y2 VSS 20f
Cw_e2 e2 VSS 20f
.ends bias
