#!/usr/bin/env python3
"""Run a block deck or a bench script at one of the specification's crossings, outside the sign-off run."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CELLS = ("bias", "ldo", "vco", "pfd", "charge_pump", "loop_filter", "div2_cml", "div2_tspc", "div6_tspc",
         "out_buffer")

# The three sign-off corners, and the crossings that the specification's ranges allow: slow and cold, fast and hot
# at low supply, and passives against transistors. Slow crossings take the 102 MHz reference and fast ones 98 MHz,
# as the corners do, since that is the hardest end for the tank.
CONDITIONS = {
    "tt": dict(process="tt", temp=25, vdd=1.8, rescap="typical", vbg=1.2, fref=100e6),
    "ss_hot": dict(process="ss", temp=110, vdd=1.71, rescap="high", vbg=1.188, fref=102e6),
    "ff_cold": dict(process="ff", temp=-40, vdd=1.89, rescap="low", vbg=1.212, fref=98e6),
    "ss_cold": dict(process="ss", temp=-40, vdd=1.71, rescap="high", vbg=1.188, fref=102e6),
    "ff_hot": dict(process="ff", temp=110, vdd=1.71, rescap="low", vbg=1.212, fref=98e6),
    "ss_hot_rclow": dict(process="ss", temp=110, vdd=1.71, rescap="low", vbg=1.188, fref=102e6),
    "ff_cold_rchigh": dict(process="ff", temp=-40, vdd=1.89, rescap="high", vbg=1.212, fref=98e6),
    "ss_cold_rclow": dict(process="ss", temp=-40, vdd=1.71, rescap="low", vbg=1.188, fref=102e6),
    "ff_hot_rchigh": dict(process="ff", temp=110, vdd=1.71, rescap="high", vbg=1.212, fref=98e6),
}


def header(name, condition, seed):
    rescap = f"res_{condition['rescap']}__cap_{condition['rescap']}"
    process = condition["process"]
    lines = [f"* {name}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    nominal = "nom" if condition["rescap"] == "typical" else condition["rescap"]
    lines += [f".include {KIT}/continuous/{part}" for part in (
        f"parameters_fet_{process}.spice", f"parameters_res_{nominal}.spice", f"parameters_cap_{nominal}.spice",
        "models_global.spice", "models_fet.spice", "models_bjt.spice", "models_diodes.spice",
        "models_resistors.spice", "models_capacitors.spice")]
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{rescap}.spice", f".include {KIT}/rescap/{rescap}__lin.spice",
              f".option seed={seed}", f".temp {condition['temp']}", f".param vdd={condition['vdd']}",
              f".param vbg={condition['vbg']}", f".param fref={condition['fref']}"]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise SystemExit(f"crossing.py: the kit has no {line.split()[1]}")
    return "\n".join(lines) + "\n"


def cells(netlists, drawn):
    """Every cell's schematic netlist, except the drawn ones, which come from their extraction."""
    parts = ["* cells"]
    for cell in CELLS:
        path = drawn.get(cell, netlists / f"{cell}.spice")
        if not path.is_file():
            raise SystemExit(f"crossing.py: missing netlist {path}; run make netlists layout")
        # xschem writes the top schematic's own subckt lines as comments, and ends the file with .end
        text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        parts.append("\n".join(line for line in text.splitlines() if line.strip().lower() != ".end"))
    return "\n".join(parts)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("condition", choices=sorted(CONDITIONS))
    parser.add_argument("folder", help="run folder, made if missing")
    parser.add_argument("--deck", help="a block deck under benches/")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--schematic", action="store_true", help="the vco's schematic in place of its extraction")
    parser.add_argument("--fref", type=float, help="another reference (Hz) than the condition's own")
    parser.add_argument("command", nargs="*", help="a bench script and its arguments, in place of --deck")
    arguments = parser.parse_args()
    if bool(arguments.deck) == bool(arguments.command):
        parser.error("give either --deck or a command")

    condition = dict(CONDITIONS[arguments.condition])
    if arguments.fref is not None:
        if not 90e6 <= arguments.fref <= 110e6:
            parser.error(f"--fref {arguments.fref} lies outside 90 to 110 MHz")
        condition["fref"] = arguments.fref
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(arguments.condition, condition, arguments.seed))
    drawn = {} if arguments.schematic else {"vco": ROOT / "build/layout/vco_simulated.spice"}
    (folder / "cells.spice").write_text(cells(ROOT / "build/netlist", drawn))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    if arguments.deck:
        text = (ROOT / arguments.deck).read_text().replace("$ROOT", str(ROOT))
        title, _, body = text.partition("\n")
        deck = folder / Path(arguments.deck).name
        deck.write_text(f"{title}\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n{body}")
        log = folder / (deck.stem + ".log")
        done = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=folder, stdin=subprocess.DEVNULL)
        print(log.read_text(errors="replace") if log.is_file() else "", end="")
        return done.returncode

    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=arguments.condition, SIGNOFF_PROCESS=condition["process"],
                       SIGNOFF_VDD=str(condition["vdd"]), SIGNOFF_TEMP=str(condition["temp"]),
                       SIGNOFF_VBG=str(condition["vbg"]), SIGNOFF_FREF=str(condition["fref"]),
                       SIGNOFF_SEED=str(arguments.seed))
    return subprocess.run(arguments.command, cwd=ROOT, env=environment).returncode


if __name__ == "__main__":
    sys.exit(main())
