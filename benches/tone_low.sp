selaaf tone bench below the AVDD-good trip -- the loop's lowest working AVDD
.include benches/frame_low.inc
.include benches/tone_run.inc
.end
