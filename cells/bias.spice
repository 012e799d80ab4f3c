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
* AVDD-good comparator: pm 1 uA against nd at vx
* The trip follows the bias current's temperature drift: it is to be redesigned.
XMPM det pg AVDD AVDD sg13_hv_pmos w=2.4u l=8u ng=1
XMND det vx VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
* hysteresis, +25 % pull-down
XMNH det vx hy VSS sg13_hv_nmos w=0.5u l=16u ng=1
XMNHS hy good VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPDOFF det en_hv AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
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
* vcm divider, vx at 3/8 AVDD
XMPV vtop en_b AVDD AVDD sg13_hv_pmos w=4u l=0.4u ng=1
XRV1 vtop vr1 VSS rppd w=1u l=155u b=0
XRV2 vr1 vr2 VSS rppd w=1u l=155u b=0
XRV3 vr2 vr3 VSS rppd w=1u l=155u b=0
XRV4 vr3 vcm VSS rppd w=1u l=155u b=0
XRV5 vcm vx VSS rppd w=1u l=155u b=0
XRV6 vx vr6 VSS rppd w=1u l=155u b=0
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
.ends bias
