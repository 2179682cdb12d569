# Own layout checks

Three checks of a built layout belong to the project rather than to signoff: a guard ring of body ties around every MOS, the latch-up rule LU.b and the space beside wide metal. They are written in KLayout Python on `klayout.db`, and they read the layer numbers from the kit's layer table (`sg13g2.lyp`) and every limit from the kit's DRC rule table by its rule name. You run all three on every built block with

    make check

or on one block with `python3 -m allstagesizer.rules.check designs/dickson2.toml build/gds/dickson2.gds`. CI runs `make check` right after the build. The command exits with 1 when any check fails, and also when the GDS is missing or cannot be read, the design file is refused, the kit's tables are missing, or the table lacks a layer or a rule that a check reads.

| Check | Fails when | Kit rules |
|---|---|---|
| Guard rings | a MOS is not enclosed by a closed ring of Activ, pSD and Metal1, the ring has no contact, or the ring is not on the device's body net (VSS, or the anode of a diode in an isolated p-well) | none |
| LU.b | some part of an N+ area outside the n-wells lies more than 20 um from a contacted substrate tie | `LU.b` |
| Wide-metal spacing | the space beside a wide line is under the rule over a run above the rule's run | `M1.e`, `M1.f`, `Mn.e`, `Mn.f` on Metal2 to Metal5, `TM2.bR` |

## Reading the report

The report of `make check` on the `dickson2` built from the commit that added this guide reads, in part:

    dickson2 guard rings
      D1 at (52.89, 2.97) um: 4 gates, ring at (51.24, 0.12) um on VSS with 196 contacts, 1.150 um from the Activ
      ...
      ML1 at (52.89, 128.77) um: 4 gates, ring at (51.24, 125.92) um on VSS with 76 contacts, 1.150 um from the Activ
      passed
    dickson2 LU.b
      substrate: 5 N+ areas, 5 ties, farthest N+ point 2.500 um from a tie (N+ area at (52.89, 128.77) um), limit 20 um
      passed
    dickson2 wide-metal spacing
      Metal1 M1.e: 0.22 um beside lines wider than 0.3 um over a run above 1 um, least 0.500 um at (51.74, 0.62) um
      ...
      TopMetal2 TM2.bR: no TopMetal2 shapes
      passed
    dickson2: every own layout check passed

Positions are the lower left corners of the shapes in um, in the coordinates of the top cell. Each guard-ring line names the device from the element table, the ring's net, its contact count and the least space from the device's Activ to the ring. The LU.b line gives the N+ area that lies farthest from its nearest tie. Each wide-metal line gives the least space found beside a wide line out to ten times the rule's space. A failure starts with `FAIL` and names the device, area or metal and its position.

## How the checks work

The guard-ring check extracts the nets of the flattened block from the taps, source and drain, MOS gates and contacts up through the vias to TopMetal1, and names them from the labels of the top cell. It leaves the substrate out of the nets, so that a ring counts as tied only through its own contacts and metal, and a ring strapped to nothing fails even when another tie in the same substrate is on VSS. A MOS is an island of Activ without pSD outside the n-wells that GatPoly crosses. With a design file the check gives each MOS the name of the element whose source, drain and gate nets it carries, and it fails when an element has no such MOS or a MOS matches no element. The ring is the innermost closed shape of Activ under pSD and Metal1 whose opening holds the whole Activ of the device. Its Metal1 must carry the same net as its Activ, which needs at least one contact, and that net must be the device's body net. Without a design file the devices are named by position, and a device in the substrate needs its ring on VSS.

LU.b measures each N+ area against the contacted p+ ties of its own p-region, the substrate or one isolated p-well. N+ is Activ without pSD outside the n-wells, and a tie is Activ under pSD with a contact. The ties are grown by a disk of 128 vertices that lies inside the circle, with a vertex on each axis. The distance is therefore exact along x and y, and a diagonal distance can read up to 6 nm long at 20 um, so the check errs towards failing. The reported distance comes from a search to 5 nm.

The wide-metal check takes the wide lines of each metal as what survives shrinking and regrowing by half the rule's width, so a line exactly as wide as the rule is not wide. It then looks for Euclidean spaces under the rule between the metal and its wide lines, counting only edges that run side by side for more than the rule's run, as the kit's deck does. The search is not shielded, because the metal's own edges lie on every wide line's edges and would hide each neighbour.

## What the checks leave out

- A ring with a single contact passes. The spacing of contacts along the ring is not judged.
- Several devices in one ring pass, although the layout generator gives each its own.
- LU.b counts any contacted p+ as a tie and does not ask which net the tie is on.
- Only the drawing datatype of each metal is read, so pin and filler shapes are not checked. TopMetal1 has no wide-metal rule in the kit's table and is not checked.
- A P+ device in an n-well is not treated as a MOS. No block of the project has one yet.

## Tests

`tests/test_rules.py` runs each check on small layouts that `tests/cases/rule_layouts.py` draws at test time, and on `dickson2` built by the layout generator. The cases sit just inside and just past every limit (a tie at 19.9, 20.0 and 20.1 um, spaces of 0.22 and 0.21 um beside a 0.31 um Metal1 line, runs of 1.0 and 1.01 um, widths of 10.0 and 10.01 um, the Metal2 to Metal5 and TopMetal2 rules), and each check has one reported figure compared with a hand calculation: the 15 um from a tie to the far corner of an N+ area 9 um and 12 um away, a least space of 0.35 um beside a wide Metal2 line, and the least space from an Activ to its ring with the nearest side on either side. `tests/faults/guard_ring_d2.patch`, a deliberate test bug, removes D2's ring in the layout generator, and the test that applies it to a copy of the project expects the guard-ring check to fail on D2 alone.
