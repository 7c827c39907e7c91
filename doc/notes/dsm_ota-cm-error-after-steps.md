# dsm_ota: output CM error at the end of phase 2

## What failed

The first whole-modulator run at +0.5 of full scale (`signoff sim signoff/dsm.toml mod_pos --corner tt`, code 11) met the density (75.0 %) and the power (0.551 mW), but OTA 1's output CM stood 36.6 mV below 0.9 V at the end of a phase 2, against the 30 mV of the cm_pos row. The error followed the differential output: ends of phase 2 with more than 0.4 V of difference averaged -31 mV, ends of phase 1 stayed within 4 mV.

## Cause

Probing a shorter run of the same deck showed the chain. In a large step one pair side stops conducting and its shunt source drives the diode node to VDD for about 20 ns. The shunt device then enters triode, and its gate capacitance kicks VBSH up by 30 mV. VBSH recovered over about 100 ns, so the shunt currents, the diode nodes and the PMOS output currents were all still off at the end of the phase. The SC CMFB only refreshes in phase 1, and within phase 2 the CM is held by the sense capacitors alone, which were the size of the level-shift capacitor and so gave the NMOS gates a third of the output CM move.

## Fix

VBSH and VBN each carry 2 pF of MIM decoupling in `dsm_bias`, and the four CM sense capacitors went from 2.5 um to 3.6 um squares. Over the first 80 cycles of the same deck at tt, the worst end-of-phase CM error fell as follows.

| Change | Worst CM error, either OTA |
|---|---|
| none | 35.6 mV |
| decoupling only | 25.2 mV |
| sense capacitors only | 14.8 mV |
| both | 11.3 mV |

The larger sense capacitors moved the trim from code 11 to code 12 at all three processes. The full-length runs at code 12 are in the README's table.
