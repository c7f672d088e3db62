# ------------------------------------------------------------------------------
# xref.py   Device positions from an LVS cross-reference
# ------------------------------------------------------------------------------

# This script runs under the interpreter that holds the klayout module, which the
# project's own environment does not, and prints one JSON object.

import json
import sys

import klayout.db as db


def main(path, top):
    lvs = db.LayoutVsSchematic()
    lvs.read(path)
    xref = lvs.xref()
    found = {"top": None, "devices": [], "unmatched": []}
    for pair in xref.each_circuit_pair():
        layout, schematic = pair.first(), pair.second()
        if layout is None or layout.name.lower() != top.lower():
            continue
        found["top"] = {"layout": layout.name, "schematic": schematic.name if schematic else None,
                        "status": str(pair.status())}
        for device in xref.each_device_pair(pair):
            extracted, drawn = device.first(), device.second()
            entry = {"layout": extracted.expanded_name() if extracted else None,
                     "schematic": drawn.expanded_name() if drawn else None,
                     "status": str(device.status())}
            if extracted is not None:
                position = extracted.trans.disp
                entry.update(x=position.x, y=position.y)
            if extracted is None or drawn is None or device.status() != db.NetlistCrossReference.Match:
                found["unmatched"].append(entry)
            else:
                found["devices"].append(entry)
    print(json.dumps(found))


if __name__ == "__main__":
    main(*sys.argv[1:])
