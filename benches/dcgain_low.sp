selaaf dcgain bench below the AVDD-good trip
.include benches/frame_low.inc
.include benches/dcgain_run.inc
.end
