#!/usr/bin/env python3
# ============================================================================
# model_bench.py  Block figures, column model ramp and its DNL
# ============================================================================

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import dnl  # noqa: E402
import gain  # noqa: E402
import rows_file  # noqa: E402
import run_decks  # noqa: E402
import stimulus  # noqa: E402

GROUPS = "abcdefg"
REFERENCES = (("vrp", 1.30), ("vcm", 0.86), ("vrn", 0.42), ("vthp", 0.97), ("vthn", 0.75), ("vcmi", 0.46))
BLOCKS = ("ota_swing", "caparray_ratio", "cmp_pair_offset", "ota_step")

# Steps of ota_step.sp in volts: Vref in the amplify copies, and A's bottom
# from VRN onto 1.24 V or from VRP onto 0.48 V in the sample copies.
STEPS = {"ar": 0.44, "af": 0.44, "sr": 0.82, "sf": 0.82}

# Gain-1 ramp of the CDS input, 20 mV past each end of the range with the
# CDS output at VCMI for a dark pixel.
RAMP_FROM = -0.06
RAMP_TO = 0.87
RAMP_RESET = 1.2
HITS_PER_CODE = 20

SOURCES = ["rtl/column_pkg.sv", "rtl/column_seq.sv", "rtl/column_digital.sv", "rtl/column_ctrl.sv",
           "model/column_model.sv", "benches/model_ramp.sv"]


# ---------------------------------------------------------------- block decks
# ota_step reads the slew current from device names of the schematic, which
# the extracted OTA renames, so that measure is left out here.
SLEW_PARTS = (
    re.compile(r"^foreach tag ar af sr sf\n  save @m\..*\nend\n", re.M),
    re.compile(r"^  \* output current of the OTA.*?\n\n", re.M | re.S),
    re.compile(r"^.*islew.*\n", re.M),
)


def settling_only(text):
    for part in SLEW_PARTS:
        text, count = part.subn("", text)
        if count == 0:
            raise SystemExit("model_bench: the slew measure of ota_step.sp has changed")
    return text


def block_works(folder):
    works = []
    for name in BLOCKS:
        work = folder / name
        work.mkdir(parents=True, exist_ok=True)
        body = (ROOT / "benches" / "blocks" / f"{name}.sp").read_text()
        if name == "ota_step":
            body = settling_only(body)
        (work / "deck.sp").write_text(run_decks.deck_text(body, os.environ["SIGNOFF_HEADER"],
                                                          os.environ["SIGNOFF_NETLIST"]))
        works.append(work)
    return works


def figure(figures, deck, name):
    if name not in figures:
        raise SystemExit(f"model_bench: {name} missing from {deck}")
    return figures[name]


# Each line "tX to ba bb bc bd be bf bg (fF): ..." is one top's row of the
# capacitance matrix.
MATRIX_LINE = re.compile(r"^t([a-g]) to ba bb bc bd be bf bg \(fF\):((?:\s+\S+){7})\s*$", re.M)


def array_parameters(log):
    text = Path(log).read_text(errors="replace")
    rows = {top: [float(word) for word in values.split()] for top, values in MATRIX_LINE.findall(text)}
    if sorted(rows) != list(GROUPS):
        raise SystemExit(f"model_bench: caparray_ratio gave rows for {''.join(sorted(rows))} only")
    figures = run_decks.printed_figures(log)
    parameters = {}
    for top in GROUPS:
        for bottom, value in zip(GROUPS, rows[top]):
            parameters[f"cap_{top}{bottom}_ff"] = value
        parameters[f"ground_{top}_ff"] = figure(figures, "caparray_ratio", f"t{top}_ground_ff")
    return parameters


def block_parameters(works):
    logs = {work.name: work / "deck.log" for work in works}
    figures = {name: run_decks.printed_figures(log) for name, log in logs.items()}
    parameters = {"ota_gain_db": figure(figures["ota_swing"], "ota_swing", "ota_gain_min_db")}
    parameters.update(array_parameters(logs["caparray_ratio"]))

    comparators = figures["cmp_pair_offset"]
    if figure(comparators, "cmp_pair_offset", "missed") != 0:
        raise SystemExit("model_bench: a comparator trip point lies outside the search of cmp_pair_offset")
    parameters["offset_high_mv"] = figure(comparators, "cmp_pair_offset", "offset_hi_mv")
    parameters["offset_low_mv"] = figure(comparators, "cmp_pair_offset", "offset_lo_mv")

    errors = {tag: figure(figures["ota_step"], "ota_step", f"ota_error_90ns_mv_{tag}") * 1e-3 / step
              for tag, step in STEPS.items()}
    parameters["settle_amplify"] = max(errors["ar"], errors["af"])
    parameters["settle_sample"] = max(errors["sr"], errors["sf"])
    return parameters


# ---------------------------------------------------------------- PGA at gain 8
def pga_rows():
    rows = [row for row in stimulus.read_levels(ROOT / "benches" / "levels" / "pga.csv") if row[1] == 8]
    if len(rows) != 2:
        raise SystemExit(f"model_bench: pga.csv has {len(rows)} gain-8 rows, not 2")
    return rows


def transistor_gain8(works):
    values = [run_decks.read_values(work / "pga.txt") for work in works]
    reset = [value["vin_reset"] for value in values]
    signal = [value["vin_signal"] for value in values]
    output = [value["y_signal"] for value in values]
    return gain.gain_from_levels(reset, signal, output), values


# ---------------------------------------------------------------- parameter file
def write_parameters(path, parameters):
    width = max(len(name) for name in parameters) + 2
    path.write_text("".join(f"{name:<{width}}{value:.9g}\n" for name, value in parameters.items()))


# ---------------------------------------------------------------- model ramp
def ramp_build(parameter_file):
    return ["verilator", "--binary", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "model_ramp",
            f"-DPARAMETER_FILE=\"{parameter_file}\"", *(str(ROOT / source) for source in SOURCES)]


def run_model(folder, parameter_file, rows):
    work = folder / "model"
    work.mkdir(parents=True, exist_ok=True)
    levels = work / "levels.txt"
    levels.write_text("".join(f"{reset} {signal}\n" for _, _, reset, signal in rows))
    conversions = round((RAMP_TO - RAMP_FROM) / gain.LSB * HITS_PER_CODE)
    output = work / "rows.txt"
    # Verilator builds and runs the ramp in about 16 CPU-seconds against about a
    # minute in Icarus, with the same rows. The logic bench keeps the model
    # under Icarus.
    commands = [
        ramp_build(parameter_file),
        [str(work / "obj_dir" / "Vmodel_ramp"), f"+rows={output}", f"+levels={levels}", f"+from={RAMP_FROM}",
         f"+to={RAMP_TO}", f"+conversions={conversions}", f"+reset={RAMP_RESET}"],
    ]
    with open(work / "model.log", "w") as log:
        for command in commands:
            if subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode != 0:
                raise SystemExit(f"model_bench: {command[0]} failed, see {work / 'model.log'}")
    return gain.read_rows(output)


def model_figures(rows):
    ramp = [row for row in rows if int(row["gain"]) == 1]
    levels = [row for row in rows if int(row["gain"]) == 8]
    codes = [int(row["code"]) for row in ramp]
    results = dnl.linearity(dnl.histogram(codes))
    results["gain1_model"] = gain.gain_from_codes([row["reset"] for row in ramp], [row["signal"] for row in ramp],
                                                  codes)
    results["gain8_model"] = gain.gain_from_levels([row["reset"] for row in levels],
                                                   [row["signal"] for row in levels],
                                                   [row["y_signal"] for row in levels])
    return results


# ---------------------------------------------------------------- main
def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if name not in os.environ:
            raise SystemExit(f"model_bench: {name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        blocks = block_works(folder)
        levels = pga_rows()
        timing, cpu = run_decks.strobe_times(folder / "pga", "strobes")
        pga = run_decks.pga_works(folder / "pga", levels, timing)
        cpu += run_decks.run_all(blocks + pga, at_once=2)

        parameters = {"vdd": float(os.environ["SIGNOFF_VDD"]), **dict(REFERENCES)}
        parameters.update(block_parameters(blocks))
        transistors, values = transistor_gain8(pga)
        # The CDS offset is that of the gain-8 rows, Y at equal pixel levels
        # against VCMI.
        first = values[0]
        offset = first["y_signal"] - transistors * (first["vin_reset"] - first["vin_signal"]) - parameters["vcmi"]
        parameters["cds_offset_mv"] = offset * 1e3
        parameter_file = folder / "column_model.par"
        write_parameters(parameter_file, parameters)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        results = model_figures(run_model(folder, parameter_file, levels))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"model_bench: {error}")

    figures = {name: results[name] for name in ("dnl_lsb", "missing_codes", "inl_lsb", "dnl_min_lsb",
                                                "dnl_max_lsb", "hits_per_code", "gain1_model", "gain8_model")}
    figures["gain8_transistors"] = transistors
    figures["g8_agree_pct"] = abs(results["gain8_model"] / transistors - 1) * 100
    for name in ("ota_gain_db", "offset_high_mv", "offset_low_mv", "cds_offset_mv", "settle_amplify",
                 "settle_sample"):
        figures[name] = parameters[name]
    figures["ratio_ab"] = ((parameters["cap_aa_ff"] + parameters["cap_ba_ff"])
                           / (parameters["cap_ab_ff"] + parameters["cap_bb_ff"]))
    figures.update(run_decks.strobe_figures(timing))
    figures["cpu_s"] = cpu
    (folder / "cpu.txt").write_text(f"cpu_s = {cpu:.1f}\n")
    rows_file.print_figures(figures)


if __name__ == "__main__":
    main()
