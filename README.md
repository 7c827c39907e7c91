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

This is the first cut at the schematic level. The OTA, bias, reference divider, switch, clock generator and comparator exist as transistor schematics. The integrators, the whole modulator, the real-number model, the decimator and the layout of the first OTA are not built yet, so their rows stand in `signoff/pending` with the reason. Nothing here is signed off.

## Results

Every figure below comes from the schematic (xschem netlists with junction areas), from the run named beside it. Worst over the five corners of the specification unless stated.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| First OTA DC gain after trim | 50 dB min | 51.0 dB | ss_hot | `signoff run signoff/dsm.toml` at a5f0ca4 |
| First OTA unity-gain bandwidth after trim | 40 MHz min | 98.1 MHz | ss_hot | same run |
| First OTA phase margin after trim | 55 deg min | 59.1 deg | ff_cold | same run |
| Trim yield, 20 mismatch samples | 0.95 min | 1.00 (20 of 20) | tt | same run |
| Unity-gain bandwidth, stretch | 55 MHz min | 98.1 MHz | ss_hot | same run |
| Common-mode loop phase margin, 16 codes | 45 deg min | 89.7 deg (tt only) | tt, code 15 | `python3 -m dsm.cmloop` by hand at tt, codes 0, 11 and 15 |
| Bias start-up, 1 us and 1 ms ramps | 10 us max | 0 us | tt, ss_cold | `signoff sim signoff/dsm.toml startup` at 1ca5eea |
| Integrator settling, density, CM error, power, DC transfer | | not built | | `signoff/pending` |
| SNDR on the model, model agreement, decimator rows | | not built | | `signoff/pending` |

The trim code is picked for each part once, at 1.8 V and 27 C, with 3 deg of guard band above the 55 deg phase margin, and then held at every corner. It is 11 for the tt, ss and ff processes.

## Set-up and commands

`signoff` is a tool the project needs: it is the project's sign-off command and is installed on the machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `bash .ci/run` | installs the packages (apt and pip), builds every netlist from the schematics, runs the unit tests and `signoff run` on each configuration in `signoff/`; this is the test command |
| `make sim` | the main job, the whole modulator at tt (`signoff sim signoff/dsm.toml mod_pos --corner tt`); it fails until the `mod_pos` bench lands |
| `make build` | xschem netlists of the leaf cells into `build/` |
| `make test` | build, unit tests and `signoff run`, as CI runs it after the installs |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: `dsm_ota`, `dsm_bias`, `dsm_refdiv`, `dsm_tgate`, `dsm_clkgen`, `dsm_comparator` |
| `benches/` | ngspice decks |
| `dsm/` | Python: measurements, bench post scripts, the trim procedure and the CM loop bench |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, each with its generator where it was generated; `tests/faults/` the planted faults |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the notes on design failures |
| `tools/` | `spice2sch.py`, which draws a first label-connected schematic from a SPICE device list; the schematics are edited directly afterwards |
