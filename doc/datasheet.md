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

The figures below come from the CI run on a clean clone of commit b60638f (2026-12-24), with the
re-centred loop (C1 of 13 pF, R_c1 and R_c2 of 8 and 10 segments), which ended SIGNOFF PASS on both
configurations, unless a row names another run. "Schematic" means the circuit as SPICE with the
DAC array extracted from its layout wherever it is simulated, and the `model` rows are figures of the loop
model fed by that run's block runs at each corner and seed, with the block runs of one seed on one die. The
transistor tone of CI runs with device bypass, which leaves an error in the DAC's charge that the loop does
not shape, so its figure is a lower bound of the circuit's; `make tone-exact` runs the same deck without
bypass, and gives 86.76 dB at tt with the present set (design failures, "Transistor tone at tt down to 73.78 dB"). The unit sigma of the array alone
(`signoff/dac_array.toml`) passed with DRC and LVS clean.

| Quantity | Typical | Range over corners and seeds | Source |
|---|---|---|---|
| SNDR, −6 dBFS 1 kHz, 0.5 Hz to 10 kHz | 81.81 dB | 73.53 to 82.42 dB (30 runs with mismatch) | model |
| SNDR, same tone, noise-free transistors, 2560 codes | 72.74 dB with device bypass (CI); 86.76 dB without it (`make tone-exact` at commit b60638f) | first loop set: 86.72 dB without bypass (`make tone-exact`), 73.78 dB with it (first-set CI run, 2026-12-23), 69.90 and 72.71 dB at ff_hot with it (outside CI) | schematic |
| SNDR, same record, model without its noise | 84.82 dB (`make datasheet`) | first loop set: 89.23 dB | model |
| Largest stable tone | −1 dBFS | −1 dBFS at every corner without mismatch; −9 to −1 dBFS with mismatch | model |
| Integrator swing, half-gain point in place | 1.47 V differential | 1.28 to 1.50 V | schematic |
| Offset, untrimmed | | −0.81 to 1.076 mV | schematic |
| Mean-code error at ±0.5 FS | | −0.181 to 0.1798 %FS | schematic |
| Model against transistors, mean code | | −0.078 to 0.0761 %FS | model and schematic |
| Wake-up, PD release to data valid | 14.65 µs | 14.65 µs | schematic |
| Supply current, running | 0.585 mA | | schematic |
| Power-down current | | 0.028 to 0.071 µA | schematic |
| DAC unit sigma | | 0.029 to 0.042 % | extracted |
| DAC charge each period beyond code and edges | 0.00006 % of a code step rms (`make dac-charge`) | | schematic, extracted array |
| Input-referred noise, 0.5 Hz to 10 kHz | 20.2 µV | 20.0 to 20.3 µV | `.noise` estimate |

Without DEM the DAC units' mismatch sets a second harmonic near −78 dBc at some seeds, which grows with the
tone; there the SNDR stays near 73 dB from −12 to −7 dBFS, and the model's largest stable tone, which needs
the SNDR to keep rising, reads −9 dBFS (design failures, "MSA of −9 dBFS at some seeds with mismatch").

The sign-off table of that run, row by row:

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

## Curves

Every plot names the run whose records it was drawn from. `make datasheet RUN=folder LABEL=text` redraws them
from a sign-off run folder with `scripts/datasheet.py`. These were drawn from the CI run of commit b60638f by
`make datasheet RUN=... LABEL="CI run of commit b60638f" EXACT=... EXACT_LABEL="make tone-exact at commit
b60638f"`, with the record of `make tone-exact` made at the same commit.

![Spectra at -6 dBFS](spectrum.png)

The transistor spectrum is the `tone` record of that CI run: the whole circuit at tt, noise-free, with the DAC
array extracted and device bypass on; the third is the same deck without bypass from `make tone-exact`. The model spectrum uses the block figures of the `model` bench at tt
without mismatch, with its comparator and input noise, which the transistor record does not have; the legend
also gives the model's SNDR on the same record without that noise.

![SNDR against input amplitude](sndr_amplitude.png)

![Wake-up](wakeup.png)

![DAC unit errors](dac_units.png)

![DAC array layout](dac_array.png)

## The model

`model/loop.py` is the modulator model that the patch's chain budget uses. It simulates the loop filter in
continuous time between clock edges, with the half-period DAC delay, each integrator's finite gain and
bandwidth, the seven DAC unit currents, the seven comparator thresholds as they stand in the circuit, the
comparator noise, integrator clipping at the swing measured in place, and the input-referred noise of the
loop filter and DAC. The block figures come from the `model` bench, which simulates the blocks at the corner
and mismatch seed of the run, all on one die. In-band noise is a `.noise` estimate of the loop filter and
DAC, because ngspice has no periodic noise analysis, and the transient runs are noise-free. On the same
2560-code record at tt and without its noise, the model gave 89.23 dB against 86.72 dB on transistors without
device bypass with the first loop set (`make datasheet` on the first-set CI run and `make tone-exact`, both
2026-12-23 on commits that did not land); with the present set it gives 84.82 dB against 86.76 dB (`make datasheet` on the CI run of commit b60638f,
`make tone-exact` at the same commit).

## Open items

The open list of the project is `signoff/pending`. For a user of the macro the ones that matter are:

- The model keeps 73 to 77.5 dB and −1 dBFS from 0.7 to 1.5 times the nominal loop gain with every block at
  its budget; at 1.6 times the largest stable tone is −1 dBFS at two of three seeds and −6 dBFS at the third.
  The corners span 0.78 to 1.28 times.
- The transistor tone of CI runs with device bypass, which holds its figure near 73 dB; without bypass the
  circuit gave 86.72 dB at tt with the first loop set, and that run has not been repeated with the present one.
