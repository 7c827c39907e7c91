# dsm_bias: start-up bench window against the bias unit

## What failed

The OTA tail unit was redefined as `nfet_01v8` W = 4 um, L = 1 um at 5 uA, with the VBN diode MN3 at two units. The start-up bench still mirrored VBN into a device of W = 2 um, so a running bias gave 2.53 uA at tt against the bench's lower bound of 2.5 uA, and would have read below it at ss_cold. A bias that runs would then have failed the row.

## Fix

The bench mirror is one full tail unit (W = 4 um). Its final current reads 5.28 uA at tt and 4.07 uA at ss_cold (`signoff sim signoff/dsm.toml startup`), inside the bench's window of 2.5 to 10 uA, while a core resting at zero current gives nA.

## The window after the tail unit rose to 6.7 uA

With R1 to R3 of `dsm_bias` at 49.8 um (cefdbb0) the tail unit carries 6.7 uA at tt, 5.29 uA at ss_cold and 9.82 uA at ff_hot (`signoff sim signoff/dsm.toml startup`). In `make crossings` at cefdbb0 the bias at ss with low resistors and capacitors, 85 C, ran at 10.25 uA, above the window's upper bound of 10 uA, so the bench read a bias that had started as one that had not (1000 us). The upper bound is now 15 uA, about 1.5 times the largest current a running bias gave over the corners and crossings; a bias that has not started still gives nA, below the 2.5 uA lower bound, and the fault that removes the start-up device still lands there.
