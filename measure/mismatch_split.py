#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_split.py: ac bench with one block's mismatch at a time
# ------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import datafile
import model_bench
import superposition
from datafile import MeasureError

ROOT     = Path(__file__).resolve().parents[1]
BENCH    = ROOT / "benches" / "ac.sp"
OUTPUTS  = ("ac_port1.dat", "ac_port2.dat")

BLOCKS   = {"buffer": "ppf_buffer", "core": "ppf_rcpf", "outstage": "ppf_outstage", "bias": "ppf_bias"}
VARIANTS = ("all", *BLOCKS, "none")

SWITCH   = re.compile(r"\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)")
GAUSS    = re.compile(r"(?<![\w.])(a?gauss)\s*\(", re.IGNORECASE)
HELD     = "1e-200"


# ------------------------------------------------------------------
# Held draws
# ------------------------------------------------------------------

# The kit turns a device's mismatch off with a sigma of 0 in its agauss
# and gauss calls, and ngspice 45 then returns the nominal value without
# drawing, so every later instance takes a draw that belongs to another
# in the run with every block on.
# The library copy moves the switch into the variation (scaled by 1e-200
# when off) and keeps sigma at 1, so every call draws once, in its place.
# With mm_ok=1 the variation is multiplied and divided by 1 only. The
# variant with every block on gave the plain ac bench's figures at seeds
# 1 to 200, and each cap_cmim probed kept in its own block's variant the
# value that it has with every block on.
def arguments(text, start):
    depth, fields, field = 0, [], []
    for position in range(start, len(text)):
        letter = text[position]
        if letter == "(":
            depth += 1
        elif letter == ")":
            if depth == 0:
                fields.append("".join(field))
                return fields, position
            depth -= 1
        elif letter == "," and depth == 0:
            fields.append("".join(field))
            field = []
            continue
        field.append(letter)
    raise MeasureError("unbalanced parentheses in a gauss call")


def hold_draws(text, where="library"):
    pieces, last, count = [], 0, 0
    for match in GAUSS.finditer(text):
        if match.start() < last:
            continue
        fields, end = arguments(text, match.end())
        if len(fields) != 3 or not SWITCH.fullmatch(fields[2].strip()):
            continue
        nominal, variation, _ = (field.strip() for field in fields)
        pieces += [text[last:match.start()],
                   f"{match.group(1)}({nominal}, ({variation})*(mm_ok != 1 ? {HELD} : 1), 1)"]
        last = end + 1
        count += 1
    held = "".join(pieces) + text[last:]
    if SWITCH.search(held):
        raise MeasureError(f"{where}: a mismatch switch outside an agauss or gauss call, so its draws can't be held")
    return held, count


def model_paths(header):
    paths = []
    for line in header.splitlines():
        match = re.match(r"""\s*\.(lib|include)\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if match:
            paths.append(Path(match.group(2)))
    return paths


def kit_subcircuits(folder):
    every, switched = set(), set()
    for path in sorted(folder.iterdir()):
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        name = None
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                name = words[1].lower()
                every.add(name)
            elif keyword == ".ends":
                name = None
            elif name and SWITCH.search(line):
                switched.add(name)
    return every, switched


# The kit's models folder is mirrored in the run folder by links, with
# held copies of the files that carry the switch, so relative includes
# inside the kit resolve as before.
def held_library(header_path, folder):
    header = header_path.read_text(errors="replace")
    paths = model_paths(header)
    kits = {path.parent for path in paths}
    if len(kits) != 1:
        raise MeasureError(f"{header_path}: models from {len(kits)} folders, one expected")
    kit = kits.pop()
    if not kit.is_dir():
        raise MeasureError(f"{kit}: models folder not found")

    held = folder / "models"
    held.mkdir(exist_ok=True)
    patched = 0
    for path in sorted(kit.iterdir()):
        target = held / path.name
        target.unlink(missing_ok=True)
        text = path.read_text(errors="replace") if path.is_file() else ""
        if SWITCH.search(text):
            text, count = hold_draws(text, path)
            target.write_text(text)
            patched += count
        else:
            target.symlink_to(path)
    if not patched:
        raise MeasureError(f"{kit}: no mismatch switch in the models, so nothing can be turned off")
    if not re.search(r"(?im)^\s*\.lib\s+\S+\s+\w+_mismatch\s*$", header):
        raise MeasureError(f"{header_path}: loads no mismatch library; the bench runs only on mismatch samples")

    text = header.replace(f"{kit}/", f"{held}/")
    if any(path.parent != held for path in model_paths(text)):
        raise MeasureError(f"{header_path}: a model path could not be moved to the held copy")
    (folder / "held_header.spice").write_text(text)
    every, switched = kit_subcircuits(kit)
    return folder / "held_header.spice", every, switched


# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_fields(line):
    body = re.sub(r"\s*=\s*", "=", re.split(r"\s(?:\$|;)", line, maxsplit=1)[0])
    words = [word for word in body.split() if word.lower() != "params:"]
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        raise MeasureError(f"'{line.strip()}': instance without a subcircuit name")
    switch = None
    for word in words[1:]:
        key, equal, value = word.partition("=")
        if equal and key.lower() == "mm_ok":
            switch = value
    return words[0], nodes[-1].lower(), switch


def read_netlist(text):
    lines = logical_lines(text)
    subcircuits, instances, inside, control = {}, [], None, False
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif control:
            continue
        elif keyword == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"'{line.strip()}': subcircuit without a name")
            inside = words[1].lower()
            subcircuits[inside] = []
        elif keyword == ".ends":
            inside = None
        elif keyword[0] == "x":
            name, model, switch = instance_fields(line)
            instance = SimpleNamespace(index=index, name=name, model=model, switch=switch, subcircuit=inside)
            instances.append(instance)
            if inside is not None:
                subcircuits[inside].append(instance)
    return lines, subcircuits, instances


def owners(subcircuits):
    reach = {}
    for block, root in BLOCKS.items():
        if root not in subcircuits:
            raise MeasureError(f"the netlist has no subcircuit {root}, the {block} block")
        todo, seen = [root], set()
        while todo:
            name = todo.pop()
            if name in seen:
                continue
            seen.add(name)
            reach.setdefault(name, set()).add(block)
            todo += [child.model for child in subcircuits[name] if child.model in subcircuits]
    return reach


# Every instance of a device with a mismatch switch must lie in exactly
# one block. One outside the blocks, or in a subcircuit that two blocks
# share, can't be switched by block, and fails the run.
def place(netlist_text, bench_text, every, switched):
    lines, subcircuits, instances = read_netlist(netlist_text)
    reach = owners(subcircuits)
    known = set(subcircuits) | every
    blocks = {block: [] for block in BLOCKS}
    for instance in instances:
        where = f"{instance.name} in {instance.subcircuit or 'the top level'}"
        if instance.model not in known:
            raise MeasureError(f"{where}: {instance.model} is neither a cell of the netlist nor a kit device")
        if instance.model not in switched:
            continue
        found = reach.get(instance.subcircuit, set())
        if len(found) != 1:
            raise MeasureError(f"{where}: a {instance.model} that belongs to "
                               + (f"the blocks {', '.join(sorted(found))}" if found else "no block"))
        if instance.switch not in (None, "0", "1"):
            raise MeasureError(f"{where}: mm_ok={instance.switch}, expected 0 or 1")
        blocks[next(iter(found))].append(instance)

    _, _, outside = read_netlist(bench_text)
    for instance in outside:
        if instance.model in switched:
            raise MeasureError(f"{instance.name} in {instance.subcircuit or 'the bench'}: a {instance.model} "
                               "outside the netlist's blocks")
    return lines, blocks


def switched_off(line):
    if re.search(r"(?i)(?<!\S)mm_ok\s*=\s*\S+", line):
        return re.sub(r"(?i)(?<!\S)mm_ok\s*=\s*\S+", "mm_ok=0", line)
    return line.rstrip() + " mm_ok=0"


def variant_netlist(lines, blocks, variant):
    if variant not in VARIANTS:
        raise MeasureError(f"unknown variant {variant}")
    kept = set(BLOCKS) if variant == "all" else {variant} & set(BLOCKS)
    text = list(lines)
    on = 0
    for block, instances in blocks.items():
        for instance in instances:
            if block in kept:
                on += instance.switch != "0"
            else:
                text[instance.index] = switched_off(text[instance.index])
    if variant != "none" and not on:
        raise MeasureError(f"variant {variant} leaves no device with its mismatch on")
    return "\n".join(text) + "\n", on


def expanded(path, parents=()):
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match and (ROOT / match.group(1)).is_file() and ROOT / match.group(1) not in parents:
            lines += expanded(ROOT / match.group(1), (*parents, path))
        else:
            lines.append(line)
    return lines


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def context():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR")
               if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff sim")
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit() or int(seed) < 1:
        raise MeasureError("no mismatch seed; the bench runs only on a row's samples")
    folder = datafile.run_folder(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: not found")
    if not re.search(rf"(?im)^\.option\s+seed={seed}\b", header.read_text(errors="replace")):
        raise MeasureError(f"{header}: does not set seed {seed}")
    return folder, header, netlist, int(seed)


def run_variant(folder, header, text, variant):
    variant_folder = folder / variant
    variant_folder.mkdir(exist_ok=True)
    netlist = variant_folder / "cells.spice"
    netlist.write_text(text)
    run = SimpleNamespace(folder=variant_folder, header=header, netlist=netlist)
    model_bench.wrap(run, BENCH.name, "ac")
    model_bench.ngspice(run, "ac", OUTPUTS)
    frequency, t11, t21, t12, t22 = superposition.read_ac_pair(variant_folder, sweep=superposition.SWEEP)
    result = superposition.analyse(frequency, t11, t21, t12, t22)
    violation = superposition.phase_violation(result)
    if violation:
        datafile.warn(f"{variant}: {violation}")
    return result


def measure(argv):
    parser = datafile.ArgumentParser(prog="mismatch_split.py")
    parser.parse_args(argv)
    folder, header, netlist, seed = context()

    held, every, switched = held_library(header, folder)
    lines, blocks = place(netlist.read_text(errors="replace"), "\n".join(expanded(BENCH)), every, switched)
    counts = ", ".join(f"{len(instances)} {block}" for block, instances in blocks.items())
    print(f"mismatch split, seed {seed}: devices {counts}", file=sys.stderr)

    figures = []
    for variant in VARIANTS:
        text, on = variant_netlist(lines, blocks, variant)
        result = run_variant(folder, held, text, variant)
        figures += [(f"irr_10m_{variant}_db", result["irr_10m_db"]),
                    (f"irr_min_{variant}_db", result["irr_min_db"]),
                    (f"devices_{variant}", on)]
    datafile.print_figures(figures)
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
