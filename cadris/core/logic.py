"""SAR logic in Verilog"""

from pathlib import Path

import jinja2

from cadris.array.cdac import ports as array_ports
from cadris.files import write_atomic
from cadris.study import weights as weightset

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def controls(data):
    """Driver controls in sar_core's port order: D for B, as DPA1 for BPA1."""
    return ["D" + name[1:] for name in array_ports(data) if name.startswith("B")]


def groups(data):
    """Switched groups, MSB first, with the bit of D that decides each (D[M-1] is decision 1)."""
    decisions = data["decisions"]
    return [{"number": number, "bit": decisions - number, "split": number <= data["split_msbs"]}
            for number in range(1, len(data["groups"]) + 1)]


def render(data, weights_path):
    decisions = data["decisions"]
    return TEMPLATES.get_template("sar_logic.v.j2").render(
        bits=data["bits"], command=f"cadris logic --weights {weights_path}", source=data.get("source", weights_path),
        decisions=decisions, controls=controls(data), groups=groups(data),
        count_width=(decisions + 1).bit_length(), flag_width=decisions.bit_length(),
        first_step=f"{decisions}'b1" + "0" * (decisions - 1))


def logic_command(args):
    data = weightset.load(args.weights)
    text = render(data, args.weights)
    write_atomic(args.output, text)
    print(f"cadris logic: {data['decisions']} decisions, {data['split_msbs']} split groups, "
          f"{len(data['groups']) - data['split_msbs']} monotonic groups, {len(controls(data))} driver controls")
    print(f"cadris logic: wrote {args.output}")
    return 0
