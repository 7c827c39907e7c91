Design review
=============

The table carries every finding of the plan's design review, of the second review of the plan and
of the review of the first transistor-level cut, each with the test or run that covers it in this
project. Findings 1 to 13 come from the design review of the plan, R1 to R5 from the second
review, F1 to F15 from the review of the first cut (c6aca87) and of the plan revised after it,
G1 to G21 from the review of the built modulator (0f37376) and of the plan revised after it,
and S1 and S2 from later findings on the built macro.
The G rows that this table does not list yet stand open.
Where the covering part is not built yet, or a run still misses, the row says so and the item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - 1
     - Integrator 1 at the worst step (u = +0.5 sampled, v = -1) is kicked the wrong way and
       travels 0.53 V, so a 370 uS OTA settles in 80 to 89 ns.
     - high
     - The OTA is sized for the kick, with a 90 uA tail and 90 to 124 MHz at 1 pF after trim.
       The step settles in 31 to 50 ns at four corners, but ss_cold reads 75.6 ns because of
       a slow tail from the bias lines, and stands open in ``signoff/pending``.
     - ``settle`` runs exactly this step and its mirror at every corner, timed from delayed
       phase 2 rising. The model bench fits its kick, slew, pole and tail to the same step at
       every corner, and its ``sndr`` row runs on those parameters.
   * - 2
     - In the same step the rising output is sourced by its PMOS mirror alone, while the NMOS of
       the other side pulls down without bound.
     - high
     - Sourcing comes from Gm and a 90 uA tail. The NMOS gate is driven through a level-shift
       capacitor, so a diode node pinned at VDD can raise it only by the capacitive division
       (0.23 V at tt in a probe of the +0.5 deck), not without bound.
     - ``settle`` prints both polarities (settle_pos_ns, settle_neg_ns). ``mod_pos`` and
       ``mod_neg`` record OTA 1's output CM through phase 2 at every corner.
   * - 3
     - After a large phase-2 step the class-AB stage throws the output CM down and the CMFB
       recovers slowly, so cm_pos and cm_neg fail.
     - high
     - The CM sense capacitors are twice the level-shift capacitor, and VBSH and VBN carry 2 pF
       of decoupling each, because the diode node that reaches VDD kicks VBSH through the shunt
       gates (see the note on the OTA CM error). This meets cm_pos and cm_neg at four corners,
       but ff_hot reads 49.7 mV because of charge injection into the NMOS gates, and the CM
       time constant (28.6 to 38.1 ns) still exceeds the plan's 20 ns. Both stand open in
       ``signoff/pending``.
     - ``cmloop`` (phase margin over the 16 codes, CM time constant); ``mod_pos`` and
       ``mod_neg`` cm_error_mv and cm_peak_mv at every corner.
   * - 4
     - The plan and the locked corners disagreed on VREFP and VREFN, so the densities read
       77.8 % and 22.2 %.
     - high
     - Every deck derives its input and DAC levels from ``{vrefp}`` and ``{vrefn}``.
     - ``mod_pos`` and ``mod_neg`` print u_applied.
   * - 5
     - Open-loop AC benches under mismatch rail their outputs on the pair offset.
     - high
     - The differential DC loop is closed below 1 mHz through 1 GH bench inductors, and the
       CMFB node is set by a DC search.
     - ``trim`` at 20 samples prints out_diff_mv for each.
   * - 6
     - The locked rows read ``cmloop.pm_deg`` and ``settle.settle_ns`` while the plan put both
       under ``trim``.
     - high
     - Benches ``cmloop`` and ``settle`` exist under those names.
     - ``signoff run signoff/dsm.toml`` judges both rows at the five corners.
   * - 7
     - Phase 2 at ss_hot leaves 68.5 ns of integration window.
     - medium
     - Non-overlap gap and bottom-plate delay are held to the plan's budgets in ``dsm_clkgen``.
     - ``settle`` prints window_ns at every corner.
   * - 8
     - A start-up time taken after the ramp is negative for a good bias.
     - medium
     - Time runs from VDD at 90 % to the bias current last rising through 90 % of its final
       value, the worse of a 1 us and a 1 ms ramp.
     - ``startup`` at every corner, and the planted fault that removes the start-up device.
   * - 9
     - A 4096-bit transistor tone takes 20 minutes to 2 hours and reads below 80 dB in a few
       percent of starts even when ideal.
     - medium
     - The tt function row is the DC transfer at five inputs. The long tone is a make target.
     - ``dc`` at tt. ``make tone`` runs 4096 bits at tt outside CI and records them in
       doc/tone.md.
   * - 10
     - Bits counted from the supply ramp bias the density.
     - medium
     - Bits are counted from cycle 128 on.
     - ``mod_pos``, ``mod_neg`` and ``dc``, through ``dsm.post`` and its tests.
   * - 11
     - The lvt pair's flicker noise at 10 um^2 a device exceeds the OTA allowance.
     - medium
     - Each pair device is 40.5 um^2 (W = 45 um, L = 0.9 um).
     - The model bench's noise_v2 from .noise, whose in-band term carries the OTA's flicker
       noise with its breakdown by block.
   * - 12
     - The 16-bit decimator output wraps on a positive overload.
     - medium
     - 17-bit registers with a saturated 16-bit output (``rtl/dsm_decimator.sv``).
     - ``decimator_bench`` runs 300 ones then 300 zeros, which must reach +32767 and -32768
       with no sign flip; the planted fault with 16-bit registers fails it with 6 failures.
   * - 13
     - Regular-vt transmission gates at ss_cold are near cut-off at 0.9 V.
     - medium
     - ``dsm_tgate`` is an lvt NMOS and lvt PMOS pair.
     - ``settle`` at ss_cold.
   * - R1
     - Trim repeated at every temperature and supply lets each corner pick its own code, with
       no guard band, while a produced part holds one code.
     - high
     - The trim runs once for each process and mismatch sample at 1.8 V and 27 C, with a 3 deg
       guard band on phase margin, and that code is held at the corner's supply and
       temperature for gain, bandwidth and phase margin.
     - ``trim`` at the five corners and 20 samples.
   * - R2
     - The AC bench's inductors set the OTA input common mode to 0.9 V instead of VCMI.
     - high
     - The DC loop about VCMI is a bench behavioural source that feeds back the output
       difference around VCMI. The guard on the input CM that the trim once printed read a node
       that this loop forces to VCMI, so it could not fail and was dropped (F9).
     - ``trim`` prints out_diff_mv for every run.
   * - R3
     - The start-up row passes a bias that never starts, because it never checks the final
       current.
     - high
     - ``startup`` fails unless the final current after each ramp lies within 2.5 to 15 uA for
       the 6.7 uA tail unit (5.1 to 10.3 uA over the corners and crossings).
     - ``startup`` prints i_final_1us_ua and i_final_1ms_ua at every corner.
   * - R4
     - The modulator decks run at the smallest code over the corners, not at the code that a
       part is trimmed to, which hides CM and settling trouble at high codes.
     - medium
     - The trim picks code 12 for the tt, ss and ff processes alike, and the settle and
       modulator decks use that code, written once as a design constant. A per-part code under
       mismatch is not run in the modulator decks.
     - ``trim`` prints the code per corner; ``settle``, ``mod_pos``, ``mod_neg`` and ``dc`` run
       at code 12.
   * - R5
     - No clock edge is defined for DOUT, so the decimator may lose hold time.
     - medium
     - The DOUT flip-flop in ``dsm_comparator`` launches when delayed phase 1 falls, that is
       just after CLK falls, and the decimator captures on CLK rising. The flow script must take its
       input delays from the simulated DOUT delay. The SDC takes 2.836 ns (ss_hot) and
       1.481 ns (ff_cold) after CLK falling from ``comparator`` at 48785f9.
     - ``decimator_flow``: hold slack 0.097 ns at the fast corner, setup slack 61.36 ns at the
       slow corner, with a 5 % derate (``signoff sim`` at 1f14bca).
   * - F1
     - The PMOS output copies its diode, so each output stands at (1-k) of the half-tail and the
       CM time constant reads 28.6 to 38.1 ns against 20 ns.
     - high
     - Output current sources m5p and m5n on VBSH carry k of the half-tail, so the standing
       current no longer falls with (1-k). They are 8 um long to keep the gain, and the replica
       gains m5r so that vbnr still matches the NMOS output gate.
       That alone left 21.1 to 24.2 ns on the schematic (10a2ba1). The NMOS output devices then
       went to L = 1 under lvt cascodes (F2), which makes their gates light enough for the CM
       loop.
     - ``cmloop`` cm_settle_ns at every corner and code: 13.2 to 15.6 ns at the five corners, met on the extracted OTA in
       the clean-clone CI run at ddb5058.
   * - F2
     - At ff_hot the output CM sits about 40 mV high at the end of every phase 2, from the NMOS
       gate refresh switches, so cm_pos and cm_neg read 49.7 mV.
     - high
     - One lvt dummy on each NMOS gate, clocked by PH1B, and CM sense capacitors of 5 um. The
       AC bench's nonsense with the dummies came from its 1 Gohm gate hold (F4), not from the
       circuit. The replica was drawn in other finger widths than the devices it copies, a
       static gap of -21 to +13 mV between corners, and is now a third of one output in the
       output stage's own units (within 1 mV). The class-AB throw in phase 2 was cut by a light
       NMOS gate: m4 at L = 1 under lvt cascodes at VCMO. On the extracted OTA at ddb5058
       cm_pos reads 21.5 mV (ss_cold) and cm_neg 33.1 mV (ss_cold), with 12.4 to 18.7 mV at the
       other corners. The attempts are in the note on the replica units and the cascoded output.
     - ``mod_pos`` and ``mod_neg`` cm_error_mv at every corner; cm_neg stands in
       ``signoff/pending``.
   * - F3
     - Integrator 1 settles to 0.1 % at 75.6 ns at ss_cold.
     - high
     - VBSH and VBN now move by a few mV in the step, so the slow tail came from elsewhere: the
       tail node stood at 70 mV at ss_cold, so VCMI moves to 0.80 V (later 0.85 V). The
       level-shift capacitors grow to 3.5 um so that the falling output is sunk hard enough
       (66.9 ns at ss_cold on the schematic, a502fe8). On the extracted OTA of 77545fc the step
       took 80.1 ns. The light NMOS gate of F2 lets the level shifter drive the falling side
       harder: 55.9 ns at ss_cold on the schematic and 68.0 ns on the extracted OTA at code 8
       (34.2 to 59.6 ns at the other corners), met but short of the 63 ns aim.
     - ``settle`` at every corner.
   * - F4
     - The AC bench holds the NMOS gates through 1 Gohm, so its in-band gain is not the
       circuit's.
     - medium
     - The hold is 1/(fclk Cr) with both refresh capacitors of a gate (1.56 Mohm with the
       5 um refresh capacitors, 6.25 Mohm before), and the trim prints gain_25k_db beside gain_db. With the hold the dummies no longer upset the
       AC response.
     - ``trim`` at every corner; ``tests/test_trim.py`` checks the hold in the deck.
   * - F5
     - The gain after trim is 52.1 dB at ss_hot with one code of margin, and extraction lowers
       the code.
     - medium
     - The output sources of F1 and the larger level shifter of F3 first cost gain (50.85 dB
       at ss_hot, code 11, schematic, a502fe8), and the first layout held only 50.03 dB. The
       cascodes on the NMOS outputs (F2) cut the output conductance by nearly half: 53.66 dB
       at ss_hot at code 9 on the schematic with VCMI at 0.80 V, and 52.96 dB at code 8 on the extracted OTA,
       with one guard ring per array and the mirror-node wiring down to 34 and 37 fF.
     - ``trim`` on the extracted OTA at every corner in ``signoff/dsm.toml``.
   * - F6
     - Each whole-modulator run takes 10 to 12 minutes.
     - medium
     - A 5 ns step cap with KLU and a 96-cycle warm-up, checked against the slow decks at
       ss_cold and tt (note on the loop decks' step and clock).
     - Wall time of each deck in that note; CI's wall time in the README.
   * - F7
     - The leaf schematics have no wires.
     - medium
     - All six leaves are drawn with wires in signal-flow order (doc/dsm_ota_schematic.png,
       doc/dsm_bias_schematic.png), and the converter has left the project. netgen matches the
       netlist of each redrawn leaf with the one before it, with equal device properties, so no
       figure moved.
     - ``make build`` netlists them; LVS of the drawn OTA against its schematic.
   * - F8
     - At ss with low resistors and capacitors, 1.62 V and 85 C, the trim yield is at its limit.
     - high
     - At 84ff2ec (schematic, code 11, before the cascodes) the crossing read 49.66 dB and a
       trim yield of 0.25 (5 of 20 samples, 49.00 dB lowest). The cascodes of F2 raised the gain
       at ss_hot by 2.9 dB on the extracted OTA, but the crossings have not been rerun on it,
       so the item stands in ``signoff/pending``.
     - ``make crossings``, recorded in doc/crossings.md.
   * - F9
     - The trim's input-CM guard reads a node that the bench forces to VCMI.
     - low
     - The guard is dropped.
     - ``tests/test_trim.py``.
   * - F10
     - The trim reads the diode currents by device path, which an extracted netlist lacks.
     - high
     - The trim compares each diode node with the replica diode node rt, so it reads only nets.
       A diode with 0.1 V less gate drive than the replica counts as off.
     - ``tests/test_trim.py`` (one diode off on either side); ``trim`` on the extracted OTA.
   * - F11
     - Every loop deck runs code 12 whatever the trim picks.
     - high
     - The trim prints deck_code beside code. The decks hold code 8, which tt, ss and ff pick on
       the extracted layout at ddb5058. The schematic picks code 9.
     - ``trim`` at every corner on the extracted OTA.
   * - F12
     - The model's settling cannot see the bias-line kick.
     - high
     - The model takes its kick, slew, pole and bias-line tail from a fit to the transistor
       step of integrator 1 (``settle``'s circuit) at the same corner, not from an AC bandwidth.
       Its noise integrates each held phase's output over the whole bandwidth and divides by
       the OSR; flicker and the refresh are integrated over the band.
     - The model bench prints the model's and the transistors' step residue side by side at
       every corner (at tt within 0.001 % of the step from 60 ns on, ``signoff sim`` at
       31ca744); ``tests/test_noise.py`` checks a known RC against kT/C and 4kTR times the band.
   * - F13
     - The loop decks give phase 2 the long clock half.
     - medium
     - Every loop deck holds CLK low, phase 2, for the 75.0 ns half. ``settle`` window_ns is
       71.30 ns at ss_cold against ``clkgen``'s 70.94 ns.
     - ``settle`` and ``clkgen`` at every corner.
   * - F14
     - CI will run 35 whole-modulator records.
     - medium
     - Each deck took 4.3 minutes at ss_cold on the schematic (F6). On the extracted, cascoded
       OTA each modulator deck took 10 to 13 minutes in the CI run at ddb5058, eight at once on
       8 cores, so the aim is missed and stands in ``signoff/pending``. The clean-clone CI at
       6a5c8f8 took 116 minutes, 55 of them for the faults, where the Cs1 fault reruns the
       model bench two corners at a time; the model bench now starts its simulations on idle
       cores and the configurations run side by side, and the CM search is a bisection of
       operating points (trim and CM-loop decks 8 times faster). The model bench now runs no
       record, the ``modulator`` bench runs the ten half-scale records with the model beside
       them, the drawn OTA is simulated with its parallel units merged, and the comparator has
       67 transistors in place of 81: the clean-clone CI at 8301d97 took 80.8 minutes and 505
       CPU-minutes, still over the 220 CPU-minutes that 2 cores need (``loop_deck_time``).
     - CI's wall and CPU time in the README.
   * - F15
     - The first cut's noise bench read 1.1e-9 V^2, 92 % from its 1 Gohm holds, and the NMOS
       output devices gave the largest flicker term.
     - high
     - The noise estimate (``dsm.noise``) holds the refresh by 1/(fclk Cr), with its noise,
       and every other bench fixture noiseless. It reads the in-band OTA, bias and refresh
       term from the trim bench and the sampled terms from integrator 1 held in each phase.
       The kit's triode switches give less than kT/C, so the sampled terms never take less
       than 2kT/Cs1. At ss_cold it read 1.05e-9 V^2 (ba9a30d), of which the refresh was
       6.05e-10 and the OTA's devices 3.0e-10, and the model's SNDR missed at 79.36 dB. The
       refresh capacitors went from 2.5 um to 5 um squares, which divides the refresh term by
       four: at ss_cold the estimate reads 6.06e-10 V^2 (refresh 1.57e-10 in band) and the
       model 80.89 dB (``signoff sim`` on the tree of this change, see the note on the model's
       SNDR at ss_cold). The NMOS output sources' flicker, 2.2e-10 of the OTA's term at tt,
       is the next largest.
     - The model bench's noise_v2 with its breakdown at every corner.
   * - G1
     - The whole-modulator decks and the model bench held trim code 8 while the trim picks 11 at
       tt, ss and ff on the extracted OTA, so no loop row described a part that is produced.
     - high
     - The decks hold 11 (``spice/dsm_trim_code.sp``), and every transistor row and both model
       benches run at it. ``trim`` exits with an error, naming both codes, where its unsampled
       run at one of the five locked corners picks another code. It tells a sample from the
       unsampled run by SIGNOFF_SEED and the header's MC_MM_SWITCH together, and a crossing
       by a corner name that the lock does not hold; under mismatch, at crossings and inside
       the model benches it prints both codes and goes on. See the note on the decks' code.
     - ``trim`` at the five corners (code 11, deck_code 11) and its 20 samples in the
       clean-clone CI at 8301d97; ``tests/test_trim.py`` (a differing code at a locked corner,
       a sample, a crossing, and a missing or garbled seed or header).
   * - G4
     - The model's ``sndr_db`` was one draw of its noise, with a spread of about 0.3 dB (sigma)
       over seeds.
     - high
     - ``sndr_db`` is the mean over eight fixed seeds of 2^17 bits, and ``sndr_spread_db`` the
       largest less the smallest of them. The noise estimate itself (the second half of this
       finding) is not reduced here and reads 5.4e-10 to 6.6e-10 V^2 against the plan's 3.2e-10 V^2.
     - ``model`` at every corner in the clean-clone CI at 8301d97 (80.79 to 81.30 dB, spread 0.93 to 1.49 dB);
       ``tests/test_model.py`` checks that the mean is taken over every seed.
   * - G8
     - ``ota_pm`` in the drawn OTA's configuration stood open, because its trim bench listed
       the undrawn bias and divider.
     - medium
     - The trim bench of ``signoff/dsm_ota.toml`` lists ``dsm_ota`` alone and the trim includes
       ``build/dsm_bias.spice`` and ``build/dsm_refdiv.spice`` itself (``--include``). The
       pending row is gone.
     - ``signoff run signoff/dsm_ota.toml`` in the clean-clone CI at 8301d97: ota_pm judged on
       the layout, 56.34 deg at ss_cold, SIGNOFF PASS.
   * - G14
     - A model parameter that a bench did not pass ran at its tt default.
     - medium
     - The block parameters of the SystemVerilog model have no usable default: a run that is not
       given one stops at time 0 with the names of those without a value, and the bench refuses
       a parameter list that lacks one, names an unknown one or names one twice.
     - ``tests/test_model.py`` (one parameter dropped, both in the list and in the run).
   * - G15
     - The noise estimate's kT/C floor used a fixed Cs1, so the Cs1 fault moved it 1.7 times
       where the circuit moves it 3 times.
     - low
     - Cs1 is the measured integrator gain times the drawn Ci1 of 6 pF. Under the Cs1 fault at
       tt the two Cs1 terms rose 3.0 and 3.1 times and ``sndr_db`` read 75.13 dB
       (``signoff sim`` on a patched copy, see the model note).
     - The Cs1 fault in the clean-clone CI at 8301d97 (74.75 to 75.21 dB at four corners; at ff_cold the step fit stopped on the fault's small step, mended in beb0d1a; 75.09 dB at ff_cold on a patched copy of beb0d1a); ``tests/test_noise.py``
       checks the floor for a known gain.
   * - S1
     - With PH2 high the first OTA's margin fell to 50 deg, because the refresh capacitors left the NMOS gates.
     - high
     - The trim reads both states. Level shifter 2 um, sense capacitors 6.4 um, 30 % more bias: code 11 holds 58 deg.
     - ``trim`` at every corner and sample.
   * - S2
     - The settling row named no input, and a step from u = +0.75 settles later.
     - low
     - The row names u = +0.5 against v = -1; u = +0.75 takes 68.91 ns at ss_cold.
     - ``settle``; the u = +0.75 run is outside CI.
