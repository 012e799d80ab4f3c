selaaf dcgain bench -- DC gain from +-1/2 FS against the source's open-circuit voltage
.include benches/frame.inc
.include benches/dcgain_run.inc
.end
