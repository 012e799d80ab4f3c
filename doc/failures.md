# selaaf — design failures

Each failure met while designing: symptom, cause, fix. Newest last.

## Sequencer counted clock edges twice in ngspice (bench frame)
- Symptom: in a d_cosim run of rtl/seq.sv, int_rst fell 2.3 us early; a debug print showed the
  counter stepping 5 -> 6 at one time stamp.
- Cause: when ngspice rejects a time step just after a CLK edge it hands the same edge to
  d_cosim again, and Icarus cannot step back, so the edge counts twice.
- Fix: the bench wrapper benches/rtl/seq_cosim.sv passes one rising edge per 100 ns to the
  sequencer; the release then came at 18.46 us, as in a plain Icarus run of the same stimulus.
  The product RTL is unchanged.
