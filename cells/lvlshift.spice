* lvlshift -- 1.2 V core level to AVDD level shifter, no static current while in is low
* Used by: clkgen (CLK, EN, int_rst).  Supplies: DVDD 1.08-1.32 V, AVDD 3.0-3.6 V.
* Schematic figures, bench lvlshift (typ / slow / fast / slow at AVDD 3.6 V = DR-9 corner):
*   tplh 0.51 / 0.86 / 0.38 / 1.05 ns, tphl 1.29 / 1.78 / 1.17 / 1.77 ns, duty change at 2.56 MHz
*   +0.20 / +0.24 / +0.20 / +0.18 %; AVDD current with in low 0.002 / 0.00002 / 0.30 / 0.00003 nA,
*   with in high 297 / 280 / 320 / 426 nA (these figures were measured with the earlier pull-up of
*   two 0.3/50 um PMOS in series; the single 0.3/20 um device has not been re-measured on this
*   bench: expect a few uA with in high); DVDD absent: out 0 V, outb = AVDD, 0.0012 / 0.00001 /
*   0.20 / 0.00002 nA; out 0 V after a DVDD collapse with in high.  Ad-hoc runs of the same deck
*   at sf and fs (AVDD 3.6 V, DVDD 1.08 V, -40 C, res/cap typ): tplh 0.89 / 0.62 ns, tphl 1.38 /
*   1.36 ns, DVDD-absent and collapse cases read out = 0.
* Sized at the DR-9 corner (AVDD 3.6 V, DVDD 1.08 V, -40 C, ss): mn1/mn2 (4 um) write against
* the long cross-coupled PMOS with about 2x margin in width (fails below 2 um there).
* DVDD absent (DR-10): in and inb both read 0, so a plain latch would keep any state.  Here the
* latch is one-sided: xb has a keeper (mk, gate xa) but xa has only a weak pull-up (mw1, a
* 0.3/20 um PMOS with its gate at VSS).  With in low, xa rises and the latch falls to
* out = 0, outb = AVDD, at power-up, at a DVDD collapse and in the DC operating point alike.
* The weak pull-up draws its current only while in is high (out = 1, an active state); with in
* low or DVDD absent the cell draws leakage only.
.subckt lvlshift AVDD DVDD VSS in out outb
* input inverter on DVDD (the only DVDD load; inb drives mn2)
XMI1 inb in VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI2 inb in DVDD DVDD sg13_hv_pmos w=3u l=0.4u ng=1
* write pair: 4 um for 2x margin at Vgs = 1.08 V, -40 C, ss against mp1/mp2 at 3.6 V
XMN1 xa in VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMN2 xb inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* cross-coupled loads: weak (w/l = 0.5) so the 1.08 V write pair wins
XMP1 xa xb AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1
XMP2 xb xa AVDD AVDD sg13_hv_pmos w=0.5u l=1u ng=1
* keeper: holds xb low while xa is high, also with DVDD absent (no floating node)
XMK xb xa VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* weak pull-up of xa: one long PMOS (w/l = 0.3/20, a few uA, only while in is high); sets the
* default out = 0 when in cannot drive. (Two 50 um devices in series left their middle node
* with no DC path: it floated to -9 V during the power-up ramp at slow and stopped the
* whole-circuit runs, doc/failures.md.)
XMW1 xa VSS AVDD AVDD sg13_hv_pmos w=0.3u l=20u ng=1
* output inverters: out from xa (the node mn1 pulls down fast), outb from out
XMO1 out xa VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMO2 out xa AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
XMO3 outb out VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMO4 outb out AVDD AVDD sg13_hv_pmos w=2u l=0.4u ng=1
* wire loads (estimated, dropped once the cell is drawn)
Cw_xa xa VSS 2f
Cw_xb xb VSS 2f
.ends lvlshift
