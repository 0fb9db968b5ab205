"""Floorplan picture of the capacitor array"""

import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CAPM = (89, 44)
MET4 = (71, 20)
MET5 = (72, 20)
SHIELD_UM = 0.4
MARKS = 1000
LIMIT_BYTES = 300_000

# Group colours, a split group's halves in two shades of one hue
COLOURS = {
    "group 1 half A": "#1f77b4", "group 1 half B": "#aec7e8", "group 2 half A": "#ff7f0e", "group 2 half B": "#ffbb78",
    "group 3": "#2ca02c", "group 4": "#d62728", "group 5": "#9467bd", "group 6": "#8c564b", "group 7": "#e377c2",
    "group 8": "#bcbd22", "group 9": "#17becf", "group 10": "#393b79", "termination": "#000000",
}
DUMMY = "#d0d0d0"
SHIELD = "#404040"
TOP_BUS = "#6a8caf"
EXTRA = ["#7f7f7f", "#c49c94", "#f7b6d2", "#dbdb8d", "#9edae5", "#637939", "#8c6d31", "#843c39"]


class FloorplanError(Exception):
    """The layout, the weights file or the renderer could not be used."""


# Marks

def marks(gds, weights):
    """Overlay shapes from the layout: each capm by its role, the met4 shields and the met5 top-plate buses."""
    import gdstk

    from cadris.array import cdac

    data, _ = cdac.read_weights(weights)
    placement = cdac.place(data)
    if not Path(gds).is_file():
        raise FloorplanError(f"{gds}: no such layout")
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise FloorplanError(f"{gds}: can't read it as GDS ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if "cdac" not in cells:
        raise FloorplanError(f"{gds}: no cell cdac")
    cell = cells["cdac"]

    def shapes(layer):
        return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]

    # Find each capm's grid position from the spacing of the capm centres
    capms = shapes(CAPM)
    centres = [((x1 + x2) / 2, (y1 + y2) / 2) for (x1, y1), (x2, y2) in capms]
    if len(capms) != len(placement.roles):
        raise FloorplanError(f"{gds}: {len(capms)} capm shapes, and {weights} places {len(placement.roles)} units")
    pitch = [min(b - a for a, b in zip(values, values[1:]) if b - a > 1e-3)
             for values in (sorted({round(x, 3) for x, _ in centres}), sorted({round(y, 3) for _, y in centres}))]
    groups = {}
    seen = set()
    for ((x1, y1), (x2, y2)), (x, y) in zip(capms, centres):
        place = (round(x / pitch[0]), round(y / pitch[1]))
        if place in seen or place not in placement.roles:
            raise FloorplanError(f"{gds}: capm at ({x:.3f}, {y:.3f}) um is not on a free position of the placement")
        seen.add(place)
        role = placement.roles[place]
        key = "dummy" if role.kind == "dummy" else f"{role.side} {role.label}"
        groups.setdefault(key, []).append([x1, y1, x2, y2])

    # Take the shields, which are the only met4 shapes of their width that span the rows
    height = cell.bounding_box()[1][1] - cell.bounding_box()[0][1]
    shields = [[x1, y1, x2, y2] for (x1, y1), (x2, y2) in shapes(MET4)
               if abs((x2 - x1) - SHIELD_UM) < 1e-3 and y2 - y1 > height / 2]
    if len(shields) != placement.columns - 1:
        raise FloorplanError(f"{gds}: {len(shields)} met4 shields, expected {placement.columns - 1}")
    buses = [[x1, y1, x2, y2] for (x1, y1), (x2, y2) in shapes(MET5)]

    labels = [role.label for role, _ in cdac.entities(data, "P")]
    sides = [[column * pitch[0], placement.column_side(column)] for column in range(placement.columns)
             if placement.column_side(column)]
    top_row = (placement.rows - 1) * pitch[1]
    (left, bottom), (right, top) = cell.bounding_box()
    return {"box": [left, bottom, right, top], "labels": labels, "groups": groups, "shields": shields, "buses": buses,
            "sides": sides, "top_row": top_row,
            "title": f"{data['bits']}-bit set, {int(data['total_units'])} units a side, {len(groups['dummy'])} dummies"}


def write_marks(found, path):
    """A GDS of the marks alone, one layer for each role, and the layer of each in the returned spec."""
    import gdstk

    cell = gdstk.Cell("floorplan")
    layers = {}
    keys = ["dummy"] + [f"{side} {label}" for side in "PN" for label in found["labels"]] + ["shield", "bus"]
    shapes = dict(found["groups"], shield=found["shields"], bus=found["buses"])
    for index, key in enumerate(keys):
        layers[key] = MARKS + index
        for x1, y1, x2, y2 in shapes.get(key, []):
            cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=MARKS + index))
    library = gdstk.Library("floorplan", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return layers


# Picture

def render(spec_path):
    """Draw the marks GDS with KLayout, as the spec file asks. Runs in a Python that has the klayout module."""
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        import pya as db
        lay = db
    spec = json.loads(Path(spec_path).read_text())
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(spec["gds"], True)
    view.max_hier()
    view.clear_layers()
    for key, layer in spec["layers"]:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@1"
        node.fill_color = node.frame_color = int(spec["colours"][key].lstrip("#"), 16)
        node.dither_pattern = {"solid": 0, "hollow": 1}[spec["fills"][key]]
        node.width = spec["widths"].get(key, 0)
        view.insert_layer(view.end_layers(), node)
    box = db.DBox(*spec["box"])
    view.zoom_box(box)
    view.save_image_with_options(spec["png"], spec["width"], spec["height"], 0, 1, 0, box, False)


def klayout_command(spec):
    """Command that runs this file's render step: PYTHON_EXE if it has klayout, else klayout in batch mode."""
    python = os.environ.get("PYTHON_EXE")
    if python and subprocess.run([python, "-c", "import klayout.lay"], capture_output=True).returncode == 0:
        return [python, __file__, "--render", str(spec)]
    if shutil.which("klayout"):
        return ["klayout", "-zz", "-r", __file__, "-rd", f"floorplan_spec={spec}"]
    raise FloorplanError("no KLayout: set PYTHON_EXE to a Python with the klayout module, or put klayout on PATH")


def draw(found, output, width):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    left, bottom, right, top = found["box"]
    height = round(width * (top - bottom) / (right - left))
    colours, fills, widths = {"dummy": DUMMY, "shield": SHIELD, "bus": TOP_BUS}, {"dummy": "solid", "shield": "solid", "bus": "hollow"}, {"bus": 1}
    extra = iter(EXTRA)
    for label in found["labels"]:
        colour = COLOURS.get(label) or next(extra)
        for side in "PN":
            colours[f"{side} {label}"] = colour
            fills[f"{side} {label}"] = "solid"

    with tempfile.TemporaryDirectory(prefix="cdac_floorplan_") as folder:
        folder = Path(folder)
        layers = write_marks(found, folder / "marks.gds")
        spec = folder / "spec.json"
        spec.write_text(json.dumps({"gds": str(folder / "marks.gds"), "png": str(folder / "layout.png"), "box": found["box"],
                                    "width": width, "height": height, "layers": list(layers.items()),
                                    "colours": colours, "fills": fills, "widths": widths}))
        done = subprocess.run(klayout_command(spec), capture_output=True, text=True)
        if done.returncode != 0 or not (folder / "layout.png").is_file():
            tail = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no output"]
            raise FloorplanError(f"KLayout drew no picture (exit {done.returncode}): {tail[0]}")
        picture = matplotlib.image.imread(folder / "layout.png")

    # Put the legend beside the picture and the axes in um
    figure, axes = plt.subplots(figsize=(11.0, 9.6), dpi=100)
    axes.imshow(picture, extent=(left, right, bottom, top))
    for x, side in found["sides"]:
        axes.text(x, found["top_row"] + 2.6, side, ha="center", va="bottom", fontsize=7, color="black")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"Capacitor array floorplan, {found['title']}", fontsize=11)
    handles = [Patch(facecolor=colours[f"P {label}"], edgecolor="none", label=label) for label in found["labels"]]
    handles += [Patch(facecolor=DUMMY, edgecolor="none", label="dummy, plates on VSS"),
                Patch(facecolor=SHIELD, edgecolor="none", label="met4 VSS shield"),
                Patch(facecolor="white", edgecolor=TOP_BUS, label="met5 TOPP (top), TOPN (bottom)")]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    figure.text(0.01, 0.01, "Each unit's capm is coloured by the group on its bottom plate, and the letter above a column names "
                            "the top plate of its strap.", fontsize=8)
    figure.subplots_adjust(left=0.07, right=0.74, bottom=0.07, top=0.95)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    part = output.with_name(f".{output.name}.part")
    figure.savefig(part, format="png", pil_kwargs={"optimize": True})
    plt.close(figure)
    size = part.stat().st_size
    if size > LIMIT_BYTES:
        part.unlink()
        raise FloorplanError(f"{output}: {size} bytes, above {LIMIT_BYTES}; use a smaller --width")
    os.replace(part, output)
    return size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/cdac.gds", help="compiled array")
    parser.add_argument("--weights", default="build/w10.json", help="weights file that the array was compiled from")
    parser.add_argument("-o", "--output", default="docs/cdac_floorplan.png", help="picture to write")
    parser.add_argument("--width", type=int, default=720, help="width of KLayout's picture of the array in pixels")
    parser.add_argument("--render", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.render:
        render(args.render)
        return 0

    sys.path.insert(0, str(ROOT))
    from cadris.files import InputError
    try:
        print(f"cdac_floorplan: reading {args.gds} with the placement of {args.weights}", flush=True)
        found = marks(args.gds, args.weights)
        print(f"cdac_floorplan: {sum(map(len, found['groups'].values()))} units, {len(found['shields'])} shields; "
              f"drawing with KLayout", flush=True)
        size = draw(found, args.output, args.width)
    except (FloorplanError, InputError) as error:
        print(f"cdac_floorplan: {error}", file=sys.stderr)
        return 2
    print(f"cdac_floorplan: wrote {args.output} ({size / 1000:.0f} kB)")
    return 0


# Run the render step alone under klayout -zz -r, which passes the spec as a global
if "floorplan_spec" in globals():
    render(globals()["floorplan_spec"])
elif __name__ == "__main__":
    sys.exit(main())
