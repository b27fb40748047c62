import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/int1.gds"

# GDS LAYERS
METALS = [("li", 67, 20), ("m1", 68, 20), ("m2", 69, 20), ("m3", 70, 20), ("m4", 71, 20), ("m5", 72, 20)]
VIAS = [("mcon", 67, 44, "li", "m1"), ("via1", 68, 44, "m1", "m2"), ("via2", 69, 44, "m2", "m3"),
        ("via4", 71, 44, "m4", "m5")]
CAPM = (89, 44)
VIA3 = (70, 44)

# Points on the p-tap guard ring round the OTA's NMOS rows (layout/int1.tcl): its left and
# right strips on metal 1 and its top rail.
RING = [("m1", 73.4, 10.0), ("m1", 126.6, 10.0), ("m1", 100.0, 21.35)]


def trace(path):
    """Print the net of the vss port and of each ring point, traced through metal alone."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)

    vss = None
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == "vss" and layout.get_info(index).layer == 71:
                vss = shape.text_dpos
    if vss is None:
        print("no vss label on metal 4")
        return 1

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(layer, datatype), name)
              for name, layer, datatype in METALS}
    for name, layer in layers.items():
        l2n.connect(layer)
    for name, layer, datatype, lower, upper in VIAS:
        via = l2n.make_layer(layout.layer(layer, datatype), name)
        l2n.connect(layers[lower], via)
        l2n.connect(via, layers[upper])

    # A via3 over the MIM plate joins the plate to metal 4, not metal 3.
    capm = l2n.make_layer(layout.layer(*CAPM), "capm")
    via3 = l2n.make_layer(layout.layer(*VIA3), "via3")
    via3_plate = via3 & capm
    via3_metal = via3 - capm
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_metal, "via3_metal")
    l2n.connect(capm)
    l2n.connect(capm, via3_plate)
    l2n.connect(via3_plate, layers["m4"])
    l2n.connect(layers["m3"], via3_metal)
    l2n.connect(via3_metal, layers["m4"])
    l2n.extract_netlist()

    supply = l2n.probe_net(layers["m4"], vss)
    if supply is None:
        print(f"no metal 4 under the vss label at {vss}")
        return 1
    failed = 0
    for name, x, y in RING:
        net = l2n.probe_net(layers[name], db.DPoint(x, y))
        if net is None:
            print(f"ring point {name} ({x}, {y}): no metal")
            failed += 1
        elif net.cluster_id != supply.cluster_id:
            print(f"ring point {name} ({x}, {y}): net {net.expanded_name()}, not vss")
            failed += 1
        else:
            print(f"ring point {name} ({x}, {y}): vss")
    return 1 if failed else 0


def test_guard_ring_on_vss_by_metal():
    assert GDS.exists(), f"{GDS} is missing: run make layout"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    run = subprocess.run([python, __file__, str(GDS)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


if __name__ == "__main__":
    sys.exit(trace(sys.argv[1]))
