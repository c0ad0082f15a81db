# Design failures

Each entry says what was seen, its cause, its fix and the run that shows the fix. Runs named as
`signoff sim CONFIG BENCH` used scratch configurations that list the same cells and benches as
`signoff/hoamod.toml`. Paths under `build/` are scratch decks and configurations, which are not kept.

## OTAs, integrators and summer

### Output common mode 0.1 V high
- Seen: the first ota1 cut settled its outputs at 0.999 V at tt (bench ota1, op).
- Cause: the CMFB pair (2/2) needed 0.79 V of Vgs, so its tail sat at 0.11 V in triode and the pair could not deliver the diode current that the loads required.
- Fix: mirrors at L = 1, a wider CMFB pair with a split tail and a source degeneration resistor. The ota1 outputs now settle at 0.910 V (ota2 0.922 V, ota_sum 0.934 V at tt).

### First stage near the input pair's source
- Seen: with a 40/0.5 output PMOS the first-stage outputs sat at 0.67 V at tt. A diode check showed pfet_01v8 Vsg of 1.21 V (40/0.5, 70 uA) and 1.43 V (24/3, 30 uA) at ss_cold and 1.7 V.
- Cause: the pfet_01v8 threshold is near 1 V, so little headroom is left for the nfet input pair, its tail and the CMFB pair under the PMOS diodes.
- Fix: output PMOS wide and short (100/0.25 in ota1), loads and CMFB diodes at L = 2 in weak inversion. The tail margin at ss_cold is now 132 mV (ota1), 110 mV (ota2) and 80 mV (ota_sum).

### Summer common-mode margin 44 deg
- Seen: summer.cm_pm_deg = 44.0 at tt (bench summer).
- Cause: the 200 kOhm sense resistors at w = 1.41 are 867 um long, and their substrate capacitance put a pole near 6 MHz at cmsense, close to the 5.2 MHz CM crossover.
- Fix: sense resistors at w = 0.35 (200 um) and 40 kOhm of CMFB degeneration in ota_sum. summer.cm_pm_deg = 60.5 at tt, 54.1 at ff_hot.

### Summer latched low after wake-up
- Seen: at ss_cold with inputs and outputs starting at VSS, an ota_sum without start-up sinks held y at 6 mV common mode 11 us after PD fell (bench summer_wake, sinks removed in a scratch copy).
- Cause: with y at VSS the virtual grounds sit near 0.52 V, the cold nfet pair is off, and the CMFB can only turn the first-stage loads off, which leaves the output PMOS off.
- Fix: a small NMOS sink on each first-stage output pulls it low once the loads are off, so the output PMOS lifts y. summer_wake now reaches 0.8 V within 1.8 us of PD falling at ss_cold and ends at 0.942 V.

### Phase margin read as 436 deg
- Seen: ota2.cm_pm_deg = 435.8 at ss_cold.
- Cause: the open CM loop of ota2 has a lightly damped pole pair near 12 kHz at ss_cold, and the unwrapped phase slipped by 360 deg across it.
- Fix: the benches take the principal phase at the crossover and count a positive phase as a negative margin. ota2.cm_pm_deg = 75.8 at ss_cold.

## Bias and DAC array

### DAC common-mode sources out of headroom
- Seen: the first-cut sources (two 42/14 pfet_01v8 in series, W/L 1.5) needed VBP = 0.31 V for 8 uA at tt, a Vsg of 1.49 V, and never reached 8 uA at ss_cold.
- Cause: pfet_01v8 |Vth| is 1.06 V at tt and 1.14 V at ss_cold for long devices, so W/L 1.5 leaves no overdrive room.
- Fix: one 100/16 device a side (1600 um2, W/L 6). Source margin is now 216 mV and cascode margin 285 mV at ss_cold.
- Run: scratch unit characterisation at tt, ss_cold and ff_hot, then `signoff sim build/dev/bias.toml dac --corner ss_cold --samples 0`.

### Bias loop phase limited by the unit stack
- Seen: pm_deg = 41 at 455 kHz. The transfer from VG to the replica drain had already lost 45 degrees at 300 kHz.
- Cause: the 8 x 13/19 sink stack is a 152 um channel with f_T near 130 kHz, so its drain current lags VG by a distributed delay.
- Fix: amplifier tail cut from 5 Iu to 3 Iu. pm_deg is now 52 at tt and 46 at ss_cold.
- Run: `signoff sim build/dev/bias.toml bias --corner tt`.

### Start-up overshoot from a kick released on the sense node
- Seen: VG reached 1.42 V and the sense node 1.7 V after PD fell, and settle_us was 20.
- Cause: the kick was released when the R_b voltage rose, and that voltage lags VG by about 1 us through the stack.
- Fix: a comparator releases the kick when VG passes VREF + 50 mV, and a NAND keeps it off once the R_b current flows. settle_us is now 4.4 at tt.
- Run: `signoff sim build/dev/bias.toml bias --corner tt`.

### Cascode line held the loop at zero current
- Seen: with VG kicked to 1 V the replica carried no current for about 1 us.
- Cause: VCASN was fed only from the loop current, so it stayed low while the loop waited for the replica.
- Fix: the kick also lifts VCASN, and 4 pF on VCASN holds it until the loop current arrives.
- Run: `signoff sim build/dev/bias.toml bias --corner tt`.

### Source gate line slewing corrupted the settling figure
- Seen: the unit current drifted by 10% for 5 us after VG had settled.
- Cause: VBP (about 20 pF) slewed from VDD with one Iu, and its displacement current entered the VDD and hold-source currents used to measure Iu.
- Fix: the VBP branch now copies a whole DAC source at 3.5 Iu, the kick pulls VBP down, and the bench takes Iu from the difference of the two hold currents at code 7.
- Run: `signoff sim build/dev/bias.toml bias --corner tt`.

### No operating point at ss_cold
- Seen: every deck with the bias block failed its operating point at ss_cold, with NaN on every node.
- Cause: the kit nfet_01v8 at w = 0.42, l = 20 returns NaN in triode at ss (the comparator tail). The same device is fine at tt and ff_hot, and w = 0.5 is fine everywhere.
- Fix: the comparator tail is 0.5/20.
- Run: `signoff sim build/dev/bias.toml bias --corner ss_cold`.

### Power-down current of 21 uA at ff_hot
- Seen: pd_idd_na = 21526 at ff_hot.
- Cause: the comparator output floated with its tail off, and the inverter behind it conducted. With that fixed, short-channel PMOS leakage still gave 18 nA per logic gate.
- Fix: a PD pull-up on the comparator output, and l = 0.5 for every logic and PD-switch PMOS. The DC power-down current at ff_hot is 0.3 nA.
- Run: `signoff sim build/dev/bias.toml bias --corner ff_hot`.

### Common-mode source current 18% high
- Seen: 9.41 uA per DAC source at tt against 7.92 uA expected.
- Cause: the 3.5 Iu sink (w = 7) and the reference diode (w = 2) differ in narrow-width threshold.
- Fix: every NMOS and PMOS ratio in the bias block is built from repeated unit devices. The source current is now 7.93 uA.
- Run: scratch operating point at tt.

### Bias loop margin of 1.1 deg at ss_cold
- Seen: bias.pm_deg of 46.1 deg at ss_cold and 50.4 deg at the ss, -20 C, 1.7 V, res-low crossing.
- Cause: the 8 x 13/19 replica stacks make their drain current lag VG, and the amplifier drove the replicas and the DAC gate line from one node.
- Fix: the amplifier drives the replicas, and a 3.1 kOhm res_high_po leads on to the DAC gate line, whose gate capacitance then puts a zero near 0.5 MHz. The amplifier tail is 2.5 Iu. bias.pm_deg is 59 to 70 deg at the locked corners and both crossings.
- Run: `signoff sim signoff/hoamod.toml bias --corner X` and `make crossings`.

### Gate-line zero slowed the start-up
- Seen: with the zero resistor in, bias.settle_us rose to 6.4 to 7.1 us.
- Cause: VCASN sagged to 0.95 V after the kick while its current waited 2 us for pdist, and the DAC current followed its slow recovery.
- Fix: the VCASN source is an 8/8 unit on pgate. bias.settle_us is 2.9 to 5.2 us.
- Run: `signoff sim signoff/hoamod.toml bias --corner X`.

### Ladder current sigma 3.5 %
- Seen: 3.48 % sigma of the ladder current and 31.5 mV sigma of the centre tap at tt over 30 seeds, enough to move the outer thresholds by tens of millivolts.
- Cause: the current passed three mirror stages of small units, and the 2 x 1/2 NMOS ratio alone gave 3.4 %.
- Fix: seven 8/8 PMOS on pgate matched to the reference mirror, and 2/4 NMOS units in the NMOS line. Sigma is 0.40 % (tt), 0.40 % (ss_cold) and 0.42 % (ff_hot), with the centre tap within 3.3 to 3.9 mV sigma.
- Run: `make ladder-current`, and the `ladder_current_sigma` row.

## Quantizer and DAC driver

### Comparator hysteresis from the SR latch load
- Seen: a single comparator on a rising ramp flipped only at +11.5 mV of input (tt), with no mismatch.
- Cause: the NAND SR latch loaded the StrongARM latch nodes directly, and the gate whose output was about to switch gave its input node a Miller load that the other node lacked, so the previous decision was favoured.
- Fix: two minimum inverters between each latch node and the SR latch. The threshold moved to within one 0.5 mV ramp step of zero.
- Run: single-comparator ramp deck in build/quant_scratch/one (c1.sp), tt.

### Decisions scattered near the threshold
- Seen: within +-1.5 mV of the threshold the decisions toggled at random from cycle to cycle in a noise-free transient.
- Cause: ngspice's default reltol of 1e-3 lets node voltages err by about a millivolt, which the regenerative latch amplifies.
- Fix: `.option reltol=1e-4` in the quant bench. The decisions are then monotonic in the input.
- Run: build/quant_scratch/one (c3.sp), tt.

### Kickback through the shared summer output and ladder taps
- Seen: in the first quant bench, comparators 4 to 6 never went high and comparators 0 to 2 flipped more than 100 mV away from their thresholds, while comparator 3 was exact (tt).
- Cause: each decision pulls the gates of its input pairs by tens of femtocoulombs. The summer output (1 kOhm) and the taps are shared, so the six comparators that decide early disturb the one that is still resolving, by an amount that grows with (j - 3).
- Fix: NMOS sampling switches and 50 fF hold capacitors on the four inputs of every comparator, opened one inverter delay before the tail turns on. Thresholds came within 8 mV, and 1 pF of tap decoupling was no longer needed (0.2 pF kept).
- Run: build/signoff/quant.sim.quant (quant bench, tt, first two runs).

### Threshold gain error from the ladder common mode
- Seen: with the kickback fixed, the threshold errors still grew linearly from 0 at comparator 3 to +-7 mV at comparators 0 and 6 (tt), with the bench ladder fed 15.93 uA.
- Cause: the tap common mode sat 3.9 mV below the input common mode. A differential-difference pair converts a common-mode difference between its two pairs into a threshold error, because the gm of a pair at 0.73 V and at 1.07 V differ.
- Fix: first an exact 16 uA in the bench, which hid the cause. The circuit fix is in "Quantizer gain 1.2 from the summer common mode" below.
- Run: build/quant_scratch/one (w0_li.sp with ideal taps gives 0 mV), quant bench at tt.

### Held refs lagging at ss_cold
- Seen: at ss_cold the errors of comparators 0 and 6 rose to +5.5 and +7.5 mV while the others stayed within 1.5 mV.
- Cause: the NMOS-only sampling switches pass 1.07 V with little gate drive at 1.7 V and -20 C, so the held gates at the top of the range did not recover from the previous decision's kick before the next sample.
- Fix: a PMOS half in parallel with each switch, driven by CLK so that it opens before the NMOS half. The errors at ss_cold fell to within 2.1 mV.
- Run: build/signoff/quant_ss (quant bench, ss_cold).

### Leakage with the clock stopped
- Seen: with CLK held low at ff_hot, seven comparators drew 0.39 uA and seven drivers 0.43 uA, most of the 1 uA power-down limit of the whole macro.
- Cause: devices of L = 0.15 um leak about 10 nA per um of width at ff, 1.9 V and 70 C, and every inverter, latch and clock buffer holds some of them off with the full supply across.
- Fix: L = 0.3 um for every device that was at minimum length. Both groups then drew about 1 nA in total, and the whole circuit's `pd` bench at ff_hot fell from 1.36 uA to 0.069 uA.
- Run: build/quant_scratch/one (leak.sp, leak_L0.3.sp), ff_hot.

### Quantizer gain 1.2 from the summer common mode
- Seen: with the quant bench's ramps centred on the summer's real output common mode (0.934 V at tt, 0.942 V at ss_cold, 0.928 V at ff_hot), the thresholds were +58.0, +40.0, +20.0, 0, -19.0, -40.0 and -57.0 mV off at tt, a mean step of 95.1 mV and a quantizer gain of 1.20. The old bench had centred its ramps on 0.9 V with an exact 16 uA in the ladder.
- Cause: the summer output sat 30 to 40 mV above its CMFB reference, while the ladder centre sat at 0.9 V.
- Fix: the summer's CMFB reference is the ladder's centre tap T3, and a common-mode servo removes the summer's own offset (next note). The quant bench now drives the comparators from the real summer, with the ladder fed by the real bias block.
- Run: `signoff sim signoff/hoamod.toml quant --corner X`: gain 1.008 (tt), 1.009 (ss_cold), 1.007 (ff_hot), outer threshold errors within 3.3 mV.

### Summer output common mode 30 to 40 mV above its reference
- Seen: summer.out_cm_v of 0.934 V (tt), 0.942 V (ss_cold) and 0.928 V (ff_hot) against 0.9 V.
- Cause: the first-stage loads need 16.6 uA at a VDS of 0.92 V, but the CMFB diode at 1.17 V delivers only 3.36 times its own current, so the CM pair runs 0.97 uA out of balance across its 40 kOhm of degeneration.
- Fix: a slow integrating servo in ota_sum sinks the missing diode current, with its driver matched to its mirror. A first 4 pF servo capacitor left the common mode 42 mV high 19.9 us after PD fell at ss_cold, so it is 1 pF. A first power-down switch fed through the pair leaked 13.7 uA, so the servo's mirror supply is switched and the servo held at VDD.
- Run: `summer` at the three corners, common-mode error within 0.22 mV, also with the ladder current 3 % low or high; `summer_wake` at the three corners.

### Servo pair cut the summer's common-mode margin
- Seen: summer.cm_pm_deg at ff_hot fell from 54.1 to 48.3 deg with the servo pair on cmsense.
- Cause: the added gate capacitance on cmsense weakened the lead of the sense capacitors.
- Fix: lead capacitors from 7.05 to 12 um sides, with the bench replica matched. summer.cm_pm_deg is 52.0 deg at ff_hot.
- Run: `signoff sim signoff/hoamod.toml summer --corner ff_hot`.

### Drawn comparator offset of 21.5 and then 9.9 mV
- Seen: the first cut of `layout/comparator.tcl` gave an offset of +21.5 mV with no mismatch in `benches/comparator_offset.sp`, against 0.0 to 0.1 mV on the schematic at the three corners, and the second cut −9.9 mV.
- Cause: in the first cut the clock_late and clock_bar risers ran beside the reference hold risers, about 1 fF of coupling that kicks the held references at every edge. In the second the pair-drain tracks were unequal, dl 10.1 fF against dr 11.3 fF.
- Fix: grounded metal3 shields between the clock risers and the hold risers, and a drain crossover with tail tracks on both sides, which brings dl and dr to 11.29 and 11.32 fF.
- Run: `signoff run -j 2 signoff/comparator.toml`: offset 0.2, 0.6 and 0.0 mV extracted at tt, ss_cold and ff_hot (limit ±2 mV), SIGNOFF PASS in the CI run of commit a4702f3.

## Whole circuit

### Control flops flipped in the whole-circuit run
- Seen: on transistors the wake-up counter jumped from 11 to 8 and RST_INT pulsed low at falling clock edges, while the gate-level netlist counted correctly in Icarus.
- Cause: the trapezoidal rule took steps of several nanoseconds across the internal transitions of the kit flip-flops. Tighter tolerances everywhere (trtol 1, or a 5 ns step limit) removed the flips but cost two to three times the CPU time.
- Fix: a breakpoint source 0.3 ns to 1.9 ns after every clock edge in the whole-circuit harness keeps the steps short only where the flops switch, and KLU is the solver. The counter, RST_INT (released after 22 edges) and DV (38 edges) are then correct.
- Run: scratch decks of the control logic alone and of the whole circuit at tt with each solver setting.

### Whole-circuit cycle far over its CPU budget
- Seen: a whole-circuit clock cycle cost 2.2 s of CPU at tt in the first runs, against the 0.6 s budget, so the 2560-code tone alone would take 95 minutes.
- Cause: about 1,400 BSIM4 devices, most of them in the kit cells of the control logic and in the transistor-level flip-flops of the DAC drivers, at about 100 time points and five Newton iterations a cycle.
- Fix: KLU, steps up to 200 ns between clock edges, and vntol and abstol ten times the defaults. A cycle then cost 1.4 to 1.7 s in scratch runs at tt. The record lengths were kept, so the budget is still missed.
- Run: scratch whole-circuit decks of 24 us at tt with each setting, which all gave the same codes.

### DOUT read as undecided at ss_cold
- Seen: three of five offset runs at ss_cold stopped in `benches/post.py` with DOUT levels of 0.4 to 1.3 V at mid-cycle, and one record held -4.4 V.
- Cause: ngspice's interpolated output (`.options interp`) fitted a polynomial across the 200 ns steps that follow a DOUT edge, and it overshot by volts. The logic check refused those levels instead of guessing a bit.
- Fix: the decks write the simulator's own time points, and the post script interpolates linearly between them, where DOUT is flat at mid-cycle.
- Run: the CI run of `signoff run signoff/hoamod.toml` that follows this change.

### Where a whole-circuit cycle spends its time
- Seen: a scratch deck of the whole circuit at tt, 40 us from PD release (102 cycles), cost 209.7 s of transient CPU time, 2.05 s a cycle, on a machine shared with three other simulations. It took 11,418 time points (1,136 of them rejected) and 54,322 Newton iterations over 8,618 equations, and 74 % of the time went into device evaluation.
- Cause: nearly every time point lies within 5 ns of a clock edge (about 40 after each edge, 20 spread over the rest of the cycle). The breakpoints that the kit flip-flops need add eight restarts a cycle, and the kit-cell control logic adds 2,800 equations.
- Run: `build/dev/speed.sp` through a scratch configuration that lists the same cells, `signoff sim ... speed --corner tt`, with `rusage all` and a histogram of the time points against the clock phase.

### Cycle cost, attempts
Each attempt ran the same 40 us scratch deck at tt, with the machine shared as above.
- One transparent-low latch a bit in the DAC drivers in place of two master-slave flip-flops: 166.9 s (−20 %), with the same 78 codes as before and the same wake-up count. Kept.
- The control logic as its synthesised gate netlist in Icarus under d_cosim, with XSPICE bridges: 164 to 200 s, because every digital event restarts the step at a tenth of its size, which doubled the time points (18,600 to 21,000). Bridge delays of 1 ps, 0.2 ns ramps or 1 ns ramps, and cutting the thermometer or clock inputs, did not change that. With a 100 ns bridge delay Icarus reported time reversal, because ngspice rolled back a step it had already handed over. Dropped, so the kit-cell netlist stays in every deck.
- Device bypass (`.options bypass=1`): 121.3 s with the latch drivers (−42 % on the start), same time points. The mean-code error at +0.5 FS and tt moved from 0.1754 to 0.1808 %FS with it (`signoff sim ... dc --corner tt --at vin_fs=0.5`, with and without), 0.0054 %FS against limits of 1 and 0.5 %FS. Kept.
- Breakpoints after rising clock edges only: 142 s against 167 s with both edges, on the same loaded machine, with RST_INT released after 22 edges and DV raised after 38 at tt. At ff_hot, though, DV rose after 18 edges (`wakeup` at ff_hot, wakeup.dv_us 7.23), so a kit flip-flop flipped at a falling edge. Dropped: the breakpoints follow both edges again.
- Without the breakpoint source the kit flip-flops flipped again (counter and DV pulses), with the trapezoidal rule, with Gear and with xmu of 0.1 and 0.3. Gear was also slower (95 s against 76 s on a deck without the control logic). The breakpoints stay.
- A deck with no control logic at all, for this measurement only, cost 57 s with bypass, so the kit-cell logic and its breakpoints hold half of what is left.
- Where the logic's half goes, measured again with the re-centred loop: the same 40 us deck and three scratch variants ran side by side at tt (`signoff sim -j 4 --corner tt --samples 0` on a scratch configuration, five simulations on the machine): as it stands 152.8 s and 11,774 time points; with the clock of the ten sequencer flops (synchroniser, counter, RST_INT, DV) stopped by an ideal gate once DV is high, leaving only the three DOUT flops clocked, 148.2 s and 11,622; with no control logic (RST_INT, DV and DOUT from sources) 91.2 s and 11,485; and with no control logic and no breakpoint source 80.8 s and 8,653. So the logic costs 40 % of a cycle at the same time points, in the evaluation of its devices at every time point whether they switch or not, and gating the sequencer's clock after DV, a candidate for the fourth attempt, would save about 3 %. It was not taken into the design.

### Wake-up figure lost on the extracted array
- Seen: with the drawn array, `wakeup` stopped with "RHS ... @m.xdut.xdac.xunit0.xsink7 ... invalid", then, with copies driven from the units' inner nets, with a singular matrix.
- Cause: the extraction renumbers the array's devices and renames its inner nets (xunit0_s7), so neither device probes nor inner-net names of the schematic reach it from the whole-circuit deck.
- Fix: a replica unit (the bias block's bias_unit) sees the array's gate and cascode lines through E sources, with its drain held at VREF.
- Run: `signoff sim signoff/hoamod.toml wakeup --corner tt`.

### Replica current read 1.4 % off under device bypass
- Seen: the replica's bottom-device current (`@m...[id]`) jumped by up to 1.4 % within a few ns of rising edges, with VG steady within 0.37 mV, so the DAC current never settled within 0.5 %. Without bypass the same probe stayed within 0.001 %.
- Cause: a bypassed device keeps its last evaluated current in the probe, while the matrix uses the linearised value.
- Fix: the wake-up bench reads the replica's drain current through its held source and judges its mean over each clock period, which the edges' charging currents do not move. wakeup.t_us is 14.65 us at tt (DV), with the DAC current settled at 5.47 us.
- Run: `signoff sim signoff/hoamod.toml wakeup --corner tt`, and the same deck with bypass off (scratch).

### Repeated time stamps in a long record
- Seen: one tone record at ss_cold stopped in the post script with "time does not increase" after 248.85 us.
- Cause: ngspice took steps shorter than the 0.1 ps that wrdata prints, so four rows carried the same time.
- Fix: the record reader keeps the last row of each repeated time stamp, and still fails on time that runs backwards. The record then gave 73.23 dB.
- Run: the post script on that record (`build/signoff/tone_corners/spec/tone/ss_cold_sample_1`), and `tests/test_codes.py`.

### Tone at ff_hot down to 54.5 dB
- Seen: `make tone-corners` gave 54.46 and 74.55 dB at ff_hot (two seeds) with x1 peaking at 0.54 to 0.55 V, against 73.23 and 70.90 dB at ss_cold with x1 at 0.18 V.
- Cause: a flipped control flop. These runs had breakpoints after rising clock edges only, which let a kit flip-flop flip at ff_hot (DV after 18 edges in a wake-up run). At ff_hot R_in C1 is 392 ns, 0.78 times nominal, so the loop also runs near 1.3 times its nominal gain, close to the swing budget.
- Fix: breakpoints after both clock edges again (commit d514ebc).
- Run: `make tone-corners`.
- Rerun: with breakpoints after both clock edges, `signoff sim -j 2 --corner ff_hot --out build/signoff/tone_ff_hot sweeps/tone_corners.toml tone` gave 69.90 and 72.71 dB (two seeds) with x1 peaking at 0.50 to 0.52 V. The 54.46 dB record held a flipped control flop, and the case is closed. The loop model puts x1 at 0.55 V at the same loop gain, 1.28 times nominal (loop model notes).

### Wake-up at ss_cold read as 39 us
- Seen: the CI run of commit d514ebc gave `wakeup.t_us` 39.062 us at ss_cold, 14.65 us at tt and ff_hot. DV rose at 14.65 us.
- Cause: the DAC current was within 0.4 % of its level from 7.6 us on, but its period means ripple by about ±0.35 % with the code pattern, and the band was drawn around the last period alone, which sat 0.25 % low.
- Fix: the final level is the mean of the last 16 periods (`model.settling.final_level`). The same record then gives the DAC current settled at 6.25 us and `t_us` 14.65 us.
- Run: `signoff sim signoff/hoamod.toml wakeup --corner ss_cold`, and `tests/test_settling.py`.

### Tone without a figure in a CI run beside `make tone-exact`
- Seen: in a CI run of the first loop set, on a commit that did not land (2026-12-23), the `tone` row gave no value, because its ngspice run had not finished after the bench's 115 minutes. It had used 107 minutes of CPU, against about 67 in a run alone.
- Cause: the machine was shared. `make tone-exact`, a 2560-cycle run without bypass, ran beside CI for its first 79 minutes, with the sign-off's own runs already filling the eight cores, so the tone got less than a core of its own.
- Fix: none in the circuit or the bench, and the time-out stays. Runs outside CI are no longer started while CI runs, or run beside it at the lowest priority (nice 19), which takes only the cores that CI leaves idle. With `make tone-exact` at nice 19 beside the CI run of commit 5e96342, the tone of that run cost 1.003 s of CPU a cycle and the sign-off 251.1 CPU-minutes. With two scratch tone runs at nice 19 beside the CI run of commit a4702f3, whose sign-off was the same but for two small block configurations, they cost 1.185 s and 302.5 CPU-minutes, because runs that wait for a core still share its caches and memory while they run. The budgets are judged on the first.
- Run: a CI run of the first loop set alone on the machine, on a later commit that did not land either (2026-12-23, the transistor circuit of commit bbec2f0): the tone ended in about 67 minutes at 1.550 s of CPU a cycle, with 73.78 dB, and CI took 69 min 49 s.

### Tone row 7.7 dB below the whole macro
- Seen: in the CI run of commit 5e96342 the `tone` row, on the modulator view, read 83.85 dB at tt, and `make tone-exact` at the same commit, the whole macro from PD release with DOUT from its control logic, read 91.54 dB. Neither used device bypass, and the circuit is the same. The nine in-band noise bins of the modulator record lie within 1.3 dB of −93.5 dBc from 2 to 10 kHz, flatter than noise bins scatter, and those of the whole macro rise from −122 dBc at 2 kHz to −97 dBc at 8 and 9 kHz.
- Cause: the rectangular window of one short record, not the circuit or either deck. The charge term removes the record's truncation error to first order, and what it leaves depends on the loop's state at the record's two ends, which any small change of the path draws afresh; a residue at the ends spreads flat over every bin. With a Hann window over the same records (noise in the 3 to 10 kHz bins), the modulator view gives 79.82 dB and the whole macro 79.62 dB, and the noise-free model on the tt block figures of the same run gives 78.22 to 79.67 dB over 64 start phases of the tone (standard deviation 0.42 dB), against 81.44 to 93.10 dB (3.08 dB) with the row's rectangular window. Two scratch runs of the modulator tone with tighter step control gave 85.75 dB (largest step 20 ns) and 82.65 dB (reltol 1e-4) with the rectangular window and 79.83 and 78.88 dB with the Hann window, so the step control moves only the path. The codes of the modulator record read alike at any instant of the held half period, with no thermometer bubble.
- Fix: none in the circuit or the decks. The two views agree within 0.2 dB on the circuit's in-band noise, and the 1 dB asked for by review case W2 is smaller than the scatter of the rectangular figure of one record. A windowed figure for the `tone` row is open in `signoff/pending` (`tone_window`).
- Run: the `tone` row of the CI run of commit 5e96342, `make tone-exact` at the same commit, the two scratch tone runs of that commit with `.options klu reltol=1e-4` and with `tran ... 0 20n` in `benches/modulator.spice`, and `python3 scripts/loop_sweep.py records --figures F --count 64` with F the tt block figures of that CI run; the bins and the Hann figures come from the records with the charge term of `benches/post.py`.

### Datasheet plots that would not draw
- Seen: `make datasheet` on the CI run of commit 5e96342 stopped at "no block figures of the model bench", and then at a record row of 22 values where 14 were expected.
- Cause: the sign-off now runs the model bench at mismatch seeds only, so no run folder holds the tt block figures without mismatch, and the long records carry the integrator states after their code columns, which the script did not read.
- Fix: `scripts/datasheet.py` takes the tt block figures that the mean-code bench measured and names in `blocks_shared.txt`, and reads the loop states (`model.codes.LOOP_STATES`, now shared with `benches/post.py`).
- Run: `make datasheet` on that run with `make tone-exact`'s record, and `tests/test_datasheet.py`.

## Loop model

### Model runs at ss_cold that never finish
- Seen: in the CI run of commit 8810077, 5 of the 30 `model` runs at ss_cold (seeds 2, 3, 4, 5 and 10) timed out, so the `sndr` row had no figure. The same seeds hung in a trial run before it.
- Cause: the loop-filter block run closed each integrator at DC with 10^12 H inductors straight across C1 and C2. Those tie each OTA's inputs to its own outputs, so the common mode of the virtual grounds was forced to the output common mode and the DAC's common-mode current had to flow through the OTA outputs against their CMFB, unlike the running loop. At those seeds ngspice found no operating point: a singular matrix at the CMFB reference node of OTA2 and OTA1, with gmin stepping, source stepping and the transient operating point all failing, so each later analysis retried for minutes.
- Tried in scratch runs of that deck: nodesets on the loop nodes at 0.9 V, rshunt of 10^12 Ω, more gmin and source steps, noopiter, KLU, and tighter pivot settings. None converged.
- Fix: a differential DC servo across each integrator: its output difference, through a 10^12 H and 1 Ω low-pass (corner near 10^-13 Hz, noiseless resistor), steers a floating current of 10 mS times that difference between the two virtual grounds. It closes the differential mode only, so the virtual grounds keep the common mode that R_in and the DAC's sources give them. The net current at codes 3 and 4 is twice the servo current. A servo with a sense gain of 10^4 and 1 µS found its operating point at ss_cold without mismatch only through the transient fallback, so the gain sits in the 10 mS.
- Run: `signoff sim signoff/hoamod.toml model --corner C --samples 10` at each corner (scratch, with the swing runs of the next entry): all 33 runs finished, `sndr` 74.22 to 76.72 dB at ss_cold, 76.77 to 80.63 dB at tt and 78.55 to 81.77 dB at ff_hot, `loop_stable` −1 dBFS at every corner. The loop-filter deck of seed 2 alone converged with the servo and not with the inductors.

### Model clipped at the swing budget, not at a measured swing
- Seen: the model clipped both integrators at the 0.6 V budget (±0.3 V a side), because the DC sweep of the loop filter's outputs had not converged at ss_cold.
- Fix: with the servos of the entry above, each servo's sense carries a held level, and the loop-filter run holds x1 and x2 at ±1.0 to ±1.8 V in 0.2 V steps (first ±0.8 to ±2.0 V; the ends were never used, since the gain holds 90 % at 1.0 V and has halved by 1.6 V at every corner), each with an operating point and a 1 kHz ac run. The swing is the smallest output, over both OTAs and both signs, at which the gain in place has fallen to half of its gain at zero, interpolated between held levels. A DC sweep of the held level was tried first: each of its points needed gmin stepping, about 2.5 s of CPU a point at ss_cold, so a fixed grid of levels replaced it. With a linear servo, the ±1.8 V levels at tt, past the swing, ended in operating points with x1 at ∓2.5 V, outside the rails, reached only through the transient fallback; the servo now steers at most 20 µA (a tanh of 10 mS around zero), and the same levels leave the outputs saturated at 1.79 V with the gain near zero.
- Run: a scratch deck at ss_cold without mismatch on a 0.1 V grid: OTA1's gain in place falls from 3067 at zero to 2785 at −1.0 V, 1988 at −1.3 V and 805 at −1.4 V; OTA2's from 2027 to 1834, 1156 and 336. The bench's grid gives 1.31 V for x1 and 1.29 V for x2 there.

### MSA of −9 dBFS at some seeds with mismatch
- Seen: with mismatch, the model's largest stable tone read −9 dBFS at some ss_cold seeds (3 of 6 seeds outside CI), while the `loop_stable` row, without mismatch, reads −1 dBFS at every corner. With the swing measured and the block runs of a seed on one die (next entries), the ten seeds of each corner read −9 (four), −8, −7, −4 and −1 (three) dBFS at ss_cold, −9, −5, −4 and −1 (seven) at tt, and −4, −3 and −1 (eight) at ff_hot.
- Cause: the scan's rise condition, not the swing or the loop's stability. At ss_cold seed 3 (before the block runs shared one die) the SNDR stays at 72.5 to 73.4 dB from −12 to −7 dBFS with x1 and x2 below 0.18 V, and −8 dBFS falls below −11 dBFS, so the scan stops. The DAC units of that seed spread by −0.055 to +0.089 %, and with no DEM that sets the second harmonic at −75 to −79 dBc, which grows with the tone, so the SNDR does not rise. With the same seven units replaced by their mean, the SNDR rises from 73.3 dB at −12 dBFS to 76.6 dB at −8 dBFS and 78.1 dB at −6 dBFS, with the harmonics below −98 dBc.
- Fix: none; the architecture has no DEM, and the `sndr` row carries the harmonic. The datasheet states it.
- Run: the loop model on the block figures of `signoff sim signoff/hoamod.toml model --corner ss_cold --samples 10`, seed 3, scanned without stopping early, and again with equal units (scratch).

### Block runs of one seed on different dies
- Seen: each of the model bench's three decks (blocks, thresholds, loop filter) drew its own mismatch at the seed, so the DAC units, the thresholds and the offset of one model run did not come from one die. At tt seed 1 the bias lines agreed across the decks, but the ladder's centre tap read 0.89248, 0.89209 and 0.89370 V.
- Cause: ngspice draws each device's mismatch in the order of the netlist. A scratch pair of decks showed it: one extra transistor ahead of two others shifted their draws by one device, one after them changed nothing. The bias block stood first in every deck, the other blocks in different orders and with bench devices between them.
- Fix: every model deck lists the bias block, the DAC array, INT1, INT2, the summer and the quantizer's ladder and comparators first, in that order, and its bench devices after them. The blocks deck holds INT1 and INT2 powered down and in reset, the thresholds deck also the summer. R_in, C1, R2 and C2 are still read on copies after the die, and so is the comparator input stage whose noise is taken; their mismatch does not enter the model.
- Run: the three decks of `signoff sim signoff/hoamod.toml model --corner tt --samples 2` at seed 1, with an operating point and a print of the bias lines and the centre tap: VG, VCASN, VBP and the centre tap agree to ten digits across the decks (0.89235337646 V at the tap), VCASP to 0.3 nV. Then `signoff sim signoff/hoamod.toml model --corner C --samples 10` at each corner (scratch): all 33 runs finished, `sndr` 73.01 to 78.33 dB at ss_cold, 75.34 to 81.42 dB at tt and 77.44 to 82.28 dB at ff_hot, `loop_stable` −1 dBFS at every corner.

### Comparator 5's threshold at two seeds
- Seen: comparator 5 read −10 and −11 mV threshold errors at mismatch seeds 1 and 2 of the model bench at tt, against 0 without mismatch.
- Cause: the comparators' own mismatch. Over ten seeds at each corner, the thresholds at YP − YN, less their mean and the nominal steps, spread by 3.4 to 8.5 mV sigma, the outer ones most; comparator 5's mean error is −2.3 mV at tt with 6.9 mV sigma, so −10 and −11 mV lie within its spread.
- Fix: none needed; the model takes each seed's thresholds as they stand.
- Run: the block figures of the scratch runs `signoff sim signoff/hoamod.toml model --corner C --samples 10` at each corner.

### OTA1's gain in place steps down near 80 Hz
- Seen: OTA1's gain in place, x1 over the virtual-ground difference, falls from 3447 at 1 Hz to about 2900 from 300 Hz up at tt, while OTA2's stays flat.
- Cause: OTA1's gain depends on its resistive load, and R2 loads it through INT2's virtual ground, whose impedance is about 1/(2π f C2 A2). That equals R2 near 1/(2π R2 C2 A2) ≈ 80 Hz, so below it R2 stops loading x1 and the gain rises. With 1 nF added across each side of C2, the step moves below 1 Hz and the gain is 2884 from 3 Hz up.
- Fix: none needed; the running loop loads OTA1 the same way. The model takes the 1 kHz value, the lower one, across the band.
- Run: the loop-filter deck of tt seed 1 from the scratch model runs, ac from 1 Hz to 10 kHz, with and without the added capacitors.

### Long records without device bypass
- Seen: with device bypass and the loose vntol and abstol gone from the whole-circuit harness, the offset deck of the whole macro cost 15.4 minutes of CPU at tt for its 245 cycles, 3.77 s a cycle, on a slower machine running seven other simulations.
- Cause: every time point evaluates every device, and the kit-cell control logic (about 450 devices) and the wake-up from power-down add time that the records do not need. The records read the loop, not the sequencer.
- Fix: the tone, offset and mean-code records run the modulator without its control logic (`benches/modulator.spice`). PD is low from the operating point, so the bias block and the common-mode loops start settled; RST_INT comes from a kit inverter and falls just after the fifth rising edge, as the sequencer's flop releases it; and the codes are read from the retiming latches. The first record edge is 19 edges after the release, as the first DV-valid edge is in the whole macro. The whole macro, with its logic, stays in `wakeup` and `pd`, and the wake-up bench compares DOUT with the latches' thermometer code after DV (row `wakeup_dout`). The breakpoints after each clock edge stay (next note).
- Run: `signoff sim signoff/hoamod.toml offset --corner tt --samples 0` with the breakpoints, 224 cycles, 220 s of CPU (0.98 s a cycle) beside six other simulations: vos −0.025 mV, code spread 0.5, x1 peak 0.111 V; `wakeup` at tt, 0 of 65 DOUT codes differ from the thermometer code.

### Comparator bubbles in the harness without breakpoints
- Seen: the first modulator harness, without the breakpoint source of the whole-macro harness, gave 55.12 dB for the tt tone and 51.77 dB at ss_cold seed 1, with x1 up to 0.40 and 0.51 V. The tt record held 34 periods in which a comparator stayed low while one above it fired, and the tt offset record ran a limit cycle of period 10 over codes 2 to 5 (x1 at 0.290 V).
- Cause: without breakpoints the step grew across the start of a decision. The trapezoidal rule then left an SR latch or a retiming latch in the wrong state, as it had flipped kit flip-flops in the whole macro before the breakpoints went in there.
- Fix: the harness keeps the breakpoint pulse 0.3 to 1.9 ns after every clock edge. The scratch deck "no control logic and no breakpoints" of the cycle-cost table was never checked for bubbles, and its time is not a cost that a correct deck can reach.
- Run: `signoff sim ... offset --corner tt` before and after: code spread 0.583 and 0.5, codes 2 to 5 and 3 to 4, x1 peak 0.290 and 0.111 V; the tt tone after is in the README.

### Cycle cost without bypass, attempts
Each attempt ran the offset deck of the modulator at tt, cut to 105 cycles, side by side with the others on a slower machine running seven to eleven simulations, so their CPU times compare with each other only. They ran on the first harness, before its breakpoints were restored (previous note), so they compare solvers on the same decisions and not the decisions themselves. The last two items ran on the present harness and say so.
- As it stands (KLU, default tolerances): 338 s, 6,487 accepted and 1,130 rejected time points, 37,064 Newton iterations.
- Without KLU (Sparse 1.3): 502 s with 37,035 iterations and the same codes; x1 at every sampling instant within 7 nV of the KLU run. KLU stays, since it moves no figure.
- vntol and abstol ten times their defaults: 331 s with 36,386 iterations, within the scatter of the machine, and the last of the 80 codes differed. Dropped, since it buys nothing and moves a code.
- Gear integration: 468 s, 50,570 iterations and 2,567 rejected time points. Dropped.
- A clock source with smooth edges and no breakpoints (tanh of a sine, about 1.5 ns edges): 3,701 accepted time points against 6,487, but 50,867 iterations, 407 s. Dropped, because the Newton iterations at the edges grew more than the time points fell.
- An iteration limit of 40 a time point (itl4): the same 37,064 iterations and time points as at 10, so the rejected points are truncation-error rejections. Dropped.
- About three quarters of a cycle's time points fall within 10 ns of a clock edge (22 after the rising edge, 24 after the falling edge, of 62), where the seven comparators regenerate and the DAC switches, and 77 % of the time is device evaluation. What is left to cut lies in the circuit, not in the deck.
- On the present harness, with its breakpoints: the offset deck at tt cut to 64 cycles ran 82.6 s of transient CPU time alone on the machine and 105.3 s beside five other simulations, 6,241 accepted time points and 27,768 Newton iterations, 73 % of the time in device evaluation. A third of a cycle's 96 time points fall within 2 ns after the rising edge and two fifths within 3 ns after the falling edge.
- A breakpoint pulse with one corner 0.3 ns after each clock edge and one mid-phase (a triangle), in place of the four corners 0.3 to 1.9 ns after each edge: 4,027 time points and 79.4 s against 6,241 and 105.3 s side by side, with the corner 1 ns after the edge instead 4,033 and 83.5 s. The full 200-code offset record at tt then fell into the period-10 limit cycle of the harness without breakpoints: codes 2 to 5, code spread 0.583, x1 peak 0.290 V and one bubble, against codes 3 and 4, 0.5 and 0.111 V with the four corners. Dropped: the decisions need the short steps that the four corners force.

### Loop-gain ends out of margin, attempts
- Seen: with the first loop set (C1 of 10 pF, R_c1 and R_c2 of 10 and 14 segments), the model's loop-gain sweep, with the swing measured at ss_cold (1.29 V), holds 77 dB and −1 dBFS from 0.8 to 1.5 times the nominal loop gain, but at 1.6 x1 reaches the swing and no tone of the MSA scan holds, and at 0.7 the SNDR stops rising near −7 dBFS. Over seeds 1 to 3 that set holds one of the six end cases at the specification's 68 dB and −3 dBFS.
- Cause: the half-period DAC delay and the 3-bit quantizer leave a narrow range of the two coefficients that is stable with its integrators inside the swing at 1.6 times and still shapes the noise hard enough at 0.7 times; the first set sat low in k2 for the low end and high in x1 for the top end.
- Tried: a set with C1 of 15 pF and R_c1 and R_c2 of 8 and 11 segments, outside the architecture's 6.5 to 13 pF, which costs 2.5 dB at 0.8 and holds no better from 1.5 up; a search of both coefficients from 0.6 to 1.2 times at C1 of 10 and 13 pF, at seed 1, where three pairs at 13 pF cover 0.7 to 1.6; and the whole-segment sets near them at 13 pF over three seeds, the best of which hold five of the six end cases.
- Fix: the levels take the set at 13 pF with R_c1 of 8 and R_c2 of 10 segments (C1 of two 57 × 57 µm plates), with the OTA benches' loads and the model's nominal figures to match. In the model it holds −1 dBFS at 0.7 at all three seeds, and at 1.6 at two of them (−6 dBFS at seed 2), so the item stays open with that figure. Before the change the candidate ran as single block benches in a scratch copy (`ota1` and `ota2` at ff_hot, `summer` at tt and ff_hot, `model` at ss_cold and ff_hot, `dc` at ff_hot and +0.5 FS, and `model` at tt with the planted DAC unit fault, which still read −10 dBFS); the CI run that follows the change judges it whole.
- Run: `python3 scripts/loop_sweep.py sweep --swing 1.29 --coefficients first`, `... sweep --coefficients recentred`, `... sweep --swing 1.29` (the present set, seeds 1 to 3), `... search --swing 1.29 --workers 3` and `... segments --swing 1.29 --workers 4` (with `--c1-pf 10 --rc1 10 --rc2 14` for the first set); the tables are in the loop model notes.

### Transistor tone at tt down to 73.78 dB
- Seen: the CI run of commit 8810077 gave 73.78 dB at tt, against 88.54 dB in the CI run of commit 0d5a754 and 81.5 dB from the model at tt with its noise. x1 peaked at 0.22 V. The in-band bins of the record lie flat near −87 dBFS from 3 to 10 kHz, where the model's shaped floor lies 10 to 30 dB lower, so an error entered at the loop's input unshaped.
- Cause: device bypass, which entered the whole-circuit harness between the two runs to cut the cycle cost (design failures, "Cycle cost, attempts"). A bypassed device keeps its last current while its terminals move within the tolerances, and in the DAC that leaves an error in the charge of each period. The `dac_charge` bench drives the bias block, the seven DAC drivers and the extracted array, into held virtual grounds, with 1200 codes of the model's −6 dBFS tone, and fits the charge of each period to the code and to the units switching up and down. With the harness's options the fit leaves 0.212 % of a code step rms; with bypass off it leaves 0.00006 %. Referred to the input and spread over the band as white error, 0.212 % of a code step limits a −6 dBFS tone to about 76 dB. The switching itself acts as a delay of about 1.7 ns (−7.68 fC for each unit up, +7.67 fC for each unit down, with bypass off), which is linear and part of the loop's delay. In scratch decks, bypass with the default vntol and abstol left about as much error as with the harness's.
- Fix: first none, because the tone without bypass would have taken about 100 minutes on the whole macro; `make tone-exact` ran the same deck with bypass off outside CI. From commit e04becc the long records run the modulator without its control logic and no CI deck uses device bypass; the `tone` row then read 83.85 dB in the CI run of commit 5e96342.
- Run: `make tone-exact`, the same tone deck with bypass off: 86.72 dB at tt, x1 peaking at 0.232 V, 3.26 s of CPU a cycle on a loaded machine. With the re-centred loop, `make tone-exact` at commit b60638f gave 86.76 dB, x1 peaking at 0.170 V, 1.574 s of CPU a cycle, against 72.74 dB with bypass in the CI run of that commit. `make dac-charge` (`bypass_residue_pct` 0.21187, `exact_residue_pct` 6.18e-05 at tt); scratch copies of its deck with bypass and the default tolerances, and with a later `.options bypass=0` line after the harness's, which gave the figures of bypass off exactly, so a later line overrides the harness.

