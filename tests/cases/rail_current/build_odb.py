"""Builds an OpenDB database from a rail-current JSON case; run under openroad -python."""

import json
import sys

import odb

# um, the cut and pitch of the via arrays that pdngen makes
CUT_SIZE = 0.19
CUT_PITCH = 0.48

# cut layer and the kit's one-cut via, by bottom layer
CUT_LAYERS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
TECH_VIAS = {"Metal1": "Via1_XY", "Metal2": "Via2_XY", "Metal3": "Via3_XY"}


def via_array(block, tech, entry, width, height, dbu):
    bottom = tech.findLayer(entry["bottom"])
    top = tech.findLayer(entry["top"])
    cut = tech.findLayer(CUT_LAYERS[entry["bottom"]])
    size, space = dbu(CUT_SIZE), dbu(CUT_PITCH - CUT_SIZE)
    span = entry["cuts"] * size + (entry["cuts"] - 1) * space
    if width < span or (width - span) % 2 or (height - size) % 2:
        sys.exit(f"a via of {entry['cuts']} cuts cannot fill {width} by {height} dbu")

    params = odb.dbViaParams()
    params.setBottomLayer(bottom)
    params.setCutLayer(cut)
    params.setTopLayer(top)
    params.setXCutSize(size)
    params.setYCutSize(size)
    params.setXCutSpacing(space)
    params.setYCutSpacing(space)
    params.setNumCutRows(1)
    params.setNumCutCols(entry["cuts"])
    for setter in (params.setXBottomEnclosure, params.setXTopEnclosure):
        setter((width - span) // 2)
    for setter in (params.setYBottomEnclosure, params.setYTopEnclosure):
        setter((height - size) // 2)

    name = f"{CUT_LAYERS[entry['bottom']]}_{width}_{height}_1_{entry['cuts']}"
    via = odb.dbVia_create(block, name)
    via.setViaParams(params)
    return via


def main(case_path, tech_lef, cell_lef, target):
    with open(case_path) as handle:
        case = json.load(handle)

    database = odb.dbDatabase.create()
    odb.read_lef(database, tech_lef)
    library = odb.read_lef(database, cell_lef)
    tech = database.getTech()
    block = odb.dbBlock.create(odb.dbChip.create(database, tech), "rail_case")
    scale = block.getDbUnitsPerMicron()

    def dbu(value):
        return round(value * scale)

    # die around everything
    shapes = case["rows"] + case["instances"] + case["wires"]
    block.setDieArea(odb.Rect(
        dbu(min(shape["x0"] for shape in shapes)), dbu(min(shape["y0"] for shape in shapes)),
        dbu(max(shape["x1"] for shape in shapes)), dbu(max(shape["y1"] for shape in shapes))))

    site = library.findSite("WeftSite")
    for row in case["rows"]:
        sites = (dbu(row["x1"]) - dbu(row["x0"])) // site.getWidth()
        odb.dbRow.create(block, row["name"], site, dbu(row["x0"]), dbu(row["y0"]),
                         row["orient"], "HORIZONTAL", sites, site.getWidth())

    for entry in case["instances"]:
        instance = odb.dbInst.create(block, library.findMaster(entry["master"]), entry["name"])
        instance.setOrient(entry["orient"])
        instance.setLocation(dbu(entry["x0"]), dbu(entry["y0"]))
        instance.setPlacementStatus(entry["status"])

    swires = {}

    def swire(name):
        if name not in swires:
            net = odb.dbNet.create(block, name)
            net.setSpecial()
            net.setSigType("GROUND" if name == "VSS" else "POWER")
            swires[name] = odb.dbSWire.create(net, "ROUTED")
        return swires[name]

    for wire in case["wires"]:
        odb.dbSBox.create(swire(wire["net"]), tech.findLayer(wire["layer"]),
                          dbu(wire["x0"]), dbu(wire["y0"]), dbu(wire["x1"]), dbu(wire["y1"]),
                          wire["shape"])

    # A one-cut via is the kit's own, so its box must be 0.29 um square. Any other via is a
    # generated array of one row whose metal on both layers fills the box of the case.
    arrays = {}
    for entry in case.get("vias", []):
        width, height = dbu(entry["x1"]) - dbu(entry["x0"]), dbu(entry["y1"]) - dbu(entry["y0"])
        if entry["cuts"] == 1:
            via = tech.findVia(TECH_VIAS[entry["bottom"]])
        else:
            key = (entry["bottom"], entry["cuts"], width, height)
            if key not in arrays:
                arrays[key] = via_array(block, tech, entry, width, height, dbu)
            via = arrays[key]
        odb.dbSBox.create(swire(entry["net"]), via, (dbu(entry["x0"]) + dbu(entry["x1"])) // 2,
                          (dbu(entry["y0"]) + dbu(entry["y1"])) // 2, "STRIPE")

    odb.write_db(database, target)


if __name__ == "__main__":
    main(*sys.argv[1:5])
