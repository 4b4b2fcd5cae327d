import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

SUBSTRATE = "sub!"

# kpex's technology file maps no inductor class, so it writes no netlist for a layout with a spiral.
# The spiral becomes an instance of the project's model, whose terminals and sizes follow the PCell's.
INDUCTOR = {
    "lvs_device_class_name": "inductor",
    "spice_prefix": "X",
    "model_name": "inductor2",
    "terminal_names": ["inductor_1", "inductor_2", "inductor_sub"],
    "parameters": [
        {"name": "w", "lvs_parameter_name": "w", "lvs_parameter_factor": 1e-06},
        {"name": "s", "lvs_parameter_name": "s", "lvs_parameter_factor": 1e-06},
        {"name": "d", "lvs_parameter_name": "d", "lvs_parameter_factor": 1e-06},
        {"name": "nr_r", "lvs_parameter_name": "nr_r"},
    ],
}

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = {"ntap1": 2, "ptap1": 2, "inductor2": 3, "cap_cmim": 2, "rppd": 3, "sg13_lv_nmos": 4, "sg13_lv_pmos": 4}
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class Failure(Exception):
    pass


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Failure(f"cannot read {what}: {error}") from None


def cards(text, source):
    """(line number, words) of each card, continuations joined and comments left out."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == "+":
            if not found:
                raise Failure(f"{source}:{number}: a continuation with no card before it")
            found[-1][1].extend(words[1:])
        elif words[0].startswith("+"):
            if not found:
                raise Failure(f"{source}:{number}: a continuation with no card before it")
            found[-1][1].extend([words[0][1:], *words[1:]])
        else:
            found.append((number, words))
    return found


def farads(text, where):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([afpn]?)", text)
    if not match:
        raise Failure(f"{where}: '{text}' is no capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parse(text, source, cell):
    """The one .subckt of a netlist as its ports, devices (name, nodes, model, parameters) and capacitors."""
    ports, devices, capacitors, state = None, [], [], "before"
    for number, words in cards(text, source):
        where = f"{source}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if state != "before":
                raise Failure(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != cell:
                raise Failure(f"{where}: the .subckt is not {cell}")
            ports, state = words[2:], "inside"
        elif head == ".ends":
            if state != "inside":
                raise Failure(f"{where}: .ends without .subckt")
            state = "after"
        elif state != "inside":
            raise Failure(f"{where}: '{' '.join(words)}' stands outside the .subckt")
        elif head[0] == "c" and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], farads(words[3], where)))
        elif head[0] == "x":
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            nodes, model, parameters = words[1:split - 1], words[split - 1], words[split:]
            if split < 3 or not all("=" in word for word in parameters):
                raise Failure(f"{where}: '{' '.join(words)}' is no device")
            if model in TERMINALS and len(nodes) != TERMINALS[model]:
                raise Failure(f"{where}: {model} has {len(nodes)} nodes, not {TERMINALS[model]}")
            devices.append((words[0], nodes, model, parameters))
        else:
            raise Failure(f"{where}: cannot read '{' '.join(words)}'")
    if state != "after":
        raise Failure(f"{source}: no .subckt {cell} ... .ends, the file ends early")
    return ports, devices, capacitors


def schematic_ports(path, cell):
    for _, words in cards(read(path, "the schematic"), path):
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise Failure(f"{path} has no .subckt {cell}")


def labels(gds, cell):
    """The texts on the top cell of the layout, which name its pins and inner nets."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Failure(f"cannot read {gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise Failure(f"{gds} has no cell {cell}")
    names = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text.string)
    return names


def check(ports, devices, capacitors, wanted_ports, names, source):
    """Each pin is a port in the schematic's order, and every labelled net is still there."""
    nets = {node for _, nodes, _, _ in devices for node in nodes} | {net for _, a, b, _ in capacitors for net in (a, b)}
    missing = sorted(set(names) - nets)
    if missing:
        raise Failure(f"{source}: no net {', '.join(missing)}, which the layout labels")
    if ports != wanted_ports:
        raise Failure(f"{source}: the ports are '{' '.join(ports)}', not the schematic's '{' '.join(wanted_ports)}'")


def rename(kpex_ports, devices, capacitors, names, ground):
    """{kpex's net: the net written}. Taps join their nets, labels are kept, other nets are numbered."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    # The layout ties the substrate to vss through ptap1 cells and each well to its own net through
    # ntap1 cells, so the substrate net and the wells are joined to those nets, as Magic does.
    ties = [(nodes, model) for _, nodes, model, _ in devices if model in ("ptap1", "ntap1")]
    if not any(model == "ptap1" and nodes[1] == SUBSTRATE for nodes, model in ties):
        raise Failure(f"no ptap1 ties the substrate {SUBSTRATE} to a net, so it can't be joined to {ground}")
    for (tie, well), model in ties:
        a, b = root(tie), root(well)
        if a == b:
            continue
        if a in names and b in names:
            raise Failure(f"a {model} joins {a} and {b}, which the layout labels apart")
        if b in names:
            a, b = b, a
        parent[b] = a
    if root(SUBSTRATE) != ground:
        raise Failure(f"the ptap1 cells tie the substrate to {root(SUBSTRATE)}, not to {ground}")

    # kpex orders its devices and numbers the other nets differently from run to run, so the devices
    # are sorted on what does not depend on that, and the other nets numbered in that order.
    def key(device):
        _, nodes, model, parameters = device
        return model, [root(node) if root(node) in names else "" for node in nodes], parameters

    nets = [node for _, nodes, _, _ in sorted(devices, key=key) for node in nodes]
    nets += sorted(net for _, a, b, _ in capacitors for net in (a, b))
    nets += kpex_ports
    written = {}
    for net in dict.fromkeys(nets):
        if root(net) not in names and root(net) not in written:
            written[root(net)] = f"net{len(written) + 1}"
    clash = set(names) & set(written.values())
    if clash:
        raise Failure(f"the layout labels {', '.join(sorted(clash))}, a name that an unlabelled net would take")
    return {net: written.get(root(net), root(net)) for net in dict.fromkeys(nets)}


def number(parameters, key, where):
    for parameter in parameters:
        name, _, value = parameter.partition("=")
        if name == key:
            try:
                return float(value)
            except ValueError:
                raise Failure(f"{where}: {key}={value} is no number") from None
    raise Failure(f"{where}: a MOS without {key}")


def merge_fingers(devices, source):
    """MOS fingers on the same four nets become one device of ng fingers.

    The extractor writes each finger of a PCell as its own device with its share of the diffusion.
    The kit's model, given ng and no diffusion areas, computes those of the PCell's shared-diffusion
    fingers itself, and with ng fingers it also counts the fingers' own edges as one multi-finger
    device does, which single fingers with their areas do not. So the fingers are merged into the
    device that the schematic and LVS describe.
    """
    groups, others = {}, []
    for model, nodes, parameters in devices:
        if model not in MOS:
            others.append((model, nodes, parameters))
            continue
        drain, gate, source_net, bulk = nodes
        where = f"{source}: {model} {' '.join(nodes)}"
        length = number(parameters, "l", where)
        width = number(parameters, "w", where)
        fingers = number(parameters, "ng", where) if any(p.startswith("ng=") for p in parameters) else 1
        key = (model, gate, bulk, tuple(sorted((drain, source_net))), length)
        group = groups.setdefault(key, {"nodes": nodes, "width": 0.0, "fingers": 0, "finger": width / fingers})
        if abs(width / fingers - group["finger"]) > 1e-3 * group["finger"]:
            raise Failure(f"{where}: fingers of {width / fingers:.4g} m and {group['finger']:.4g} m on the same nets")
        group["width"] += width
        group["fingers"] += int(round(fingers))
    merged = [(model, group["nodes"], [f"w={group['width']:.6g}", f"l={length:.6g}", f"ng={group['fingers']}", "m=1"])
              for (model, _, _, _, length), group in groups.items()]
    return sorted(others + merged)


def post(kpex_netlist, cell, wanted_ports, names, ground, origin):
    """The project's netlist from kpex's: the schematic's ports, labelled nets kept, taps joined."""
    text = read(kpex_netlist, "kpex's netlist")
    kpex_ports, devices, capacitors = parse(text, kpex_netlist, cell)
    if ground not in wanted_ports:
        raise Failure(f"the schematic has no port {ground}")
    nets = {*kpex_ports, *(node for _, nodes, _, _ in devices for node in nodes), *(net for _, a, b, _ in capacitors for net in (a, b))}
    absent = sorted(set(names) - nets)
    if absent:
        raise Failure(f"{kpex_netlist}: kpex kept no net {', '.join(absent)}, which the layout labels")
    net = rename(kpex_ports, devices, capacitors, names, ground)

    # kpex's ports include labelled inner nets, so the schematic's ports are picked from them in the schematic's order.
    found = {net[port] for port in kpex_ports}
    ports = [port for port in wanted_ports if port in found]

    lines = [f"* {cell}, extracted with klayout-pex (2.5D engine) from {Path(origin).name}",
             f"* The substrate ({SUBSTRATE}) is joined to {ground}, which the ptap1 cells tie it to.",
             f".subckt {cell} {' '.join(ports)}"]
    kept = sorted((model, [net[node] for node in nodes], parameters) for _, nodes, model, parameters in devices
                  if model not in ("ptap1", "ntap1"))
    kept = merge_fingers(kept, kpex_netlist)
    kept_devices = [(f"X{number}", nodes, model, parameters) for number, (model, nodes, parameters) in enumerate(kept, 1)]
    lines += [" ".join([name, *nodes, model, *parameters]) for name, nodes, model, parameters in kept_devices]
    total = {}
    for _, a, b, value in capacitors:
        pair = tuple(sorted((net[a], net[b])))
        if pair[0] != pair[1]:
            total[pair] = total.get(pair, 0.0) + value
    kept_capacitors = [(f"C{number}", a, b, total[a, b]) for number, (a, b) in enumerate(sorted(total), 1)]
    lines += [f"{name} {a} {b} {value:.6g}" for name, a, b, value in kept_capacitors]
    lines += [f".ends {cell}", ""]
    check(ports, kept_devices, kept_capacitors, wanted_ports, names, kpex_netlist)
    return "\n".join(lines)


def technology(target):
    """kpex's technology file with the inductor mapping added, written beside the run."""
    import klayout_pex_protobuf

    source = Path(klayout_pex_protobuf.__file__).parent / "ihp-sg13g2_tech.pb.json"
    tech = json.loads(read(source, "kpex's technology file"))
    mappings = tech["device_models"]["device_model_mappings"]
    if not any(one["lvs_device_class_name"] == "inductor" for one in mappings):
        mappings.append(INDUCTOR)
    target.write_text(json.dumps(tech, indent=1))
    return target


def kpex(argv):
    """kpex itself, pointed at the technology file that the first argument names."""
    from klayout_pex.pdk_config import PDK, PDKConfig

    config = PDK.IHP_SG13G2.config
    PDK.IHP_SG13G2.__dict__["config"] = PDKConfig(name=config.name, pex_lvs_script_path=config.pex_lvs_script_path,
                                                 tech_pb_json_path=argv[0])
    from klayout_pex.__main__ import main

    sys.argv = ["kpex", *argv[1:]]
    main()


def run(arguments):
    work = Path(arguments.work)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    tech = technology(work / "ihp-sg13g2_tech.pb.json")
    gds = Path(arguments.gds)
    output, log = work / "kpex", work / "kpex.log"
    command = [sys.executable, __file__, "kpex", str(tech), "extract", "--pdk", "ihp-sg13g2",
               "--gds", str(gds), "--cell", arguments.cell, "--2.5D", "--blackbox", "true",
               "--cache-lvs", "false", "--threads", "1", "--out-dir", str(output)]
    start = time.monotonic()
    with log.open("w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "COLUMNS": "160"}).returncode
    seconds = time.monotonic() - start
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise Failure(f"kpex failed with exit code {code}; the end of {log}:\n" + "\n".join(tail))
    folder = output / f"{arguments.cell}__{arguments.cell}"
    # The deck leaves out a device whose terminals it can't resolve, and says so only in its log.
    lvs_log = folder / f"{arguments.cell}_lvs.log"
    dropped = [line.split(" : ", 1)[-1] for line in read(lvs_log, "kpex's LVS log").splitlines() if "No. of ports" in line]
    if dropped:
        raise Failure(f"kpex's LVS left out devices: {'; '.join(dropped[:3])}")
    netlist = folder / f"{arguments.cell}_k25d_pex_netlist.spice"
    if not netlist.exists():
        raise Failure(f"kpex wrote no netlist {netlist}; see {log}")
    print(f"kpex ran for {seconds:.1f} s")
    return netlist


def main():
    parser = argparse.ArgumentParser(prog="extract.py")
    steps = parser.add_subparsers(dest="step", required=True)
    for step in ("run", "post", "check"):
        one = steps.add_parser(step)
        one.add_argument("--gds", required=True)
        one.add_argument("--cell", required=True)
        one.add_argument("--schematic", required=True)
        one.add_argument("--ground", default="vss")
        if step == "run":
            one.add_argument("--work", required=True)
        if step == "post":
            one.add_argument("--kpex", required=True)
        if step in ("run", "post"):
            one.add_argument("--out", required=True)
        else:
            one.add_argument("--netlist", required=True)
    if sys.argv[1:2] == ["kpex"]:
        kpex(sys.argv[2:])
        return
    arguments = parser.parse_args()
    try:
        wanted = schematic_ports(arguments.schematic, arguments.cell)
        names = labels(arguments.gds, arguments.cell) | set(wanted)
        if arguments.step == "check":
            ports, devices, capacitors = parse(read(arguments.netlist, "the netlist"), arguments.netlist, arguments.cell)
            check(ports, devices, capacitors, wanted, names, arguments.netlist)
            print(f"{arguments.netlist}: ports and the labelled nets {' '.join(sorted(names))} are there")
            return
        Path(arguments.out).unlink(missing_ok=True)
        source = run(arguments) if arguments.step == "run" else arguments.kpex
        text = post(source, arguments.cell, wanted, names, arguments.ground, arguments.gds)
        Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.out).write_text(text)
    except Failure as error:
        sys.stderr.write(f"extract.py: {error}\n")
        sys.exit(1)


if __name__ == "__main__":
    main()
