#!/usr/bin/env python3
"""Draw a label-connected xschem schematic from a SPICE subcircuit draft.

Each device line may end in '; reason', which becomes the text beside it.
Devices are placed in rows, one row for each '* group' comment in the draft.
"""
import re
import sys

SYMBOLS = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", ["D", "G", "S", "B"]),
    "nfet_01v8_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", ["D", "G", "S", "B"]),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", ["D", "G", "S", "B"]),
    "pfet_01v8_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", ["D", "G", "S", "B"]),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", ["c0", "c1"]),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", ["P", "M", "B"]),
}
# pin offsets of the kit symbols, unrotated
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap_mim_m3_1": {"c0": (0, -30), "c1": (0, 30)},
    "res_high_po": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
}
MOS = ('W={w}\nL={l}\nnf={nf}\nmult=1\n'
       'ad="\'int((nf+1)/2) * W/nf * 0.29\'"\npd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
       'as="\'int((nf+2)/2) * W/nf * 0.29\'"\nps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
       'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'"\nsa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n')


def parse(path):
    ports, rows, group = [], [], None
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith(".subckt"):
            ports = line.split()[2:]
        elif line.startswith("* "):
            group = {"title": line[2:], "devices": []}
            rows.append(group)
        elif line[:1].lower() == "x":
            body, _, reason = line.partition(";")
            words = body.split()
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))[len("sky130_fd_pr__"):]
            nets = words[1:words.index("sky130_fd_pr__" + model)]
            params = dict(re.findall(r"(\w+)=(\S+)", body))
            group["devices"].append((words[0][1:], model, nets, params, reason.strip()))
    return ports, rows


def draw(ports, rows, directions):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(ports):
        symbol = {"in": "ipin", "out": "opin"}.get(directions.get(port, "io"), "iopin")
        out.append(f"C {{devices/{symbol}.sym}} -400 {index * 20} 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for row_index, row in enumerate(rows):
        y = row_index * 260
        out.append(f"T {{{row['title']}}} -200 {y - 90} 0 0 0.3 0.3 {{}}")
        for column, (name, model, nets, params, reason) in enumerate(row["devices"]):
            x = column * 260
            symbol, pins = SYMBOLS[model]
            if model.startswith(("nfet", "pfet")):
                attrs = f"name={name}\n" + MOS.format(w=params["W"], l=params["L"], nf=params.get("nf", 1), model=model)
                offsets = PINS[model[:4]]
            elif model == "cap_mim_m3_1":
                attrs = f"name={name} model=cap_mim_m3_1 W={params['W']} L={params['L']} MF={params.get('MF', 1)} spiceprefix=X"
                offsets = PINS[model]
            else:
                attrs = f"name={name}\nW={params['W']}\nL={params['L']}\nmodel=res_high_po\nspiceprefix=X\nmult=1"
                offsets = PINS[model]
            out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
            for pin, net in zip(pins, nets):
                dx, dy = offsets[pin]
                flip = 0 if dx < 0 else 1
                out.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}")
                label += 1
            if reason:
                out.append(f"T {{{reason}}} {x - 40} {y + 45} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    source, target, *given = sys.argv[1:]
    directions = dict(item.split("=") for item in given)
    ports, rows = parse(source)
    open(target, "w").write(draw(ports, rows, directions))
