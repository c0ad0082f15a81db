# Crossing corners

The locked corners pair slow transistors with cold, low supply and high-value passives, and fast transistors
with hot, high supply and low-value passives. The specification's ranges also allow the two crossings below.
In them the bias currents, which are VREF over res_high_po, move against the transistors. Every block bench ran
once at both, outside CI, with the first loop set (C1 of 10 pF, R_c1 and R_c2 of 10 and 14 segments); they
have not been repeated since the loop was re-centred.

| Corner | Process | VDD (V) | Temperature (C) | res, cap | VREF (V) | Iu (uA) |
|---|---|---|---|---|---|---|
| `ss_cold_rlow` | ss | 1.7 | -20 | low | 0.9 | 2.74 |
| `ff_hot_rhigh` | ff | 1.7 | 70 | high | 0.9 | 1.93 |

At `ss_cold_rlow` the currents run 34 % above those of `ss_cold` (Iu 2.05 uA) on the same slow, cold
transistors at 1.7 V, so headroom is the hazard. At `ff_hot_rhigh` they run lowest on fast, hot transistors
at low supply, so bandwidth, start-up and the driver crossing are the hazards.

## Run

- `make crossings` runs `signoff run -j 2 crossings/crossings.toml`, which holds the leaf cells and block
  benches of `signoff/hoamod.toml` (the whole-circuit benches excluded) at the two corners above, with the
  rows of the specification and the project that those benches serve. It ended in SIGNOFF PASS, 15 of 15 items.
- The state run was commit 19b9e8c with uncommitted changes to `cells/bias.spice`, `benches/bias.sp`,
  `cells/ota_sum.spice`, `levels/int1.spice`, `levels/quant.spice`, `benches/quant.sp`, `benches/summer.sp`
  and `benches/summer_wake.sp`, and the new `benches/ladder_current.sp`. The quant bench of that state feeds
  the ladder from the bias block itself.
- Every block is simulated from its schematic with junction areas and estimated wire loads, except the DAC
  array, which is extracted (capacitance only) from its drawn layout, as in `signoff/hoamod.toml`.
- The locked-corner columns come from one `signoff run -j 2` of a scratch configuration with the lock's three
  corners and the same cells, benches and rows, started right after. `cells/dac_driver.spice` had changed in
  between, so the driver figures of the two runs are from different versions of that cell.

## Results

Every row is met at both crossings, and no block stopped working there.

| Figure | Limit | ss_cold_rlow | ff_hot_rhigh | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| `ota1.pm_deg` (deg) | at least 55 | 98.2 | 105.3 | 101.7 | 115.4 | 90.7 |
| `ota1.cm_pm_deg` (deg) | at least 45 | 61.2 | 71.0 | 66.4 | 72.3 | 60.0 |
| `ota2.pm_deg` (deg) | at least 45 | 96.8 | 100.1 | 98.4 | 107.0 | 91.3 |
| `ota2.cm_pm_deg` (deg) | at least 45 | 68.5 | 75.5 | 72.4 | 75.8 | 68.2 |
| `summer.pm_deg` (deg) | at least 45 | 61.4 | 59.8 | 60.1 | 60.2 | 60.9 |
| `summer.cm_pm_deg` (deg) | at least 45 | 51.9 | 61.6 | 57.3 | 61.0 | 52.0 |
| `bias.pm_deg` (deg) | at least 45 | 63.5 | 67.6 | 66.0 | 59.3 | 69.6 |
| `bias.settle_us` (us) | at most 7.5 | 4.32 | 3.16 | 4.08 | 3.01 | 5.16 |
| `summer_wake.ycm_v` (V) | 0.8 to 1.0 | 0.901 | 0.899 | 0.900 | 0.900 | 0.900 |
| `summer_wake.ydiff_gain_err_pct` (%) | -2 to 2 | -0.19 | -0.24 | -0.19 | -0.17 | -0.23 |
| `quant.delay_ns` (ns) | at most 50 | 3.00 | 1.76 | 2.10 | 2.96 | 1.60 |
| `quant.thr0_err_mv` (mV) | -10 to 10 | 3.29 | 2.93 | 2.78 | 3.22 | 2.31 |
| `quant.thr6_err_mv` (mV) | -10 to 10 | -3.10 | -2.36 | -2.73 | -3.07 | -2.17 |
| `driver.crossing_v` (V) | at least 1.0 | 1.406 | 1.396 | 1.484 | 1.401 | 1.548 |
| `dac.dev_pct`, sigma of 30 seeds (%) | at most 0.07 | 0.0365 | 0.0338 | 0.0348 | 0.0417 | 0.0295 |

Margins that no row reads, from the same runs:

- The tail VDS - Vdsat of ota1, ota2 and ota_sum is 132, 110 and 66 mV at `ss_cold_rlow`, against 132, 110 and
  65 mV at `ss_cold`. The summer tail is the tightest in the macro at both slow corners.
- The driver crossing at `ff_hot_rhigh` is within 5 mV of the worst locked corner.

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
