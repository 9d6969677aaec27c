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


def ring_interiors(layout, top):
    """Each area enclosed by a closed, contacted ptap ring: active and p implant outside NWell, under Metal1.

    Nested rings give nested interiors, which are kept apart.
    """
    ring = (region(layout, top, ACTIV) & region(layout, top, PSD) & region(layout, top, METAL1)) \
        - region(layout, top, NWELL)
    reach = round(CONTACT_REACH_UM / layout.dbu)
    contacted = (ring & (region(layout, top, CONT) & ring).sized(reach)).merged()
    interiors = []
    for polygon in contacted.each():
        for hole in range(polygon.holes()):
            interiors.append(db.Region(db.Polygon(list(polygon.each_point_hole(hole)))))
    return interiors


def unguarded(found, others, interiors, dbu):
    """Devices that lie wholly inside no ring of their own cell.

    A ring that also holds an npn13G2 of another cell guards neither, so that one ring around two
    pairs can't stand in for the open ring of one of them.
    """
    def outline(device):
        return db.Region(device.box.to_itype(dbu))

    own = [interior for interior in interiors
           if not any(interior.interacting(outline(other)).count() for other in others)]
    return [device for device in found
            if not any(outline(device).inside(interior).count() for interior in own)]


def main(argv):
    try:
        # --check exits 1 when a device is unguarded, for the planted fault, which no goal can catch
        command = npn_array.arguments(argv, "guard_ring.py", ("--check",))
        array = npn_array.load(command.path, command.netlist, command.cell, command.ports)
    except RuleError as error:
        sys.stderr.write(f"guard_ring: {error}\n")
        return 1
    interiors = ring_interiors(array.layout, array.top)
    outside = unguarded(array.devices, array.others, interiors, array.layout.dbu)
    if not interiors:
        sys.stderr.write(f"guard_ring: no closed, contacted ptap ring in {array.top.name}\n")
    for device in outside:
        print(f"* outside a closed ring: {device.where()} ({device.role})")
    print(f"ring_guarded_devices = {len(array.devices) - len(outside)}")
    print(f"ring_unguarded_devices = {len(outside)}")
    return 1 if "--check" in command.flags and outside else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
