# Loop decks: clock half, time step and warm-up

The whole-modulator decks (`mod_pos`, `mod_neg` and `dc`, all through `benches/mod_common.inc`) and the `settle` deck now give CLK low, which is phase 2, the short 75.0 ns half of the 6.4 MHz clock (48 % duty, 1 ns edges, 50 ohm source), as the clock generator's bench does. Before, CLK was high for 75.0 ns, so phase 2 had the long 81.25 ns half and every loop figure was taken with about 6 ns more integration than the plan's Timing section allows.

The whole-modulator decks also run about twice as fast. They cap the time step at 5 ns instead of 1 ns, solve with KLU, and count 256 bits after a warm-up of 96 cycles instead of 128. Each record at ss_cold now takes about 4.3 minutes.

Every figure below is from the schematic netlists on the current OTA at trim code 12. "Old" is the deck at c6aca87 and "new" the deck at bd3e52c. Wall times are for one ngspice thread on a machine whose 8 cores were shared with other jobs (load average 3 to 7), so they vary by about 20 %.

## Clock half

The integration window that `settle` prints (delayed phase 2 rising to phase 2 falling, over the normal cycles before the step) now agrees with the one from the clock generator's bench. The difference of about 0.35 ns comes from the phase lines' loads, which differ between the two benches.

| Corner | `clkgen` window_ns | `settle` window_ns, old | `settle` window_ns, new | settle_ns, old | settle_ns, new |
|---|---|---|---|---|---|
| ss_cold | 70.94 | 77.56 | 71.30 | 75.65 | 75.59 |
| ss_hot | 71.01 | | 71.35 | | 50.41 |

The settling figure does not change because the step is timed from delayed phase 2 rising and the deck holds that phase open for 300 ns.

The settle post used to take the step time from a `--step-ns` argument in `signoff/dsm.toml`, which had to equal the deck's t_step plus 20 ns. It now takes the last phase 2 of the record as the step. The deck ends on the step cycle and holds its phase 2 open, so the step time is set in the deck alone. A record whose last phase 2 is not at least twice as long as the shortest normal one fails, as does a record with no normal phase before the step.

## Time step

We compared step settings on 48 cycles of `mod_pos` at ss_cold with the new clock. Each is measured against a 0.5 ns cap by the largest difference of OTA 1's output CM at the ends of all 96 phases. Before the clock starts, every run shown with a difference had x1 = +0.25. Where the start-up from the supply ramp resolved to x1 = -0.25 instead, the records cannot be compared phase by phase.

| Setting | Wall time | Time points | OTA 1 CM difference |
|---|---|---|---|
| 0.5 ns cap, KLU | 82.4 s | 23,516 | reference |
| 1 ns cap, Sparse (old setting) | 77.4 s | 14,715 | 0.37 mV |
| 3 ns cap, KLU | 43.1 s | 9,170 | 0.55 mV |
| 5 ns cap, Sparse | 50.0 s | 8,262 | 1.04 mV |
| 5 ns cap, KLU (new setting) | 36.5 s | 8,260 | 1.04 mV |
| 10 ns cap, Sparse | 50.0 s | 7,761 | 8.16 mV |
| 5 ns cap, KLU, `method=gear` | 61.6 s | 12,800 | 1.46 mV |
| 5 ns cap, KLU, `trtol=3` | 65.9 s | 12,259 | 0.54 mV |
| 5 ns cap, KLU, `trtol=10` | 34.8 s | 7,017 | bits differ from the 7th on |
| 5 ns cap, KLU, `chgtol=1e-13` | 30.1 s | 4,873 | start-up resolved to x1 = -0.25 |
| 5 ns cap, KLU, `reltol=2e-3` | 25.9 s | 5,987 | start-up resolved to x1 = -0.25 |
| 10 ns cap, KLU, `trtol=2` | 111.6 s | 14,095 | start-up resolved to x1 = -0.25 |

With the 5 ns cap, 130 of the 163 time points of a cycle fall within 12.5 ns of the two CLK edges, where the clock's breakpoints and the truncation error set the step. A larger cap therefore saves few points (156 a cycle at 10 ns), but it lets the SC CMFB's charge error build up and moves the CM by 8 mV. KLU gives the same waveforms as Sparse (within 0.05 mV) in about three quarters of the time. Gear takes more points than the trapezoidal rule. We kept the default tolerances, because `reltol=2e-3` lets Newton stop within 1.8 mV at 0.9 V, close to the 2 mV to which the decks must agree, and the looser `chgtol` and `trtol` change the start-up.

## Warm-up

The specification counts 256 bits. An ideal loop (the plan's difference equations) started from railed states shows how many cycles must come first. The table gives the worst error of the 256-bit density from (1 + u)/2 over a grid of 81 by 81 starting states for x1 and x2 within the rail.

| Rail (x1, x2) | u | From bit 0 | 64 | 80 | 96 | 128 |
|---|---|---|---|---|---|---|
| +-1.6 | +-0.5 | 1.56 pp | 1.17 pp | 0.39 pp | 0.39 pp | 0.39 pp |
| +-1.6 | +-0.75 | 1.56 pp | 1.56 pp | 1.17 pp | 0.78 pp | 0.78 pp |
| +-1.6 | -0.25, 0, +0.25 | 1.56 pp | 0.39 pp | 0.39 pp | 0.39 pp | 0.39 pp |
| +-2.0 | +-0.5 | 1.95 pp | 1.17 pp | 1.17 pp | 0.39 pp | 0.39 pp |
| +-2.0 | +-0.75 | 1.95 pp | 1.56 pp | 1.95 pp | 1.17 pp | 1.17 pp |
| +-2.0 | -0.25, 0, +0.25 | 1.56 pp | 0.78 pp | 0.78 pp | 0.39 pp | 0.39 pp |

A rail of +-2.0 of full scale is the differential swing at 1.98 V. From 96 cycles on the worst error is that of 128 cycles at every input. What remains is one to three bits, set by where the 256-bit window falls in the loop's pattern. This is not monotonic (at +-2.0, 104 and 112 cycles read 0.78 pp at +-0.5), so we checked 96 against 128 rather than picking the first cycle count that looks settled. `tests/test_warmup.py` repeats the check at +-2.0 for all seven inputs against `FIRST_BIT` in `dsm/post.py`.

The transistor loop starts far from the rails (x1 and x2 at +0.25 when the clock starts), and its CM is settled well before cycle 96. The largest end-of-phase CM error in each block of 16 cycles is flat from cycle 16 on in every record below. In the old `mod_pos` record at ss_cold, OTA 1 reads 28.8 to 29.2 mV and OTA 2 13.2 to 13.9 mV. In the new one they read 30.2 to 30.6 mV and 13.4 to 14.6 mV.

The deck's `warmup` parameter must equal `FIRST_BIT`. The post fails a record that does not hold exactly `FIRST_BIT` + 256 rising clock edges, so the two cannot drift apart.

## Old against new

| Bench | Corner | Deck | density_pct | cm_error_mv | cm_peak_mv | power_mw | Wall time |
|---|---|---|---|---|---|---|---|
| `mod_pos` | ss_cold | old | 75.00 | 29.19 | 42.06 | 0.3943 | 511 s |
| `mod_pos` | ss_cold | new clock, 1 ns cap, 384 cycles | 75.00 | 30.81 | 42.00 | 0.3945 | 452 s |
| `mod_pos` | ss_cold | new | 75.00 | 30.59 | 41.83 | 0.3946 | 254 s |
| `mod_neg` | ss_cold | old | 25.39 | 28.96 | 42.05 | 0.3943 | 536 s |
| `mod_neg` | ss_cold | new | 25.00 | 30.66 | 41.81 | 0.3946 | 258 s |
| `dc`, u = +0.75 | tt | old | 87.50 | 13.68 | 91.40 | 0.5381 | 530 s |
| `dc`, u = +0.75 | tt | new clock, 1 ns cap, KLU | 87.50 | 16.02 | 91.85 | 0.5381 | 358 s |
| `dc`, u = +0.75 | tt | new | 87.50 | 16.08 | 91.41 | 0.5381 | 306 s |

The middle rows run the new clock with the old 1 ns cap and separate the two changes. The `mod_pos` one runs the old 384 cycles and counts from bit 96 (from bit 128 it reads 74.61 %). The shorter phase 2 raises OTA 1's CM error by 1.6 mV at ss_cold and by 2.3 mV at tt and u = +0.75, and the new step moves it by 0.2 mV and 0.06 mV. The `dc` bench prints only density_error_pp (0 in all three), and its CM and power figures above were taken from its records with the same measures as `mod`. The old `mod_neg` record and both middle rows were run by ngspice on the decks that `signoff sim` generated, with u, the clock or the step edited. Every other row is a `signoff sim` run. The new `dc` run had a load average near 7 and the middle one near 4, so their wall times do not compare. The new deck takes 57,560 time points against 96,065.

## What is still open

- cm_pos and cm_neg now miss at ss_cold as well as at ff_hot (30.59 and 30.66 mV against 30 mV), because phase 2 is 6.25 ns shorter. The other corners have not been rerun with the new clock, and ff_hot, the worst of them, read 49.7 mV with the long phase 2. At tt and u = +0.75 the same change adds 2.3 mV.
- Old against new, the CM error moves by 1.40 mV (`mod_pos`), 1.70 mV (`mod_neg`) and 2.40 mV (`dc` at tt), so the last is outside 2 mV. The excess comes from the shorter phase 2 and not from the step, which moves it by 0.06 mV there.
- `mod_neg` moved by one bit (0.39 pp), which is the resolution of a 256-bit count, and `mod_pos` did not move.
- At 254 to 258 s for a record at ss_cold the decks meet the 5 minutes with little margin, and that is on the schematic. The drawn OTA's extracted capacitances will add time, so the figure must be taken again on it.
- The same decks take longer at tt, with the same number of time points: 299 s for `mod_pos` (75.00 %, 15.27 mV, 0.5430 mW) and 306 and 311 s for two runs of `dc` at u = +0.75, which gave the same figures. CI's main job, `make sim`, is this `mod_pos` run at tt.
- The `settle` deck keeps its 0.2 ns cap, because 0.1 % of the step must be resolved in time. It takes about 2.5 minutes a corner.
