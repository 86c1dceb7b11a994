#!/usr/bin/env python3
# ============================================================================
# boost_probe.py  Booster loop deck with the cascode gates broken out
# ============================================================================
"""Runs benches/blocks/ota_boost_loop.sp on the OTA under test.

A loop probe must sit between each booster output and its cascode gate, which
are inside the OTA. The deck therefore instantiates ota_probe, a copy of the
ota subcircuit from $SIGNOFF_NETLIST in which the gate of the NMOS cascode
(drain out, gate boost_n) is the port gate_n and the gate of the PMOS cascode
(drain out, gate boost_p) is the port gate_p, with boost_n and boost_p as ports
beside them. Nothing else of the netlist is changed.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rows_file  # noqa: E402
import run_decks  # noqa: E402

DECK = ROOT / "benches" / "blocks" / "ota_boost_loop.sp"
PORTS = ("inp", "inn", "out", "ib", "vdd", "vss")
BREAKS = (("boost_n", "gate_n"), ("boost_p", "gate_p"))


# ---------------------------------------------------------------- probe copy
def cards(lines):
    """SPICE cards with their continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def probe_subckt(netlist):
    """The ota subcircuit as ota_probe, each boosted cascode gate on a port of its own."""
    match = re.search(r"(?ims)^\.subckt\s+ota\s+([^\n]*)\n(.*?)^\.ends\b", netlist)
    if not match:
        raise SystemExit("boost_probe: no .subckt ota in the netlist")
    ports = match.group(1).split()
    if tuple(port.lower() for port in ports) != PORTS:
        raise SystemExit(f"boost_probe: ota has ports {' '.join(ports)}, not {' '.join(PORTS)}")

    body = cards(match.group(2).splitlines())
    for booster, gate in BREAKS:
        found = []
        for index, card in enumerate(body):
            words = card.split()
            # a kit transistor: name, drain, gate, source, bulk, model
            if len(words) > 5 and words[0][0] in "xXmM" and words[1].lower() == "out" and words[2].lower() == booster:
                found.append(index)
        if len(found) != 1:
            raise SystemExit(f"boost_probe: {len(found)} devices with drain out and gate {booster}, not one")
        words = body[found[0]].split()
        words[2] = gate
        body[found[0]] = " ".join(words)

    header = ".subckt ota_probe " + " ".join(ports + [name for pair in BREAKS for name in pair])
    return "\n".join([header, *body, ".ends ota_probe"])


# ---------------------------------------------------------------- main
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in os.environ:
            raise SystemExit(f"boost_probe: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "boost_loop"
    folder.mkdir(parents=True, exist_ok=True)

    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = DECK.read_text().splitlines()
    text = run_decks.inline("\n".join(lines[1:]))
    (folder / "deck.sp").write_text(
        f"{lines[0]}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n{probe_subckt(netlist)}\n{text}\n")

    cpu = run_decks.run_all([folder])
    (folder.parent / "cpu.txt").write_text(f"cpu_s = {cpu:.1f}\n")
    figures = run_decks.printed_figures(folder / "deck.log")
    if not figures:
        raise SystemExit("boost_probe: the deck printed no figures, see deck.log")
    rows_file.print_figures(figures)


if __name__ == "__main__":
    main()
