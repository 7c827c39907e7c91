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

This is the second cut, with every part of the specification built. Every analog block is transistors: the OTA, bias, reference divider, switch, clock generator and comparator are hand-wired xschem schematics, and the two integrators and the macro's top level are hand-written SPICE above them. The first OTA is drawn in Magic (`layout/dsm_ota.tcl`, see `doc/dsm_ota-layout.md`), DRC and LVS clean in its own configuration `signoff/dsm_ota.toml`, and every bench of `signoff/dsm.toml` simulates its extracted layout. The real-number model (`model/`, see `doc/dsm_model.md`) takes its parameters from block simulations at each corner and carries the SNDR rows. The sinc^3 decimator (`rtl/dsm_decimator.sv`, see `doc/dsm_decimator.md`) has a self-checking bench, a reset test and the stock OpenROAD flow on sky130hd. The datasheet is [`doc/datasheet.md`](doc/datasheet.md), with every row at each corner and its plots. Every open item stands in `signoff/pending` with its reason. Nothing here is signed off.

## Results

The figures below come from the clean-clone run of `bash .ci/run` at 6a5c8f8 (`signoff/dsm.toml`; its spec checks took 60 minutes on 8 cores). Every bench of `signoff/dsm.toml` simulates the extracted layout of the first OTA and the schematics of the other cells; the SNDR rows come from the real-number model with each corner's block parameters. Each figure is the worst over the corners that the row names. The whole-modulator rows run at code 8 (see `loop_deck_code` in `signoff/pending`: with the 5 um refresh capacitors the trim now picks 11). The full table, with each corner, is in `doc/datasheet.md`.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| First OTA DC gain after trim | 50 dB min | 55.08 dB | ss_hot | extracted | met |
| First OTA unity-gain bandwidth after trim | 40 MHz min | 79.26 MHz | ss_hot | extracted | met |
| First OTA phase margin after trim | 55 deg min | 56.34 deg | ss_cold | extracted | met |
| Trim yield, 20 mismatch samples | 0.95 min | 1.00 | tt | extracted | met |
| Unity-gain bandwidth, stretch | 55 MHz min | 79.26 MHz | ss_hot | extracted | met |
| Common-mode loop phase margin, 16 codes | 45 deg min | 82.51 deg | ss_cold | extracted | met |
| Bias start-up, 1 us and 1 ms ramps | 10 us max | 0.23 us | ss_cold | schematic | met |
| First integrator settling, worst step | 70 ns max | 69.24 ns (59.79 ns at ss_hot, 49.40 ns at tt) | ss_cold | extracted | met |
| Density at +0.5 of full scale | 73.5 to 76.5 % | 74.61 % | ff_hot | extracted | met |
| Density at -0.5 of full scale | 23.5 to 26.5 % | 25.39 % | tt | extracted | met |
| Output CM error, end of each phase, +0.5 | 30 mV max | 23.68 mV | ss_cold | extracted | met |
| Output CM error, end of each phase, -0.5 | 30 mV max | 30.18 mV (14.83 mV at ss_hot, 12.69 mV at tt) | ss_cold | extracted | missed, pending |
| Power, supply and reference | 1.8 mW max | 0.738 mW | tt | extracted | met |
| DC transfer, u = -0.75 to +0.75 | 1.5 pp max | 0.39 pp | tt | extracted | met |
| SNDR at -6 dBFS, model | 80 dB min | 80.33 dB (80.68 dB at tt, 81.51 dB at ff_cold) | ss_hot | model | met |
| SNDR at -6 dBFS, stretch | 85 dB min | 80.33 dB | ss_hot | model | missed (stretch, gates nothing) |
| Model against transistors, density | 2 pp max | 0.39 pp | tt, ss_hot, ff | model and extracted | met |
| Decimator bench failures | 0 | 0 | | RTL | met |
| Decimator outputs unknown after reset | 0 | 0 | | RTL | met |
| Decimator setup slack, slow and fast | 0 ns min | 61.36 ns | slow | routed | met |
| Decimator hold slack, slow and fast | 0 ns min | 0.097 ns | fast | routed | met |
| Decimator routing violations | 0 | 0 | | routed | met |

The project's own aims beside the rows were met in the same run: the CM time constant of the `cmloop` bench is 13.4 to 15.8 ns at the five corners against the plan's 20 ns, and the gain after trim at ss_hot is 53.66 dB on the schematic (code 9, with VCMI still at 0.80 V; not rerun at 0.85 V) against the 53 dB that the plan asks for before drawing. The CM miss at ss_cold comes from the class-AB stage in phase 2 and is described, with the attempts, in `doc/notes/dsm_ota-output-cascode.md`. In `signoff/dsm_ota.toml` DRC (KLayout and Magic) and LVS pass, and the drawn cell is 80.4 um x 130.1 um (10457 um^2), the same with the 5 um refresh capacitors, whose column starts 10 um lower. The phase margin row there stays open because signoff judges it on the extracted layout only when the bias and reference divider of its bench are drawn too. The planted layout slip (`tests/faults/ota_pair_drain_crossed.patch`) fails LVS, the planted fault that removes the bias start-up device fails the start-up row, Cs1 drawn as two units in place of six (`tests/faults/integrator1_cs1_two_units.patch`) takes the model's SNDR to 74.75 to 75.29 dB at the five corners, and the 16-bit decimator registers give 6 failures of its bench, each in the CI run at 6a5c8f8, so every planted fault is caught.

The block benches hold the plan's budgets, which carry no row of the specification (`signoff sim signoff/dsm.toml BENCH --corner C` at af04a9e; the clock half of the loop decks and the integration window at bd3e52c).

| Budget | Plan | Figure | Corner |
|---|---|---|---|
| Non-overlap gap | 1.5 ns at ff_cold, 3 ns at ss_hot at most | 1.56 ns, 2.90 ns (2.96 ns at ss_cold) | ff_cold, ss_hot |
| Bottom-plate delay | 0.5 to 1 ns | 0.52 to 0.99 ns | ff_cold to ss_hot |
| Integration window | 70 ns min | 70.9 ns in `clkgen`, 71.3 ns in `settle` | ss_cold |
| Switch on-resistance at 0.9 V | 1 kohm max at ss_cold | 920 ohm | ss_cold |
| Comparator, +-1 mV | resolves within 20 ns at ss_hot | 0.76 ns | ss_hot |

The comparator's input offset over the 20 fixed-seed mismatch samples at tt has a standard deviation of 4.54 mV and a worst sample of -11.1 mV (`doc/crossings.md`). The crossings of the specification's ranges are run outside CI by `make crossings` and recorded in `doc/crossings.md` with the commit they came from. They were last run before the cascoded output stage, on the schematic.

The trim code is picked for each part once, at 1.8 V and 27 C, with 3 deg of guard band above the 55 deg phase margin, and then held at every corner. On the extracted OTA with the 2.5 um refresh capacitors it was 8 for the tt, ss and ff processes, so 8 is the code of the whole-modulator decks (`spice/dsm_trim_code.sp`), and the trim prints it as deck_code beside the code it picks. With the 5 um refresh capacitors the trim's hold is 1.56 Mohm and it picks 11; at 11 and ss_cold, single-corner runs read 69.55 ns of settling and 31.27 mV of CM error at -0.5, and the whole run at 11 is still to be made (`loop_deck_code` in `signoff/pending`). The loop decks give phase 2 the short 75.0 ns clock half, take a 5 ns step cap and count 256 bits from cycle 96 on. The CM search of the trim, CM-loop and noise decks halves a bracket of operating points instead of sweeping, which gives the same vcm within 1 uV and makes those decks 8 times faster. The clean-clone CI run at 6a5c8f8 ended SIGNOFF OPEN for both configurations and exit 0 in 116 minutes, against the 30-minute aim: 60 minutes of spec checks and 55 minutes of faults in `signoff/dsm.toml`, where the Cs1 fault reruns the model bench at five corners, two at a time. Since that run the model bench starts its simulations on idle cores (two model benches at once, as a fault reruns them, took 12.5 and 11.6 minutes at ss_cold and ss_hot with the same figures, against 19 to 26 minutes in that CI's fault) and the two configurations run side by side; no whole run has been made with them (`loop_deck_time` in `signoff/pending`).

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
| `make crossings` | outside CI: each block's shortest bench at the five crossings of the specification's ranges, the trim's 20 mismatch samples at ss with low resistors and capacitors (1.62 V, 85 C), the CM loop at ff with high resistors and capacitors (1.98 V, -20 C) and the comparator offset's 20 samples at tt; writes `doc/crossings.md` |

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
