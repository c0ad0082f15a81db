# HOAMOD

HOAMOD is a continuous-time delta-sigma ADC hard macro on SKY130 for one ECG and heart-sound channel of a
wearable cardiac patch. It is a second-order feed-forward modulator clocked at 2.56 MHz, with a 3-bit flash
quantizer and an NRZ current-steering DAC that returns its charge straight into the virtual ground of the first
integrator. It resolves 0.5 Hz to 10 kHz (oversampling ratio 128), powers down between bursts and wakes up in a
fixed, checked time. There is no dynamic element matching, so the DAC's unit matching alone sets its linearity.

```
          R_in    +-----------+        +-----------+        +---------+   y   +-----------+  T[6:0]
 INP/N --/\/\--+--| INT1 ota1 |--x1-+--| INT2 ota2 |--x2-+--| SUMMER  |------>| 7x DDA    |--------+
         |     |  | C1, reset |     |  | C2, reset |     |  | ota_sum |       | StrongARM |        |
         |     |  +-----------+     +------------------------>| R_c1,c2 |       | + SR latch|        |
         +---------------------------------(R_u feed-in)---->|         |       +-----------+        |
               |                                              +---------+     ladder taps           |
               | i_dac (NRZ)     +-----------+   D/DB[6:0]   +------------+  CLK fall: retime       |
               +-----------------| DAC array |<--------------| DAC driver |<-----------------------+
                                 | 7 units   |  cross-coupled| 7 latches  |--Q[6:0]--> CTRL --> DOUT[2:0], DV
 VREF --> BIAS (VREF across R_b, PD) --> DAC gate line, OTA and ladder currents   CTRL --> RST_INT
```

## Results

The table below is the sign-off of the CI run on a clean clone of commit b60638f (2026-12-24), with the
re-centred loop (C1 of 13 pF, R_c1 and R_c2 of 8 and 10 segments), an empty HOME and nothing else running on
the machine. Both configurations ended SIGNOFF PASS: every one of the 36 rows of `signoff/hoamod.toml` was
met, among them the transistor `tone` at 72.74 dB, `sndr` 73.53 to 82.42 dB over the 30 model runs and
`loop_stable` −1 dBFS at every corner, and the offset stretch row is met as well (−0.81 to 1.08 mV). Every
planted fault was caught (the OTA1 Miller capacitor by `ota1_pm`, a DAC unit stack one device short in the
layout by `loop_stable`, the synchroniser cleared on the clock by `logic_bench`, and the array's row link by
LVS), and the 134 unit tests passed. The sign-off took 3859 s of wall time and 388.0 CPU-minutes on 8 cores,
and CI 64 min 27 s in all; the tone run alone took about 61 minutes, at 1.408 s of CPU a cycle. The project's
budgets of CI time and of a whole-circuit cycle's cost are not met, and the top end of the model's loop-gain
sweep is still a knife-edge; these three stay in `signoff/pending`, which CI prints.

Earlier CI runs of the same tree and of the first loop set, each alone on the machine: the same circuit and
benches gave every figure of the table above again in 80 min 11 s and 380.4 CPU-minutes, with the tone at
1.754 s a cycle, on a commit that did not land (2026-12-24); the first loop set (the transistor circuit of
commit bbec2f0) ended SIGNOFF PASS in 69 min 49 s with 405.1 CPU-minutes, the tone at 73.78 dB and 1.550 s a
cycle, on another commit that did not land (2026-12-23). The CPU time of a cycle moves by a quarter between
runs of the same deck, so the tone's share of the CI time does too.

"On the schematic" means the whole circuit or block as SPICE, with the DAC array extracted from its layout
wherever it is simulated; the `model` rows are figures of the loop model fed by block runs of that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit on transistors, -6 dBFS tone, in-band SNDR of a short noise-free record | at least 68 | 72.74 | dB | tt | 72.74 | 72.74 | met on the schematic |
| SNDR 0.5 Hz-10 kHz, -6 dBFS 1 kHz tone (model, worst corner, worst mismatch seed) | at least 68 | 73.526 | dB | ss_cold sample 4 | 73.526 | 82.415 | met on the schematic |
| DAC unit current sigma (extracted array, every corner) | at most 0.07 | 0.041703 | % | ss_cold, sigma of 30 samples | 0.029452 | 0.041703 | met on the schematic |
| Input-referred offset, untrimmed (schematic, every corner and seed) | at least -4, at most 4 | 1.076 | mV | tt sample 4 | -0.81 | 1.076 | met on the schematic |
| Mean code error at -0.5, 0, +0.5 FS, untrimmed (whole modulator on transistors) | at least -1, at most 1 | -0.181 | %FS | ff_hot vin_fs=-0.5 | -0.181 | 0.1798 | met on the schematic |
| Wake-up, power-down release to valid data (transistors): the later of DV rising and the DAC current settling within 0.5% | at most 20 | 14.65 | us | tt | 14.65 | 14.65 | met on the schematic |
| Power-down supply current, clock stopped (every corner, fast 70 C included) | at most 1 | 0.071344 | uA | ff_hot | 0.028026 | 0.071344 | met on the schematic |
| First-OTA phase margin, loaded | at least 55 | 90.222 | deg | ff_hot | 90.222 | 115.61 | met on the schematic |
| Supply current, running, at typical | at most 1.1 | 0.58502 | mA | tt | 0.58502 | 0.58502 | met on the schematic |
| SNDR stretch (model, worst corner, worst mismatch seed) | at least 72 | 73.526 | dB | ss_cold sample 4 | 73.526 | 82.415 | met on the schematic (stretch) |
| Input-referred offset stretch | at least -2, at most 2 | 1.076 | mV | tt sample 4 | -0.81 | 1.076 | met on the schematic (stretch) |
| Largest 1 kHz tone the modelled loop keeps stable, quantizer delay included | at least -3 | -1 | dBFS | tt | -1 | -1 | met on the schematic |
| First-OTA common-mode loop phase margin, loaded | at least 45 | 60.022 | deg | ff_hot | 60.022 | 72.216 | met on the schematic |
| Second-OTA phase margin, loaded | at least 45 | 91.497 | deg | ff_hot | 91.497 | 107.26 | met on the schematic |
| Second-OTA common-mode loop phase margin, loaded | at least 45 | 68.295 | deg | ff_hot | 68.295 | 75.883 | met on the schematic |
| Summing amplifier phase margin, loaded by the quantizer | at least 45 | 65.009 | deg | ss_cold | 65.009 | 66.136 | met on the schematic |
| Summing amplifier common-mode loop phase margin | at least 45 | 52.225 | deg | ff_hot | 52.225 | 61.333 | met on the schematic |
| Bias regulation loop phase margin | at least 45 | 59.31 | deg | ss_cold | 59.31 | 69.594 | met on the schematic |
| Bias start-up with the DAC array as its load: power-down release or supply ramp to DAC current within 0.5% | at most 7.5 | 5.1617 | us | ff_hot | 3.0149 | 5.1617 | met on the schematic |
| Model minus transistors, mean code at -0.5, 0, +0.5 FS | at least -0.5, at most 0.5 | -0.078 | %FS | ff_hot vin_fs=-0.5 | -0.078 | 0.0761 | met on the schematic |
| Self-checking bench around the model, RTL and gate level: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: output bits unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 19.372 | ns | tt | 19.372 | 19.372 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1989 | ns | tt | 0.1989 | 0.1989 | met |
| Routed logic: detailed-route DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Summer output common mode 10.9 us after PD falls, inputs and outputs starting at VSS | at least 0.8, at most 1 | 0.90046 | V | ss_cold | 0.90001 | 0.90046 | met on the schematic |
| Summer gain from the input after waking from VSS | at least -2, at most 2 | -0.2613 | % | ff_hot | -0.2613 | -0.18458 | met on the schematic |
| Slowest comparator decision at 0.5 mV overdrive, well inside the half period before retiming | at most 50 | 2.93 | ns | ss_cold | 1.58 | 2.93 | met on the schematic |
| Threshold error of the lowest comparator against -3 x 114.3 mV, no mismatch | at least -10, at most 10 | 3.2887 | mV | ss_cold | 1.9182 | 3.2887 | met on the schematic |
| Threshold error of the highest comparator against +3 x 114.3 mV, no mismatch | at least -10, at most 10 | -3.1354 | mV | ss_cold | -3.1354 | -2.0369 | met on the schematic |
| Crossing of D and DB, high enough that one steering switch of a pair is always on | at least 1 | 1.4009 | V | ss_cold | 1.4009 | 1.5483 | met on the schematic |
| Code standard deviation over the offset record | at most 1 | 0.6083 | steps | ff_hot sample 4 | 0.4999 | 0.6083 | met on the schematic |
| Peak differential x1 over the offset record | at most 0.6 | 0.2644 | V | ff_hot sample 4 | 0.1027 | 0.2644 | met on the schematic |
| Peak differential x2 over the offset record | at most 0.6 | 0.1767 | V | ff_hot sample 1 | 0.0407 | 0.1767 | met on the schematic |
| Code standard deviation over the mean-code record | at most 1 | 0.6344 | steps | ff_hot vin_fs=0.5 | 0.4386 | 0.6344 | met on the schematic |
| Peak differential x1 over the mean-code record | at most 0.6 | 0.3077 | V | ff_hot vin_fs=-0.5 | 0.1033 | 0.3077 | met on the schematic |
| Peak differential x2 over the mean-code record | at most 0.6 | 0.1614 | V | ff_hot vin_fs=0.5 | 0.0373 | 0.1614 | met on the schematic |
| Ladder current sigma over mismatch, bias block into the real ladder | at most 0.5 | 0.41926 | % | ff_hot, sigma of 30 samples | 0.40328 | 0.41926 | met on the schematic |

### Runs outside CI

The transistor runs in this table were made with the first loop set (C1 of 10 pF, R_c1 and R_c2 of 10 and 14
segments), before the loop was re-centred, and have not been repeated with the present set, except `make tone-exact`; the model runs
name their set.

| Run | Figures | Source |
|---|---|---|
| transistor tone at ff_hot, two seeds (`signoff sim -j 2 --corner ff_hot --out build/signoff/tone_ff_hot sweeps/tone_corners.toml tone`) | 69.90 and 72.71 dB, x1 at 0.50 to 0.52 V | schematic, extracted array |
| `make tone-corners` at ss_cold, two seeds | 73.23 and 70.90 dB (breakpoints after rising edges only) | schematic, extracted array |
| `make offset-long` at ss_cold, 800 codes against 200 | −0.970 and −0.714 mV against −1.024 and −0.664 mV (breakpoints after rising edges only) | schematic, extracted array |
| `make overload` at tt: 1.2 FS for 1 ms, then −6 dBFS | code 7 throughout the overload, x1 and x2 back within 10 cycles | schematic, extracted array |
| `make crossings` | every row met at both crossings (`doc/crossings.md`) | schematic |
| `scripts/loop_sweep.py sweep` and `overload` | loop gain 0.7 to 1.6 times nominal, overload (`doc/loop_model.md`); with `--swing 1.29`, the swing measured at ss_cold, the present set gives 73.5 to 77.5 dB and −1 dBFS from 0.7 to 1.6 times at seed 1, the first set (`--coefficients first`) 77 dB and −1 dBFS from 0.8 to 1.5 times only | model |
| `scripts/loop_sweep.py search` and `segments`, swing 1.29 V | both coefficients from 0.6 to 1.2 times the first set's at C1 of 10 and 13 pF: the first set holds 1 of 6 end cases (scales 0.7 and 1.6, seeds 1 to 3), the best whole-segment sets at 13 pF, the present one among them, hold 5 of 6, none all six (`doc/loop_model.md`) | model |
| `make tone-exact`: the tt tone with device bypass off, present set, at commit b60638f | 86.76 dB, x1 at 0.170 V, 1.574 s of CPU a cycle | schematic, extracted array |
| `make tone-exact` with the first set (2026-12-23) | 86.72 dB, x1 at 0.232 V, 3.26 s of CPU a cycle on a loaded machine | schematic, extracted array |
| `make dac-charge` at tt: the DAC's charge each period, fitted to the code and the units switching | 0.21187 % of a code step rms left with the harness's device bypass, 0.00006 % without | schematic, extracted array |

The transistor tone at tt fell from 88.54 dB (CI run of commit 0d5a754, earlier circuit) to 73.78 dB in the
CI run of commit 8810077, and gave 73.78 dB again in the CI run of the first loop set (2026-12-23). The cause lies in the
simulation, not the circuit: device bypass, which the
whole-circuit harness took on to cut the cycle cost, leaves 0.21 % of a code step rms in the DAC's charge
each period (`make dac-charge`), an error that enters at the loop's input and is not shaped. The same deck
without bypass gives 86.76 dB with the present set and 86.72 dB with the first (`make tone-exact`). CI keeps bypass, so the `tone` row's figure is a lower
bound of the circuit's (design failures, "Transistor tone at tt down to 73.78 dB").

### Model against transistors

The patch team budgets from the loop model, so it is held against the whole circuit on two figures. The
locked one is the mean code at −0.5, 0 and +0.5 FS: the `dc` bench runs the whole circuit, then the model
on the block runs of the same corner at the same input, and in the CI run of commit b60638f the two agreed
within −0.078 to 0.0761 %FS at every corner (row `model_agree`, limit ±0.5 %FS). The other is the tone at
tt, −6 dBFS 1 kHz over the same 2560 codes:

| Run | Loop set | SNDR 0.5 Hz to 10 kHz | Source |
|---|---|---|---|
| loop model on the tt block figures of the CI run of commit b60638f, without its noise | present | 84.82 dB | model |
| the same, with its comparator and input noise (81.81 dB over the 40960 codes of the `sndr` row) | present | 80.45 dB | model |
| `tone` row of the CI run of commit b60638f, device bypass on | present | 72.74 dB | schematic, extracted array |
| `make tone-exact` at commit b60638f, device bypass off | present | 86.76 dB | schematic, extracted array |
| loop model on the tt block figures of the first-set CI run (2026-12-23), without its noise | first | 89.23 dB | model |
| `make tone-exact`, device bypass off (2026-12-23, on a commit that did not land) | first | 86.72 dB | schematic, extracted array |
| `tone` row of the first-set CI run (2026-12-23), device bypass on | first | 73.78 dB | schematic, extracted array |

The transistor records are noise-free, so the noise-free model is the one to set beside them. With the
first set the model stood 2.5 dB above the circuit without bypass; with the present set it stands 1.9 dB
below it (84.82 against 86.76 dB), so the model's in-band error on this record is within 2.5 dB either way.
The model figures and the spectra come from `make datasheet` on the CI run of commit b60638f with the record
of `make tone-exact` at the same commit, which prints them and draws the model and both transistor spectra on
one plot:

![Spectra at -6 dBFS](doc/spectrum.png)

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for the analog blocks and the logic |
| INP, INN | input | 0.9 V common mode | full scale 1.6 V peak-to-peak differential, 2·(R_in ∥ R_u) = 80 kΩ differential input resistance |
| VREF | input | 0.9 V | reference, gates only; sets full scale and the common mode |
| CLK | input | VDD logic | 2.56 MHz, 50 % duty; may stop while PD is high |
| PD | input | VDD logic | high: every bias off, integrators in reset, DV low, asynchronously; must be high while VDD ramps |
| DOUT[2:0] | output | VDD logic | code 0 to 7, changes after the rising edge; code k stands for (2k − 7)/7 × 0.8 V |
| DV | output | VDD logic | high once the loop has settled after wake-up |

## Design

- **Loop.** x1 = ∫(u − v), x2 = ∫x1 and y = 0.5·u + 0.625·x1 + 0.5·x2 at the quantizer. With R_in = 50 kΩ,
  C1 = 13 pF, R2 = 200 kΩ and C2 = 5 pF the sampled loop coefficients are a1 = 0.751 and a2 = 0.235, chosen
  with the half-period DAC delay included. The first set (C1 = 10 pF, R_c1 and R_c2 of 10 and 14 segments,
  a1 = 0.781 and a2 = 0.218) ran out of margin at both ends of the loop-gain sweep; a search of both
  coefficients in the Python model (`model/loop.py`, `doc/loop_model.md`) chose the present set, which keeps
  k1 within 4 %, raises k2 by 8 % and takes C1 to the top of the architecture's range so that x1 and x2
  shrink. With every block at its budget and the integrator swing measured in place (1.29 V differential at
  ss_cold, where an OTA's gain in place has halved), the model gives 73 to 77.5 dB and a largest stable tone of
  −1 dBFS from 0.7 to 1.5 times the nominal loop gain at seeds 1 to 3. At 1.6 times it gives 75 dB, and the
  largest stable tone is −1 dBFS at two of the three seeds and −6 dBFS at the third; a 0.01 % change of the
  summer's bandwidth moves it from −1 to −7 dBFS at seed 1, so that end is a knife-edge. The corners span
  0.78 to 1.28 times.
- **Quantizer timing.** The comparators decide on the rising edge. A latch a bit in the DAC drivers is
  transparent while CLK is low, so the DAC takes each decision at the falling edge and the excess loop delay is
  exactly half a period (195 ns) at every corner. The latch closes within two inverters of the rising edge, before
  any comparator output moves.
- **Quantizer thresholds.** The summer's common-mode reference is the ladder's centre tap T3, and a slow servo in
  its CMFB removes the amplifier's own common-mode offset, so both pairs of every differential-difference
  comparator sit at one common mode. The quantizer gain measured in place is 1.007 to 1.009 at the three corners.
- **DAC.** Seven cascoded NMOS unit sinks of 2.29 µA (about 2000 µm² of gate each, a series stack of eight
  13/19 devices) are steered out of the INT1 virtual grounds by low-Vt NMOS pairs. Cross-coupled drivers keep
  the crossing of D and DB high, so one switch of a pair is always on. PMOS cascoded sources of 3.5 units feed
  each side. The array is drawn (see Layout), and every bench simulates it extracted.
- **Bias.** An amplifier forces VREF across R_b, which is 21 segments of the same res_high_po unit as R_in. It
  drives three replica units directly and the DAC gate line through 3.1 kΩ, so the gate-line capacitance adds a
  zero near the loop crossover. The unit current is therefore 0.8 V/(7·R_in) over process and temperature, and
  the modulator gain tracks. The ladder current mirrors from 8/8 units on the reference line (0.4 % sigma).
- **OTAs.** All three are fully differential two-stage Miller OTAs with nfet_01v8 input pairs and continuous-time
  CMFB through res_high_po sensing. Small start-up sinks on the first-stage outputs lift outputs that wake up at
  VSS with the input pair off.
- **Control.** `rtl/hoamod_ctrl.sv` holds the integrators in reset for 20 cycles after PD falls, waits 16 more and
  raises DV (38 cycles, 14.8 µs). PD clears the synchroniser, counter, DV and DOUT asynchronously and asserts
  RST_INT. It also encodes the thermometer code into DOUT. `make` synthesises it onto sky130_fd_sc_hd with Yosys,
  and the whole-circuit benches simulate that netlist on the kit's transistors.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine. `signoff/hoamod.toml` holds
every row of the specification and the project's own rows at the corners of the lock, and includes
`signoff/hoamod.limits.toml`, an exact copy of the locked file. `signoff/dac_array.toml` judges the drawn DAC
array alone (DRC, LVS, extraction, its unit sigma and its planted fault). Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
with its reason and best figure.

Build, run the sign-off on both configurations, then the tests:

```
make && signoff run signoff/dac_array.toml && signoff run signoff/hoamod.toml
make test
```

`.ci/run` does all of this from a clean clone, installs the Python packages it needs, and prints the open
items, the wall and CPU time of each sign-off run and its own wall time.

Runs outside CI, whose results are recorded below: `make crossings` (every block bench at the two crossing
corners, in `doc/crossings.md`), `make ladder-current`, `make tone-corners` (the transistor tone at ss_cold and
ff_hot) and `make offset-long` (an 800-code offset record at ss_cold).

## Benches

| Bench | What it runs | Figures read by rows |
|---|---|---|
| `ota1`, `ota2`, `summer` | loop gain and CMFB loop gain broken in place with the real networks and loads, biased from the real bias block (ac) | `pm_deg`, `cm_pm_deg`; also `tail_margin_mv`, `gbw_mhz`, `a0_db`, and the summer's `cm_err_mv` against the ladder centre |
| `summer_wake` | summer waking at PD release with its inputs and outputs starting at VSS, the bias block and ladder starting with it (tran) | `ycm_v`, `ydiff_gain_err_pct` |
| `bias` | regulation loop gain with the DAC gate line as load; start-up after PD and after a supply ramp | `pm_deg`, `settle_us` |
| `dac` | unit currents of the extracted array into held virtual grounds, 30 mismatch seeds a corner | `dev_pct`; also `dev2_pct` to `dev7_pct` and each stack device's VDS − Vdsat |
| `ladder_current` | bias block into the real ladder, 30 mismatch seeds a corner, from the operating point where the loop regulates there and from a start-up transient otherwise | `ilad_err_pct`; also the centre-tap voltage |
| `quant` | the seven comparators driven through the real summer, the ladder fed by the real bias block, ramps of 0.5 mV a cycle across a ±2 mV window centred on each comparator's tap difference, moved and run again where a threshold lies outside | `delay_ns`, `thr0_err_mv`, `thr6_err_mv`; also every threshold, `step_mv` and `gain` |
| `driver` | retiming latches and cross-coupled drivers fed by real comparators | `crossing_v` |
| `wakeup` | whole macro from PD release with the clock stopped before it; DOUT against the retiming latches' thermometer code after DV | `t_us`, `idd_ma`, `dout_errors` |
| `pd` | whole macro running, then PD high and CLK stopped low | `idd_ua`, and `dv_v` |
| `offset` | modulator at zero input, 200 codes from the 19th edge after the integrators' release, 5 mismatch seeds | `vos_mv`, `code_std`, `x1_peak_v`, `x2_peak_v`; also `rin_kohm`, `c1_pf` |
| `dc` (command) | modulator at −0.5, 0, +0.5 FS, 200 codes as `offset`, then the model bench's block runs and the loop model at the same input | `err_pct`, `model_diff_pct`, `code_std`, `x1_peak_v`, `x2_peak_v`; also `model_err_pct` |
| `model` (command) | block runs at the corner and seed (DAC units of the extracted array, passives, summer gains and bandwidth, OTA gain and GBW in place, thresholds with the real ladder and common mode, `.noise` of the comparator input stage, and of the loop filter and DAC at codes 0, 3 and 7), then the loop model | `sndr_db`, `msa_dbfs`, `unit_dev_max_pct`; also every block figure and `tone_noise_uv` |
| `logic` (command) | self-checking testbench and reset test of the control logic in Icarus, at RTL and on the gate netlist | `failures`, `unknown_outputs` |
| `flow` (command) | the stock OpenROAD flow for `hoamod_ctrl` on sky130_fd_sc_hd, timed at the slow and fast Liberty with a 5 % derate | `setup_slack_ns`, `hold_slack_ns`, `route_violations` |
| `tone` | modulator, −6 dBFS 1 kHz, 2560 coherent codes from the 19th edge after the integrators' release, typical only | `sndr_db`; also `cpu_s_per_cycle` and the integrator peaks |
| `dac_alone` (`signoff/dac_array.toml`) | the extracted array alone with bench biases, 30 seeds a corner | `dev_pct` |

The whole-circuit decks simulate two views, and every analog block is transistors with its real loads in
both:

| View | Benches | What it holds |
|---|---|---|
| whole macro (`benches/whole.spice`, `hoamod`) | `wakeup`, `pd`, `make tone-exact` | every block and the control logic as the kit-cell netlist that `make` writes from the synthesised gates, from PD release; codes read from DOUT |
| modulator (`benches/modulator.spice`, `modulator`) | `tone`, `offset`, `dc`, `make tone-corners`, `make offset-long`, `make overload` | every analog block, the seven retiming latches and drivers and the clock buffers; PD low from the operating point, RST_INT from a kit inverter falling just after the fifth rising edge, as the sequencer releases it; each thermometer output loaded by a kit buffer's gate; codes read from the retiming latches |

Both harnesses use KLU and put breakpoints just after every clock edge; neither uses device bypass or
loosened tolerances. The `wakeup` bench checks that DOUT carries the latches' code after DV
(`wakeup_dout`), which is what lets the long records leave the logic out.

Two simulator options stay in CI decks. Each ran once with it and once without, side by side at tt on
2026-12-25 at commit e04becc (scratch copies, `signoff sim ... --corner tt --samples 0`, five to eleven
simulations on the machine):

| Option | Decks | With it | Without it | Also |
|---|---|---|---|---|
| `.options klu` | `modulator.spice`, `whole.spice`, `dac_charge.sp`, `model/thresholds.sp` | `offset`: vos −0.025 mV, code spread 0.5, x1 peak 0.111 V, 371 s of transient CPU | Sparse 1.3: vos 0.054 mV, code spread 0.5, x1 peak 0.1145 V, 584 s | the 0.079 mV between them is far inside the offset's spread between seeds (the `offset` row's samples in the Results); the codes themselves differ from the first recorded edge, as they do for any change of the time steps, because the zero-input limit cycle takes its phase from the last bits of the solution |
| `.option reltol=1e-4` | `quant.sp`, `model/thresholds.sp` | `quant`: thr0 and thr6 errors 2.849 and −2.904 mV, delay 1.95 ns; `model`: thresholds ±342.357, ±228.571, ±114.286 and 0 mV, SNDR 80.5606 dB | default 1e-3: 2.809 and −2.356 mV, thr3 and thr4 1.0 mV lower, 1.82 ns; `model`: thr1 and thr5 0.5 mV in, 79.9688 dB | with 1e-5: 2.861 and −2.910 mV, 1.97 ns, every other threshold within 0.003 mV; `model` identical to 1e-4, 80.5606 dB. The tighter setting is what the figures converge to, so it stays |

The offset, mean code and SNDR are computed by `benches/post.py` with the code in `model/`. Input estimates
are the plain mean of the codes with the charge that INT1 gained over the record added, which removes the
truncation error of a short record. The charge is converted with R_in and C1 as a spare copy of each measures
at the corner of the run (`rin_kohm`, `c1_pf`), not with their nominal values. The wake-up bench judges the DAC
current as its mean over each clock period, from a replica unit on the array's own gate and cascode lines. The SNDR uses a rectangular window on the coherent record with the same
charge term added to the first code, and counts every in-band bin but the tone as noise and distortion.

### Cost of a whole-circuit cycle

A whole-circuit cycle cost 1.408 s of CPU at tt in the tone run of the CI run of commit b60638f, against the
0.6 s budgeted (1.754 s in an earlier CI run of the same tree, 1.550 s in the first-set CI run before the loop
was re-centred, 1.820 s in the CI run
of commit 8810077, with the machine full, and 1.553 s in the CI run of commit 0d5a754, an earlier circuit). The same 40 µs scratch
deck from PD release was run after each change, so the changes compare with each other. The design failures
record each step under "Cycle cost, attempts".

| Deck | CPU s for 102 cycles | Time points | Kept |
|---|---|---|---|
| as landed: master-slave flops in the DAC drivers, breakpoints after both clock edges | 209.7 | 11,418 | |
| one latch a bit in the DAC drivers (same 78 codes) | 166.9 | 11,157 | yes |
| control logic under d_cosim in Icarus | 164 to 200 | 18,600 to 21,000 | no |
| latches and device bypass | 121.3 | 11,221 | yes |
| latches, bypass, breakpoints after rising edges only (DV early at ff_hot) | 142 against 167 on a busier machine | 9,635 against 11,221 | no |
| re-centred loop, as it stands, five simulations on the machine | 152.8 | 11,774 | yes |
| the same, sequencer flops' clock stopped by an ideal gate after DV (scratch) | 148.2 | 11,622 | no |
| the same, no control logic: RST_INT, DV and DOUT from sources (scratch) | 91.2 | 11,485 | no |
| the same, no control logic and no breakpoints (scratch) | 80.8 | 8,653 | no |

The last four rows ran side by side on 2026-12-24 and compare with each other only: the kit-cell logic holds
40 % of a cycle at the same time points, whether its flops switch or not, so gating its clock saves little. The CPU time of a cycle depends on how busy the machine is. With eight simulations sharing the cores, the tone
runs of `make tone-corners` cost 1.59 to 1.64 s a cycle at ss_cold and ff_hot. The 0.6 s budget is not met,
and it is listed in `signoff/pending`. Every analog block stays transistors with the same loads, and the control
logic stays its kit-cell netlist in every deck.

The faster decks give the same mean codes, but not the same tone SNDR. With bypass and without it, the
mean-code error at +0.5 FS and tt is 0.1808 and 0.1754 %FS. The tt tone gives 86.72 dB without bypass
(`make tone-exact`, 3.26 s of CPU a cycle on a loaded machine) against 73.78 dB with it (CI run of commit
8810077 and the first-set CI run), because bypass leaves an unshaped error in the DAC's charge each period (`make dac-charge`). CI
keeps bypass, because the tone without it would not fit CI's time, so the `tone` row's figure is a lower
bound of the circuit's. Between the CI runs of commits 0d5a754 and 8810077 the circuit changed as well
(latches, drawn array, summer common mode, bias), so those runs differ by both:

| Figure | CI run of 0d5a754 | CI run of 8810077 |
|---|---|---|
| `tone.sndr_db` at tt | 88.54 dB | 73.78 dB |
| `offset.vos_mv`, 15 runs | −1.526 to 0.804 mV | −0.974 to 2.276 mV |
| `dc.err_pct`, 9 runs | −0.1793 to 0.1793 %FS | −0.1845 to 0.1849 %FS |

## DAC array layout

`layout/dac_array.tcl` places the kit's device generators in Magic and draws the wires itself; `make layout`
writes `build/layout/dac_array.gds`. The seven units are split into sixteen half cells in a 4 × 4 common
centroid, each unit's halves point-symmetric about the centre, with two dummy cells and a ring of dummy sinks
around the array. The cascodes and steering pairs sit in a column beside the array, level with their units, and
the PMOS common-mode sources and cascodes above it in one n-well. `signoff/dac_array.toml` passes DRC (KLayout
and Magic), LVS (89 devices and 22 ports) and extraction, and its planted fault, a link from each drain half
landed on the wrong row, is caught by LVS. `make layout-png` draws `doc/dac_array.png` from the GDS.

![DAC array](doc/dac_array.png)

## Repository


| Path | Contents |
|---|---|
| `cells/` | leaf blocks, one subcircuit a file |
| `levels/` | integrators, summer network, quantizer and the top level `hoamod` |
| `rtl/`, `scripts/` | control logic, its synthesis script and the netlister to SPICE |
| `benches/` | ngspice decks and the post-processing of the whole-circuit records |
| `layout/` | the Magic script that draws the DAC array |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `crossings/`, `sweeps/` | configurations of the runs outside CI |
| `model/` | the loop model, the block runs that feed it, and the code that turns DOUT into codes, SNDR, input estimates and settling times |
| `verif/` | self-checking testbench and reset test of the control logic, with its behavioural model |
| `flow/` | OpenROAD flow settings, constraints and timing script of the control logic |
| `tests/` | pytest tests of `model/` and the bench scripts; inputs that we wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet (`doc/datasheet.md`), design review table, design failures, crossing runs, loop model notes and plots |
