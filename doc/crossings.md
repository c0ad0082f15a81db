# Crossing corners

The locked corners pair slow transistors with cold, low supply and high-value passives, and fast transistors
with hot, high supply and low-value passives. The specification's ranges also allow the two crossings below.
In them the bias currents, which are VREF over res_high_po, move against the transistors. Every block bench ran
at both, outside CI, on the present circuit and loop set (C1 of 13 pF, R_c1 and R_c2 of 8 and 10 segments),
with the amplifiers biased from the bias block.

| Corner | Process | VDD (V) | Temperature (C) | res, cap | VREF (V) | Iu (uA) |
|---|---|---|---|---|---|---|
| `ss_cold_rlow` | ss | 1.7 | -20 | low | 0.9 | 2.74 |
| `ff_hot_rhigh` | ff | 1.7 | 70 | high | 0.9 | 1.93 |

At `ss_cold_rlow` the currents run 34 % above those of `ss_cold` (Iu 2.05 uA) on the same slow, cold
transistors at 1.7 V, so headroom is the hazard. At `ff_hot_rhigh` they run lowest on fast, hot transistors
at low supply, so bandwidth, start-up and the driver crossing are the hazards.

## Run

- `make crossings` at commit 5e96342 (2026-12-25) runs `signoff run -j 2 crossings/crossings.toml`, which holds
  the leaf cells and block benches of `signoff/hoamod.toml` (the whole-circuit benches excluded) at the two
  corners above, with the rows of the specification and the project that those benches serve. It ended in
  SIGNOFF PASS, 15 of 15 items, in 335 s of spec checks. It shared the machine with `make tone-exact`,
  `make dac-charge` and four scratch offset runs.
- The `ota1`, `ota2`, `summer` and `summer_wake` benches take their current from the real bias block, with
  the DAC array on its gate lines, as `quant`, `dac` and `ladder_current` do, so every margin follows Iu over
  the corners. The bias current into each amplifier is 12.05 uA at `ss_cold_rlow` and 8.70 uA at
  `ff_hot_rhigh`, against 10.18, 9.10 and 11.67 uA at tt, ss_cold and ff_hot.
- Every block is simulated from its schematic with junction areas and estimated wire loads, except the DAC
  array, which is extracted (capacitance only) from its drawn layout, as in `signoff/hoamod.toml`.
- The locked-corner columns are the same rows of the CI run of commit 5e96342 (README, Results), with the
  same cells, benches and circuit.

## Results

Every row is met at both crossings, and no block stopped working there.

| Figure | Limit | ss_cold_rlow | ff_hot_rhigh | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `ota1.pm_deg` (deg) | at least 55 | 105.1 | 99.6 | 102.4 | 111.2 | 95.3 |
| `ota1.cm_pm_deg` (deg) | at least 45 | 62.8 | 69.5 | 66.6 | 71.3 | 61.6 |
| `ota2.pm_deg` (deg) | at least 45 | 102.1 | 96.5 | 99.2 | 104.2 | 95.1 |
| `ota2.cm_pm_deg` (deg) | at least 45 | 69.2 | 74.8 | 72.6 | 75.5 | 69.1 |
| `summer.pm_deg` (deg) | at least 45 | 66.0 | 65.3 | 65.2 | 65.3 | 65.5 |
| `summer.cm_pm_deg` (deg) | at least 45 | 52.3 | 60.9 | 57.5 | 61.1 | 53.3 |
| `bias.pm_deg` (deg) | at least 45 | 63.5 | 67.6 | 66.0 | 59.3 | 69.6 |
| `bias.settle_us` (us) | at most 7.5 | 4.14 | 3.20 | 4.09 | 3.03 | 5.14 |
| `summer_wake.ycm_v` (V) | 0.8 to 1.0 | 0.894 | 0.893 | 0.894 | 0.893 | 0.896 |
| `summer_wake.ydiff_gain_err_pct` (%) | -2 to 2 | -0.19 | -0.28 | -0.21 | -0.19 | -0.24 |
| `quant.delay_ns` (ns) | at most 50 | 3.19 | 1.77 | 1.95 | 2.94 | 1.59 |
| `quant.thr0_err_mv` (mV) | -10 to 10 | 3.36 | 2.53 | 2.85 | 3.29 | 1.92 |
| `quant.thr6_err_mv` (mV) | -10 to 10 | -2.90 | -2.59 | -2.90 | -3.34 | -1.99 |
| `driver.crossing_v` (V) | at least 1.0 | 1.401 | 1.385 | 1.484 | 1.401 | 1.548 |
| `dac.dev_pct`, sigma of 30 seeds (%) | at most 0.07 | 0.0365 | 0.0338 | 0.0348 | 0.0417 | 0.0295 |

Margins that no row reads, from the same runs:

- The tail VDS - Vdsat of ota1, ota2 and ota_sum is 119, 97 and 50 mV at `ss_cold_rlow` and 195, 175 and
  127 mV at `ff_hot_rhigh`, against 138, 116 and 69 mV at `ss_cold` and 158, 137 and 90 mV at tt. The summer
  tail is the tightest in the macro; at `ss_cold_rlow` its 34 % more current takes 19 mV of it.
- The driver crossing at `ff_hot_rhigh`, 1.385 V, is the lowest of the five corners, 16 mV below `ss_cold`.

## Bias block

The bias loop met its row with 1.1 deg to spare at `ss_cold` (46.1 deg). Its phase is lost in the
8 x 13/19 replica stacks, whose drain current lags VG by a distributed delay. Start-up was set by the slew
of the amplifier after the kick and by the cascode line VCASN, which sagged to 0.95 V after the kick and took
3 us to recover, because its current arrived only through the slow PMOS distribution line. We made three
changes in `cells/bias.spice`:

- The replicas are driven from the amplifier output, and a 3.1 kOhm res_high_po (`xzero`) connects it to the
  DAC gate line. The DAC gate capacitance then places a zero near 0.5 MHz in the loop, which offsets the
  stack lag. No DC flows in `xzero`, so the DAC units still see the replica gate voltage.
- The amplifier tail is 2.5 Iu instead of 3 Iu, which keeps the crossover near its old frequency with the zero
  in place.
- VCASN takes its current from `pgate` (one 8/8 unit) instead of from `pdist`, so it is fed as soon as the
  replicas conduct.

Bias bench, each block from its schematic (DAC array too), scratch configuration with all five corners:

| Figure | Limit | Cell | tt | ss_cold | ff_hot | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|---|
| `bias.pm_deg` (deg) | at least 45 | before | 52.4 | 46.1 | 57.3 | 50.4 | 54.0 |
| | | after | 65.8 | 59.0 | 69.4 | 63.3 | 67.4 |
| `bias.settle_us` (us) | at most 7.5 | before | 4.41 | 4.28 | 5.10 | 4.52 | 5.15 |
| | | after | 4.10 | 2.91 | 5.06 | 4.10 | 3.37 |

The slowest start-up is now `ff_hot` (5.2 us with the extracted array). There VG settles 110 mV above the
point where the kick is released, and the amplifier slews the rest at 2.5 Iu. The loop gain margin at
`ss_cold` is about 6 dB (7 dB before). The `xzero` noise adds 0.7 uV rms to the gate line over 10 kHz,
which is small beside the DAC noise budget. Both bias rows are kept at the crossings in
`crossings/crossings.toml`.

## Ladder current and DAC source line

The ladder current passed three mirror stages of small units (`pgate` to the NMOS line, 2 x 1/2 NMOS into
`pdist`, seven 8/4 PMOS out). Each stage added 0.7 to 3.4 % of sigma, so the NMOS ratio alone exceeded the
0.5 % aimed at. The ladder current is now seven 8/8 PMOS units on `pgate`, matched to the three `xmirror_in`
units that carry the replica current, so one mirror stage is left. The NMOS unit of the `ngate` line is 2/4
instead of 1/2 (four times the area at the same W/L, so the same Vdsat for the amplifier tail). Its diode is
four units fed with 2 Iu by two 8/8 units, so the seven `xvbp_sink` units of the source line mirror from
twice the area. The nominal currents are unchanged (16 uA for the ladder, 3.5 Iu for the source line).

`benches/ladder_current.sp` starts the bias block from power-down with the real `ladder` as load and the DAC
array on the gate and source lines, and prints the ladder current (`ilad_ua`), its error against 16 uA
(`ilad_err_pct`), the centre tap (`t3_v`) and the ION common-mode source current (`source_ua`). The figures
come from the end of a 25 us transient, because the loop also has a zero-current operating point.
`make ladder-current` runs it with 30 seeds at each locked corner (`crossings/ladder_current.toml`, whose
row holds the sigma of `ilad_err_pct` to 0.5 %).

| Corner | Cell | Ladder current mean (uA) | Sigma (% of 16 uA) | T3 mean (V) | T3 sigma (mV) | Source current sigma (%) |
|---|---|---|---|---|---|---|
| tt | before | 15.83 (nominal run) | 3.48 | 0.890 (nominal run) | 31.5 | 3.2 |
| tt | after | 15.88 | 0.40 | 0.893 | 3.5 | 1.25 |
| ss_cold | after | 14.32 | 0.40 | 0.891 | 3.9 | 1.43 |
| ff_hot | after | 18.08 | 0.42 | 0.895 | 3.3 | 1.11 |

The "before" line is the same bench on the committed cell at tt. The mean ladder current follows R_b, as it
should, so the error against 16 uA (-10.5 % at `ss_cold`, +13.0 % at `ff_hot`) is the resistor corner and not
an error of the taps. T3 stays within 9 mV of 0.9 V at every corner, 7 mV low at tt, because the short
ladder segments and the long R_b segments carry different shares of head resistance.

The source-current spread left (1.1 to 1.4 %) is mostly the 100/16 PMOS of the DAC array against its copy
`xvbp_source` (about 0.2 mV of threshold sigma at gm/Id near 11), which the bias block does not set.

## Not run

- The whole-circuit benches (`wakeup`, `pd`, `offset`, `dc`, `tone`) were not run at the crossings.
- The ladder current was not run over mismatch at the crossings, and the bias bench was not run over
  mismatch anywhere.
