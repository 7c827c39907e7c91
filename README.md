# semtrimdeltasigma

A hard macro on SKY130 (`sky130A`, 1.8 V devices): the audio front end of a wearable auscultation chip. It is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator clocked at 6.4 MHz with an oversampling ratio of 128, for a 25 kHz band and 80 dB SNDR at -6 dBFS. Both integrators use current-mirror OTAs whose gain is raised by trimmed shunt current sources, with a class-AB output behind a capacitive level shifter and switched-capacitor common-mode feedback.

```
            INP/INN                                              DOUT
               |                                                   ^
        +------v-------+    x1    +--------------+   x2   +-------+------+
        | integrator 1 |--------->| integrator 2 |------->| comparator   |
        | Cs1, Ci1,    |          | Cs2, Cd2,    |        | latch, DAC   |
        | dsm_ota      |          | Ci2, dsm_ota |        | selects, FF  |
        +------^-------+          +------^-------+        +---+---+------+
               | DACP/DACN               | DACP/DACN          |   |
               +-------------------------+--------------------+   |
   VREFP/VREFN -> dsm_refdiv (VCMO, VCMI)       CLK -> dsm_clkgen (PH1, PH2, PH1D, PH2D)
   TRIM[3:0]   -> dsm_bias (VBN, VBSH) to both OTAs
```

## Status

This is the second cut, with every part of the specification built. Every analog block is transistors: the OTA, bias, reference divider, switch, clock generator and comparator are hand-wired xschem schematics, and the two integrators and the macro's top level are hand-written SPICE above them. The first OTA is drawn in Magic (`layout/dsm_ota.tcl`, see `doc/dsm_ota-layout.md`), DRC and LVS clean in its own configuration `signoff/dsm_ota.toml`, and every bench simulates its extracted layout. Magic extracts it for simulation with the parallel units of each device merged (`layout/extract.tcl`, see `doc/notes/dsm_ota-merged-extraction.md`), which gives the schematic's 49 transistors in place of 221 and the same figures. The real-number model (`model/`, see `doc/dsm_model.md`) takes its parameters from block simulations at each corner and carries the SNDR rows. The `modulator` bench runs the two half-scale records of the whole modulator and the model beside them at each corner. The sinc^3 decimator (`rtl/dsm_decimator.sv`, see `doc/dsm_decimator.md`) has a self-checking bench, a reset test and the stock OpenROAD flow on sky130hd. The datasheet is [`doc/datasheet.md`](doc/datasheet.md), with every row at each corner and its plots. Every open item stands in `signoff/pending` with its reason. The clean-clone CI at 758c8ae ended SIGNOFF PASS for both configurations, so the specification's rows and planted faults are signed off there; the crossings of supply, temperature and low resistors and capacitors outside the locked corners, and the CI's CPU budget, are still open in `signoff/pending`.

## Results

The figures below come from the clean-clone run of `bash .ci/run` at 758c8ae (the circuit of cefdbb0). That run ended SIGNOFF PASS for both `signoff/dsm.toml` and `signoff/dsm_ota.toml`. Every transistor bench simulates the extracted layout of the first OTA and the schematics of the other cells, and every whole-modulator record and both model benches run at trim code 11, the decks' code, which the trim picks at every locked corner. The SNDR rows come from the real-number model with each corner's block parameters, as the mean over eight noise seeds. Each figure is the worst over the five corners, and the margin is the distance to the limit. The full table, with each corner, is in `doc/datasheet.md`. The project's own open items (`crossings`, `loop_deck_time`) stand in `signoff/pending`.

| Row | Limit | Worst | Margin | Corner | Source | Status |
|---|---|---|---|---|---|---|
| First OTA DC gain after trim, worse of the two CMFB switch states | 50 dB min | 53.81 dB | 3.81 dB | ss_hot | extracted | met |
| First OTA unity-gain bandwidth after trim, worse state | 40 MHz min | 82.73 MHz | 42.7 MHz | ss_hot | extracted | met |
| First OTA phase margin after trim, worse state | 55 deg min | 58.35 deg | 3.35 deg | ff_cold | extracted | met |
| Trim yield, 20 mismatch samples, worse state | 0.95 min | 1.00 (codes 10 to 13) | 0.05 | tt | extracted | met |
| Unity-gain bandwidth, stretch | 55 MHz min | 82.73 MHz | 27.7 MHz | ss_hot | extracted | met (stretch) |
| Common-mode loop phase margin, 16 codes | 45 deg min | 80.04 deg | 35.0 deg | tt | extracted | met |
| Bias start-up, 1 us and 1 ms ramps | 10 us max | 0.17 us | 9.8 us | ss_cold | schematic | met |
| First integrator settling, worst step at DC inputs up to +-0.5 of full scale (u = +0.5 against v = -1) | 70 ns max | 66.07 ns | 3.93 ns | ss_hot | extracted | met |
| Density at +0.5 of full scale | 73.5 to 76.5 % | 75.00 % | 1.5 pp | all five | extracted | met |
| Density at -0.5 of full scale | 23.5 to 26.5 % | 25.39 % | 1.11 pp | ff_hot | extracted | met |
| Output CM error, end of each phase, +0.5 | 30 mV max | 8.46 mV (peak 83.3 mV; 122.7 mV at ff_hot) | 21.5 mV | ss_hot | extracted | met |
| Output CM error, end of each phase, -0.5 | 30 mV max | 8.76 mV (peak 47.3 mV; 31.32 mV at 4fe0e23) | 21.2 mV | ss_cold | extracted | met |
| Power, supply and reference | 1.8 mW max | 0.935 mW | 0.865 mW | tt | extracted | met |
| DC transfer, u = -0.75 to +0.75 | 1.5 pp max | 0.39 pp | 1.11 pp | tt | extracted | met |
| SNDR at -6 dBFS, model, mean of 8 seeds | 80 dB min | 81.16 dB (spread 0.74 to 1.42 dB) | 1.16 dB | ss_hot | model | met |
| Model against transistors, density | 2 pp max | 0.39 pp | 1.61 pp | ss_cold, ss_hot, ff_hot | model and extracted | met |
| Decimator bench failures | 0 | 0 | | | RTL | met |
| Decimator outputs unknown after reset | 0 | 0 | | | RTL | met |
| Decimator setup slack, slow and fast | 0 ns min | 61.30 ns | 61.30 ns | slow | routed | met |
| Decimator hold slack, slow and fast | 0 ns min | 0.095 ns | 0.095 ns | fast | routed | met |
| Decimator routing violations | 0 | 0 | | | routed | met |

Several met rows hold less than the margins of the plan ("dsm: plan of the audio delta-sigma modulator", section Margins): the settling at ss_hot (63 ns) and the model's SNDR (82 dB). The noise estimate reads 4.9e-10 to 5.7e-10 V^2 against the plan's 3.2e-10 V^2. In `signoff/dsm_ota.toml` DRC (KLayout and Magic), LVS and the phase margin on the extraction pass, and the drawn cell is 80.4 um x 130.1 um (10457 um^2). The planted layout slip (`tests/faults/ota_pair_drain_crossed.patch`) fails LVS, the planted fault that removes the bias start-up device fails the start-up row, Cs1 drawn as two units in place of six (`tests/faults/integrator1_cs1_two_units.patch`) takes the model's SNDR to 74.78 to 75.36 dB at the five corners, and the 16-bit decimator registers fail its bench, so every planted fault is caught.

### CI time

The clean-clone run at 758c8ae took 46.7 minutes of wall time on 8 cores and 248 CPU-minutes of user time (`times` at the end of `.ci/run`), and the one at c9535fd, which gave the same figures, 41.8 minutes and 227 CPU-minutes, against the cut of 120 minutes and the budget of 220 CPU-minutes, aiming at 180, so that CI also lands on 2 cores. The budget is missed (`loop_deck_time` in `signoff/pending`).

### Block budgets

The block benches hold the plan's budgets, which carry no row of the specification (`signoff sim signoff/dsm.toml BENCH --corner C` at af04a9e; the clock half of the loop decks and the integration window at bd3e52c; the comparator at every corner on the tree of 8301d97).

| Budget | Plan | Figure | Corner |
|---|---|---|---|
| Non-overlap gap | 1.5 ns at ff_cold, 3 ns at ss_hot at most | 1.56 ns, 2.90 ns (2.96 ns at ss_cold) | ff_cold, ss_hot |
| Bottom-plate delay | 0.5 to 1 ns | 0.52 to 0.99 ns | ff_cold to ss_hot |
| Integration window | 70 ns min | 70.9 ns in `clkgen`, 71.3 ns in `settle` | ss_cold |
| Switch on-resistance at 0.9 V | 1 kohm max at ss_cold | 920 ohm | ss_cold |
| Comparator, +-1 mV | resolves within 20 ns at ss_hot | 0.76 ns | ss_hot |

The comparator has 67 transistors (81 before): one isolation inverter per side into a NOR latch, the DAC selects as before, and one DOUT latch behind the SR latch (`doc/notes/dsm_comparator-fewer-transistors.md`). DOUT changes 1.41 ns (ff_cold) to 2.91 ns (ss_cold) after CLK falls, which are the decimator flow's input delays. A clock generator of 54 transistors held every budget but was withdrawn, because the settle step's 0.5 ns step cap took seven times the Newton iterations with it (`doc/notes/dsm_clkgen-fewer-transistors.md`). The comparator's input offset over the 20 fixed-seed mismatch samples at tt, in the model bench's search, is 10.5 mV at worst. The crossings of the specification's ranges are run outside CI by `make crossings` and recorded in `doc/crossings.md` with the commit they came from. They were last run at cefdbb0, on the extracted OTA; the start-up bench's window has changed since, and that bench alone was run again at the crossing it had missed (see `signoff/pending`).

The trim code is picked for each part once, at 1.8 V and 27 C, with 3 deg of guard band above the 55 deg phase margin, and then held at every corner. The trim reads the OTA with its CMFB switches held in phase 1 and again in phase 2, and each of its figures is the worse of the two switch states. Phase 2, when the refresh capacitors are off the NMOS output gates, is the worse state at every corner; the level shifter is the kit's smallest MIM capacitor so that the gate then takes only about 4 % of the mirror diode's swing (`doc/notes/dsm_ota-phase-margin-switch-states.md`). On the extracted OTA it is 11 for the tt, ss and ff processes, so 11 is the code of the whole-modulator decks (`spice/dsm_trim_code.sp`). The trim prints it as deck_code beside the code it picks, and stops with an error where the two differ in its unsampled run at a locked corner (`doc/notes/trim-deck-code-check.md`). The loop decks give phase 2 the short 75.0 ns clock half, take a 5 ns step cap and count 256 bits from cycle 96 on.

## Set-up and commands

`signoff` is a tool the project needs: it is the project's sign-off command and is installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages (apt and pip), builds every netlist from the schematics, runs the unit tests and `signoff run` on each configuration in `signoff/`; this is the test command |
| `bash .ci/run sim` | the same set-up, then the main job: the `modulator` bench at tt, both half-scale records of the whole modulator and the model beside them (`make sim`, about 15 minutes) |
| `make sim` | the main job alone, on a machine that is set up |
| `make build` | xschem netlists of the leaf cells into `build/` |
| `make layout` | runs `layout/dsm_ota.tcl` in Magic and writes `build/layout/dsm_ota.mag` and `.gds`, then `layout/extract.tcl`, which writes the simulation netlist `build/layout/dsm_ota.spice` with the parallel units of each device merged |
| `make test` | build, layout, unit tests and `signoff run`, as CI runs it after the installs |
| `signoff sim signoff/dsm.toml BENCH --corner tt` | one bench at one corner while designing; `tgate`, `clkgen` and `comparator` hold the plan's switch, timing and comparator budgets, and `comparator_offset` gives the comparator's input offset for the model; none carries a row |
| `make decimator` | the decimator's bench, reset test and OpenROAD flow (about 3 minutes) |
| `make tone` | outside CI: 4096 bits of the transistor modulator with a sine at tt (1 to 2 hours on one core) beside the model at tt; writes `doc/tone.md` |
| `python3 tools/datasheet.py build/signoff --label "..."` | after a whole run: the rows table and plots of `doc/datasheet.md` (needs matplotlib, `pip install -e '.[doc]'`) |
| `make crossings` | outside CI: each block's shortest bench at the five crossings of the specification's ranges, the trim at tt, ss and ff at both supply and both temperature limits, the trim's 20 mismatch samples at ss with low resistors and capacitors (1.62 V, 85 C), the CM loop at ff with high resistors and capacitors (1.98 V, -20 C) and the comparator offset's 20 samples at tt; writes `doc/crossings.md` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `dsm_ota`, `dsm_bias`, `dsm_refdiv`, `dsm_tgate`, `dsm_clkgen`, `dsm_comparator` |
| `layout/` | `dsm_ota.tcl`, the Magic script that draws the first OTA with the kit's device generators, and `extract.tcl`, which extracts it for simulation |
| `spice/` | the levels above them: `dsm_integrator1`, `dsm_integrator2`, `dsm_modulator`, and the nominal trim code |
| `benches/` | ngspice decks |
| `dsm/` | Python: measurements, bench post scripts, the trim procedure, the CM loop bench, the noise estimate, the model bench, the modulator bench and the decimator flow |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, each with its generator where it was generated; `tests/faults/` the planted faults |
| `signoff/` | the configurations (`dsm.toml`, and `dsm_ota.toml` for the drawn OTA), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which only `make crossings` runs |
| `doc/` | the datasheet and its plots, the design review table, the notes on design failures, the crossings, the model and decimator notes, the rendered schematics of `dsm_ota` and `dsm_bias`, and the OTA layout note with its picture |
| `model/` | the real-number SystemVerilog model and the top that runs it in Icarus |
| `rtl/`, `tb/`, `flow/` | the sinc^3 decimator, its bench and reset test, and its OpenROAD flow settings |
| `tone/` | the configuration that `make tone` runs, outside CI |
| `tools/` | `crossings.py`, which runs `make crossings` and writes its document; `tone.py`, which runs `make tone` and writes `doc/tone.md`; `datasheet.py`, which writes the rows table and the plots of `doc/datasheet.md` from a signoff run; `render_schematic.sh`, which prints a cell's schematic to `doc/` as PNG; `render_layout.py`, which generates `doc/dsm_ota_layout.png` from the built GDS (run with `$PYTHON_EXE`, which has the klayout module) |
