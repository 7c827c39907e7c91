# dsm_bias: start-up bench window against the bias unit

## What failed

The OTA tail unit was redefined as `nfet_01v8` W = 4 um, L = 1 um at 5 uA, with the VBN diode MN3 at two units. The start-up bench still mirrored VBN into a device of W = 2 um, so a running bias gave 2.53 uA at tt against the bench's lower bound of 2.5 uA, and would have read below it at ss_cold. A bias that runs would then have failed the row.

## Fix

The bench mirror is one full tail unit (W = 4 um). Its final current reads 5.28 uA at tt and 4.07 uA at ss_cold (`signoff sim signoff/dsm.toml startup`), inside the bench's window of 2.5 to 10 uA, while a core resting at zero current gives nA.
