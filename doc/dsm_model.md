# dsm_model

`model/dsm_model.sv` is a real-number SystemVerilog model of the modulator for Icarus (`iverilog -g2012`). It carries the loop of the plan with the finite gain, the settling, the comparator offset and the sampled noise of the transistor circuit, and it runs 2^17 bits in a few seconds. The model bench takes every block parameter from transistor simulations at its own corner, so the `sndr` row is judged on the worst corner's parameters, and the `modulator` bench runs the same model, with its own block simulations, beside the transistor records at +-0.5 of full scale for the `model_agreement` row.

## Ports and parameters

| Port | Direction | Function |
|---|---|---|
| `clk` | input | 6.4 MHz clock, high is phase 1 |
| `rst_n` | input | asynchronous reset, active low, clears both integrators |
| `dout` | output | 1 for v = +1, changes on `clk` falling and is read on `clk` rising, as DOUT is |

| Parameter | Unit | Source in the model bench |
|---|---|---|
| `INPUT_DC`, `INPUT_AMPLITUDE` | full scale | bench input (sine for the amplitude), 0 by default |
| `INPUT_FREQ_HZ` | Hz | bench input, 0 by default |
| `SEED` | | seed of the noise generator, 1 by default |
| `OTA_GAIN_DB` | dB | `dsm.trim` at the decks' code, at the corner |
| `INTEGRATOR1_GAIN` | V/V | final value of the settle step over u - v |
| `WINDOW_NS` | ns | shortest integration window of the settle bench |
| `KICK_POS`, `KICK_NEG` | share of the step | fit to the settle step of each polarity |
| `SLEW_POS_V_PER_US`, `SLEW_NEG_V_PER_US` | V/us, differential | same fit |
| `TAU_POS_NS`, `TAU_NEG_NS` | ns | same fit |
| `TAIL_POS`, `TAIL_NEG` | share of the travel | same fit |
| `TAIL_TAU_POS_NS`, `TAIL_TAU_NEG_NS` | ns | same fit |
| `OFFSET_MV` | mV, differential | largest of 20 mismatch samples of the comparator |
| `NOISE_V2` | V^2 | `dsm.noise`, in band, differential, referred to the input |

The block parameters (all but the inputs and the seed) have no usable default. Each defaults to a marker value, and a run that leaves one unset stops at time 0 with the name of every parameter that has no value. The model bench also refuses a parameter list that lacks a block parameter, names an unknown one or names one twice, before it starts Icarus. A testbench that only needs bits, such as the decimator's, passes a fixed set of its own.

`model/dsm_model_run.sv` wraps the model in a free-running clock with phase 2 on the 75.0 ns half and writes `BITS` output bits after `WARMUP` cycles to the file named by `+bits=`. Its parameters are set with `iverilog -P`. The run top prints every parameter it runs with, and the bench compares them with the values it asked for, because iverilog keeps the default of a `-P` value that it cannot read and still exits 0.

## Model

The states x1 and x2 are the differential outputs of the two integrators in volts, with full scale 1.0 V. On `clk` rising the comparator decides v = +1 when x2 is above the offset. On `clk` falling, which ends phase 1, the input is sampled with one draw of the noise and both integrators step through phase 2:

    x1[n+1] = p1 x1[n] + g1 (u[n] - v[n]) - e1[n]
    x2[n+1] = p2 x2[n] + b2 x1s[n] - c2 v[n] - e2[n]

The leaks p1 and p2 and the reduced gains b2 and c2 follow from the OTA gain and the capacitor ratios of the plan (Cs2, Cd2 and Ci2 at 2, 1 and 4 units, about 0.3 pF of input pair and wire on each summing node). g1 is taken from the transistor step, so a change of Cs1 or Ci1 reaches the model, and Cs1 in the load terms of the settling is g1 times the drawn Ci1 of 6 pF. The sampled noise is white with a variance of `NOISE_V2` times the OSR, which puts `NOISE_V2` in the band.

Each step settles in the window as follows:

- The output is first kicked the wrong way by `KICK` times the charge step, as the bottom plate of Cs1 moves.
- It then travels to its target with a single pole `TAU`, slewing at `SLEW` while the pole would ask for more.
- A share `TAIL` of the travel decays apart with `TAIL_TAU`. This is the recovery of the bias lines, which the kick reaches through the shunt and tail gates.

Only the charge still on Cs1 when phase 2 ends is lost, so e1 is the error left at `WINDOW_NS` times Cs1/(Cs1 + Ci1 + Cp). The rest of the error is already on Ci1 and is moved by the OTA in phase 1, where Cs2 samples x1 (x1s) after its own kick, with the pole scaled to the phase 1 load and the tail still decaying. Integrator 2 has no step of its own in the bench, so it takes the fitted pole, slew and tail of integrator 1, with its time constant scaled by its load and feedback factor and its kick from its capacitors.

## Step fit

`dsm/stepfit.py` reads the held integration phase of the settle bench (`benches/settle.sp`, u = +0.5 against v = -1 and its mirror) from delayed phase 2 rising:

1. The kick is the largest wrong-way excursion in the first 5 ns.
2. The time constant is the decay of the residue, less the tail, from the time the output first comes within 10 % of its step up to 50 ns. A residue that rings is timed by the envelope through its peaks above 0.2 % of the step, and one that does not by its decay from its largest value down to 0.2 %.
3. The tail is a single exponential fitted to the residue less that decay, from 50 ns on while it stays above 1e-5 of the step and at most to 100 ns. Smaller residues are the simulator's tolerance, so a tail that stays below 1e-5 for 5 ns is set to zero (its time constant then reads 1 ns).
4. Steps 2 and 3 are repeated three times, each with the other taken out. A tail that decays less than twice as slowly as the pole is the ring on arrival, not the bias lines, and is left with the pole. Taking it out made the two fits run away from each other at ss_cold with the decks at trim code 11, where the ring still decays in the tail window.
5. The slew rate is the one that brings the model within 10 % of the step when the transistors get there.
6. The tail's share is set by bisection within +-0.2 of the travel so that the model leaves the transistors' residue at the window end, the one point that the loop feels. Where step 4 found no tail, the tail takes the record's own decay over the last 10 ns before the window end. Where no share within that range meets the record, the step is kept as fitted, and the residue table shows the difference.

The transistor step rings once on arrival (about 5 % at tt), which a single pole cannot follow, so the model is matched on the arrival time, the decay and the tail rather than by least squares over the whole step. The bench prints the model's and the transistors' residue side by side from 10 ns to the window end. At tt the two agree within 0.001 % of the step from 60 ns on, and at ss_cold within 0.004 % from 70 ns on.

## Model bench

`python3 -m dsm.model` runs at its corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, four block simulations on one thread each, at most three at once. One always runs, and each further one starts only while the machine runs fewer ngspice processes than it has cores:

- the comparator offset of 20 mismatch samples (`dsm/offset.py`). The 20 comparators sit in one deck behind one clock generator, each with its own input and loads, and draw their own mismatch under one fixed seed. Four bisection trials halve a +-24 mV bracket to 3 mV. They run in one transient that stops after each trial, while the test inputs are gated off, and resumes with the next test levels, so the circuit is parsed and its operating point found once;
- the settle bench (`benches/settle.sp`), for the step fit, `INTEGRATOR1_GAIN` and `WINDOW_NS`;
- `dsm.noise` at the decks' trim code;
- `dsm.trim` at the decks' trim code, at the corner's supply and temperature.

It prints every parameter with its unit and source, the noise estimate with its breakdown, the step residue of the model and the transistors side by side, and `block_cpu_min`, the CPU time of the four simulations. It then runs the model with 2^17 bits and a -6 dBFS sine on bin 103 (5.03 kHz, near a fifth of the band) for each of eight fixed noise seeds (1 to 8), four Icarus runs at once. A seed takes 3 to 8 s of CPU time, depending on the machine's load. `sndr_db` is the mean of the eight figures and `sndr_spread_db` the largest less the smallest. The bench runs no whole-modulator record.

| Figure | Meaning |
|---|---|
| `sndr_db` | mean SNDR of the model at -6 dBFS over eight noise seeds, 2^17 bits each, 4-term Blackman-Harris window |
| `sndr_spread_db` | largest less smallest SNDR of the eight seeds |
| `noise_v2` | noise estimate from `.noise`, printed as an estimate |
| `kick_*`, `slew_*_v_per_us`, `tau_*_ns`, `tail_*`, `tail_tau_*_ns` | step fit of each polarity |
| `step_residue_*_pct`, `model_step_residue_*_pct` | residue at the window end, transistors and model |
| `offset_mv`, `offset_sigma_mv` | worst comparator offset and the spread of the 20 samples |
| `block_cpu_min` | CPU time of the block simulations |

### Noise estimate

The sampled terms of Cs1 never fall below 2kT/Cs1, where Cs1 is the settle step's gain times the drawn Ci1 of 6 pF, so the floor follows the capacitor as it is built. With Cs1 at 2 units in place of 6 the floor triples, as the circuit's kT/C does. The Cs2 term is divided by the same measured gain squared. The phase 2 network reads its own Cs1/Ci1, which is printed beside it as a check. Run alone, `python3 -m dsm.noise` has no settle step and takes that reading in its place.

### Use from another bench

`corner_parameters(corner, code)` runs the four block simulations of one corner, prints the parameters and returns them as a list, and `model_bits(folder, parameters, bits, **inputs)` runs the model with them. A bench that runs the model beside transistor records gets the corner from `environment()` and the code from `trim.deck_code()`:

    corner = model.environment()
    parameters = model.corner_parameters(corner, trim.deck_code())
    bits = model.model_bits(corner.folder / "model" / "pos", parameters, post.BITS, INPUT_DC=0.5)

`model_bits` refuses a list that lacks a block parameter, and the model stops on a parameter without a value, so every parameter of such a run comes from that corner's block simulations. `density_difference_pp` gives the larger density difference of two inputs. The simulations write under the corner's folder (`offset/`, `settle/`, `noise/`, `trim/`), and a failed one raises `ModelError`.

## Results

From `signoff sim signoff/dsm.toml model --corner C` with the decks at trim code 11 (tt at e5f9421, ss_cold at baea399, the same block code), on a machine shared with other simulations:

| Figure | tt | ss_cold |
|---|---|---|
| `sndr_db`, mean of 8 seeds | 80.95 dB | 81.18 dB |
| `sndr_spread_db` | 1.03 dB (80.31 to 81.34 dB) | 1.14 dB (80.75 to 81.90 dB) |
| `noise_v2` (estimate) | 5.97e-10 V^2, of which OTA 1 in band 4.01e-10 | 5.77e-10 V^2, of which OTA 1 in band 4.34e-10 |
| `gain_db` at code 11 | 57.42 dB | 56.47 dB |
| `window_ns` | 72.13 ns | 71.26 ns |
| Residue at the window end, rising and falling step, transistors against model | 0.0215 % against 0.0215 %, 0.0033 % against 0.0000 % | 0.0882 % against -0.0082 %, 0.0285 % against -0.0039 % |
| `offset_mv`, worst of 20, and sigma | -13.5 mV, 5.4 mV | -13.5 mV, 5.4 mV |
| `block_cpu_min` | 15.5 | 15.4 |
| Wall time | 9 minutes | 8.5 minutes |

With Cs1 drawn at 2 units (`tests/faults/integrator1_cs1_two_units.patch`, applied in a copy of the tree at e5f9421) the bench at tt read `integrator1_gain` = 0.083, `noise_v2` = 1.01e-9 V^2 and `sndr_db` = 75.13 dB (74.32 to 75.51 dB over the seeds), so the `sndr` row fails. Cs1 from the gain is then 0.498 pF, and the two sampled terms of Cs1 rose from 4.3e-11 and 1.52e-10 V^2 to 1.30e-10 and 4.69e-10 V^2, 3.0 and 3.1 times, as kT/C does.

In the clean-clone CI run at 8301d97, at trim code 11 with the merged extraction of the drawn OTA and the 67-transistor comparator:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `sndr_db` (model, mean of 8 seeds) | 80.92 dB | 81.23 dB | 80.79 dB | 81.30 dB | 80.91 dB |
| `sndr_spread_db` | 1.14 dB | 1.27 dB | 0.93 dB | 1.04 dB | 1.49 dB |
| `noise_v2` (estimate) | 5.97e-10 V^2 | 5.77e-10 V^2 | 6.58e-10 V^2 | 5.45e-10 V^2 | 6.32e-10 V^2 |
| `gain_db` at code 11 | 57.42 dB | 56.47 dB | 55.08 dB | 58.45 dB | 56.74 dB |
| `offset_mv`, worst of 20 | -10.5 mV | -10.5 mV | -10.5 mV | -13.5 mV | -12 mV |
| `block_cpu_min` | 8.7 | 16.7 | 16.0 | 17.4 | 11.6 |
| `density_diff_pp` (`modulator` bench) | 0.00 pp | 0.00 pp | 0.00 pp | 0.39 pp | 0.39 pp |

The runs below are from before the bench dropped the transistor records, with the SNDR of one seed.

In the clean-clone CI run at 6a5c8f8, with the 5 um refresh capacitors of OTA 1, two simulations at once:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| `sndr_db` (model) | 80.68 dB | 80.89 dB | 80.33 dB | 81.51 dB | 80.53 dB |
| `density_diff_pp` | 0.39 pp | 0 pp | 0.39 pp | 0.39 pp | 0.39 pp |
| `noise_v2` (estimate) | 6.22e-10 V^2 | 6.06e-10 V^2 | 6.84e-10 V^2 | 5.71e-10 V^2 | 6.53e-10 V^2 |
| `gain_db` at code 8 | 55.22 dB | 54.53 dB | 52.96 dB | 56.27 dB | 54.49 dB |
| `offset_mv`, worst of 20 | -15 mV | -13.5 mV | -16.5 mV | -15 mV | -18 mV |
| Wall time | 26 minutes | 26 minutes | 23 minutes | 28 minutes | 22 minutes |

The earlier runs below are from before that change.

From `signoff sim signoff/dsm.toml model --corner C` at 205ebde, with three simulations at once (`--jobs 3`) on a shared machine. At that commit the comparator offset still came from 20 separate runs of the comparator offset bench with a 200 ps step cap, one a sample, and the wall times include them. Both corners miss the `sndr` row on the noise estimate (see `doc/notes/model-sndr-noise-ss-cold.md`). Without its noise the model reads 85.1 dB at tt.

| Figure | tt | ss_cold |
|---|---|---|
| `sndr_db` (model) | 79.6 dB | 78.9 dB |
| `density_diff_pp` | 0.39 pp (74.61 % against 75.00 % at +0.5) | 0 pp |
| `noise_v2` (estimate) | 1.04e-9 V^2, of which OTA 1 in band 8.5e-10 | 1.05e-9 V^2, of which OTA 1 in band 9.1e-10 |
| `gain_db` at code 8 | 55.2 dB | 54.5 dB |
| `window_ns` | 72.4 ns | 71.3 ns |
| Residue at the window end, rising and falling step | 0.020 %, 0.0055 % | 0.079 %, 0.036 % |
| `offset_mv`, worst of 20 and sigma | -11.7 mV, 4.6 mV | -15.0 mV, 4.7 mV |
| Wall time | 21 minutes | 18 minutes |

With Cs1 drawn at 2 units (`tests/faults/integrator1_cs1_two_units.patch`) the bench at tt read `integrator1_gain` = 0.083, `noise_v2` = 1.38e-9 V^2 and `sndr_db` = 74.7 dB. That run was made before the parameter check above, with `WINDOW_NS` at its default of 72.4 ns against 72.405 ns measured.

## Limits of the model

- The transistor modulator has no device noise in transient, so the agreement figure compares densities without noise on one side. The noise itself is an estimate from `.noise` and is labelled so.
- The comparator's hysteresis and its offset after a 1 or a 0 are not modelled apart. The model takes the worst mean offset.
- Signal-dependent charge injection and the ringing on arrival are not modelled.
