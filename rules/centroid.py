import sys

import npn_array
from npn_array import RuleError


def offsets(found):
    """Largest distance in x and in y between either half's centroid in a row and the reference position.

    In x the reference position is the centre of the reference device. In y it is the mean of the
    two halves' centroids in that row, so the y figure is half their separation.
    """
    references = [device for device in found if device.role == "reference"]
    if len(references) != 1:
        raise RuleError(f"{len(references)} reference devices, one expected")
    reference_x = references[0].x
    worst_x = worst_y = 0.0
    for row in npn_array.rows(found):
        centroids = {}
        for half in ("P", "N"):
            members = [device for device in row if device.role == half]
            if not members:
                raise RuleError(f"the row at y = {row[0].y:.3f} um has no device of the {half} half")
            centroids[half] = (sum(device.x for device in members) / len(members),
                               sum(device.y for device in members) / len(members))
        middle_y = (centroids["P"][1] + centroids["N"][1]) / 2
        for x, y in centroids.values():
            worst_x = max(worst_x, abs(x - reference_x))
            worst_y = max(worst_y, abs(y - middle_y))
    return worst_x, worst_y


def main(argv):
    try:
        command = npn_array.arguments(argv, "centroid.py")
        found = npn_array.load(command.path, command.netlist, command.cell, command.ports).devices
        worst_x, worst_y = offsets(found)
    except RuleError as error:
        sys.stderr.write(f"centroid: {error}\n")
        return 1
    for row in npn_array.rows(found):
        order = "".join(device.role for device in sorted(row, key=lambda device: device.x))
        print(f"* row at y = {row[0].y:.3f} um: {order}")
    print(f"centroid_dx_um = {worst_x:.4f}")
    print(f"centroid_dy_um = {worst_y:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
