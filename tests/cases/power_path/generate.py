# writes strap.json, wide.json, pair.json, well.json and garbled.gds, the inputs of tests/test_power_path.py
import json


def grid(x0, y0, nx, ny, pitch, size):
    half = size / 2
    return [[round(x0 + i * pitch - half, 3), round(y0 + j * pitch - half, 3),
             round(x0 + i * pitch + half, 3), round(y0 + j * pitch + half, 3)]
            for i in range(nx) for j in range(ny)]


# 4 contacts and 4 via1 on a 1 um pad, then 21 um of 1 um metal2 to a pin at its far end
strap = {
    "shapes": {
        "m1": [[0, 0, 1, 1]],
        "cont": grid(0.3, 0.3, 2, 2, 0.4, 0.16),
        "via1": grid(0.3, 0.3, 2, 2, 0.4, 0.19),
        "m2": [[0, 0, 21, 1]],
    },
    "pins": [{"layer": "m2", "box": [20, 0, 21, 1], "label": "out"}],
    "paths": [{"name": "out", "kind": "power", "probe": [0.5, 0.5], "from": [[0, 0, 1, 1]], "pin": "out"}],
}

# 40 contacts and 40 via1 on a 4 x 2.5 um pad, so that the 1 um metal2 strip sets the worst current
wide = {
    "shapes": {
        "m1": [[0, 0, 4, 2.5]],
        "cont": grid(0.25, 0.25, 8, 5, 0.5, 0.16),
        "via1": grid(0.25, 0.25, 8, 5, 0.5, 0.19),
        "m2": [[0, 0, 4, 2.5], [4, 0.75, 24, 1.75]],
    },
    "pins": [{"layer": "m2", "box": [23, 0.75, 24, 1.75], "label": "out"}],
    "paths": [{"name": "out", "kind": "power", "probe": [0.25, 0.25], "from": [[0, 0, 4, 2.5]], "pin": "out"}],
}

# two straps as strap, 21 and 41 um long, on separate nets
pair = {"shapes": {"m1": [], "cont": [], "via1": [], "m2": []}, "pins": [], "paths": []}
for name, y, length in (("short", 0, 21), ("long", 5, 41)):
    pair["shapes"]["m1"].append([0, y, 1, y + 1])
    pair["shapes"]["cont"] += grid(0.3, y + 0.3, 2, 2, 0.4, 0.16)
    pair["shapes"]["via1"] += grid(0.3, y + 0.3, 2, 2, 0.4, 0.19)
    pair["shapes"]["m2"].append([0, y, length, y + 1])
    pair["pins"].append({"layer": "m2", "box": [length - 1, y, length, y + 1], "label": name})
    pair["paths"].append({"name": name, "kind": "power", "probe": [0.5, y + 0.5], "from": [[0, y, 1, y + 1]], "pin": name})

# one square n-well of 10 um
well = {"shapes": {"nwell": [[0, 0, 10, 10]]}, "pins": [], "paths": []}

for name, case in (("strap", strap), ("wide", wide), ("pair", pair), ("well", well)):
    with open(f"{name}.json", "w") as handle:
        json.dump(case, handle, indent=1)
        handle.write("\n")
with open("garbled.gds", "w") as handle:
    handle.write("HEADER 600\nBGNLIB this is not a stream file\n")
