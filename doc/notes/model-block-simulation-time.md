# Block simulations of the model bench over budget

The model bench's block simulations (trim at the decks' code, the settle step, the comparator offset and the noise estimate) must cost 3 CPU-minutes or less a corner. At 967e5e0 they cost 35 CPU-minutes at tt on this machine, under the load of the other simulations that share it (load average about 8 on 8 cores, which also slows each process). The settle step and the offset search took almost all of it.

## Causes

- The settle bench ran with a 0.2 ns step cap over all of its 5.5 us, 29,000 time points a polarity. Only the last phase 2 is measured, but the 2 us before the clock starts and the 20 warm-up cycles took the same fine step.
- The offset search ran one ngspice process for each of its four bisection trials. Each run parsed the 20 mismatch samples again and found the operating point again (dynamic gmin stepping fails on the latches and true gmin stepping takes over, about 2,400 iterations), then ran its four decisions.
- Both used the default sparse solver. On the 20 samples of the offset deck, the 1-trial run spent 119 s in factor and solve with it and 20 s with KLU, and the whole run took 310 s against 163 s.

## Fixes

- The offset search runs its four trials in one transient. The test pattern repeats every four clock cycles, and the transient stops after each trial while both test inputs are gated off. The run measures the decisions, moves each sample's brackets, alters the test sources and resumes. The circuit is parsed and the operating point found once, only the 20 decision nodes are saved, and KLU is used. The bench replays the bisection on the echoed decisions and fails where the run tested another level.
- The settle bench takes a 0.5 ns step cap and KLU.
- The noise runs keep the default solver, since KLU breaks `.noise`.

We tried and rejected a coarser settle step. With a 5 ns cap and the step set by the simulator's error control, settle_ns moved from 48.89 to 47.26 ns and window_ns by 0.3 ns at tt, because the warm-up then carries another state into the step. A 1 ns cap moved settle_ns by 0.11 ns. A source with a breakpoint every 0.2 ns over the measured cycle makes ngspice take about four points a breakpoint, which costs more than the cap it stands for. The 20 warm-up cycles stay, because the output common mode still moves by 0.1 mV a cycle at cycle 16.

## Figures

CPU time (user) on this machine, before with the block code of 967e5e0 (the settle step from `signoff sim signoff/dsm.toml settle`, the others run one after another through the bench's functions with the start-up file that signoff writes) and after from `signoff sim signoff/dsm.toml model --corner C` at e5f9421 (`block_cpu_min`, the settle step from the same deck run alone):

| Block | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| trim at code 11 | 6 s | 6 s | not run | |
| settle step | 1098 s | 516 s | 1050 s | 542 s |
| offset, 20 samples, 4 trials | 940 s | about 370 s | not run | about 340 s |
| noise estimate | 37 s | 37 s | not run | |
| all four | 35 CPU-minutes | 15.5 CPU-minutes | | 15.4 CPU-minutes |

The offset's share after is the bench's total less the other three. At ss_cold only the settle step was run before, and the bench at baea399 gave the total after.

| Figure | tt before | tt after | ss_cold before | ss_cold after |
|---|---|---|---|---|
| `settle` settle_ns | 48.889 ns | 48.830 ns | 69.551 ns | 69.537 ns |
| window_ns | 72.388 ns | 72.131 ns | 71.306 ns | 71.260 ns |
| residue at the window end, rising, falling | 0.0211 %, 0.0030 % | 0.0215 %, 0.0033 % | 0.0878 %, 0.0285 % | 0.0882 %, 0.0285 % |
| time points a polarity | 29,030 | 13,126 | 28,683 | 12,937 |
| worst offset of 20, sigma | -15.0 mV, 5.6 mV | -13.5 mV, 5.4 mV | not run | -13.5 mV, 5.4 mV |

The offsets of the 20 samples moved by 1.5 mV or less, half the 3 mV resolution of the search. The decisions taken near a sample's flip point change with the solver and the step cap, as they did when the cap went from 200 ps to 1 ns, so a bracket can end one step over. The window moved by 0.26 ns at tt, because the phase edges of the warm-up cycles are interpolated between points up to 0.5 ns apart.

The aim of 3 CPU-minutes a corner is not met. What is left is the settle step's 20 warm-up cycles at the 0.5 ns cap (about 60 % of its points) and the offset search's 16 decisions of 20 comparators (5,300 Newton iterations a trial, most of the time in loading the 2,300 devices).

The `settle` bench itself at tt (`signoff sim signoff/dsm.toml settle --corner tt` at fcd8fb0) read settle_ns = 48.83 ns and window_ns = 72.131 ns with 414 s of CPU time, against 48.889 ns, 72.388 ns and 1098 s at 967e5e0.
