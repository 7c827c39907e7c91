# dsm_ota layout: traps of the second refresh set

The second refresh set of the SC CMFB (N4 and P4, crpp2 to crnn2) is drawn as the mirror image of the first about a line between the two sets' gate buses. The links of a refresh net and of its twin share one m3 track, one below the line and one above it. Two runs of `layout/dsm_ota.tcl` on the way failed, one in LVS and one in DRC.

## What failed

- LVS, rnp and rnp2 merged into one net. The bus order of the switch rows had changed, which raised the centre of the first set's eight refresh buses by 0.8 um. The refresh capacitors follow that centre, so the top-plate wire of the last capacitor below the line (crnp) came to lie 0.2 um under it. Its m4 wire and the end of its link then met their own mirror images, the wire and link of rnp2.
- DRC, met4.2 (12 errors in Magic, one m4.2 error in KLayout). The top sense capacitor was ccnp, whose OUTN wire runs left across the ngp link to the OUTN link. It passed 0.17 um from the end of the ngp wire of clsp, which ends just right of the ngp link at almost the same height.

## Fix

- The foot of the capacitor column is the centred one, but no higher than keeps the last top-plate wire 0.35 um under the mirror line. Its m4 wire and its link then stay 0.3 um from their images. The column now stands 0.15 um below the centre.
- The sense capacitors are stacked ccpn, ccnn, ccnp, ccpp from the bottom. The OUTP wire of ccpp, now on top, ends right of the ngp link and does not reach the end of the clsp wire.

A run of the script by hand also needs an empty `build/layout`, as `make layout` leaves it. Otherwise `load dsm_ota` reads the previous cell and the script draws a second copy over it. In one such run the capacitors came out unflipped and out of place.

## Result

`signoff run signoff/dsm_ota.toml -j 1` at 78994a8 reports no DRC error in KLayout and Magic, an LVS match of 89 devices and 14 ports, and SIGNOFF PASS. The first set's layers, reflected about the mirror line, match the second set's except for the four phase links across the line, the end of the VCMO link and the port labels. That comparison was made by hand with the KLayout Python module on `build/layout/dsm_ota.gds`.
