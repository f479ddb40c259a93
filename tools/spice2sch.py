#!/usr/bin/env python3

import re
import sys

SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "rhigh": ("sg13g2_pr/rhigh.sym", [(0, -30), (0, 30)]),
    "capa": ("capa.sym", [(0, -30), (0, 30)]),
}
COLUMNS = 4
PITCH_X = 520
PITCH_Y = 220


def parse(text):
    name, ports, devices = None, [], []
    for raw in text.splitlines():
        line, _, reason = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
            continue
        if words[0].lower() == ".ends":
            break
        params = dict(w.split("=", 1) for w in words if "=" in w)
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0] in "Cc" and not any(n in SYMBOLS for n in nodes):
            devices.append((words[0], "capa", nodes[:2], {"value": nodes[2]}, reason.strip()))
            continue
        model = nodes[-1]
        if model in ("rppd", "rhigh"):
            params["body"] = nodes[2]
            nodes = nodes[:2]
        else:
            nodes = nodes[:-1]
        devices.append((words[0], model, nodes, params, reason.strip()))
    if name is None:
        raise SystemExit("no .subckt line")
    return name, ports, devices


def attributes(instance, model, params):
    if model == "capa":
        return f"name={instance} value={params['value']} m=1"
    pairs = [f"name={instance}"]
    if model.startswith("sg13_lv"):
        pairs += [f"l={params['l']}", f"w={params['w']}", f"ng={params.get('ng', 1)}",
                  f"m={params.get('m', 1)}", f"model={model}", "spiceprefix=X"]
    elif model == "cap_cmim":
        pairs += [f"model={model}", f"w={params['w']}", f"l={params['l']}",
                  f"m={params.get('m', 1)}", "spiceprefix=X"]
    else:
        pairs += [f"w={params['w']}", f"l={params['l']}", f"model={model}",
                  f"body={params['body']}", "spiceprefix=X", f"b={params.get('b', 0)}",
                  f"m={params.get('m', 1)}"]
    return " ".join(pairs)


def place(name, ports, devices):
    out = ["v {xschem version=3.4.8RC file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    label = 0
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} -400 {index * 30} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (instance, model, nodes, params, reason) in enumerate(devices):
        symbol, pins = SYMBOLS[model]
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        instance_name = re.sub(r"^[Xx]", "", instance) if model != "capa" else instance
        if model.startswith("sg13_lv"):
            instance_name = "M" + instance_name.lstrip("Mm")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(instance_name, model, params)}}}")
        for (dx, dy), node in zip(pins, nodes):
            label += 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx >= 0 else 1} "
                       f"{{name=l{label} lab={node}}}")
        if reason:
            out.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def main():
    source = open(sys.argv[1]).read()
    name, ports, devices = parse(source)
    sys.stdout.write(place(name, ports, devices))


if __name__ == "__main__":
    main()
