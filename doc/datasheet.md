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

The figures below come from the CI run on a clean clone of commit 8810077 (2026-12-23). "Schematic" means the
circuit as SPICE with the DAC array extracted from its layout wherever it is simulated, and the `model` rows
are figures of the loop model fed by that run's block runs at each corner and seed. The SNDR row has no
figure because 5 of its 30 model runs at ss_cold did not finish (the loop-filter block run's operating point
does not converge); the other 25 gave 74.45 to 81.81 dB. The unit sigma of the array alone
(`signoff/dac_array.toml`) passed with DRC and LVS clean.

| Quantity | Typical | Range over corners and seeds | Source |
|---|---|---|---|
| SNDR, −6 dBFS 1 kHz, 0.5 Hz to 10 kHz | 81.5 dB | 74.45 to 81.81 dB (25 of 30 runs) | model |
| SNDR, same tone, noise-free transistors | 73.78 dB | 69.90 and 72.71 dB at ff_hot (outside CI) | schematic |
| Largest stable tone | −1 dBFS | −1 dBFS at every corner without mismatch | model |
| Offset, untrimmed | | −0.974 to 2.276 mV | schematic |
| Mean-code error at ±0.5 FS | | −0.1845 to 0.1849 %FS | schematic |
| Model against transistors, mean code | | −0.0746 to 0.0708 %FS | model and schematic |
| Wake-up, PD release to data valid | 14.65 µs | 14.65 µs | schematic |
| Supply current, running | 0.585 mA | | schematic |
| Power-down current | | 0.028 to 0.071 µA | schematic |
| DAC unit sigma | | 0.029 to 0.042 % | extracted |
| Input-referred noise, 0.5 Hz to 10 kHz | 20.3 µV | 20.1 to 20.3 µV | `.noise` estimate |

The sign-off table of that run, row by row:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit on transistors, -6 dBFS tone, in-band SNDR of a short noise-free record | at least 68 | 73.78 | dB | tt | 73.78 | 73.78 | met on the schematic |
| SNDR 0.5 Hz-10 kHz, -6 dBFS 1 kHz tone (model, worst corner, worst mismatch seed) | at least 68 |  | dB |  |  |  | not measured |
| DAC unit current sigma (extracted array, every corner) | at most 0.07 | 0.041703 | % | ss_cold, sigma of 30 samples | 0.029452 | 0.041703 | met on the schematic |
| Input-referred offset, untrimmed (schematic, every corner and seed) | at least -4, at most 4 | 2.276 | mV | ss_cold sample 5 | -0.974 | 2.276 | met on the schematic |
| Mean code error at -0.5, 0, +0.5 FS, untrimmed (whole modulator on transistors) | at least -1, at most 1 | 0.1849 | %FS | ff_hot vin_fs=0.5 | -0.1845 | 0.1849 | met on the schematic |
| Wake-up, power-down release to valid data (transistors): the later of DV rising and the DAC current settling within 0.5% | at most 20 | 14.65 | us | tt | 14.65 | 14.65 | met on the schematic |
| Power-down supply current, clock stopped (every corner, fast 70 C included) | at most 1 | 0.071126 | uA | ff_hot | 0.028335 | 0.071126 | met on the schematic |
| First-OTA phase margin, loaded | at least 55 | 90.701 | deg | ff_hot | 90.701 | 115.39 | met on the schematic |
| Supply current, running, at typical | at most 1.1 | 0.58526 | mA | tt | 0.58526 | 0.58526 | met on the schematic |
| SNDR stretch (model, worst corner, worst mismatch seed) | at least 72 |  | dB |  |  |  | not measured (stretch) |
| Input-referred offset stretch | at least -2, at most 2 | 2.276 | mV | ss_cold sample 5 | -0.974 | 2.276 | missed on the schematic (stretch) |
| Largest 1 kHz tone the modelled loop keeps stable, quantizer delay included | at least -3 | -1 | dBFS | tt | -1 | -1 | met on the schematic |
| First-OTA common-mode loop phase margin, loaded | at least 45 | 60.033 | deg | ff_hot | 60.033 | 72.26 | met on the schematic |
| Second-OTA phase margin, loaded | at least 45 | 91.275 | deg | ff_hot | 91.275 | 107.04 | met on the schematic |
| Second-OTA common-mode loop phase margin, loaded | at least 45 | 68.174 | deg | ff_hot | 68.174 | 75.808 | met on the schematic |
| Summing amplifier phase margin, loaded by the quantizer | at least 45 | 60.083 | deg | tt | 60.083 | 60.852 | met on the schematic |
| Summing amplifier common-mode loop phase margin | at least 45 | 52.048 | deg | ff_hot | 52.048 | 61.035 | met on the schematic |
| Bias regulation loop phase margin | at least 45 | 59.31 | deg | ss_cold | 59.31 | 69.594 | met on the schematic |
| Bias start-up with the DAC array as its load: power-down release or supply ramp to DAC current within 0.5% | at most 7.5 | 5.1617 | us | ff_hot | 3.0149 | 5.1617 | met on the schematic |
| Model minus transistors, mean code at -0.5, 0, +0.5 FS | at least -0.5, at most 0.5 | -0.0746 | %FS | ff_hot vin_fs=-0.5 | -0.0746 | 0.0708 | met on the schematic |
| Self-checking bench around the model, RTL and gate level: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: output bits unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 19.372 | ns | tt | 19.372 | 19.372 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 | 0.1989 | ns | tt | 0.1989 | 0.1989 | met |
| Routed logic: detailed-route DRC and antenna violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Summer output common mode 10.9 us after PD falls, inputs and outputs starting at VSS | at least 0.8, at most 1 | 0.90046 | V | ss_cold | 0.90001 | 0.90046 | met on the schematic |
| Summer gain from the input after waking from VSS | at least -2, at most 2 | -0.23472 | % | ff_hot | -0.23472 | -0.16579 | met on the schematic |
| Slowest comparator decision at 0.5 mV overdrive, well inside the half period before retiming | at most 50 | 2.96 | ns | ss_cold | 1.6 | 2.96 | met on the schematic |
| Threshold error of the lowest comparator against -3 x 114.3 mV, no mismatch | at least -10, at most 10 | 3.2243 | mV | ss_cold | 2.3078 | 3.2243 | met on the schematic |
| Threshold error of the highest comparator against +3 x 114.3 mV, no mismatch | at least -10, at most 10 | -3.0657 | mV | ss_cold | -3.0657 | -2.1719 | met on the schematic |
| Crossing of D and DB, high enough that one steering switch of a pair is always on | at least 1 | 1.4009 | V | ss_cold | 1.4009 | 1.5483 | met on the schematic |
| Code standard deviation over the offset record | at most 1 | 0.5385 | steps | ff_hot sample 2 | 0.4999 | 0.5385 | met on the schematic |
| Peak differential x1 over the offset record | at most 0.6 | 0.3228 | V | ff_hot sample 2 | 0.1256 | 0.3228 | met on the schematic |
| Peak differential x2 over the offset record | at most 0.6 | 0.2079 | V | ff_hot sample 3 | 0.0567 | 0.2079 | met on the schematic |
| Code standard deviation over the mean-code record | at most 1 | 0.6184 | steps | ff_hot vin_fs=-0.5 | 0.4386 | 0.6184 | met on the schematic |
| Peak differential x1 over the mean-code record | at most 0.6 | 0.3634 | V | ff_hot vin_fs=-0.5 | 0.123 | 0.3634 | met on the schematic |
| Peak differential x2 over the mean-code record | at most 0.6 | 0.1676 | V | ff_hot vin_fs=-0.5 | 0.0419 | 0.1676 | met on the schematic |
| Ladder current sigma over mismatch, bias block into the real ladder | at most 0.5 | 0.41926 | % | ff_hot, sigma of 30 samples | 0.40328 | 0.41926 | met on the schematic |

## Curves

Every plot names the run whose records it was drawn from. `make datasheet RUN=folder LABEL=text` redraws them
from a sign-off run folder with `scripts/datasheet.py`. These were drawn from the CI run of commit 8810077.

![Spectra at -6 dBFS](spectrum.png)

The transistor spectrum is the `tone` record of the whole circuit at tt, noise-free, with the DAC array
extracted. The model spectrum uses the block figures of the `model` bench at tt without mismatch, with its
comparator and input noise, which the transistor record does not have.

![SNDR against input amplitude](sndr_amplitude.png)

![Wake-up](wakeup.png)

![DAC unit errors](dac_units.png)

![DAC array layout](dac_array.png)

## The model

`model/loop.py` is the modulator model that the patch's chain budget uses. It simulates the loop filter in
continuous time between clock edges, with the half-period DAC delay, each integrator's finite gain and
bandwidth, the seven DAC unit currents, the seven comparator thresholds as they stand in the circuit, the
comparator noise, integrator clipping and the input-referred noise of the loop filter and DAC. The block
figures come from the `model` bench, which simulates the blocks at the corner and mismatch seed of the run.
In-band noise is a `.noise` estimate of the loop filter and DAC, because ngspice has no periodic noise
analysis, and the transient runs are noise-free.

## Open items

The open list of the project is `signoff/pending`. For a user of the macro the ones that matter are:

- The `sndr` row lacks five model runs at ss_cold, whose block run does not converge.
- The transistor tone at tt reads 73.78 dB, 8 dB below the model at the same corner, and the cause is not
  found yet. Budget the chain from the lower figure until it is.
- The model clips its integrators at the 0.6 V swing budget rather than at a measured swing, and each of its
  block decks draws its own mismatch sample.
- The loop runs out of swing above 1.4 times its nominal gain. The corners span 0.78 to 1.28 times.
