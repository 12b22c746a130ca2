# ============================================================================
# extblock.py             EXTBlock over every rppd resistor of a GDS
# ============================================================================

# Magic writes rppd without EXTBlock (111/0), which the kit's DRC and LVS
# expect over the whole resistor, so it is added here in each resistor's own
# cell as the kit's PCell draws it: the SalBlock over the body and the poly
# grown by the pSD enclosure. The pSD itself will not do, since it merges
# with the guard ring's and would take the ring's contacts into the resistor.
# KLayout runs it: klayout -zz -r layout/extblock.py -rd gds=FILE

import os
import sys

import pya

POLYRES   = (128, 0)
GATPOLY   = (5, 0)
SALBLOCK  = (28, 0)
EXTBLOCK  = (111, 0)
ENCLOSURE = 0.18          # Rppd.b, pSD over the resistor's poly


def fail(message):
    print(f"extblock.py: {message}", file=sys.stderr)
    sys.exit(1)


if not os.path.isfile(gds):
    fail(f"no GDS {gds}")
layout = pya.Layout()
layout.read(gds)
polyres  = layout.layer(*POLYRES)
gatpoly  = layout.layer(*GATPOLY)
salblock = layout.layer(*SALBLOCK)
extblock = layout.layer(*EXTBLOCK)
grow     = round(ENCLOSURE / layout.dbu)

count = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    if not pya.Region(cell.shapes(extblock)).is_empty():
        fail(f"{cell.name} already has EXTBlock")
    poly = pya.Region(cell.shapes(gatpoly)).interacting(bodies)
    if poly.is_empty():
        fail(f"{cell.name}: rppd body without poly")
    block = pya.Region(cell.shapes(salblock)).interacting(bodies)
    cell.shapes(extblock).insert((poly.sized(grow) + block).merged())
    count += 1

layout.write(gds)
print(f"EXTBlock added in {count} resistor cells of {gds}")
