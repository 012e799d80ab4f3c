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

## int1/int2 loop-gain probe read nonsense (benches loop_int1, loop_int2)
- Symptom: the first Tian runs gave 125 deg and -84 deg of phase margin.
- Cause: the current ratio of the probe had the wrong sign (-i_r/i_f).
- Fix: Ti = +i_r/i_f, checked against a Thevenin model of the loop.

## ota_int noise 11.5 uVrms (bench ota_int_ol, typ)
- Cause: moderately inverted stage-1 loads (gm/Id 13, 36 um^2) dominated the 1/f noise.
- Fix: long, strongly inverted main loads on the ibn bias plus small common-mode loads: 6.1 uVrms.

## ota_int open-loop fixture sat at a dead operating point
- Symptom: outputs at 2.44 V with the OTA off.
- Cause: outputs fed straight back to the inputs made a positive common-mode loop.
- Fix: a differential-only fixture, .nodesets, DC sweeps that start at 0.

## ota_int phase margin 47 deg at slow, -40 C (bench loop_int1)
- Cause: the 10 kohm nulling resistor's zero moved the crossover as gm rose in the cold.
- Fix: Rz = 8 kohm (61.8..67.3 deg over corners).

## ota_sh common-mode feedback had the wrong sign
- Cause: the stage-1 PMOS loads were driven straight from the passive sense network: positive
  feedback through two inverting stages.
- Fix: an NMOS plus PMOS-diode stage in between (three inversions).

## Held value remembered the previous sample (bench sah_edges, typ): gain error -0.09%
- Cause: the bottom-plate hold switch's signal-dependent charge reached the OTA input through Cs
  before the top-plate switch opened.
- Fix: the bottom-plate hold switch takes a copy of hld delayed by two inverters: -0.035%.

## ota_sh locked up in hold at slow
- Cause: in hold the input common mode follows the output common mode through Cs; a low start
  drove the output to 0.3 V, where it stayed.
- Fix: a 5 uA pull-down on each stage-1 output.

## 0.6 um-wide devices stalled the operating point at slow, -40 C (sah, ota_sh)
- Fix: W >= 1 um for clamps, delay inverters and CMFB switches.

## CMFB switching 1.5 ns before CLK rising cost -0.07% gain at slow (bench sah_edges)
- Fix in the bench: the p2 -> p1 edge at least 58 ns before CLK rising. clkgen's p1/p2 edges still
  fall at the CLK edges (open: listed in signoff/pending).

## lvlshift with DVDD absent settled mid-rail and drew 8.5 uA (first version)
- Cause: the latch nodes were held by leakage only.
- Fix: a one-sided latch, a keeper on one side and a weak always-on pull-up on the other: out
  reads 0 without DVDD at every corner, sf and fs.

## bias_ok glitched high before the bias ran
- Cause: the run node floated while off, and the AVDD-good comparator reads "good" when its
  mirror carries no current.
- Fix: run reset while off; "done" from a slowly charged node fed by a small mirror.

## Bias supply sensitivity 4 %/V failed the AVDD-ramp case at fast
- Cause: drain-induced barrier lowering in the L = 2 um beta-multiplier devices.
- Fix: L = 8 um on the core and mirrors: 1.1..1.5 %/V.

## AVDD-good tripped at 3.1 V, above the slow corner's 3.0 V
- Fix: the detector tap at 3/8 of AVDD; trip 2.69..2.74 V rising.

## Whole circuit: no operating point with the supplies up
- Symptom: gmin and source stepping failed, every node NaN, when a deck started with AVDD and
  DVDD at their values (also seen on clkgen alone with standard-cell drivers).
- Cause: the latches of clkgen and the floating sample-and-hold nodes give the operating point no
  unique solution; with the sample-and-hold removed it converged.
- Fix: every whole-circuit deck raises AVDD and DVDD from 0 in 0.5 us (power-up), EN at 1 us.

## Whole-circuit runs stopped at 126 ns with 'timestep too small' (dcgain, tone, typ)
- Cause: the bench's ADC switches were conductances switching over 20 mV of CLK; during the
  power-up ramp they changed too sharply for the solver.
- Fix: each switch changes over about 0.2 V of CLK (benches/frame.inc); the failing mismatch
  sample then ran.

## Held samples jumped by 46 mV at some CLK edges (dcgain, typ, mismatch sample 1)
- Cause: the bench's ADC track and reset switches were both half on at the CLK crossing (no
  break before make), so OUTP was pulled toward AVDD/2 through about 200 ohm at the sampling
  instant.
- Fix: break before make (track opens at 35% of DVDD, reset closes at 65%), and held samples
  are read at CLK's 25% crossing.

## Whole-circuit runs still stopped with 'timestep too small' (first sign-off run)
- Symptom: tone at typ stopped at 0.124 us, wakeup at slow at 0.17 us and at typ, 3.6 V, at
  18.7 us; alias at slow at 0.17 us ("cause unrecorded").
- Cause: nodes with almost no conductance to ground during the power-up ramp (the level
  shifters' and latches' internal nodes, the floating plates of the sample-and-hold); gmin
  1e-10 and cshunt 1e-17..1e-16 did not help.
- Fix: `.options rshunt=1e12` in the whole-circuit frame (1e12 ohm from every node to
  ground, under 2 nA in all): the same decks then ran past those points (tone typ to 1.5 us,
  wakeup slow to 1.5 us, wakeup typ 3.6 V to 21 us, alias slow to 2 us).

## tone at slow stopped at 0.173 us even with rshunt (second sign-off run)
- Symptom: 'timestep too small' at 0.173 us (AVDD 1.04 V) in tone at slow; rshunt 1e10 to 1e12
  did not help; node xlen.xw1 of the level shifter sat at -9 V.
- Cause: lvlshift's weak pull-up was two 0.3/50 um PMOS in series; their middle node had no DC
  path and floated to -9 V during the power-up ramp.
- Fix: one 0.3/20 um PMOS; the same deck then ran past 1.5 us.

## Power-up still stopped runs at 0.1-0.23 us (third sign-off run), or no operating point
- Symptom: with the 0.5 us supply ramp, tone, wakeup, dcgain and supply runs stopped with
  'timestep too small' between 0.095 and 0.23 us at every corner; starting with the supplies up
  instead, the operating point failed at fast (gmin and source stepping).
- Fix: supplies rise over 2 us and EN at 2.5 us. Twelve of the failing decks (tone at all three
  corners, wakeup, dcgain mismatch samples, supply, alias) then ran past 3 us.

## Alias bench: the 1 kHz reference run never saw READY (sign-off run, typ and fast)
- Symptom: measure.py alias: "READY never rose" in alias_ref.raw, although the first run's READY
  rose at 23.5 us; at slow the first run (reltol 1e-4) stopped at 0.67 us with 'timestep too
  small'.
- Cause: the deck runs two transients with `reset` between them; the sequencer's Icarus process
  (d_cosim) cannot go back in time, so in the second run it sees no CLK edge and READY stays low.
- Fix: one transient a deck. Both tones run together, and one least-squares fit of the held
  samples separates the 1 kHz reference (at its known phase) from the 20 kHz alias
  (benches/alias_run.inc, design/measure.py alias).

## Alias reference read 15% low with a 1 mV fit residual (alias, typ, slow, fast)
- Symptom: the first one-transient alias runs read the 1 kHz reference at 212-229 mV instead of
  250 mV, the alias at 190-380 uV and a fit residual of 0.85-1.7 mV; about one held sample in
  six was 3-5 mV off.
- Cause: held samples were read on the ADC's capacitors at CLK's 50% crossing, inside the
  bench ADC's hold of about 0.15 ns between its track switch opening and its reset switch
  closing. The solver's steps there are 0.2 ns, so the reading fell on a step that joins the
  held value to the reset value.
- Fix: read the capacitors 0.3 ns before CLK's 50% crossing, as CLK starts to rise. The same
  decks, run again, read 249.8-250.0 mV, residuals of 0.4-4.8 uV, and alias rejection of
  86.6-90.4 dB (README, Alias rejection).

## A 2 ns ADC hold made the supply run stop in power-up (supply, fast)
- Symptom: with the bench ADC's reset switch moved to its own phase 2 ns after CLK rises (so
  that its hold lasts 2 ns), supply at fast stopped at 0.408 us with 'timestep too small';
  the same deck with the old frame ran past 3 us.
- Cause: not found. Nothing switches at 0.408 us (no CLK edge near), so the change only moved
  the solver's steps, and the power-up ramp is marginal (DR-16).
- Fix: reverted; held samples are read as CLK starts to rise instead (above). The power-up
  stop stays open with DR-16.

## Slow mismatch samples stopped in power-up (dcgain, slow, DR-16)
- Symptom: with the S/H and OTA repairs of issue 6 in but the old clkgen, one of five slow
  mismatch samples stopped with 'timestep too small' at 0.65-0.71 us (AVDD about 1.0 V,
  DVDD 0.35 V); which sample stopped changed with any change to the deck, so the point is
  numerically marginal. A source common mode that follows AVDD (so the inputs never sit above
  the rail) did not help.
- Cause: at the stop, the fastest nodes were all in clkgen (its early-to-late delay inverter,
  the hold-target NOR, both flip-flops), sitting near AVDD/2 and flipping together as the EN
  shifter's reset took hold in deep subthreshold, with unloaded internal nodes.
- Fix: clkgen repaired for DR-13 and DR-22 (wire loads on every node, sized drivers, 0.3-1 ns
  edges). With it all five slow samples ran the power-up to 4 us (short dcgain runs by hand,
  2026-12-23). The full-length runs are the CI run's.

## ota_sh_ol's hold-noise fixture lost its operating point (ota_sh_ol, typ)
- Symptom: after ota_sh's sink grew to 26 units and its tail got an off-state clamp, the
  design bench ota_sh_ol's third fixture (sah holding on static phases) no longer found an
  operating point: gmin and source stepping failed over and over, and the run was stopped
  after 15 minutes.
- Cause: not found. The bench is a design aid that no row reads; the same hold is simulated
  by loop_sh (phase margins) and noise (hold noise), which both converge.
- Fix: none yet; the bench stays as it is and is not run in CI.

## Wake-up run stopped after a CLK edge at the DR-22 crossing (wakeup, slow, AVDD 3.6 V)
- Symptom: in the CI run of commit 7f848ac, wakeup at slow with AVDD 3.6 V (DVDD 1.08 V,
  -40 C) stopped with 'timestep too small' at 52.45 us, 0.86 ns after a CLK rising edge,
  'trouble with node xdrv_en.net1' (the bench's EN driver). The other five wake-up runs and all
  fifteen dcgain runs completed.
- Cause: the deck's reltol of 2e-3 (new in that commit, to save CPU time) at the crossing of
  DR-22 (cold, AVDD high, DVDD low), at the same place in the period (the CLK shifter's flip),
  now with loaded, 0.3-1 ns edges. The same run at reltol 1e-3 completes and reads 23.38 us
  (by hand, 2026-12-23).
- Fix: the wake-up deck runs at reltol 1e-3 again (now with trap, Whole-circuit runs too slow
  below); the same run reads 23.38 us (by hand, 2026-12-23, commit 3e26275's decks).

## Coupling between the p and n halves of the first sah layouts (sah_hold, extracted)
- Symptom: the first drawn versions of sah held errors that depended on the previous sample;
  extraction showed up to 145 fF between p and n partner nets.
- Cause: partner nets routed side by side in the channels, and the holding top plates next to
  switching nets.
- Fix: net ordering by class, VSS shield tracks around the top plates and the ota_sh inputs
  (layout/sah.tcl). About 0.5 fF per side remains from a holding top plate to the other set's
  bottom plate (about 1 mV, 0.12 % of a full-scale step, at typ); it is inside the loop.

## Kick area over its budget on clkgen's real phases (sah_edges, all corners)
- Symptom: the kick area reads -0.027 to -0.040 % on the schematic and -0.03 to -0.08 %
  extracted, against the 0.02 % of DR-1; the old -0.024 % was measured with CMFB edges that
  clkgen never made.
- Cause: two parts, found from waveforms across one swap (typ, schematic). At the swap
  (-0.027 %): the new set's top plate opens first, so when its bottom-plate track switch opens,
  its channel charge lifts the floating pair by about 0.30 V differential; at the make the top
  plate puts about -30 mV on the ota_sh input, the loop is open for the 1.3 ns until the late
  copy makes, and yt dips and recovers with about 9 ns. At CLK falling (-0.010 %): the ADC's
  kick through Ro, reaching the ota_sh input through stage 1 and the pair's Cgd.
- Fix: attempt 1, a 1 ns break-to-make gap, changed nothing. Attempt 2: half-size bottom-plate
  dummies with inverted gates on every set's plates (cells/sah.spice, drawn in layout/sah.tcl),
  which take the track switch's channel charge back: the swap part falls to about -0.003 %.
  Attempt 3 (ota_sh's XM5/XM7 at twice the width, gm/Id 16) brought the ADC part down too
  (typ -0.011 %) but slowed the swap settling by 1.75 ns and doubled stage 2's area; it was not
  taken. With attempt 2 the extracted sah reads -0.0144 to -0.0167 % (+FS) and -0.0124 to
  -0.0142 % (-FS), both rows met (sah_edges, typ / slow / fast, by hand, 2026-12-23).

## The +FS kick area read the input step's feedthrough (sah_edges, extracted)
- Symptom: extracted, the +FS kick area read two to five times the -FS one, and one of its two
  holds alone read about -0.09 %.
- Cause: that hold (sample ks+7) is not steady: the bench steps u2 from +FS to -FS inside it,
  and the drawn sah couples a u2 step into the held yt at -61 to -64 dB (set B's bottom plate
  and wiring to set A's holding top plate and the ota_sh input, about 0.85 fF per side).
- Fix: the bench takes the +FS kick over the steady holds ks+5 and ks+6, as its comment
  always said, and prints the feedthrough on its own (feed_frac, feed_db). The feedthrough
  itself is not mended yet (signoff/pending, DR-25).

## Whole-circuit runs too slow for the CI budget (DR-20)
- Symptom: the CI run of 7f848ac took 68.7 min and 390.6 core-minutes (budget 60 and 300), at
  15 to 19 minutes of one core per 100 us.
- Cause: the extracted sah listed each of its 133 fingers as a device (74 after merging), gear
  integration took about twice the points of trap at the same reltol, and the tone and alias
  windows opened 40 us after READY where 15 us read the same figures.
- Fix: layout/merge_parallel.py merges Magic's parallel fingers into one device each (m = N,
  same total junction), signoff's `extracted` key points the benches at it, and `signoff
  extract` refuses a layout that does not match. The whole-circuit decks run trap at reltol
  1e-3 (alias floor 130.21 dB at typ, 48 dB under the figure). Windows open 15 us after READY
  (tone and alias figures of the same CI runs within 0.2 and 0.9 dB of those at 40 us); tone
  runs 145 us and alias 100 us. By hand the rate became 9.7 to 10.5 minutes per 100 us. Trap
  reads THD about 5 dB higher than gear at typ (-106.3 against -111.3 dB) and the tone's kick
  area -0.027 % against -0.023 %: that is the figures' numerical uncertainty at this reltol.

## Late hold copy 1 ps short at sf cold (make crossings, clkgen)
- Symptom: at sf, AVDD 3.6 V, -40 C, either DVDD end, set A's late copy followed its early
  phase by 0.999 ns (target 1 ns).
- Cause: the late-copy line's three long inverters (L 1 um) were sized at fast only.
- Fix: L 1.2 um; the late copy reads 1.186 ns there and 1.58 to 1.60 ns at the corners, every
  clk_* row met (clkgen, by hand, 2026-12-23). The planted short copy still fails clk_late_copy
  (0.94 to 0.98 ns).

## loop_sh lost its operating point at the fs cold crossing (make crossings, loop_sh)
- Symptom: at fs, AVDD 3.6 V, -40 C, DVDD 1.32 V the operating point failed (gmin and source
  stepping, then the transient fallback).
- Cause: the bench's 1e15 ohm node shunts left the floating hold nodes too weakly tied.
- Fix: rshunt 1e13 ohm: 103.1 deg, CM 79.4 deg there, and the corners' margins unchanged within
  0.01 deg (loop_sh, by hand on a copy of the crossing's run folder and at typ / slow / fast).

## The planted layout open stopped the fault's build, not LVS (signoff/sah.toml, faults)
- Symptom: after `make layout` began to write the merged netlist, the fault sah_open_via ended
  as an error ('the fault's build failed, which is no catch').
- Cause: the fault's build was `make layout`, which now runs `signoff extract`; that refuses a
  layout that does not match, so the build stopped before LVS could judge it.
- Fix: the fault builds only the drawing (`make build/layout/sah.gds`); LVS then fails on the
  open, and sah.toml passes its faults check again (CI run of 3e26275).

## A reset cut to the reset switches' own time would release the integrators off their common mode (wake-up, typ / slow / fast)
- Symptom: a 26 us wake-up run with the integrators' nodes saved (by hand, 2026-12-23,
  extracted sah) showed u1's and u2's output common mode 0.7 to 0.96 V under vcm when bias_ok
  rose, and still 46 to 86 mV under it 6.3 to 7.5 us later.
- Cause: ota_int's switched-capacitor CMFB refreshes at fs/2 through a 100 fF Cr against
  about 1.2 pF at cmc, so from power-up it settles with a time constant of about 2.3 us; the
  reset switches' own 60 ns and vcm (within 10 mV about 7 us after bias_ok) are faster.
- Fix: int_rst's count N is set from the CMFB's settling, not the reset's: 24 cycles (9.4 us)
  bring the common mode within 20 mV of its final value at every corner, against 32 before.
  READY comes 3.1 us earlier.

## Alias runs at fine step caps stopped by signoff's time-out (alias, by hand)
- Symptom: five alias runs at 0.25 and 0.5 ns caps gave no value: 'ngspice had not finished
  after 25 minutes'.
- Cause: the alias bench's `minutes = 25` is sized for CI's 5 ns cap; a 0.5 ns cap takes
  several times as long.
- Fix: signoff/ladder.toml includes signoff/selaaf.toml with patience 12 for the ladders
  (`make alias-ladder`, `make alias-bands`); the runs were started again there.

## The 10 fs + 20 kHz tone at a 0.125 ns cap stopped at 2.25 us (alias, typ, by hand)
- Symptom: 'Timestep too small; time = 2.24819e-06, timestep = 1.5625e-22: trouble with node
  vdvdd#branch', on CLK's falling edge before EN, 18 184 time points into the run.
- Cause: not found. The same deck at 0.25 and 0.5 ns passes that edge.
- Fix: none in the circuit. A second run at 0.125 ns (2026-12-23, fa53370's decks) stopped at
  the same time and node, so the stop is repeatable. The band's finest rung runs at a 0.12 ns
  cap instead, which passes that edge (README, Higher aliasing bands).

## The 0.06 ns band rungs could not finish in a session (alias, typ, by hand, 2026-12-24)
- Symptom: the 5 fs + 20 kHz and 10 fs + 20 kHz tones at a 0.06 ns cap had simulated 15.3 us
  of their 118 us after 41 minutes, one core each, on a machine loaded with five other jobs.
- Cause: the cap sets the time step over the whole run; at that rate a rung takes about 5
  hours of one core, and about 3.5 hours on an idle machine (twice the 0.12 ns rung's 6 200 s),
  longer than signoff's 300-minute time-out allows with margin and than the session.
- Fix: none yet. Both runs were stopped so that the AVDD-good and floorplan work could run;
  the bands stay pending (alias-bands) with their 0.12 ns figures.

## Whole-circuit runs at -40 C stopped in their operating point (tone_low, slow, by hand, 2026-12-24)
- Symptom: two of three tone runs at ss, -40 C (AVDD 2.05 and 1.95 V) stopped before their
  first step: 'Transient op failed, timestep too small', every node NaN; the run at 2.0 V of
  the same batch ran. The startup bench's AVDD-ramp instance failed the same way at slow.
- Cause: with AVDD at exactly 0 V at -40 C the operating point gives NaN once the AVDD-good
  detector's pnpMPA devices are in the bias cell; where in the detector it starts was not found.
- Fix: the whole-circuit benches (benches/*_run.inc, wakeup, supply, brownout) and the startup
  bench raise AVDD from 1 mV instead of 0 V; a by-hand copy of the failed deck then passed its
  operating point (dynamic gmin stepping). Starting the transient with uic instead skipped the
  operating point but made d_cosim warn of mismatched input counts, so it was not taken.

## The bias bench's operating point failed at ss with bcs passives (bias, crossing ss_bcs, by hand, 2026-12-24)
- Symptom: 'singular matrix: check node xb.vr3' (then vr1, vr2), gmin and source stepping
  failed, 'Transient op failed, timestep too small'; the other 20 crossings ran.
- Cause: the vcm divider's upper nodes sit between its two off switches in the instance whose
  EN is still low; with the new detector in the cell the operating point no longer found them.
- Fix: the bench adds 1e12 ohm from every node to ground (.options rshunt, as the whole-circuit
  frame does); a by-hand copy of the failed deck then passed, and the crossing was rerun.

## The startup bench stopped near the AVDD-good trip at sf, -40 C (startup, crossing, by hand, 2026-12-24)
- Symptom: 'Timestep too small; time = 0.000978589 ... trouble with xb.xq1' (a pnpMPA device),
  while the AVDD ramp of the bench's second instance passed the detector's rising trip; the
  other 20 crossings ran.
- Cause: the pnpMPA devices carry picoamperes at -40 C, and the step control stalled on them
  while the comparator switched.
- Fix: the bench adds 1e12 ohm from every node to ground (.options rshunt); a by-hand copy
  with it ran (gmin 1e-10 did too), and the crossing was rerun.

## The loop benches' operating point failed at -40 C with the new detector (loop_int1, loop_int2, by hand, 2026-12-24)
- Symptom: loop_int1 at five crossings (-40 C, and ss with bcs passives) and loop_int2 at slow
  stopped with 'Transient op failed, timestep too small'; with rshunt alone loop_int2 still
  failed at slow, and with gmin 1e-10 added loop_int1 failed there instead.
- Cause: the bias cell in these benches has to find the AVDD-good detector's regenerative
  state in the operating point, with its pnpMPA devices at picoamperes at -40 C.
- Fix: both benches add rshunt 1e12, gmin 1e-10 and a nodeset of the detector's good state;
  all six corner runs then pass with the same margins to five digits as before.

## The first AVDD-good detector drafts (bias, bias_trip, by hand, 2026-12-24)
- bias_ok chattered at the trip on a slow ramp: the slow n2 node sat at the next stage's
  threshold and det's edge kicked it back. Fix: 150 fF on n2 (a Schmitt trigger hurt the
  operating point and was dropped).
- The trips moved 9 mV between ramps of 1 and 0.25 mV/us (the first stage's lag). Fix: a smaller
  gain-stage gate, and bias_trip ramps at 0.04 mV/us through the trips (4x slower moves them
  under 0.5 mV).
- Mismatch sigma read 10 mV, then 15 mV with the comparator moved up the legs. Cause: the
  undegenerated NMOS mirror, then the segments' mismatch. Fix: 0.25 V of rppd degeneration, a
  wider mirror, the comparator back on e1 and y2: sigma 5.2-5.9 mV.
- At ss, bcs, 85 C bias_ok was high at 2.7 V: the mirror stack took the pair's headroom. Fix:
  the pair's n-well at AVDD, a wider mirror.
- vcm moved 3.3 mV: a new node shared the divider's name vtop. Fix: renamed vsw.
- Off, the cell drew 48 uA: o1 clamped to AVDD turned the pair on backwards. Fix: o1, d1 and the
  tail clamped to VSS, n2 held low until start-up is done.
- bias_ok came 12 us, then 4.65 us (slow) after EN: the big pair gates charged through the
  legs and o1 started from a rail. Fix: 800 um^2 pair, 2 uA tail, o1 tied to d1 until done:
  3.11 us.
- 'timestep too small' at the EN edge (slow sample 15; fs, 85 C, 3.0 V) and at the trip: the
  legs nearly floated while off, the start-up kick node carried a few fF, the hysteresis switch
  stepped the legs. Fix: legs clamped to VSS while off, wire loads on en_b, st, vsw, vh, y2, e2,
  20 ns gate RC on the leg and hysteresis switches, 0.1 pF on e1; all 60 samples and 21
  crossings then ran.

## Shielding the drawn sah (layout/sah.tcl, sah.toml, 2026-12-24)
- Magic reported 128 problems and LVS found 16 cap_cmim against 10: TopVia1 drawn at 0.42 um
  and strips running into the dummy MIMs. Fix: 0.62 um vias, strips kept outside the dummies.
- DRC M5.f, TM1.b and TV1.d failed: the axis strip 0.3 um from the plates, strip ends at the
  dummy TopMetal1, vias too near the ends. Fix: 5.2 um between the Cs rows at the axis, strips
  ending 1 um outside the rows, vias 1 um from the ends.
- A Metal5 strip alone in the column gap did not lower the coupling (Magic shadows no fringe on
  the same plane). Fix: TopMetal1 over it; and a VSS Metal5 strip over the axis spines.
- sah_edges' feed_db read about -80 dB even on the schematic: the hold window drifts without a
  step. Fix: the bench subtracts a steady hold's drift and prints the raw figure beside it.

## clkgen at the floorplan's loads (clkgen, typ / slow / fast, 2026-12-24)
- With the first floorplan the S/H edges fell to 0.331-0.342 ns (row >= 0.5 ns) and the CMFB
  edges rose to 1.48-2.07 ns: the phase nets carry 6.5-11 fF, not 20, and the CMFB nets 85 fF.
  Fix: longer final drivers and wider CMFB drivers.
- After sah was re-laid the phase loads moved up to 2.8x, because clkgen's pins sat in a bus
  and reached the new switch rows through long vertical legs. Fix: clkgen spans sah's ports,
  each pin at its spine's height; one driver size with cap_cmim trims: 0.575-0.812 ns.
- The floorplan left out the detector's 25 pnpMPA devices. Fix: their outline is counted.
