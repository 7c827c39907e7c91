# Trim: the decks' code checked at the locked corners

The whole-modulator decks hold one trim code, a design constant (11). The trim bench prints the code that it picks beside the decks' code at every corner and sample. In the unsampled run at one of the five locked corners it exits with an error naming both codes when they differ. Under mismatch, at the crossings and inside the model benches it only prints both, because a part under mismatch trims to its own code. The model benches call the procedure through `run_code`, which never compares the codes.

## Telling the runs apart

We read the environment of a command bench in a probe run of `signoff sim` with two samples and an unsampled run at tt, ss_cold and a crossing corner:

| Run | SIGNOFF_SEED | MC_MM_SWITCH in the header | SIGNOFF_CORNER |
|---|---|---|---|
| unsampled | set, empty | 0 | the corner's name |
| sample n | n | 1 | the corner's name |

The header of the unsampled run and of sample 1 both say `.option seed=1`, so the header's seed cannot tell them apart. The trim takes a run as sampled when SIGNOFF_SEED is a number and the header sets MC_MM_SWITCH to 1, and as unsampled when SIGNOFF_SEED is empty and MC_MM_SWITCH is 0. A missing or garbled SIGNOFF_SEED, a header without exactly one MC_MM_SWITCH of 0 or 1, or the two disagreeing fails the run.

A crossing differs from a locked corner only by its name and conditions. The trim reads the locked corners from `signoff/dsm.limits.toml`. A corner whose name is not there is a crossing. A corner with a locked name whose SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_RES or SIGNOFF_CAP differs from the lock fails the run.

## Runs

| Run | Code | Decks' code | Result |
|---|---|---|---|
| `trim` at tt, unsampled | 11 | 11 | figures printed |
| `trim` at ss_cold, ss_hot, ff_cold and ff_hot, unsampled | 11 | 11 | figures printed |
| `trim` at tt, unsampled, decks' code set to 12 in a scratch edit | 11 | 12 | exit 1, "the trim picks code 11 at tt while the decks hold code 12" |
| `trim` at tt, samples 1 and 2, the same scratch edit | 12, 11 | 12 | both printed, trim_yield met |
| `trim` at the crossing ff_high_rc_hot, unsampled | 10 | 11 | both printed, meets 1 |
