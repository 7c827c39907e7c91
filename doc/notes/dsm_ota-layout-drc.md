# dsm_ota layout: rule errors of the first runs

## What failed

The first build of `layout/dsm_ota.tcl` matched the schematic but failed DRC in both KLayout and Magic:
- licon.2 (41 errors). Units of unequal height were abutted on their guard rings, where the input pair (w = 5 um) meets the tail halves (w = 4 um) and where the NMOS replica meets the output devices. The two rings overlap on one side but end at different heights, so Magic cut the merged tap contact into rows that sat 0.1 um apart.
- met1.2 (8 errors). The injection dummies gd1 and gd2 have both strips on one net, so their two via landings sat 0.08 um apart on the same bus.
- met3.6 (6 errors), after the switch rows were put side by side. VCMO and PH1B then had both their buses at one height, and the m3 link between them shrank to a via landing under the minimum area.

## Fix

- A unit whose finger width differs from its left neighbour's stands 0.5 um apart, and the bottom sides of the two rings are joined in li. The wells still overlap, so they stay one well.
- A single-finger unit with both strips on one net gets one m1 bar across both landings.
- Buses of one net at one height are joined end to end in m2 (`bridge`), with no link.

## Result

`signoff run signoff/dsm_ota.toml --only drc,lvs` reports zero errors in KLayout and Magic and a matching netlist.
