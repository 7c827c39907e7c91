# dsm_ota: merged extraction for the loop benches

Every bench simulates the drawn first OTA from `build/layout/dsm_ota.spice`, which `make layout` writes with Magic (`layout/extract.tcl`) and which both configurations give as the `extracted` netlist of dsm_ota. Magic extracts the flattened layout as the sign-off extraction does (no resistance, every coupling capacitance) and merges the parallel units of each device (`ext2spice merge conservative`). The script then writes `mult` equal to `m` on each merged device, leaves out the six merged dummies whose four terminals are on one net, and sorts the coupling capacitors by their nets. The netlist has the schematic's 49 transistors and 10 MIM capacitors, against 221 transistors (28 of them shorted dummies) in the unit-by-unit extraction, and the same coupling capacitance (1062.5 fF in 302 capacitors, without the 27 that Magic prints as 0). `signoff extract signoff/dsm.toml dsm_ota` matches it to the schematic.

## What failed

With the unit-by-unit extraction a whole-modulator record evaluates 442 OTA transistors where the schematic has 98. The `mod_pos` record at tt did not finish within its 30 minutes in `signoff sim` on a machine with a load average of 7 to 9 (1736 s of user time when it was stopped). Run by ngspice alone on the same deck it took 2238 s of user time.

Magic lists the coupling capacitors in hash order, which differs between two runs on the same GDS. The order of the elements changes the rounding of every time point, and over a record that can turn a near-tie of the comparator, so the netlist must be the same from run to run.

## Junction areas

Magic's merge keeps the drain and source areas of one unit and multiplies them by `m`. Where the areas of a node are given to its first device, that either loses them or counts them many times over. With `merge conservative` alone, the flattened OTA's tail node got 23.49 um^2 of junction against 24.94 um^2 in the unit-by-unit netlist, dp and dn 9.92 against 11.02 um^2, and cn 4.35 against 4.06 um^2.

With `-d`, ext2spice shares the area of every node out over its devices by width. Summed over each node (area times `m`), the merged netlist then equals the unit-by-unit one on every node but these:

| Node | Unit by unit | Merged |
|---|---|---|
| ngp, ngn | 0.853 um^2, 9.94 um | 0.487 um^2, 5.68 um |
| VDD (PMOS) | 34.0 um^2 | 36.6 um^2 |
| VSS (NMOS) | 15.1 um^2 | 19.1 um^2 |

The unit-by-unit netlist gives the injection dummy gd1 (and gd2) the whole node area on its source and its own strip again on its drain. The four strips of ngp (two of gd1, one each of g1 and g2) hold 4 x 0.1218 um^2, which is the merged figure. The supply rows differ only in how much of the area went to the dummies that are left out, and their junctions sit at zero bias.

## m and mult

The kit's models take `mult` only in the mismatch term of the threshold, which is divided by sqrt(l*w*mult). The device inside each kit subcircuit never sees `m`. `tests/cases/merged_units.sp` compares nine units of a 5 um / 0.9 um nfet_01v8_lvt with one instance with `m=9 mult=9`, one with `m=9` alone and one with w = 45 um and nf = 9, at tt with 0.7 V on the gate and 0.9 V on the drain.

| Instance | Drain current | sigma of delvto, 400 seeds |
|---|---|---|
| Nine units | 341.119 uA | 2.536 mV each (0.845 mV / 3) |
| `m=9 mult=9` | 341.119 uA | 0.895 mV |
| `m=9` | 341.119 uA | 2.595 mV |
| w = 45 um, nf = 9 | 340.978 uA | 0.843 mV |

ngspice honours `m` on a kit instance, and without `mult` a merged device would keep a single unit's mismatch. The spread of 0.895 mV against 0.843 mV is within the sampling error of 400 seeds (about 3.5 %). The kit's width terms of the threshold make w = 45 um, nf = 9 differ from nine units by 0.04 %, so `m` and `mult` were chosen. The same deck with `MC_MM_SWITCH=1` and `.options seed=1` to `400` gave the spreads. `tests/test_merged_units.py` checks the currents.

## Figures

Unit by unit against merged, both at trim code 11, at tt unless the row names ss_cold. The `mod_pos` rows are ngspice runs of the deck that `signoff sim` wrote, the same deck with either netlist. These runs took the merged netlist before its capacitors were sorted (the same elements in Magic's order).

| Figure | Unit by unit | Merged |
|---|---|---|
| `mod_pos` density_pct | 75.00 | 75.00 |
| `mod_pos` cm_error_mv, OTA 1 | 6.879 | 6.835 |
| `mod_pos` cm_error_mv, OTA 2 | 3.734 | 3.710 |
| `mod_pos` cm_peak_mv | 44.80 | 44.74 |
| `mod_pos` power_mw | 0.72401 | 0.72400 |
| `mod_pos` at ss_cold: density_pct, power_mw | 75.00, 0.51002 | 75.00, 0.51001 |
| `mod_pos` at ss_cold: cm_error_mv, OTA 1 and 2 | 25.667, 2.725 | 25.697, 2.701 |
| `mod_pos` at ss_cold: cm_peak_mv | 69.20 | 69.32 |
| `trim` code, gain_db, ugbw_mhz, pm_deg | 11, 57.42, 86.92, 58.6 | 11, 57.42, 86.94, 58.6 |
| `trim`, 20 samples: code | 9 to 13 (sigma 1.17) | 10 to 13 (sigma 0.91) |
| `trim`, 20 samples: gain_db | 56.60 to 58.02 | 56.49 to 57.84 |
| `trim`, 20 samples: pm_deg | 58.35 to 59.71 | 58.00 to 59.54 |
| `trim`, 20 samples: meets | 1 | 1 |
| `settle` settle_ns (pos, neg), window_ns | 48.89 (48.89, 45.44), 72.39 | 48.87 (48.87, 45.40), 72.39 |

The ss_cold rows are from the same kind of runs, the merged one in `signoff sim`. The final netlist, with its capacitors sorted, gave density_pct = 75, cm_error_mv = 6.852 (OTA 1) and 3.657 (OTA 2), cm_peak_mv = 44.85 and power_mw = 0.72401 at tt in `signoff sim`. At tt the `mod_pos` bits agree up to bit 121 of the 256 counted, and at ss_cold up to cycle 84 of the warm-up. After that both records run the same pattern shifted by a few cycles, with 192 ones each. The loop resolves a near-tie differently, and any change of the time points can do that. The end-of-phase CM of either OTA differs by at most 0.16 mV over the 32 bits of a 48-cycle run where the bits agree. The samples of `trim` draw different numbers when the instance count changes, so they compare as spreads and not sample by sample.

## Run cost

User time of one ngspice process, both records run side by side on the machine above (load average 8), so each took more than twice what it takes alone.

| Record | Netlist | User time | Time points (accepted) | Newton iterations |
|---|---|---|---|---|
| `mod_pos`, tt | unit by unit | 2238 s | 75,091 (57,075) | 373,407 |
| `mod_pos`, tt | merged | 1332 s | 74,929 (57,029) | 373,247 |
| `mod_pos`, ss_cold | unit by unit | 1806 s | 76,663 (57,600) | 354,176 |
| `mod_pos`, ss_cold | merged, in `signoff sim` | 1064 s | 76,715 (57,630) | |
| `mod_pos`, tt | merged and sorted, in `signoff sim`, load falling from 8 to 0.4 | 896 s | 74,967 (57,049) | |

The merge takes 40 % of a record's time away with the same time points, at both corners. A `dc` record at tt and u = +0.75 in `signoff sim` on the merged netlist took 999 s of user time and printed wall_s = 1030.3 and time_points = 74529 (density_error_pp = 0). Scaled from the 12 to 13 minutes that the unit-by-unit record was said to take alone at tt, a merged record would take 7.1 to 7.7 minutes alone. That was not borne out here: the final merged deck, run by ngspice with no other simulation on the machine (load average under 1 for its first 9 minutes, then 5), had used 13.2 minutes of user time and not finished when it was stopped. The 7-minute record is not reached by the merge alone. In `signoff sim` with one core, `trim` at tt with its 20 samples took 291 s against 1084 s (run one after the other), and `settle` at tt 586 s against 1113 s (side by side).

## Not taken

Each was run on 48 cycles of the merged `mod_pos` deck at tt (16 of warm-up, 32 counted), against the same deck with the present options. The figures are over the 32 counted bits.

| Setting | Newton iterations | User time | Bits | cm_error_mv, OTA 1 and 2 | power_mw |
|---|---|---|---|---|---|
| present options | 52,179 | 151 to 179 s | reference | 5.572, 2.558 | 0.72413 |
| `bypass=1` | 53,015 | 128 s (25 % less) | same | 6.051, 3.711 | 0.72384 |
| `abstol=1e-10` | 51,019 | 164 s | same | 5.775, 2.555 | 0.72402 |
| `vntol=1e-5` | 51,613 | 169 s | same | 5.559, 2.556 | 0.72417 |
| `itl4=30` | 52,179 | 151 s (the same time points) | same | 5.572, 2.558 | 0.72413 |
| no coupling capacitors in the OTA | 52,511 | 167 s against 179 s | same | 5.602, 1.527 | 0.72315 |

Only the present options and the run without coupling capacitors were timed side by side. The other times come from runs one after the other, and the same deck took 151 to 179 s in three runs, so only the iterations compare exactly.

- Device bypass skips a device whose terminal voltages moved less than reltol of their size (about 1 mV here), which moves the CM error of OTA 2 by 1.2 mV.
- `abstol` and `vntol` barely change the iterations, so the Newton loop is not held by them. `itl4` changes nothing, because no time point is rejected for want of convergence. The 18,000 rejected points of a record are rejected by the truncation error, which `trtol` sets (see the loop decks' note on step and clock).
- The coupling capacitors of the two OTAs (658 in that run) cost about 6 % of a record, so a capacitance threshold could gain at most that.
- The warm-up stays at 96 cycles. No count from 32 to 95 reaches the worst error of 128 cycles at all seven inputs of the ideal loop started from railed states (`tests/test_warmup.py`), so the CM settling does not set the limit. In the merged record at tt the largest end-of-phase CM error in each block of 16 cycles is flat from cycle 16 on (OTA 1 5.6 to 6.8 mV, OTA 2 1.6 to 3.9 mV).
