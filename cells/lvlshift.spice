* lvlshift -- core level to AVDD level shifter
.subckt lvlshift AVDD DVDD VSS in out outb

* input inverter on DVDD
XMI1 inb in VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMI2 inb in DVDD DVDD sg13_hv_pmos w=2.5u l=0.4u ng=1

* write pair
* 4 um for 2x margin at Vgs = 1.08 V, -40 C, ss against mp1/mp2 at 3.6 V (fails below 2 um)
XMN1 xa in VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN2 xb inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1

* cross-coupled loads
* weak, w/l = 0.5, so the 1.08 V write pair wins
XMP1 xa xb AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1
XMP2 xb xa AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1

* default state without DVDD
* With DVDD absent, in and inb both read 0 and a plain latch would keep any state. Only xb has
* a keeper; xa has a weak pull-up, so the latch falls to out = 0 at power-up, at a DVDD
* collapse and in the operating point. The pull-up draws current only while in is high.
XMK xb xa VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* one long device: two in series left a middle node with no DC path
XMW1 xa VSS AVDD AVDD sg13_hv_pmos w=0.3u l=20u ng=1

* output inverters
* Keep them weak, because an unloaded output of a strong inverter swings 3.6 V in 40 ps, and
* the compiled models stop on that step. 0.3-1 ns into 10-20 fF.
XMO1 out xa VSS VSS sg13_hv_nmos w=0.3u l=0.8u ng=1
XMO2 out xa AVDD AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1
XMO3 outb out VSS VSS sg13_hv_nmos w=0.3u l=0.8u ng=1
XMO4 outb out AVDD AVDD sg13_hv_pmos w=0.8u l=0.6u ng=1

* wire loads
Cw_inb inb VSS 2f
Cw_xa xa VSS 2f
Cw_xb xb VSS 5f
Cw_out out VSS 3f
Cw_outb outb VSS 3f
.ends lvlshift
