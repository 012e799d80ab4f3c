selaaf tone bench -- 10 kHz at full scale: held-sample gain, THD, SINAD and kick area
.include benches/frame.inc
.include benches/tone_run.inc
.end
