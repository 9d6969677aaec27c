import sys

import klayout.db as db

import npn_array
from npn_array import RuleError

# SG13G2 drawing layers (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)

# Each contact is taken to reach this far along the ring, so an uncontacted stretch of more than
# twice this length opens the ring.
CONTACT_REACH_UM = 0.5


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def ring_interior(layout, top):
    """Area enclosed by a closed, contacted ptap ring: active and p implant outside NWell, under Metal1."""
    ring = (region(layout, top, ACTIV) & region(layout, top, PSD) & region(layout, top, METAL1)) \
        - region(layout, top, NWELL)
    reach = round(CONTACT_REACH_UM / layout.dbu)
    contacted = (ring & (region(layout, top, CONT) & ring).sized(reach)).merged()
    interior = db.Region()
    for polygon in contacted.each():
        for hole in range(polygon.holes()):
            interior.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return interior.merged()


def unguarded(found, interior, dbu):
    """Devices whose outline does not lie wholly inside a ring's interior."""
    outside = []
    for device in found:
        box = db.Region(device.box.to_itype(dbu))
        if box.not_inside(interior).count():
            outside.append(device)
    return outside


def main(argv):
    try:
        # --check exits 1 when a device is unguarded, for the planted fault, which no goal can catch
        path, netlist, flags = npn_array.arguments(argv, "guard_ring.py", ("--check",))
        layout, top, found = npn_array.load(path, netlist)
    except RuleError as error:
        sys.stderr.write(f"guard_ring: {error}\n")
        return 1
    interior = ring_interior(layout, top)
    outside = unguarded(found, interior, layout.dbu)
    if interior.is_empty():
        sys.stderr.write(f"guard_ring: no closed, contacted ptap ring in {top.name}\n")
    for device in outside:
        print(f"* outside a closed ring: {device.where()} ({device.role})")
    print(f"ring_guarded_devices = {len(found) - len(outside)}")
    print(f"ring_unguarded_devices = {len(outside)}")
    return 1 if "--check" in flags and outside else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
