"""A placed block (rows, instances, special wires and vias) as JSON in um, for rail_current."""

import json
import sys

import odb

GENERATOR = "weft.checks.odb_dump"


def cut_count(via):
    """Rows times columns of a generated via array, or else the cut shapes of the via."""
    if isinstance(via, odb.dbVia) and via.hasParams():
        params = via.getViaParams()
        return params.getNumCutRows() * params.getNumCutCols()
    return sum(1 for box in via.getBoxes() if box.getTechLayer().getType() == "CUT")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: openroad -no_init -no_splash -exit -python odb_dump.py DB.odb OUT.json")
    source, target = argv[1], argv[2]

    # OpenDB aborts the whole process on a file it cannot read
    database = odb.dbDatabase.create()
    odb.read_db(database, source)
    chip = database.getChip()
    block = chip.getBlock() if chip is not None else None
    if block is None:
        sys.exit(f"{source}: the database holds no block")
    scale = block.getDbUnitsPerMicron()

    def corners(shape):
        return {
            "x0": shape.xMin() / scale,
            "y0": shape.yMin() / scale,
            "x1": shape.xMax() / scale,
            "y1": shape.yMax() / scale,
        }

    rows = [
        {"name": row.getName(), "orient": row.getOrient(), **corners(row.getBBox())}
        for row in block.getRows()
    ]

    instances = [
        {
            "name": instance.getName(),
            "master": instance.getMaster().getName(),
            "orient": instance.getOrient(),
            "status": instance.getPlacementStatus(),
            **corners(instance.getBBox()),
        }
        for instance in block.getInsts()
    ]

    wires = []
    vias = []
    for net in block.getNets():
        for swire in net.getSWires():
            for shape in swire.getWires():
                if shape.isVia():
                    via = shape.getBlockVia() or shape.getTechVia()
                    vias.append({
                        "net": net.getName(),
                        "bottom": via.getBottomLayer().getName(),
                        "top": via.getTopLayer().getName(),
                        "cuts": cut_count(via),
                        **corners(shape),
                    })
                else:
                    wires.append({
                        "net": net.getName(),
                        "layer": shape.getTechLayer().getName(),
                        "shape": shape.getWireShapeType(),
                        **corners(shape),
                    })

    dump = {
        "generator": GENERATOR,
        "database": source,
        "block": block.getName(),
        "units": "um",
        "rows": rows,
        "instances": instances,
        "wires": wires,
        "vias": vias,
    }
    with open(target, "w") as handle:
        json.dump(dump, handle, indent=1)
        handle.write("\n")


if __name__ == "__main__":
    main(sys.argv)
