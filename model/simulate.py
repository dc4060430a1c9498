#!/usr/bin/env python3
# ------------------------------------------------------------------
# simulate.py: build and run the model in Verilator or Icarus
# ------------------------------------------------------------------

import argparse
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

SOURCE     = Path(__file__).resolve().parent
FILES      = ("ppf_param_pkg.sv", "ppf_buffer_model.sv", "ppf_rcpf_model.sv",
              "ppf_outstage_model.sv", "ppf_model.sv", "tb_ppf_model.sv")
TOP        = "tb_ppf_model"
SIMULATORS = ("verilator", "icarus")
NAMES      = ("t11", "t21", "t12", "t22")
RESULTS    = "results.txt"

# Settle and window entries for a parameter file, in periods of band
# 1's 10 MHz tone; band 2's 20 MHz tone takes twice as many, for the
# same time. The slowest transient is the buffers' high-pass, which the
# cosine drive starts with a step of about (fhp/f)^2 and which decays
# over 13 periods at 0.12 MHz. A window shorter than that averages
# little of it away, so the settling does the work: 50 periods leave
# 1.4e-7 of the wanted output at 0.12 MHz.
SETTLE_PERIODS = 50
WINDOW_PERIODS = 10


class ModelError(Exception):
    pass


# ------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def simulator_name(simulator):
    if simulator not in SIMULATORS:
        raise ModelError(f"unknown simulator '{simulator}', expected one of {', '.join(SIMULATORS)}")
    return simulator


# No compiler cache, so every build is made in its own folder
def environment():
    env = dict(os.environ)
    env["OBJCACHE"] = ""
    env["CCACHE_DISABLE"] = "1"
    return env


def executable(simulator, folder):
    if simulator == "icarus":
        return folder / "ppf_model.vvp"
    return folder / "verilator" / "ppf_model"


def last_lines(text, count=8):
    return "\n".join(text.strip().splitlines()[-count:])


def error_lines(text):
    found = [line[line.index("error:") + len("error:"):].strip()
             for line in text.splitlines() if "error:" in line]
    return "; ".join(found)


# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

# Verilator unrolls loops of constant count by default, which turns the
# start-up factorisation into 17 MB of C++ and a build of minutes.
def build(simulator, folder):
    simulator = simulator_name(simulator)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [SOURCE / name for name in FILES]
    for path in sources:
        if not path.is_file():
            raise ModelError(f"{path}: model source not found")

    target = executable(simulator, folder)
    if target.exists():
        target.unlink()
    if simulator == "icarus":
        command = [tool("iverilog"), "-g2012", "-s", TOP, "-o", str(target), *map(str, sources)]
    else:
        command = [tool("verilator"), "--binary", "--timing", "-j", "2", "--unroll-count", "4",
                   "--Mdir", str(target.parent), "--top-module", TOP, "-o", target.name,
                   *map(str, sources)]

    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment(), check=False)
    log = folder / f"build_{simulator}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.is_file():
        raise ModelError(f"{simulator} build failed (see {log}):\n{last_lines(done.stdout + done.stderr)}")


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def read_results(path):
    if not path.is_file():
        raise ModelError(f"{path}: results file not written")
    rows = path.read_text().splitlines()
    if len(rows) != len(NAMES):
        raise ModelError(f"{path}: {len(rows)} lines where {len(NAMES)} are expected")

    phasors = {}
    for number, (row, name) in enumerate(zip(rows, NAMES), start=1):
        fields = row.split()
        if len(fields) != 3 or fields[0] != name:
            raise ModelError(f"{path}: line {number} is not '{name} RE IM'")
        try:
            value = complex(float(fields[1]), float(fields[2]))
        except ValueError:
            raise ModelError(f"{path}: line {number} holds a non-numeric field") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ModelError(f"{path}: {name} is not a finite number")
        phasors[name] = value
    return phasors


def run(simulator, params_path, folder):
    simulator = simulator_name(simulator)
    folder = Path(folder).resolve()
    target = executable(simulator, folder)
    if not target.is_file():
        raise ModelError(f"{target}: the {simulator} model is not built in {folder}")
    params = Path(params_path).resolve()
    results = folder / RESULTS
    if results.exists():
        results.unlink()

    plusargs = [f"+params={params}", f"+results={results}"]
    if simulator == "icarus":
        command = [tool("vvp"), "-n", str(target), *plusargs]
    else:
        command = [str(target), *plusargs]

    start = time.perf_counter()
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=environment(), check=False)
    seconds = time.perf_counter() - start

    output = done.stdout + done.stderr
    (folder / f"run_{simulator}.log").write_text(output)
    if done.returncode != 0 or "error:" in output:
        message = error_lines(output) or last_lines(output)
        raise ModelError(f"{simulator} run failed: {message}")
    return read_results(results), seconds


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="simulate.py", description="Build and run the wakiq-polyphase model.")
    parser.add_argument("simulator", choices=SIMULATORS)
    parser.add_argument("params")
    parser.add_argument("folder")
    parser.add_argument("--no-build", action="store_true", help="run a model already built in FOLDER")
    options = parser.parse_args(argv)
    try:
        if not options.no_build:
            build(options.simulator, options.folder)
        phasors, seconds = run(options.simulator, options.params, options.folder)
    except (ModelError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} = {phasors[name].real:.12e} {phasors[name].imag:.12e}")
    print(f"seconds = {seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
