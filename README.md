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

The table below is the sign-off of the CI run on a clean clone of commit 5e96342 (2026-12-25), with an empty
HOME. `make tone-exact` ran beside it at the lowest priority (nice 19), so that it took only the cores the
sign-off left idle; nothing else ran. `signoff/hoamod.toml` ended SIGNOFF OPEN with every failure pending:
38 of its 39 rows were met, and the one missed is the project's row `loop_stable_corners`, the model's
largest stable tone at every corner and seed of the `sndr` row, which reads −7 dBFS at ff_hot seed 1 against
−3 dBFS (design review W8; it is in `signoff/pending`). Every row of the specification is met, among them the
transistor `tone` at 83.85 dB without device bypass, `sndr` at 73.17 to 80.42 dB over the 30 model runs and
`loop_stable` at −2 to −1 dBFS over the ten seeds at tt; the offset stretch row is met as well (−0.406 to
1.21 mV). Every planted fault was caught (the OTA1 Miller capacitor by `ota1_pm`, a DAC unit stack one device
short in the layout by `dac_unit_worst`, the synchroniser cleared on the clock by `logic_bench`),
`signoff/dac_array.toml` ended SIGNOFF PASS with its row-link fault caught by LVS, and the 151 unit tests
passed.

The sign-off took 3074 s of wall time and 251.1 CPU-minutes on 8 cores, and CI 51 min 29 s in all, against
388.0 CPU-minutes and 64 min 27 s for the CI run of commit d9e607c with device bypass. Both stay over the
project's budgets of 40 minutes and 150 CPU-minutes, and on two cores the sign-off alone would take about 126
minutes, over CI's limit of 120; `ci_time` and `cycle_cost` stay in `signoff/pending`. The tone is one simulation of
2584 cycles, whose transient took 2592.6 s, so it alone holds CI's wall time above 43 minutes on any number
of cores. The ngspice runs of the 15 offset records took 3722 s and those of the nine mean-code records
2281 s, and the ngspice decks of the 30 model runs 2585 s (the elapsed time of each one-thread run, summed,
which a full machine makes a little longer than its CPU time); the loop model in Python, the quantizer, the
wake-up and power-down runs, the block benches and the planted faults share the other 65 minutes or less.

A second CI run, on a clean clone of commit a4702f3, which added the OTA1 and comparator layouts and their
configurations (OTA1 and comparator layouts, below), gave the same table row for row, with
`signoff/comparator.toml` SIGNOFF PASS and `signoff/ota1.toml` SIGNOFF OPEN with its one row pending. Two
scratch tone runs shared the machine with it at nice 19, and it took 59 min 39 s and 302.5 CPU-minutes, its
tone 1.185 s of CPU a cycle, so the first run's times are the ones quoted here.

The CPU time of a whole-circuit cycle at tt without device bypass, from the `tone` row of the first run
(`cpu_s_per_cycle`, modulator view), is 1.003 s, against the 0.6 s budgeted. signoff notes that 4 of the 15
offset runs (tt seed 4, ss_cold seeds 1, 3 and 4) found their operating point only through ngspice's
transient fallback; the bias lines of their initial solutions agree with those of the runs that converged
directly within the spread of the seeds (VG 1.0197 against 1.0187 V at tt seeds 4 and 1), so those records
start from the same bias.

"On the schematic" means the whole circuit or block as SPICE, with the DAC array extracted from its layout
wherever it is simulated; the `model` rows are figures of the loop model fed by block runs of that run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit on transistors, -6 dBFS tone, in-band SNDR of a short noise-free record | at least 68 | 83.85 | dB | tt | 83.85 | 83.85 | met on the schematic |
| SNDR 0.5 Hz-10 kHz, -6 dBFS 1 kHz tone (model, worst corner, worst mismatch seed) | at least 68 | 73.168 | dB | ss_cold sample 4 | 73.168 | 80.418 | met on the schematic |
| DAC unit current sigma (extracted array, every corner) | at most 0.07 | 0.041703 | % | ss_cold, sigma of 30 samples | 0.029452 | 0.041703 | met on the schematic |
| Input-referred offset, untrimmed (schematic, every corner and seed) | at least -4, at most 4 | 1.21 | mV | ss_cold sample 4 | -0.406 | 1.21 | met on the schematic |
| Mean code error at -0.5, 0, +0.5 FS, untrimmed (whole modulator on transistors) | at least -1, at most 1 | -0.1928 | %FS | ff_hot vin_fs=-0.5 | -0.1928 | 0.1928 | met on the schematic |
| Wake-up, power-down release to valid data (transistors): the later of DV rising and the DAC current settling within 0.5% | at most 20 | 14.65 | us | tt | 14.65 | 14.65 | met on the schematic |
| Power-down supply current, clock stopped (every corner, fast 70 C included) | at most 1 | 0.068775 | uA | ff_hot | 0.024453 | 0.068775 | met on the schematic |
| First-OTA phase margin, loaded | at least 55 | 95.34 | deg | ff_hot | 95.34 | 111.22 | met on the schematic |
| Supply current, running, at typical | at most 1.1 | 0.5852 | mA | tt | 0.5852 | 0.5852 | met on the schematic |
| SNDR stretch (model, worst corner, worst mismatch seed) | at least 72 | 73.168 | dB | ss_cold sample 4 | 73.168 | 80.418 | met on the schematic (stretch) |
| Input-referred offset stretch | at least -2, at most 2 | 1.21 | mV | ss_cold sample 4 | -0.406 | 1.21 | met on the schematic (stretch) |
| Largest 1 kHz tone the modelled loop keeps stable, quantizer delay included, every corner and mismatch seed | at least -3 | -2 | dBFS | tt sample 1 | -2 | -1 | met on the schematic |
| First-OTA common-mode loop phase margin, loaded | at least 45 | 61.599 | deg | ff_hot | 61.599 | 71.328 | met on the schematic |
| Second-OTA phase margin, loaded | at least 45 | 95.12 | deg | ff_hot | 95.12 | 104.21 | met on the schematic |
| Second-OTA common-mode loop phase margin, loaded | at least 45 | 69.096 | deg | ff_hot | 69.096 | 75.524 | met on the schematic |
| Summing amplifier phase margin, loaded by the quantizer | at least 45 | 65.153 | deg | tt | 65.153 | 65.534 | met on the schematic |
| Summing amplifier common-mode loop phase margin | at least 45 | 53.301 | deg | ff_hot | 53.301 | 61.05 | met on the schematic |
| Bias regulation loop phase margin | at least 45 | 59.31 | deg | ss_cold | 59.31 | 69.594 | met on the schematic |
| Bias start-up with the DAC array as its load: power-down release or supply ramp to DAC current within 0.5% | at most 7.5 | 5.1352 | us | ff_hot | 3.0326 | 5.1352 | met on the schematic |
| Model minus transistors, mean code at -0.5, 0, +0.5 FS | at least -0.5, at most 0.5 | -0.0641 | %FS | ff_hot vin_fs=-0.5 | -0.0641 | 0.0639 | met on the schematic |
| Self-checking bench around the model, RTL and gate level: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: output bits unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 19.372 | ns | tt | 19.372 | 19.372 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1989 | ns | tt | 0.1989 | 0.1989 | met |
| Routed logic: detailed-route DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Summer output common mode 10.9 us after PD falls, inputs and outputs starting at VSS | at least 0.8, at most 1 | 0.89312 | V | ss_cold | 0.89312 | 0.89545 | met on the schematic |
| Summer gain from the input after waking from VSS | at least -2, at most 2 | -0.24482 | % | ff_hot | -0.24482 | -0.19029 | met on the schematic |
| Slowest comparator decision at 0.5 mV overdrive, well inside the half period before retiming | at most 50 | 2.94 | ns | ss_cold | 1.59 | 2.94 | met on the schematic |
| Threshold error of the lowest comparator against -3 x 114.3 mV, no mismatch | at least -10, at most 10 | 3.2891 | mV | ss_cold | 1.9248 | 3.2891 | met on the schematic |
| Threshold error of the highest comparator against +3 x 114.3 mV, no mismatch | at least -10, at most 10 | -3.3412 | mV | ss_cold | -3.3412 | -1.9878 | met on the schematic |
| Crossing of D and DB, high enough that one steering switch of a pair is always on | at least 1 | 1.4009 | V | ss_cold | 1.4009 | 1.5483 | met on the schematic |
| Cycles after DV whose DOUT differs from the thermometer code of the retiming latches | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest 1 kHz tone the modelled loop keeps stable, every corner and mismatch seed of the sndr row | at least -3 | -7 | dBFS | ff_hot sample 1 | -7 | -1 | missed on the schematic |
| Code standard deviation over the offset record | at most 1 | 0.6245 | steps | ff_hot sample 5 | 0.5 | 0.6245 | met on the schematic |
| Peak differential x1 over the offset record | at most 0.6 | 0.3189 | V | ff_hot sample 5 | 0.1028 | 0.3189 | met on the schematic |
| Peak differential x2 over the offset record | at most 0.6 | 0.16 | V | ff_hot sample 5 | 0.037 | 0.16 | met on the schematic |
| Code standard deviation over the mean-code record | at most 1 | 0.5892 | steps | ff_hot vin_fs=-0.5 | 0.4386 | 0.5892 | met on the schematic |
| Peak differential x1 over the mean-code record | at most 0.6 | 0.3065 | V | ff_hot vin_fs=-0.5 | 0.1059 | 0.3065 | met on the schematic |
| Peak differential x2 over the mean-code record | at most 0.6 | 0.1455 | V | ff_hot vin_fs=-0.5 | 0.0375 | 0.1455 | met on the schematic |
| Ladder current sigma over mismatch, bias block into the real ladder | at most 0.5 | 0.41925 | % | ff_hot, sigma of 30 samples | 0.40329 | 0.41925 | met on the schematic |
| Largest unit current error of the extracted DAC array, every mismatch seed of loop_stable | at most 0.25 | 0.085408 | % | tt sample 3 | 0.029497 | 0.085408 | met on the schematic |

### Old decks and new, side by side

The long records left the whole macro (its control logic as kit cells, from PD release, with device bypass
and loose vntol and abstol) for the modulator view without its control logic and without bypass (Benches).
At tt, before and after:

| Figure at tt | Old decks | New decks |
|---|---|---|
| offset at seeds 1 and 2, as each deck draws them | −0.715 and 0.768 mV, x1 peak 0.150 and 0.146 V (scratch run of the old decks of commit d9e607c) | 0.006 and 1.040 mV, x1 peak 0.151 and 0.150 V (CI run of commit 5e96342) |
| offset at seeds 1 and 2, with the macro first in both decks, so that both draw one die | −1.445 and −0.424 mV, x1 peak 0.150 and 0.143 V (scratch copy of commit d9e607c) | −1.429 and −0.450 mV, x1 peak 0.147 and 0.152 V (scratch copy of commit 5e96342) |
| mean-code error at −0.5, 0 and +0.5 FS, no mismatch | −0.1808, 0.0036 and 0.1716 %FS (scratch run of commit d9e607c) | −0.1770, −0.0016 and 0.1770 %FS (CI run of commit 5e96342) |
| model minus transistors, same inputs | −0.056, −0.0017 and 0.0661 %FS | −0.0597, 0.0035 and 0.0626 %FS |
| tone, −6 dBFS 1 kHz, 2560 codes, no mismatch | 72.74 dB with device bypass (CI run of commit b60638f) | 83.85 dB (CI run of commit 5e96342); the whole macro without bypass, 91.54 dB (`make tone-exact` at commit 5e96342) |

ngspice draws each device's mismatch in the order of the netlist, and in both decks the bench's clock and PD
drivers and output loads stand ahead of the macro: 20 transistors in the old decks, 32 in the new, whose
loads sit on the seven thermometer lines. A seed therefore names another die in each, and the first row
compares two dies. With the macro moved ahead of the bench's devices in scratch copies of both, both decks
draw one die, and the offsets agree within 0.026 mV, far inside their spread of 1.5 mV over the five seeds of CI at tt. The
mean codes, with no mismatch, agree within 0.006 %FS. The tone moved by 11 dB because the old deck's device
bypass left an unshaped error in the DAC's charge (design failures, "Transistor tone at tt down to 73.78
dB"); the modulator view and the whole macro, both without bypass, differ by 7.69 dB with the row's
rectangular window, within the scatter of that figure between records, and by 0.2 dB with a Hann window
(79.82 against 79.62 dB), so both views give the circuit's in-band noise alike (design failures, "Tone row
7.7 dB below the whole macro").

### Runs outside CI

Every transistor run in this table was made on the present circuit and loop set without device bypass. The
circuit has not changed since commit e04becc; commits 18402ba and 5e96342 changed only the model's record
study, its tests and the docs.

| Run | Figures | Source |
|---|---|---|
| `make tone-exact` at commit 5e96342: the tt tone on the whole macro from PD release, DOUT from the kit-cell control logic | 91.54 dB, x1 and x2 peaks 0.191 and 0.106 V, 2.728 s of CPU a cycle, beside CI at nice 19 and then beside the runs below | schematic, extracted array |
| `make tone-corners` at commit e04becc, two seeds a corner, four runs side by side | ss_cold 82.44 and 78.98 dB, x1 peak 0.142 and 0.137 V; ff_hot 87.34 and 81.16 dB, x1 peak 0.405 and 0.412 V; 1.705 to 1.786 s of CPU a cycle | schematic, extracted array |
| `make overload` at tt, commit e04becc: 1.2 FS for 1 ms, then −6 dBFS | code 7 throughout the overload, x1 and x2 at 1.785 and 1.779 V during it against 0.148 and 0.100 V in the tone, both back within 16 cycles (its row: at most 64) | schematic, extracted array |
| `make offset-long` at commit 5e96342, ss_cold, seeds 1 and 2 | 200 codes: −0.033 and 1.132 mV; 800 codes: −0.038 and 1.132 mV; code spread 0.5, x1 peak 0.103 and 0.117 V in both | schematic, extracted array |
| `make dac-charge` at commit 5e96342, tt: the DAC's charge each period, fitted to the code and the units switching | left after the fit, in % of a code step rms: 0.00143 with the long records' options (KLU, breakpoints, default tolerances), 0.00142 with vntol and abstol ten times looser, 0.184 with those tolerances and device bypass; code step 1.769 pC; each unit switching up −7.73 fC and down +7.81 fC, a delay of about 1.7 ns | schematic, extracted array |
| `make crossings` at commit 5e96342 | 15 of 15 rows met at both crossings (Crossing corners) | schematic |
| `scripts/loop_sweep.py records` on the tt block figures of the CI run of commit 5e96342, no noise | one 2560-code record of the −6 dBFS tone over 64 start phases: 81.44 to 93.10 dB, median 87.63, standard deviation 3.08 dB | model |
| `scripts/loop_sweep.py sweep --swing 1.29`, seeds 1 to 3 | largest stable tone by stability alone −1 dBFS from 0.7 to 1.0 times the nominal loop gain, −3 at 1.1, −4 at 1.2, −7 to −9 at 1.28 and none from 1.4 up; SNDR 73.1 to 77.5 dB from 0.7 to 1.5 times (loop model notes) | model |
| `scripts/loop_sweep.py search` and `segments`, swing 1.29 V | both coefficients from 0.6 to 1.2 times the first set's at C1 of 10 and 13 pF; the best whole-segment sets at 13 pF, the present one among them, hold 5 of the 6 end cases by the earlier rule (loop model notes) | model |

### Model against transistors

The patch team budgets from the loop model, so it is held against the whole circuit on two figures. The
locked one is the mean code at −0.5, 0 and +0.5 FS: the `dc` bench runs the modulator, then the model on the
block runs of the same corner at the same input, and in the CI run of commit 5e96342 the two agreed within
−0.0641 to 0.0639 %FS at every corner (row `model_agree`, limit ±0.5 %FS). The other is the tone at tt,
−6 dBFS 1 kHz over the same 2560 codes:

| Run | SNDR 0.5 Hz to 10 kHz | Source |
|---|---|---|
| loop model on the tt block figures of the CI run of commit 5e96342, without its noise | 84.82 dB | model |
| the same, with its comparator and input noise | 78.77 dB | model |
| the same noise-free model over 64 start phases of the tone | 81.44 to 93.10 dB, median 87.63 dB, standard deviation 3.08 dB; with a Hann window 78.22 to 79.67 dB, 0.42 dB | model |
| `tone` row of the CI run of commit 5e96342, modulator view | 83.85 dB; with a Hann window 79.82 dB | schematic, extracted array |
| `make tone-exact` at commit 5e96342, whole macro | 91.54 dB; with a Hann window 79.62 dB | schematic, extracted array |
| scratch runs of the modulator tone at commit 5e96342, reltol 1e-4 and a 20 ns largest step | 82.65 and 85.75 dB; with a Hann window 78.88 and 79.83 dB | schematic, extracted array |

The transistor records are noise-free, so the noise-free model is the one to set beside them. One record of
2560 codes holds ten bins in band, nine of them noise, and the row's rectangular window with the charge term
leaves a residue of the loop's state at the record's ends, which spreads flat over those bins, so its SNDR
moves by 3 dB (one standard deviation) with the path. The Hann-window figures (noise in the 3 to 10 kHz
bins) move by 0.42 dB, and on them the two transistor views agree within 0.2 dB and lie at the top of the
model's range (79.62 and 79.82 against 78.22 to 79.67 dB). The model's `sndr` row, over 40960 codes and 160 bins in band, is the figure to budget
from. The model figures and the spectra come from `make datasheet` on the CI run of commit 5e96342 with the
record of `make tone-exact` at the same commit, which prints them and draws the model and both transistor
spectra on one plot:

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
  coefficients in the Python model (`model/loop.py`, loop model notes) chose the present set, which keeps
  k1 within 4 %, raises k2 by 8 % and takes C1 to the top of the architecture's range so that x1 and x2
  shrink. With every block at its budget and the integrator swing measured in place (1.29 V differential at
  ss_cold, where an OTA's gain in place has halved), the model gives 73 to 77.5 dB from 0.7 to 1.5 times the
  nominal loop gain at seeds 1 to 3. Judged on stability alone (design review W8), its largest stable tone is
  −1 dBFS from 0.7 to 1.0 times, −3 dBFS at 1.1, −4 dBFS at 1.2 and −7 to −9 dBFS at 1.28, where the
  quantizer input leaves its no-overload range while the integrators are still far inside the swing. The
  corners span 0.78 to 1.28 times, so the loop gain's spread over the corners has to narrow before the
  largest stable tone holds −3 dBFS at ff_hot; that row is open in `signoff/pending`.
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
`signoff/hoamod.limits.toml`, an exact copy of the locked file. `signoff/dac_array.toml`, `signoff/ota1.toml`
and `signoff/comparator.toml` judge each drawn block alone (DRC, LVS, extraction, one row on the block and its
planted fault). Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
with its reason and best figure.

Build, run the sign-off on every configuration, then the tests:

```
make
for config in signoff/dac_array.toml signoff/ota1.toml signoff/comparator.toml signoff/hoamod.toml; do signoff run $config; done
make test
```

`.ci/run` does all of this from a clean clone, installs the Python packages it needs, and prints the open
items, the wall and CPU time of each sign-off run and its own wall time.

Runs outside CI, whose results are recorded below: `make crossings` (every block bench at the two crossing
corners, in the crossing corners notes), `make ladder-current`, `make tone-corners` (the transistor tone at
ss_cold and ff_hot), `make tone-exact` (the tt tone on the whole macro with its control logic), `make
offset-long` (an 800-code offset record at ss_cold), `make overload` and `make dac-charge`.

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

A cycle of the modulator view cost 1.003 s of CPU at tt, without device bypass, in the tone run of the CI run
of commit 5e96342, against the 0.6 s budgeted. The CPU time of a cycle depends on how busy the machine is:
the four tone runs of `make tone-corners`, side by side, cost 1.705 to 1.786 s a cycle. The whole macro with
device bypass cost 1.408 s a cycle in the CI run of commit b60638f. The 0.6 s budget is not met, and it is
listed in `signoff/pending`; the design failures record each attempt under "Cycle cost, attempts" and "Cycle
cost without bypass, attempts".

The table below is the history of the whole-macro deck. The same 40 µs scratch deck from PD release was run
after each change, so the changes compare with each other.

| Deck | CPU s for 102 cycles | Time points | Kept |
|---|---|---|---|
| as landed: master-slave flops in the DAC drivers, breakpoints after both clock edges | 209.7 | 11,418 | |
| one latch a bit in the DAC drivers (same 78 codes) | 166.9 | 11,157 | yes |
| control logic under d_cosim in Icarus | 164 to 200 | 18,600 to 21,000 | no |
| latches and device bypass | 121.3 | 11,221 | until commit e04becc |
| latches, bypass, breakpoints after rising edges only (DV early at ff_hot) | 142 against 167 on a busier machine | 9,635 against 11,221 | no |
| re-centred loop, with bypass, as it stood at commit b60638f, five simulations on the machine | 152.8 | 11,774 | until commit e04becc |
| the same, sequencer flops' clock stopped by an ideal gate after DV (scratch) | 148.2 | 11,622 | no |
| the same, no control logic: RST_INT, DV and DOUT from sources (scratch) | 91.2 | 11,485 | in another form from commit e04becc: the modulator view, without bypass, codes from the latches |
| the same, no control logic and no breakpoints (scratch) | 80.8 | 8,653 | no |

The last four rows ran side by side on 2026-12-24 and compare with each other only: the kit-cell logic holds
40 % of a cycle at the same time points, whether its flops switch or not, so gating its clock saves little.
The long records therefore run the modulator view, without the control logic, whose DOUT the `wakeup`
bench checks against the latches. Device bypass, which the table's "latches and device bypass" row took on,
left an unshaped error in the DAC's charge each period and held the tone near 73 dB (design failures,
"Transistor tone at tt down to 73.78 dB"); no CI deck uses it now. Every analog block stays transistors with
the same loads in every deck.

## DAC array layout

`layout/dac_array.tcl` places the kit's device generators in Magic and draws the wires itself; `make layout`
writes `build/layout/dac_array.gds`. The seven units are split into sixteen half cells in a 4 × 4 common
centroid, each unit's halves point-symmetric about the centre, with two dummy cells and a ring of dummy sinks
around the array. The cascodes and steering pairs sit in a column beside the array, level with their units, and
the PMOS common-mode sources and cascodes above it in one n-well. `signoff/dac_array.toml` passes DRC (KLayout
and Magic), LVS (89 devices and 22 ports) and extraction, and its planted fault, a link from each drain half
landed on the wrong row, is caught by LVS. `make layout-png` draws `doc/dac_array.png` from the GDS.

![DAC array](doc/dac_array.png)

## OTA1 and comparator layouts

`layout/ota1.tcl` and `layout/comparator.tcl` draw the two blocks whose matching and parasitics come next,
with the kit's device generators and the wiring procedures they share with the DAC array
(`layout/draw.tcl`). Each has its own configuration of kind analog, and `signoff/hoamod.toml` still
simulates both from their schematics with estimated wire loads, so no figure above comes from them yet.

- OTA1: the input pair is a cross-coupled quad of four instances of 50 um, all in one orientation. The
  loads, the output devices and sinks, the start-up sinks and the common-mode pairs stand in mirror pairs about
  the differential axis, and so do the Miller capacitors, the nulling resistors and the sense network. Each
  200 kOhm sense resistor is one generator instance of four segments in series. DRC and LVS are clean, and
  the planted fault (half of the quad's gate on INN) is caught by LVS. The loaded phase margin of the extracted
  OTA1, biased from the bias block's schematic, is 104.25, 114.25 and 96.55 deg at tt, ss_cold and ff_hot,
  against 102.40, 111.22 and 95.34 deg on the schematic (CI run of commit 5e96342). signoff leaves that row open,
  because the bias block and the ladder of its bench are not drawn, and the extracted cell draws 4.5 % more
  supply current than its schematic, a find not explained yet (both in `signoff/pending`).
- Comparator: each input-pair device is drawn as two halves in one row, M1 M2 M3 M4 tail M4 M3 M2 M1, with a
  dummy at each end. The latch, precharge, buffers, SR latch and sampling switches are mirrored about the
  differential axis, and the four hold capacitors stand in one row in mirrored pairs. The cell is
  28.5 x 42 um. `signoff/comparator.toml` ends SIGNOFF PASS: DRC and LVS clean, its offset with no mismatch
  (`benches/comparator_offset.sp`, 0.1 mV steps both ways) 0.2, 0.6 and 0.0 mV extracted at tt, ss_cold and
  ff_hot against 0.1, 0.0 and 0.1 mV on the schematic (limit ±2 mV), and its planted fault (half of XM1 on
  the other input) caught by LVS. Grounded metal3 shields between the clock risers and the reference hold
  risers, and a crossover that equalises the pair-drain tracks (11.29 and 11.32 fF), took a first cut's
  +21.5 mV and a second cut's −9.9 mV down to these figures.

![OTA1](doc/ota1.png) ![Comparator](doc/comparator.png)

## Repository


| Path | Contents |
|---|---|
| `cells/` | leaf blocks, one subcircuit a file |
| `levels/` | integrators, summer network, quantizer and the top level `hoamod` |
| `rtl/`, `scripts/` | control logic, its synthesis script and the netlister to SPICE |
| `benches/` | ngspice decks and the post-processing of the whole-circuit records |
| `layout/` | the Magic scripts that draw the DAC array, OTA1 and the comparator, and their shared wiring procedures |
| `signoff/` | sign-off configurations, the locked limits and the open items |
| `crossings/`, `sweeps/` | configurations of the runs outside CI |
| `model/` | the loop model, the block runs that feed it, and the code that turns DOUT into codes, SNDR, input estimates and settling times |
| `verif/` | self-checking testbench and reset test of the control logic, with its behavioural model |
| `flow/` | OpenROAD flow settings, constraints and timing script of the control logic |
| `tests/` | pytest tests of `model/` and the bench scripts; inputs that we wrote are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet (`doc/datasheet.md`), design review table, design failures, crossing runs, loop model notes and plots |
