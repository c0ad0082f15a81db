# Loop model

`model/loop.py` simulates the modulator loop in continuous time from the figures of a corner's block runs.
INT1, INT2 and the summer are state equations, and the loop filter is integrated exactly between clock edges
with the matrix exponential of its state matrix, four steps a period. The comparators decide on the rising
edge, and the DAC takes each decision at the following falling edge and holds it for a full period, as the
retiming latches do. Every figure in this note comes from the model, never from transistors.

## What the model holds

- Each OTA is a single pole with its A0 and GBW, so each integrator leaks at 1/(A0·RC) and gets a parasitic
  pole near 2π·GBW. The summer is a single pole at its closed-loop bandwidth.
- The seven DAC unit currents are used as given. Unit i is switched by comparator i (thermometer code, no
  DEM), and 7·Iu·R_in is full scale.
- The seven thresholds are differential, at YP − YN, with seeded normal comparator noise at every decision.
- An integrator whose output reaches the swing holds there while its virtual ground moves, and is freed once
  its OTA pulls back in. The summer output is not limited, because the outermost comparators decide the same
  beyond it.
- Input-referred noise of the loop filter and DAC is an estimate from `.noise`, because ngspice has no
  periodic noise analysis. It is given as its rms over 0.5 Hz to 10 kHz. The part that every DAC unit
  shares (bias amplifier, R_b, gate and cascode lines) is fitted apart from `.noise` runs at codes 0, 3 and 7
  and scales each period's DAC output as a fraction of its level; the rest is added at the input. Both are
  seeded sequences, flat by default.

## Block figures

`from_blocks` takes one dict in SI units and raises ValueError on a missing, unknown, non-finite or
non-numeric figure, on a list that does not hold seven values, and on thresholds that do not ascend.

| Key | Meaning |
|---|---|
| `rin_ohm`, `c1_f`, `r2_ohm`, `c2_f` | R_in, C1, R2, C2, one side each |
| `summer_gain_u`, `summer_gain_x1`, `summer_gain_x2` | differential DC gains to YP − YN (0.5, 0.5, 0.357 nominal) |
| `summer_bw_hz` | summer closed-loop bandwidth |
| `ota1_a0`, `ota1_gbw_hz`, `ota2_a0`, `ota2_gbw_hz` | open-loop DC gain (V/V) and GBW of each integrator's OTA |
| `dac_unit_a` | the seven unit currents, A |
| `thresholds_v` | the seven thresholds at YP − YN, ascending, V |
| `comparator_noise_v` | comparator noise, rms |
| `input_noise_v` | in-band input-referred noise of loop filter and DAC that does not follow the DAC level, rms (`.noise` estimate) |
| `dac_common_noise` | in-band noise common to every DAC unit, rms, as a fraction of the DAC level |
| `input_offset_v` | static input-referred offset of INT1 and the DAC, without the DAC units' own mid-scale error, which the loop takes from `dac_unit_a` |
| `swing_v` | peak differential linear swing of each integrator output |
| `vref_v`, `clock_hz` | reference and clock |

`nominal_figures()` gives the levels' component values with near-ideal blocks. `budget_figures()` puts every
block at the edge of its budget in the architecture (OTA1 60 dB and 15 MHz, OTA2 50 dB and 10 MHz, the summer's
20 MHz at a feedback factor of 0.42, 40 µV of input noise, 1 mV of comparator noise, ±0.3 V a side of swing).
The studies below use the budget figures.

## Figures of the benches

| Function | Figure |
|---|---|
| `sndr_db(loop, seed)` | SNDR of a −6 dBFS 1 kHz tone, 40960 coherent codes (160 bins in band) after 1024 codes of settling |
| `msa_dbfs(loop, seed)` | largest tone on a 1 dB grid from −12 dBFS up to which the loop is stable, 20480 codes a step |
| `dc_input_estimate(loop, vin, seed, count=200)` | the dc bench's estimate: 200 codes from the 18th edge after reset, plain mean with INT1's charge change added |

A tone is stable when x1 and x2 stay inside the swing and the quantizer input stays inside its no-overload
range, one threshold spacing past each outer threshold, where the quantization error leaves ±0.8/7 V. A tone
above full scale asks for overload itself and is allowed that much. The SNDR plays no part, so a DAC
mismatch harmonic that holds the SNDR flat over the scan does not lower the figure, and a run is cut short as
soon as an integrator reaches its swing after the settling codes. Every amplitude runs with the same seed.

With the budget figures and the present set, `sndr_db` gives 76.4 and 77.4 dB for seeds 0 and 1 (0.5 to 0.8 s
of CPU each), and `msa_dbfs` gives −1 dBFS at seed 0 (3.6 s of CPU). Over six seeds the SNDR spreads by
0.42 dB sigma, which is the scatter of 160 noise bins. With near-ideal blocks and no noise, the −6 dBFS tone
gives 88.3 dB at seed 0. (The first set gave 76.3 and 77.2 dB, 0.36 dB sigma and 85.7 dB.)

## Checks against theory

- With the blocks at 100 GHz, every code equals the input plus the impulse-invariant NTF of the chosen
  coefficients (a1 = 0.751, a2 = 0.235, half-period delay) applied to the quantizer's own error, within
  1e-5 V. The NTF poles are at radii 0.597 and 0.762 (0.653 and 0.746 with the first set). A full-period
  delay misses by more than 10 mV.
- One unit 1 % high (unit 3, at the middle threshold) costs 29.3 dB, 88.3 dB down to 59.0 dB, with the third
  harmonic at −59.9 dBc against −58.3 dBc for a square wave of 1 % of a unit. The SNDR predicted from the
  unit's own switching sequence lies within 0.5 dB of it, as `tests/test_loop.py` checks. Unit 0 high costs only offset, because at −6 dBFS it never turns off.

## Loop-gain spread

The scale divides R_in·C1 and R2·C2 together, so k1 moves with it and k2 with its square. ff_hot (R_in·C1
at 0.78 times nominal) sits at 1.28, and ss_cold near 0.8. Two loop sets appear below: the present one
(C1 of 13 pF, R_c1 and R_c2 of 8 and 10 segments, a1 = 0.751 and a2 = 0.235) and the first one (C1 of 10 pF,
10 and 14 segments, a1 = 0.781 and a2 = 0.218), which the levels held until the re-centring described under
"Coefficient search within the architecture". `python3 scripts/loop_sweep.py sweep` runs the present set and
`--coefficients first` the first.

### The present set

With the swing measured in place (see the first set below), 1.29 V at ss_cold, the sweep reads
(`python3 scripts/loop_sweep.py sweep --swing 1.29`, seed 1):

| Scale | SNDR (dB) | H2 (dBc) | H3 (dBc) | x1 peak (V) | x2 peak (V) | Codes | MSA (dBFS) |
|---|---|---|---|---|---|---|---|
| 0.70 | 73.5 | −99.2 | −94.2 | 0.121 | 0.110 | 1 to 6 | −1 |
| 0.80 | 76.6 | −99.1 | −97.8 | 0.138 | 0.109 | 1 to 6 | −1 |
| 0.90 | 77.3 | −98.8 | −98.4 | 0.159 | 0.110 | 1 to 6 | −1 |
| 1.00 | 77.4 | −98.8 | −98.6 | 0.197 | 0.110 | 1 to 6 | −1 |
| 1.10 | 77.5 | −99.1 | −98.1 | 0.297 | 0.158 | 0 to 7 | −1 |
| 1.20 | 77.5 | −99.2 | −97.7 | 0.391 | 0.205 | 0 to 7 | −1 |
| 1.28 | 77.5 | −99.7 | −97.4 | 0.544 | 0.263 | 0 to 7 | −1 |
| 1.40 | 77.3 | −98.0 | −98.8 | 0.781 | 0.444 | 0 to 7 | −1 |
| 1.50 | 77.3 | −97.7 | −99.8 | 0.990 | 0.668 | 0 to 7 | −1 |
| 1.60 | 75.1 | −94.6 | −97.8 | 1.170 | 0.971 | 0 to 7 | −1 |

At seeds 2 and 3 the same sweep gives 73.1 and 74.0 dB and −1 dBFS at 0.7, and at 1.6 75.8 dB with −6 dBFS
and 76.2 dB with −1 dBFS, x1 at 1.21 and 1.18 V. The top end is a knife-edge: with the summer's bandwidth
0.01 % lower (20 MHz times 0.381 in place of 8/21) the seed-1 run at 1.6 reads −7 dBFS in place of −1.
The corners' 0.78 to 1.28 lie well inside, where x1 peaks at 0.14 to 0.54 V.

The MSA column above was read with the scan's earlier rule, which also asked the SNDR to keep rising. With
stability judged alone, as `msa_dbfs` now does, the same sweep reads at seeds 1, 2 and 3:

| Scale | 0.70 to 1.00 | 1.10 | 1.20 | 1.28 | 1.40 to 1.60 |
|---|---|---|---|---|---|
| MSA (dBFS), seeds 1 / 2 / 3 | −1 / −1 / −1 | −3 / −3 / −3 | −4 / −4 / −4 | −8 / −7 / −9 | −inf at every seed |

From 1.1 times upward the quantizer input leaves its no-overload range before x1 or x2 reaches the swing:
at 1.4 times x1 peaks at 0.78 V against 1.29 V. The loop's out-of-band gain grows with the loop gain, and
with it the shaped error that rides on the tone at the quantizer. The model bench at ff_hot (1.28 times)
reads −4 dBFS at seed 0, where from −3 dBFS the quantizer overloads by 0.43 to 0.53 of a threshold spacing
while x1 stays at 0.39 to 0.42 V against its 1.49 V swing. That is below the −3 dBFS of `loop_stable`,
and `loop_stable_corners` stays in `signoff/pending` until the loop gain's spread over the corners is
narrowed.

With the 0.6 V budget as the swing (`python3 scripts/loop_sweep.py sweep`, seed 1) x1 is held at it from 1.4
upward, as with the first set, and the loop loses its MSA there:

| Scale | SNDR (dB) | H2 (dBc) | H3 (dBc) | x1 peak (V) | x2 peak (V) | Codes | MSA (dBFS) |
|---|---|---|---|---|---|---|---|
| 0.70 | 73.5 | −99.2 | −94.2 | 0.121 | 0.110 | 1 to 6 | −1 |
| 0.80 | 76.6 | −99.1 | −97.8 | 0.138 | 0.109 | 1 to 6 | −1 |
| 0.90 | 77.3 | −98.8 | −98.4 | 0.159 | 0.110 | 1 to 6 | −1 |
| 1.00 | 77.4 | −98.8 | −98.6 | 0.197 | 0.110 | 1 to 6 | −1 |
| 1.10 | 77.5 | −99.1 | −98.1 | 0.297 | 0.158 | 0 to 7 | −1 |
| 1.20 | 77.5 | −99.2 | −97.7 | 0.391 | 0.205 | 0 to 7 | −1 |
| 1.28 | 77.5 | −99.7 | −97.4 | 0.544 | 0.263 | 0 to 7 | −1 |
| 1.40 | 75.0 | −92.9 | −99.2 | 0.600 | 0.419 | 0 to 7 | none |
| 1.50 | 51.6 | −77.8 | −56.0 | 0.600 | 0.505 | 0 to 7 | none |
| 1.60 | 43.6 | −79.4 | −46.3 | 0.600 | 0.600 | 0 to 7 | none |

The linear NTF of the present set has its poles at radii 0.597 and 0.762 at 1.0, 0.883 at 1.28, 0.934 at
1.4 and 1.018 at 1.6, just outside the unit circle; the 3-bit quantizer's gain falls as x1 grows, which is
why the measured swing still holds at 1.6 at some seeds.

### The first set

Run: `python3 scripts/loop_sweep.py sweep --coefficients first`.

| Scale | SNDR (dB) | H2 (dBc) | H3 (dBc) | x1 peak (V) | x2 peak (V) | Codes | MSA (dBFS) |
|---|---|---|---|---|---|---|---|
| 0.70 | 72.6 | −99.0 | −93.6 | 0.154 | 0.151 | 1 to 6 | −7 |
| 0.80 | 76.4 | −98.5 | −97.5 | 0.174 | 0.154 | 1 to 6 | −1 |
| 0.90 | 77.1 | −99.1 | −98.6 | 0.197 | 0.152 | 1 to 6 | −1 |
| 1.00 | 77.2 | −98.9 | −99.1 | 0.246 | 0.149 | 1 to 6 | −1 |
| 1.10 | 77.6 | −99.2 | −98.1 | 0.386 | 0.191 | 0 to 7 | −1 |
| 1.20 | 77.5 | −99.9 | −97.4 | 0.472 | 0.235 | 0 to 7 | −1 |
| 1.28 | 77.4 | −98.9 | −97.9 | 0.546 | 0.320 | 0 to 7 | −1 |
| 1.40 | 71.2 | −97.2 | −97.2 | 0.600 | 0.404 | 0 to 7 | none |
| 1.50 | 54.7 | −78.6 | −78.1 | 0.600 | 0.468 | 0 to 7 | none |
| 1.60 | 47.0 | −65.6 | −60.3 | 0.600 | 0.541 | 0 to 7 | none |

The model shows the trend of the transistor tones. x1 peaks at 0.546 V at 1.28 and 0.174 V at 0.8, against
0.50 to 0.52 V at ff_hot and 0.18 V at ss_cold on transistors (`make tone-corners`, with breakpoints after
both clock edges: 69.90 and 72.71 dB at ff_hot). With the 0.6 V budget as the swing, x1 is held at its swing
from 1.4 upward and the loop loses its MSA. The linear NTF has a pole radius of 0.87 at 1.28, 0.92 at 1.4
and 1.00 at 1.6.

The swing the OTAs allow is measured in place by the `model` bench: the differential output at which an
OTA's gain in place has fallen to half its gain at zero. It is 1.28 to 1.30 V at ss_cold, 1.46 to 1.47 V at
tt and about 1.50 V at ff_hot (scratch runs of `signoff sim signoff/hoamod.toml model` at each corner, ten
seeds each, with the first set). With the smallest of these as the swing, the sweep reads
(`python3 scripts/loop_sweep.py sweep --swing 1.29 --coefficients first`):

| Scale | SNDR (dB) | H2 (dBc) | H3 (dBc) | x1 peak (V) | x2 peak (V) | Codes | MSA (dBFS) |
|---|---|---|---|---|---|---|---|
| 0.70 | 72.6 | −99.0 | −93.6 | 0.154 | 0.151 | 1 to 6 | −7 |
| 0.80 | 76.4 | −98.5 | −97.5 | 0.174 | 0.154 | 1 to 6 | −1 |
| 0.90 | 77.1 | −99.1 | −98.6 | 0.197 | 0.152 | 1 to 6 | −1 |
| 1.00 | 77.2 | −98.9 | −99.1 | 0.246 | 0.149 | 1 to 6 | −1 |
| 1.10 | 77.6 | −99.2 | −98.1 | 0.386 | 0.191 | 0 to 7 | −1 |
| 1.20 | 77.5 | −99.9 | −97.4 | 0.472 | 0.235 | 0 to 7 | −1 |
| 1.28 | 77.4 | −98.9 | −97.9 | 0.546 | 0.320 | 0 to 7 | −1 |
| 1.40 | 77.2 | −97.7 | −98.7 | 0.925 | 0.510 | 0 to 7 | −1 |
| 1.50 | 77.1 | −101.7 | −95.8 | 1.103 | 0.700 | 0 to 7 | −1 |
| 1.60 | 77.1 | −99.9 | −97.9 | 1.290 | 1.016 | 0 to 7 | none |

With the measured swing the first set keeps 77 dB and an MSA of −1 dBFS from 0.8 to 1.5 times. At 1.6, where
the linear NTF reaches the unit circle, x1 runs to the swing and no amplitude of the scan holds; at 0.7 the
SNDR stops rising above −7 dBFS. Both ends lie outside the corners' 0.78 to 1.28, but the loop is meant to
hold over the whole sweep of 0.7 to 1.6 times (design review table, M1), so it was re-centred, as below; what is left of the ends is
listed under `loop_recentre` in `signoff/pending`.

## Re-centred coefficients

The first proposal for the first set's ends was a larger C1 with larger summer gains, which shrinks x1 and x2
for the same NTF, together with a somewhat lower loop gain, from the kit's units:

| Element | First set | Proposed |
|---|---|---|
| C1 | 10 pF, two 5 pF plates | 15 pF, three 5 pF plates |
| R_c1 | 200 kΩ, 10 segments | 160 kΩ, 8 segments (gain 0.625) |
| R_c2 | 280 kΩ, 14 segments | 220 kΩ, 11 segments (gain 0.455) |
| R_in, R2, C2, R_u, R_f | | unchanged |

The sampled coefficients become a1 = 0.651 and a2 = 0.185, against 0.781 and 0.218. The summer's feedback
factor falls from 0.42 to 0.39, so its bandwidth falls from 8.5 to 7.8 MHz in the budget figures, and the
run uses that. C1 of 15 pF lies outside the 6.5 to 13 pF of the architecture's block table, so the proposal
needs the review that an architecture change gets. Run:
`python3 scripts/loop_sweep.py sweep --coefficients recentred`.

| Scale | SNDR (dB) | H2 (dBc) | H3 (dBc) | x1 peak (V) | x2 peak (V) | Codes | MSA (dBFS) |
|---|---|---|---|---|---|---|---|
| 0.70 | 69.6 | −98.3 | −91.7 | 0.104 | 0.120 | 1 to 6 | −9 |
| 0.80 | 73.9 | −99.0 | −94.5 | 0.117 | 0.119 | 1 to 6 | −1 |
| 0.90 | 76.8 | −99.2 | −97.2 | 0.133 | 0.124 | 1 to 6 | −1 |
| 1.00 | 77.2 | −99.2 | −98.1 | 0.150 | 0.121 | 1 to 6 | −1 |
| 1.10 | 77.3 | −99.1 | −98.7 | 0.180 | 0.124 | 1 to 6 | −1 |
| 1.20 | 77.4 | −98.8 | −98.5 | 0.246 | 0.159 | 1 to 6 | −1 |
| 1.28 | 77.5 | −99.3 | −98.0 | 0.325 | 0.183 | 0 to 7 | −1 |
| 1.40 | 77.3 | −100.4 | −96.9 | 0.403 | 0.261 | 0 to 7 | −1 |
| 1.50 | 77.5 | −98.8 | −97.9 | 0.596 | 0.364 | 0 to 7 | −11 |
| 1.60 | 70.4 | −91.8 | −93.4 | 0.600 | 0.513 | 0 to 7 | none |

At ff_hot x1 falls from 0.546 to 0.325 V, and the loop keeps its MSA up to 1.4 instead of 1.28. The price is
at the low end, where 0.8 gives 73.9 dB instead of 76.4 dB and 0.7 gives 69.6 dB, and from 1.5 up it holds
no better than the first set.

## Coefficient search within the architecture

The two coefficients were then searched with C1 inside the architecture's range: k1 and k2 from 0.6 to 1.2
times the first set's in steps of 0.1, at C1 of 10 pF and 13 pF, with the summer gains of x1 and x2 scaled
with C1 so that C1 only sets the integrator swings. Each pair ran at loop-gain scales 0.7, 1.0 and 1.6 with
budget blocks, the swing of 1.29 V and seed 1, and a pair covers the spread when every scale gives at least
68 dB at −6 dBFS and an MSA of at least −3 dBFS, the specification's limits
(`python3 scripts/loop_sweep.py search --swing 1.29 --workers 3`, 1038 s of CPU). Three of the 98 pairs
cover it, all at 13 pF: (k1, k2) = (1.0, 1.1), (1.1, 1.0) and (1.2, 1.1). None at 10 pF does. The first
pair, (1.0, 1.0), fails at 0.7 (MSA −7 dBFS) at both values of C1, and at 1.6 at 10 pF (x1 at the swing).

The summer's resistors are whole 20 kΩ segments, so the pairs near those three were run as segments, at
seeds 1 to 3, at the two ends (`python3 scripts/loop_sweep.py segments --swing 1.29 --workers 4`, and with
`--c1-pf 10 --rc1 10 --rc2 14` for the first set). Each cell is SNDR at −6 dBFS (dB) / MSA (dBFS) / the
larger integrator peak at −6 dBFS (V):

| C1 | R_c1 | R_c2 | Seed | Scale 0.7 | Scale 1.6 |
|---|---|---|---|---|---|
| 10 pF | 10 | 14 | 1 | 72.3 / −7 / 0.15 | 77.1 / none / 1.29 |
| 10 pF | 10 | 14 | 2 | 72.2 / −7 / 0.15 | 76.3 / none / 1.29 |
| 10 pF | 10 | 14 | 3 | 72.4 / −1 / 0.15 | 76.1 / none / 1.29 |
| 13 pF | 7 | 10 | 1 | 73.9 / −1 / 0.12 | 76.8 / −7 / 1.13 |
| 13 pF | 7 | 10 | 2 | 73.9 / −1 / 0.12 | 76.3 / −1 / 1.09 |
| 13 pF | 7 | 10 | 3 | 73.7 / −1 / 0.12 | 75.8 / −1 / 1.10 |
| 13 pF | 7 | 11 | 1 | 72.7 / −1 / 0.12 | 75.9 / −1 / 1.04 |
| 13 pF | 7 | 11 | 2 | 72.6 / −7 / 0.12 | 76.4 / −1 / 1.02 |
| 13 pF | 7 | 11 | 3 | 72.8 / −1 / 0.12 | 76.0 / −1 / 1.02 |
| 13 pF | 8 | 10 | 1 | 73.5 / −1 / 0.12 | 75.1 / −1 / 1.17 |
| 13 pF | 8 | 10 | 2 | 73.1 / −1 / 0.12 | 75.8 / −6 / 1.21 |
| 13 pF | 8 | 10 | 3 | 74.0 / −1 / 0.12 | 76.2 / −1 / 1.18 |
| 13 pF | 8 | 11 | 1 | 72.4 / −7 / 0.12 | 75.5 / −1 / 1.05 |
| 13 pF | 8 | 11 | 2 | 72.1 / −1 / 0.12 | 76.3 / −1 / 1.03 |
| 13 pF | 8 | 11 | 3 | 72.4 / −1 / 0.12 | 76.5 / −1 / 1.03 |

With R_c2 of 9 segments x1 reaches the swing at 1.6 at every seed (MSA −7 to −10 dBFS with 7 segments of
R_c1, none with 8). The first set holds one of the six end cases; the best whole-segment sets at 13 pF
hold five of six, and none holds all six. Both ends are knife-edges: at 0.7 the SNDR's rise over the MSA scan
stalls near −7 dBFS at some seeds, and at 1.6 the larger integrator peak sits 6 to 21 % below the swing at
−6 dBFS. Every set in the table gives at least 72 dB at −6 dBFS at both ends.

The levels now take the set at 13 pF with R_c1 of 8 and R_c2 of 10 segments: C1 is two 57 × 57 µm MIM
plates, and the summer gains of x1 and x2 are 0.625 and 0.5. Its sweep is the first table of the loop-gain
spread above. Before the change it ran in a scratch copy of the levels as single block runs: `ota1` at
ff_hot gave 90.2° and 60.0° (common mode) against 90.7° and 60.0° with the first set, `ota2` at ff_hot 91.5°
and 68.3°, `summer` 65.2° and 57.5° at tt and 66.1° and 52.2° at ff_hot, the `model` bench without mismatch
78.72 dB and −1 dBFS at ss_cold (C1 14.6 pF) and 81.99 dB and −1 dBFS at ff_hot (C1 11.6 pF), `dc` at ff_hot
and +0.5 FS 0.1798 %FS with the model 0.0761 %FS from it and x1 at 0.306 V, and the `model` bench at tt with
the planted DAC unit fault −10 dBFS, so the fault is still caught.

## Overload

An input of 1.2 times full scale is held for 1 ms and followed by the −6 dBFS tone. A second run of the tone
alone, with the same seed, is the reference. The states are back once x1 and x2 stay within 1.25 times the
reference's peaks. From 1.28 upward that limit on x1 lies above the swing, so x2 alone sets the count there.
The filtered output is back once the difference of the two code streams through a sinc² filter of 128 codes
stays within 1 mV, which includes the filter's own 254 codes of memory. Run:
`python3 scripts/loop_sweep.py overload` (and `--coefficients first`), budget blocks with the 0.6 V swing,
seed 1. With the measured 1.29 V swing the present set's states are back within 15, 12, 11, 12 and 8 cycles
at the same scales, and its output within 250.

| Scale | States back, present set (cycles) | Output back, present set (cycles) | States back, first set (cycles) | Output back, first set (cycles) |
|---|---|---|---|---|
| 0.70 | 11 | 248 | 11 | 248 |
| 0.80 | 9 | 248 | 8 | 248 |
| 1.00 | 7 | 248 | 6 | 248 |
| 1.28 | 5 | 248 | 4 | 248 |
| 1.40 | 3 | 248 | 3 | 247 |

Both integrators sit at their swing during the overload. The loop is back within about a dozen cycles at
every scale, so the filter sets the recovery seen at the output.

On transistors, with the first loop set, the same case at tt (`make overload`, `sweeps/overload.toml`, schematic with the extracted
DAC array) holds code 7 through the overload with both integrators at the rails (1.78 V differential), and x1
and x2 stay within 1.25 times their own peaks over the last 384 codes of the tone from 10 cycles after its
end. That reference is the tone's own tail rather than a second run, so it is a little looser than the
model's.

## SNDR against amplitude

`model.loop_studies.sndr_curve` returns the curve, and `python3 scripts/loop_plot.py` draws
`doc/loop_sndr.png` with the nominal coefficients, the budget figures and seed 1. The SNDR rises 1 dB per dB
from −80 dBFS to 82.6 dB at −1 dBFS, and drops to 69.0 dB at 0 dBFS, where x2 reaches its 0.6 V budget
(present set; the first set gave 82.4 and 68.4 dB).

![SNDR against amplitude, from the model](loop_sndr.png)

## Not covered yet

- Soft compression of the OTAs before the swing. Their gain in place falls by about 10 % at 1 V
  differential at ss_cold, well above the 0.55 V that x1 reaches at 1.28 times the loop gain.
- Quantizer gain apart from the RC spread. It scales k1 and k2 alike and is 1.007 to 1.009 in place.
- The DAC's edge charge. `make dac-charge` finds it linear in the change of code at tt, a delay of about
  1.7 ns on top of the half period (7.7 fC for each unit switching, either way), with 0.00006 % of a code step
  left over; the model keeps the half period alone.
- The common-mode sources, whose mismatch is taken as offset.
- R_in, C1, R2 and C2 are read on copies beside the die, so their mismatch does not enter; the DAC units,
  thresholds, offsets and OTA gains of one seed come from one die (every model deck lists the blocks first,
  in one order, because ngspice draws mismatch in the order of the netlist).
