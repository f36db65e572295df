#!/usr/bin/env python3
"""Logic bench: reset test and RTL testbench in Icarus, synthesis of traclk_logic to sky130_fd_sc_hd in Yosys."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "traclk_logic"
COSIM_TOP = "traclk_logic_cosim"
COSIM_IMAGE = "control_logic.vvp"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_PREFIX = "sky130_fd_sc_hd__"
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def rtl_sources(with_wrapper=True):
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {RTL}")
    if not with_wrapper:
        sources = [path for path in sources if path.stem != COSIM_TOP]
    return [str(path) for path in sources]


def run(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    log = Path(folder) / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {TIMEOUT_S} s, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed with code {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, pattern=r"-?\d+"):
    """The one value printed as 'name = value'; a missing, repeated or garbled line is an error."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = ...' line, found {len(values)}")
    if not re.fullmatch(pattern, values[0]):
        raise BenchError(f"'{name}' reads {values[0]!r}")
    return int(values[0])


def parse_reset_test(text):
    return figure(text, "unknown_outputs")


def parse_testbench(text):
    if re.search(r"^time-out", text, re.M):
        raise BenchError("the RTL testbench timed out")
    return {name: figure(text, name) for name in ("failures", "cases", "checks")}


def parse_synthesis(text):
    """Cell count and area of the mapped top; any cell outside the kit's library, or a latch, is an error."""
    try:
        statistics = json.loads(text)
        module = statistics["modules"]["\\" + TOP]
        cells = int(module["num_cells"])
        area = float(module["area"])
        by_type = module["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable Yosys statistics: {error}") from None
    unmapped = sorted(name for name in by_type if not name.startswith(CELL_PREFIX))
    if unmapped:
        raise BenchError(f"unmapped cells: {', '.join(unmapped)}")
    latches = sorted(name for name in by_type if re.match(rf"{CELL_PREFIX}(dl|sdl)", name))
    if latches:
        raise BenchError(f"latches: {', '.join(latches)}")
    if sum(by_type.values()) != cells or cells <= 0:
        raise BenchError(f"cell count {cells} does not match its cell types")
    return {"cells": cells, "area_um2": area}


def compile_cosim(folder):
    """The wrapper's simulation image for d_cosim, built in the run folder."""
    run(["iverilog", "-g2012", "-s", COSIM_TOP, "-o", COSIM_IMAGE] + rtl_sources(), folder, "cosim_build.log")
    return Path(folder) / COSIM_IMAGE


def icarus(folder, top, testbench):
    image = f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + rtl_sources() + [str(TESTS / testbench)],
        folder, f"{top}_build.log")
    return run(["vvp", "-n", image], folder, f"{top}.log")


def synthesis_script(liberty):
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {' '.join(rtl_sources(with_wrapper=False))} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        "proc",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr",
        "opt_clean",
        "check -assert",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        "select -assert-none t:$*",
        f"tee -q -o statistics.json stat -json -liberty {liberty}",
        f"write_verilog -noattr {TOP}.v",
        "",
    ])


def synthesis(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    script = Path(folder) / "synthesis.ys"
    script.write_text(synthesis_script(liberty))
    run(["yosys", "-q", "-l", "synthesis.log", "-s", script.name], folder, "yosys.log")
    statistics = Path(folder) / "statistics.json"
    if not statistics.is_file():
        raise BenchError("Yosys wrote no statistics")
    return parse_synthesis(statistics.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else a new temporary folder)")
    options = parser.parse_args(argv)
    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    try:
        unknown = parse_reset_test(icarus(folder, "reset_test", "reset_test.sv"))
        testbench = parse_testbench(icarus(folder, "logic_tb", "logic_tb.sv"))
        netlist = synthesis(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    # RTL figures from Icarus, cell count from the Yosys netlist at tt
    print(f"unknown_outputs = {unknown}")
    print(f"rtl_failures = {testbench['failures']}")
    print(f"rtl_cases = {testbench['cases']}")
    print(f"rtl_checks = {testbench['checks']}")
    print(f"cells = {netlist['cells']}")
    print(f"area_um2 = {netlist['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
