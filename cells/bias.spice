* bias -- constant-gm (beta-multiplier) bias on rppd, start-up, AVDD-good detector, vcm divider
* Used by: selaaf (top).  Supply: AVDD 3.0-3.6 V; bias_ok at DVDD level.
* Sources 5 uA typ from AVDD out of each of ibn_i1, ibn_i2, ibn_sh into an OTA's diode.
* Schematic figures, bench bias (typ / slow / fast): ibn 5.08 / 3.92 / 6.67 uA per output;
*   vcm 1.649 / 1.497 / 1.801 V; AVDD-good trip 2.69 / 2.74 / 2.69 V rising, 2.57 / 2.64 / 2.54 V
*   falling; own AVDD current 21.8 / 17.4 / 27.5 uA (besides the 3 outputs); off (EN low or DVDD
*   absent) 0.009 / 0.0001 / 0.81 nA.  Bench startup: 1.6 / 1.7 / 1.5 us to 1% after EN, within 1%
*   already when a 1 ms AVDD ramp crosses 3.0 V; vcm to 0.1% in 2.8 / 3.4 / 2.3 us; bias_ok
*   1.8 / 2.2 / 1.5 us after EN.
* How it works: M1/M2 (1:4) with rs set gm(M1) ~ 1/rs, so I ~ 1/(mu*Cox*rs^2): about 0.77x at
* slow/-40 C and 1.3x at fast/85 C.  The start-up pulls pg low only while run is low (bias at
* zero) and en_hv is high; once the loop runs, run goes high and the start-up draws nothing.
* AVDD-good: the bias mirror (pm) against an NMOS (nd) at vx = 3/8 AVDD; nd's overdrive (~0.3 V
* at the mirror current) moves against its threshold over temperature, so the trip holds near
* 2.75 V at every corner; nh adds 25% pull-down while good for ~0.1-0.15 V of hysteresis.
* bias_ok = done AND good, buffered non-inverting on DVDD: a dead AVDD or DVDD reads 0.
* Off (en_hv low): pg at AVDD, n1/vcm/done/run at VSS, det at AVDD, divider cut; leakage only.
.subckt bias AVDD DVDD VSS en_hv ibn_i1 ibn_i2 ibn_sh vcm bias_ok
* enable inverter (logic, minimum sizes)
XMEN1 en_b en_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMEN2 en_b en_hv AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* core: 5 uA per branch; L = 8 um on both mirrors for low supply sensitivity (~1.3 %/V)
XMP1 n1 pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMP2 pg pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMN1 n1 n1 VSS VSS sg13_hv_nmos w=16u l=8u ng=1
* M2 = 4 x M1 (K = 4), separate instances for matching; rs ~ 21 kohm sets 5 uA
XMN2A pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XMN2B pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XMN2C pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XMN2D pg n1 src VSS sg13_hv_nmos w=16u l=8u ng=1
XRS src VSS VSS rppd w=1u l=83u b=0
* off state: pg to AVDD, n1 to VSS (switches, minimum sizes)
XMOFF1 pg en_hv AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMOFF2 n1 en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* start-up: ms pulls pg down while st is high; weak (l = 2 um) so the kick does not overshoot far
XMS pg st VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1
* run: pc (1.25 uA available) against nw (~0.4 uA, long, gate at vcm) -> high once the loop runs
XMPC run pg AVDD AVDD sg13_hv_pmos w=3u l=8u ng=1
XMNW run vcm VSS VSS sg13_hv_nmos w=0.3u l=40u ng=1
XMRUNOFF run en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* st = NOR(run, en_b) (logic, minimum sizes)
XMST1 st run VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMST2 st en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMST3 st1 run AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
XMST4 st en_b st1 AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* AVDD-good comparator: pm sources 1 uA (0.2 x core); nd sized for ~0.3 V overdrive at 1 uA
XMPM det pg AVDD AVDD sg13_hv_pmos w=2.4u l=8u ng=1
XMND det vx VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1
* hysteresis: +25% pull-down (w/l = 1/4 of nd's) while good is high
XMNH det vx hy VSS sg13_hv_nmos w=0.5u l=16u ng=1
XMNHS hy good VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMPDOFF det en_hv AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMG1 good det VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMG2 good det AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* start-up done: 0.25 uA (0.05 x core) charges cdone (0.3 pF) for ~2 us after the loop runs, so
* bias_ok follows the settled current and vcm; reset when off
XMPD done pg AVDD AVDD sg13_hv_pmos w=0.6u l=8u ng=1
XMDRST done en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XCD done VSS cap_cmim w=14u l=14u
* ok_hv = done AND good (logic, minimum sizes)
XMA1 okb done x_and VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA2 x_and good VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA3 okb done AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMA4 okb good AVDD AVDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XMA5 ok_hv okb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMA6 ok_hv okb AVDD AVDD sg13_hv_pmos w=1u l=0.4u ng=1
* down-shift: two inverters on DVDD, input at AVDD level (hv gate takes 3.6 V); non-inverting
XMB1 okd_b ok_hv VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMB2 okd_b ok_hv DVDD DVDD sg13_hv_pmos w=1.5u l=0.4u ng=1
XMB3 bias_ok okd_b VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMB4 bias_ok okd_b DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1
* outputs: 1:1 copies of the core PMOS, 5 uA each into the OTAs' diodes
XMO1 ibn_i1 pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMO2 ibn_i2 pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
XMO3 ibn_sh pg AVDD AVDD sg13_hv_pmos w=12u l=8u ng=1
* vcm = AVDD/2: 8 x 40 kohm rppd (10 uA at 3.3 V), tap vx at 3/8 AVDD for the AVDD-good
* comparator; 5 pF decoupling, tau = 80 kohm x 5 pF = 0.4 us (0.1% in 2.8 us)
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
* off: vcm pulled to VSS (divider cut at both ends)
XMNVD vcm en_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XCV vcm VSS cap_cmim w=57.7u l=57.7u
* wire loads (estimated, dropped once the cell is drawn)
Cw_vcm vcm VSS 5f
Cw_ibn_i1 ibn_i1 VSS 5f
Cw_ibn_i2 ibn_i2 VSS 5f
Cw_ibn_sh ibn_sh VSS 5f
.ends bias
