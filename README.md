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

This is the first cut at the schematic level. Every analog block is transistors: the OTA, bias, reference divider, switch, clock generator and comparator are xschem schematics, and the two integrators and the macro's top level are hand-written SPICE above them. The whole modulator runs from a supply ramp at every corner and meets every built row at tt. The first OTA is drawn in Magic (`layout/dsm_ota.tcl`, see `doc/dsm_ota-layout.md`) and has its own configuration, `signoff/dsm_ota.toml`. The whole-modulator benches still run its schematic. The real-number model and the decimator are not built yet, so their rows stand in `signoff/pending` with the reason, as does every figure not met yet. Nothing here is signed off.

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads) in one run, `signoff run signoff/dsm.toml` at af04a9e (27 minutes on 8 cores); the clean-clone CI run of `bash .ci/run` at 038c206 gave the same figures and ended SIGNOFF OPEN in 23 minutes. Each is the worst over the corners that the row names. The whole-modulator rows run at the nominal trim code 12.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| First OTA DC gain after trim | 50 dB min | 52.1 dB | ss_hot | met |
| First OTA unity-gain bandwidth after trim | 40 MHz min | 90.3 MHz | ss_hot | met |
| First OTA phase margin after trim | 55 deg min | 58.4 deg | ff_cold | met |
| Trim yield, 20 mismatch samples | 0.95 min | 1.00 (20 of 20) | tt | met |
| Unity-gain bandwidth, stretch | 55 MHz min | 90.3 MHz | ss_hot | met |
| Common-mode loop phase margin, 16 codes | 45 deg min | 87.3 deg | ss_cold | met |
| Bias start-up, 1 us and 1 ms ramps | 10 us max | 0.23 us | ss_cold | met |
| First integrator settling, worst step | 70 ns max | 75.6 ns (50.4 ns at ss_hot, 47.5 ns at tt) | ss_cold | missed, pending |
| Density at +0.5 of full scale | 73.5 to 76.5 % | 75.0 % | every corner | met |
| Density at -0.5 of full scale | 23.5 to 26.5 % | 25.4 % | ss_cold | met |
| Output CM error, end of each phase, +0.5 | 30 mV max | 49.7 mV (14.2 mV at tt) | ff_hot | missed, pending |
| Output CM error, end of each phase, -0.5 | 30 mV max | 49.6 mV (13.6 mV at tt) | ff_hot | missed, pending |
| Power, supply and reference | 1.8 mW max | 0.543 mW | tt | met |
| DC transfer, u = -0.75 to +0.75 | 1.5 pp max | 0 pp at all five inputs | tt | met |
| SNDR on the model, model agreement, decimator rows | | not built | | pending |

The CM and settling misses, their causes and three recorded attempts are in `doc/notes/dsm_ota-corner-cm-and-settling.md`. The planted fault that removes the bias start-up device fails the start-up row, as it must.

The block benches hold the plan's budgets, which carry no row of the specification (`signoff sim signoff/dsm.toml BENCH --corner C` at af04a9e).

| Budget | Plan | Figure | Corner |
|---|---|---|---|
| Non-overlap gap | 1.5 ns at ff_cold, 3 ns at ss_hot at most | 1.56 ns, 2.90 ns (2.96 ns at ss_cold) | ff_cold, ss_hot |
| Bottom-plate delay | 0.5 to 1 ns | 0.52 to 0.99 ns | ff_cold to ss_hot |
| Integration window | 70 ns min | 70.9 ns | ss_cold |
| Switch on-resistance at 0.9 V | 1 kohm max at ss_cold | 920 ohm | ss_cold |
| Comparator, +-1 mV | resolves within 20 ns at ss_hot | 0.76 ns | ss_hot |

The trim code is picked for each part once, at 1.8 V and 27 C, with 3 deg of guard band above the 55 deg phase margin, and then held at every corner. It is 12 for the tt, ss and ff processes (`signoff sim signoff/dsm.toml trim` at tt, ss_hot and ff_cold, 6ca8f07), so 12 is the nominal code of the whole-modulator decks.

## Set-up and commands

`signoff` is a tool the project needs: it is the project's sign-off command and is installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages (apt and pip), builds every netlist from the schematics, runs the unit tests and `signoff run` on each configuration in `signoff/`; this is the test command |
| `bash .ci/run sim` | the same set-up, then the main job: the whole modulator at +0.5 of full scale at tt (`make sim`, about 9 minutes) |
| `make sim` | the main job alone, on a machine that is set up |
| `make build` | xschem netlists of the leaf cells into `build/` |
| `make layout` | runs `layout/dsm_ota.tcl` in Magic and writes `build/layout/dsm_ota.mag` and `.gds` |
| `make test` | build, layout, unit tests and `signoff run`, as CI runs it after the installs |
| `signoff sim signoff/dsm.toml BENCH --corner tt` | one bench at one corner while designing; `tgate`, `clkgen` and `comparator` hold the plan's switch, timing and comparator budgets, and `comparator_offset` gives the comparator's input offset for the model; none carries a row |
| `make crossings` | outside CI: each block's shortest bench at the five crossings of the specification's ranges, the trim's 20 mismatch samples at ss with low resistors and capacitors (1.62 V, 85 C), the CM loop at ff with high resistors and capacitors (1.98 V, -20 C) and the comparator offset's 20 samples at tt; writes `doc/crossings.md` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `dsm_ota`, `dsm_bias`, `dsm_refdiv`, `dsm_tgate`, `dsm_clkgen`, `dsm_comparator` |
| `layout/` | `dsm_ota.tcl`, the Magic script that draws the first OTA with the kit's device generators |
| `spice/` | the levels above them: `dsm_integrator1`, `dsm_integrator2`, `dsm_modulator`, and the nominal trim code |
| `benches/` | ngspice decks |
| `dsm/` | Python: measurements, bench post scripts, the trim procedure and the CM loop bench |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, each with its generator where it was generated; `tests/faults/` the planted faults |
| `signoff/` | the configurations (`dsm.toml`, and `dsm_ota.toml` for the drawn OTA), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which only `make crossings` runs |
| `doc/` | the design review table, the notes on design failures, the crossings, the rendered schematic of `dsm_ota`, and the OTA layout note with its picture |
| `tools/` | `crossings.py`, which runs `make crossings` and writes its document; `spice2sch.py`, which drew the first label-connected schematics of the leaves other than `dsm_ota`; `render_schematic.sh`, which prints a cell's schematic to `doc/` as PNG; `render_layout.py`, which generates `doc/dsm_ota_layout.png` from the built GDS (run with `$PYTHON_EXE`, which has the klayout module) |
