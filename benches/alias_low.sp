selaaf alias bench below the AVDD-good trip
* 0.5 Vpp differential, 0.125 V peak per side
.param ahi=0.125
.include benches/frame_low.inc
.include benches/alias_run.inc
.end
