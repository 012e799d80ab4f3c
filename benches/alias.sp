selaaf alias bench -- 2.54 MHz against the same tone at 1 kHz
* 0.5 Vpp differential, 0.125 V peak per side
.param ahi=0.125
.include benches/frame.inc
.include benches/alias_run.inc
.end
