# HOAMOD datasheet

HOAMOD is a continuous-time delta-sigma ADC hard macro on SKY130 for one ECG and heart-sound channel. It is a
second-order feed-forward modulator clocked at 2.56 MHz from outside, with a 3-bit flash quantizer and a
thermometer-coded NRZ current-steering DAC that returns its charge straight into the virtual ground of the
first integrator. The signal band is 0.5 Hz to 10 kHz, so the oversampling ratio is 128. The macro delivers
raw 3-bit codes at 2.56 MHz. Decimation is done outside it. There is no dynamic element matching, so the
matching of the seven DAC units alone sets the linearity.

The macro powers down between bursts. PD high turns every bias off, holds the integrators in reset and clears
DV at once, and the macro draws leakage only. After PD falls it holds the integrators in reset for 20 clock
cycles while the bias settles, releases them, waits 16 more cycles and raises DV.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for the analog blocks and the logic |
| INP, INN | input | 0.9 V common mode | full scale 1.6 V peak-to-peak differential; 80 kΩ differential input resistance |
| VREF | input | 0.9 V | reference, gates only; sets the full scale and the common mode |
| CLK | input | VDD logic | 2.56 MHz, 50 % duty; may stop while PD is high |
| PD | input | VDD logic | high: power-down, asynchronous; must be high while VDD ramps |
| DOUT[2:0] | output | VDD logic | code 0 to 7, changes after the rising edge of CLK |
| DV | output | VDD logic | high once the loop has settled after wake-up |

Code k stands for a differential input of (2k − 7)/7 × 0.8 V. The mean of the codes over a record, with the
first integrator's charge change over that record added, is the mean input.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | −20 to 70 °C |
| Clock | 2.56 MHz, 50 % duty, logic levels of VDD |
| Input common mode | VREF, 0.9 V |
| Source resistance | 100 Ω a side, as the benches drive it |

## Results

The figures below come from the CI run on a clean clone of commit 5e96342 (2026-12-25), unless a row names
another run. `signoff/hoamod.toml` ended SIGNOFF OPEN with every failure pending: every row of the
specification was met, and the one row missed is the project's `loop_stable_corners` (below). The array
alone (`signoff/dac_array.toml`) ended SIGNOFF PASS with DRC and LVS clean. "Schematic" means the circuit as
SPICE with the DAC array extracted from its layout wherever it is simulated; the `model` rows are figures of
the loop model fed by that run's block runs at each corner and seed, with the block runs of one seed on one
die. No deck of the run used device bypass or loosened tolerances. The transistor tone is one noise-free
record of 2560 codes, whose SNDR with the rectangular window scatters by about 3 dB (one standard
deviation) between records, against 0.4 dB with a Hann window, so the model's `sndr` figure over 40960 codes
is the one to budget from.

| Quantity | Typical | Range over corners and seeds | Source |
|---|---|---|---|
| SNDR, −6 dBFS 1 kHz, 0.5 Hz to 10 kHz, with noise and mismatch | 74.9 to 80.4 dB at tt (ten seeds) | 73.17 to 80.42 dB (30 runs) | model |
| SNDR, same tone, noise-free transistors, 2560 codes, tt | 83.85 dB (modulator view); 91.54 dB (whole macro, `make tone-exact` at commit 5e96342); with a Hann window 79.82 and 79.62 dB | ss_cold 82.44 and 78.98 dB, ff_hot 87.34 and 81.16 dB (`make tone-corners`, two seeds, same circuit) | schematic |
| SNDR, same record, model without its noise, tt | 84.82 dB (`make datasheet`) | 81.44 to 93.10 dB over 64 start phases of the tone, median 87.63 dB | model |
| Largest stable tone, stability alone, with mismatch | −1 dBFS at seven of ten seeds at tt, −2 dBFS at three | −1 dBFS at every seed at ss_cold; −7 to −4 dBFS at ff_hot (open) | model |
| Integrator swing, half-gain point in place | 1.47 V differential at tt | 1.28 to 1.50 V | schematic |
| Offset, untrimmed | | −0.406 to 1.21 mV (15 runs, five seeds a corner) | schematic |
| Mean-code error at ±0.5 FS | ±0.177 %FS at tt | −0.1928 to 0.1928 %FS | schematic |
| Model against transistors, mean code | | −0.0641 to 0.0639 %FS | model and schematic |
| Wake-up, PD release to data valid | 14.65 µs | 14.65 µs | schematic |
| Supply current, running | 0.585 mA | | schematic |
| Power-down current | | 0.024 to 0.069 µA | schematic |
| DAC unit sigma | 0.035 % | 0.029 to 0.042 % | extracted |
| DAC charge each period beyond code and edges | 0.0014 % of a code step rms (`make dac-charge` at commit 5e96342) | | schematic, extracted array |
| Input-referred noise, 0.5 Hz to 10 kHz, DAC at code 3 | 19.3 µV at tt | 19.0 to 19.4 µV | `.noise` estimate |
| Input-referred noise at the −6 dBFS tone, with the noise common to every DAC unit scaled by each period's level | 25.2 µV at tt | 25.13 to 25.64 µV | `.noise` estimate and model |

Without DEM the DAC units' mismatch sets a second harmonic near −78 dBc at some seeds, which grows with the
tone, so the SNDR against amplitude flattens near 73 dB from −12 to −7 dBFS there. The largest stable tone is
judged on stability alone: both integrators inside the swing measured in place, and the quantizer input
inside one threshold spacing past its outer thresholds unless the tone itself is above full scale. At ff_hot,
where R_in·C1 gives 1.28 times the nominal loop gain, the quantizer leaves that range from −4 to −7 dBFS with
x1 at about 0.4 V against its 1.49 V swing, so the largest stable tone there is below the −3 dBFS that the
specification asks at tt, and the project's row `loop_stable_corners` is open (Open items).

The noise common to every DAC unit (bias amplifier, R_b, gate and cascode lines) is 54 ppm of the DAC level
rms in band at tt (52 to 56 ppm over the corners); the `.noise` runs at codes 0, 3 and 7 give 47.0, 20.2 and
47.0 µV at tt seed 1, and the model scales the common part with each period's DAC output.

The sign-off table of that run, row by row:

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

## Curves

Every plot names the run whose records it was drawn from. `make datasheet RUN=folder LABEL=text` redraws them
from a sign-off run folder with `scripts/datasheet.py`. These were drawn from the CI run of commit 5e96342 by
`make datasheet RUN=... LABEL="CI run of commit 5e96342" EXACT=... EXACT_LABEL="make tone-exact at commit
5e96342"`, with the record of `make tone-exact` made at the same commit.

![Spectra at -6 dBFS](spectrum.png)

The transistor spectrum is the `tone` record of that CI run: the modulator view at tt, noise-free, with the
DAC array extracted and no device bypass; the third is the whole macro with its control logic from `make
tone-exact`. The model spectrum uses the block figures of the `model` bench at tt without mismatch, with its
comparator and input noise, which the transistor records do not have; the legend also gives the model's SNDR
on the same record without that noise.

![SNDR against input amplitude](sndr_amplitude.png)

The SNDR against amplitude is drawn apart from the largest stable tone, which is judged on stability alone.

![Wake-up](wakeup.png)

![DAC unit errors](dac_units.png)

![DAC array layout](dac_array.png)

## The model

`model/loop.py` is the modulator model that the patch's chain budget uses. It simulates the loop filter in
continuous time between clock edges, with the half-period DAC delay, each integrator's finite gain and
bandwidth, the seven DAC unit currents, the seven comparator thresholds as they stand in the circuit, the
comparator noise, integrator clipping at the swing measured in place, and the input-referred noise of the
loop filter and DAC, whose part common to every unit scales with each period's DAC level. The block figures
come from the `model` bench, which simulates the blocks at the corner and mismatch seed of the run, all on one
die. In-band noise is a `.noise` estimate of the loop filter and DAC, because ngspice has no periodic noise
analysis, and the transient runs are noise-free. On the same 2560-code record at tt and without its noise,
the model gives 84.82 dB against 83.85 dB on the modulator view and 91.54 dB on the whole macro
(`make datasheet` on the CI run of commit 5e96342, `make tone-exact` at the same commit). One such record
reads 81.44 to 93.10 dB over 64 start phases of the tone in the model (standard deviation 3.08 dB), and all
three figures lie inside that spread. With a Hann window the model reads 78.22 to 79.67 dB and the two
transistor views 79.82 and 79.62 dB. The model's mean code agrees with the transistors' within −0.0641 to
0.0639 %FS at every corner (row `model_agree`).

## Open items

The open list of the project is `signoff/pending`. For a user of the macro the ones that matter are:

- At ff_hot, where the loop gain is 1.28 times nominal, the model's largest stable tone, judged on stability
  alone, is −4 to −7 dBFS over the ten seeds, below the −3 dBFS that holds at tt and ss_cold: the quantizer
  input leaves its no-overload range while x1 stays near 0.4 V. The loop gain's spread over the corners has to
  narrow (R_in and C1 tracking, or a trimmed C1).
- The offset is stated as the range of five seeds a corner; its sigma and 3-sigma figure over 30 seeds a
  corner, and a smaller share of the DAC's common-mode sources in it, come with the next step (design review
  W5), as does the DAC array's systematic unit error under a threshold gradient (W4).
