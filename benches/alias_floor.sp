selaaf alias floor -- the alias bench with its 2.54 MHz tone off
.param ahi=0
.include benches/frame.inc
.include benches/alias_run.inc
.end
