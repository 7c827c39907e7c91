# dsm_comparator: input offset under mismatch

## Bench

`benches/comparator_offset.sp` drives `dsm_comparator` behind `dsm_clkgen` with the same phase loads, input network and DAC loads as the resolution bench. Each transient makes four decisions: +100 mV, a test input, -100 mV and a second test input. The test after the decision of 1 and the test after the decision of 0 are bisected separately over +-50 mV in ten transients. Then `dsm.post offset` checks the whole record and takes the midpoint of the gap between the largest input decided 0 and the smallest decided 1.

| Figure | Meaning |
|---|---|
| offset_after_one_mv | flip point after a decision of 1 |
| offset_after_zero_mv | flip point after a decision of 0 |
| offset_mv | mean of the two, the input (INP minus INN) above which the comparator decides 1 |
| hysteresis_mv | after a 0 less after a 1, positive where the comparator holds its last bit |
| resolution_mv | width of the wider final gap, 0.098 mV |

A run fails when a decision before a test is not the one applied, when a larger input was decided 0 than one decided 1, when every trial of one test gave the same bit (an offset beyond the bracket), and when a trial line is missing or garbled. One sample takes 3.8 minutes at tt on one thread, so 20 samples on three threads take about 30 minutes.

## Check of the bench

At tt without mismatch (b740901) the bench reads 0.000 mV with both flip points at +-0.049 mV. With 3 mV added to the differential input in a copy of the deck, it reads -2.979 mV, the applied value with the opposite sign to within the resolution.

## Spread

`make crossings` at 35d8f73 ran the bench at tt on the schematic netlists with 20 fixed-seed mismatch samples. The mean is 0.117 mV, the standard deviation 4.542 mV and the worst sample -11.084 mV. The hysteresis is 0.000 mV in every sample, so the two inverters after the regeneration nodes (see "dsm_comparator: decisions that followed the previous bit") leave no memory that the bisection can resolve. The crossings document lists every sample.

The plan's comparator budget is a resolution (1 mV resolved within 20 ns at ss_hot) and says nothing of offset. On a produced part an input of 1 mV can be decided either way, since the offset has a standard deviation of several mV. The loop takes the offset behind both integrators, and the real-number model takes this spread as its comparator offset.
