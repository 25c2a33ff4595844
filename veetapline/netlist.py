import argparse
import os
import re
import subprocess
import sys
from pathlib import Path


def parameters(schematic_text):
    """Default parameters of the cell, from the template of the schematic's K block (name= dropped)."""
    block = re.search(r'(?ms)^K \{.*?template="([^"]*)"', schematic_text)
    if not block:
        return []
    return [word for word in block[1].split() if "=" in word and not word.startswith("name=")]


def netlist(schematic, output):
    schematic, output = Path(schematic), Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    rcfile = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # xschem exits 0 on many errors, so the result is checked below
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl", "set undo_type memory; set top_is_subckt 1",
               "-o", str(output.parent.resolve()), "-N", output.name, str(schematic.resolve())]
    done = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"PDK": "ihp-sg13g2"})
    if done.returncode != 0 or not output.exists():
        sys.exit(f"netlist: xschem failed on {schematic}:\n{done.stdout}{done.stderr}")

    text = output.read_text()
    head = re.search(rf"(?m)^\.subckt {re.escape(schematic.stem)}\b.*$", text)
    if not head or "\n.ends" not in text:
        sys.exit(f"netlist: {output} has no .subckt {schematic.stem}")
    if re.search(r"(?m)^\S+ .*\?\d", text):
        sys.exit(f"netlist: {output} has unconnected pins (?N nets)")
    extra = parameters(schematic.read_text())
    if extra:
        text = text.replace(head[0], " ".join([head[0], *extra]), 1)
    output.write_text(text)


def main():
    parser = argparse.ArgumentParser(description="Netlist an xschem leaf cell into a SPICE subcircuit.")
    parser.add_argument("schematic")
    parser.add_argument("output")
    arguments = parser.parse_args()
    netlist(arguments.schematic, arguments.output)


if __name__ == "__main__":
    main()
