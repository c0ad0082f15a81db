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
  periodic noise analysis. It is given as its rms over 0.5 Hz to 10 kHz and added at the input as a seeded
  sequence, flat by default.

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
| `input_noise_v` | in-band input-referred noise of loop filter and DAC, rms (`.noise` estimate) |
| `input_offset_v` | static input-referred offset of INT1 and the DAC |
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
| `msa_dbfs(loop, seed)` | largest tone on a 1 dB grid from −12 dBFS with x1 and x2 inside the swing and the SNDR still rising, 20480 codes a step |
| `dc_input_estimate(loop, vin, seed, count=200)` | the dc bench's estimate: 200 codes from the 18th edge after reset, plain mean with INT1's charge change added |

The SNDR is judged to rise when it exceeds the SNDR of the tone 3 dB lower. A weakly shaped loop has a tonal
floor that can dip by a dB or so between neighbouring steps (1.2 dB at −8 dBFS with the re-centred values
below at 0.8 times gain), which would otherwise stop the scan far below its overload. Every amplitude runs with
the same seed, so the input noise is the same sequence at each step.

With the budget figures, `sndr_db` gives 76.3 and 77.2 dB for seeds 0 and 1 (0.8 to 1.6 s of CPU), and
`msa_dbfs` gives −1 dBFS (5.3 s of CPU). Over six seeds the SNDR spreads by 0.36 dB sigma, which is the scatter
of 160 noise bins. With near-ideal blocks and no noise, the −6 dBFS tone gives 85.7 dB.

## Checks against theory

- With the blocks at 100 GHz, every code equals the input plus the impulse-invariant NTF of the chosen
  coefficients (a1 = 0.781, a2 = 0.218, half-period delay) applied to the quantizer's own error, within
  1e-5 V. The NTF poles are at 0.653 and 0.746. A full-period delay misses by more than 10 mV.
- One unit 1 % high (unit 3, at the middle threshold) costs 26.8 dB, 85.7 dB down to 58.8 dB, with the third
  harmonic at −59.8 dBc against −58.3 dBc for a square wave of 1 % of a unit. The SNDR predicted from the
  unit's own switching sequence is 58.9 dB. Unit 0 high costs only offset, because at −6 dBFS it never turns off.

## Loop-gain spread

The scale divides R_in·C1 and R2·C2 together, so k1 moves with it and k2 with its square. ff_hot (R_in·C1
at 0.78 times nominal) sits at 1.28, and ss_cold near 0.8. Run: `python3 scripts/loop_sweep.py sweep`.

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
0.55 V at ff_hot and 0.18 V at ss_cold on transistors. The model keeps 77 dB at 1.28, because it clips
hard at 0.6 V and the OTAs' gain does not fall before that, while one transistor seed gave 54 dB there. Those
transistor runs are to be repeated (see the README), so the comparison of SNDR stays open. From 1.4 upward
x1 is held at its swing and the loop loses its MSA. The linear NTF has a pole radius of 0.87 at 1.28, 0.92 at
1.4 and 1.00 at 1.6. The high end runs out of swing, and the loop is unstable at 1.6 whatever the swing.

## Re-centred coefficients

We propose a larger C1 with larger summer gains, which shrinks x1 and x2 for the same NTF, together with a
somewhat lower loop gain. The levels can take these from the kit's units:

| Element | Now | Proposed |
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
at the low end, where 0.8 gives 73.9 dB instead of 76.4 dB and 0.7 gives 69.6 dB. No pair of two
coefficients covers 0.7 to 1.6 with the half-period delay, so 1.5 and above stay out of reach with either set.

## Overload

An input of 1.2 times full scale is held for 1 ms and followed by the −6 dBFS tone. A second run of the tone
alone, with the same seed, is the reference. The states are back once x1 and x2 stay within 1.25 times the
reference's peaks. From 1.28 upward that limit on x1 lies above the swing, so x2 alone sets the count there.
The filtered output is back once the difference of the two code streams through a sinc² filter of 128 codes
stays within 1 mV, which includes the filter's own 254 codes of memory. Run:
`python3 scripts/loop_sweep.py overload` (and `--coefficients recentred`).

| Scale | States back, now (cycles) | Output back, now (cycles) | States back, re-centred (cycles) | Output back, re-centred (cycles) |
|---|---|---|---|---|
| 0.70 | 11 | 248 | 12 | 249 |
| 0.80 | 8 | 248 | 10 | 248 |
| 1.00 | 6 | 248 | 8 | 249 |
| 1.28 | 4 | 248 | 6 | 248 |
| 1.40 | 3 | 247 | 5 | 248 |

Both integrators sit at their swing during the overload. The loop is back within about a dozen cycles at
every scale, so the filter sets the recovery seen at the output.

On transistors the same case at tt (`make overload`, `sweeps/overload.toml`, schematic with the extracted
DAC array) holds code 7 through the overload with both integrators at the rails (1.78 V differential), and x1
and x2 stay within 1.25 times their own peaks over the last 384 codes of the tone from 10 cycles after its
end. That reference is the tone's own tail rather than a second run, so it is a little looser than the
model's.

## SNDR against amplitude

`model.loop_studies.sndr_curve` returns the curve, and `python3 scripts/loop_plot.py` draws
`doc/loop_sndr.png` with the nominal coefficients, the budget figures and seed 1. The SNDR rises 1 dB per dB
from −80 dBFS to 82.4 dB at −1 dBFS, and drops to 68.4 dB at 0 dBFS, where x2 reaches its swing.

![SNDR against amplitude, from the model](loop_sndr.png)

## Not covered yet

- Soft compression of the OTAs before the swing, which may be why a transistor tone at ff_hot lost SNDR
  where the model does not.
- Quantizer gain apart from the RC spread. It scales k1 and k2 alike and is 1.007 to 1.009 in place.
- The DAC's timing skew and edge charge, and the common-mode sources, whose mismatch is taken as offset.
- Mismatch seeds of the units against the SNDR row. The figures of the block runs feed that through
  `from_blocks`.
