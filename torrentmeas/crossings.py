"""Block benches at the crossings of the specification's ranges that the locked corners miss.

Run as: python3 -m torrentmeas.crossings [--jobs N] [--out DIR] [--doc FILE]; make crossings does so."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "scripts/crossings.toml"

# bench, block and the figures tabulated
BENCHES = [
    ("ota_loop", "ota", ["pm_deg", "cm_pm_deg", "fc_mhz", "a0_db"]),
    ("bridge", "predrv, hbridge", ["dead_rise_ns", "dead_fall_ns", "overlap_ns", "ron_ohm", "gate_rise_ns", "gate_fall_ns"]),
    ("vdda_good", "predrv, hbridge", ["imax_ma", "vdda_trip_v"]),
    ("trigen_loop", "trigen", ["pm_deg", "vi_pm_deg", "servo_pm_deg"]),
    ("trigen", "trigen", ["vtp_v", "tri_mean_v", "slope_mismatch_pct", "source_error_pct", "clk_ok_fall_us"]),
    ("cmp_delay", "cmp", ["delay_ns", "delay_rise_ns", "delay_fall_ns", "delay_fast_ns", "idd_ua"]),
]

# name, signoff arguments and the conditions in words; each names its battery, so that a bench whose
# rows hold several batteries (bridge) runs once, at the crossing's own
# Recorded by hand from `make centre-samples`, which CI does not run either
CENTRE_SAMPLES = [
    "", "## Mismatch samples far from the centre", "",
    "`make centre-samples` runs the power bench (ss, 2.7 V, full-scale 4 kHz, extracted OTA) on the two mismatch "
    "samples of signoff's seed 3, sample k of seed S being drawn with seed S * 10000 + k. The centre bench draws bias "
    "and trigen in the channel's order, and its tri_mean_v over seeds 1 to 10 (two samples each, tt, schematic, at "
    "98f1dd9) put both draws of seed 3 furthest from VREF, at 1.027 and 1.001 V (seed 4 held the lowest, 0.785 V, beside a draw at 0.905 V). The follower added to trigen comes "
    "after every device the triangle's mean depends on, so these are the means of the circuit before it. With the "
    "integrators now centred on tri_cm the runs at 30a4a0b read:",
    "",
    "| Sample | Triangle mean, centre bench at tt | Triangle mean in the run | Common mode less triangle mean | pout | THD |",
    "|---|---|---|---|---|---|",
    "| 30001 | 1.027 V | 1.031 V | -21.6 mV | 35.3 mW | 0.41 % |",
    "| 30002 | 1.001 V | 1.004 V | -9.2 mV | 35.3 mW | 0.40 % |",
    "",
    "Both hold pout (at least 16 mW) and pout_thd (at most 1 %), as the clean-clone run at f9abd95 did at tt, ss and ff without mismatch (35.0 to 35.2 mW, THD at most 0.40 %). The "
    "triangle's mean and the common mode are taken from 60 to 325 us of the run's raw file.",
]

CROSSINGS = [
    ("ss_cold_5v0", ["--corner", "ss", "--at", "temp=-20", "--at", "vbat=5.0"], "ss, -20 °C, VDDA 1.71 V, VBAT 5.0 V"),
    ("ss_hot", ["--corner", "ss", "--at", "temp=85", "--at", "vbat=2.7"], "ss, 85 °C, VDDA 1.71 V, VBAT 2.7 V"),
    ("ff_cold", ["--corner", "ff", "--at", "temp=-20", "--at", "vbat=5.0"], "ff, -20 °C, VDDA 1.89 V, VBAT 5.0 V"),
    ("ff_hot_low", ["--corner", "ff", "--at", "temp=85", "--at", "vdd=1.71", "--at", "vbat=2.7"], "ff, 85 °C, VDDA 1.71 V, VBAT 2.7 V"),
    ("ss_rc_low", ["--corner", "ss_rc_low", "--at", "temp=-20", "--at", "vbat=2.7"], "ss devices, low res_high_po and MIM, -20 °C, VDDA 1.71 V, VBAT 2.7 V"),
    ("ff_rc_high", ["--corner", "ff_rc_high", "--at", "temp=85", "--at", "vbat=5.0"], "ff devices, high res_high_po and MIM, 85 °C, VDDA 1.89 V, VBAT 5.0 V"),
]


class RunError(Exception):
    pass


def parse_run(text, bench):
    """Figures, conditions and row verdicts from what `signoff sim` printed for one bench at one corner."""
    figure_lines = [line for line in text.splitlines() if line.startswith(f"{bench} ") and ": " in line and "=" in line]
    if len(figure_lines) != 1:
        raise RunError(f"{bench}: expected one line of figures, found {len(figure_lines)}")
    where, _, listing = figure_lines[0][len(bench) + 1:].partition(": ")
    # a vector that a deck prints comes as a range (mk=0.90..0.97), which only fails where it is tabulated
    figures = {}
    for item in listing.split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise RunError(f"{bench}: unreadable figure '{item}'")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            figures[name.strip()] = value.strip()

    verdicts = {}
    for match in re.finditer(r"^row (\w+), ([^:]+): (\S+)", text, re.MULTILINE):
        verdicts[match.group(1)] = match.group(2).startswith("met")
    return where.strip(), figures, verdicts


def configuration(config):
    """Every [[spec]] row, keyed by its figure, and every bench's deck, of a configuration and the files it includes."""
    rows, decks = {}, {}
    path = Path(config)
    seen = set()
    while path is not None and path not in seen:
        seen.add(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for row in data.get("spec", []):
            rows.setdefault(row["figure"], []).append(row)
        for bench in data.get("bench", []):
            if "deck" in bench:
                decks[bench["name"]] = Path(bench["deck"])
        path = Path(data["include"]) if "include" in data else None
    return rows, decks


def arguments_for(arguments, deck_text):
    """signoff refuses to set a parameter that the deck never uses, so a battery named by the crossing
    is dropped for a deck that has no battery."""
    if re.search(r"[{'][^}'\n]*\bvbat\b", deck_text, re.IGNORECASE):
        return list(arguments)
    kept = []
    for index, argument in enumerate(arguments):
        if argument.startswith("vbat=") or (argument == "--at" and index + 1 < len(arguments) and arguments[index + 1].startswith("vbat=")):
            continue
        kept.append(argument)
    return kept


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"≥ {row['min']}{unit}"
    return f"≤ {row['max']}{unit}"


def number(value):
    return f"{value:.4g}"


def run_one(bench, crossing, arguments, out):
    folder = out / bench / crossing
    log = out / bench / f"{crossing}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, *arguments, "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    extracted = sorted(entry.name for entry in (folder / "cells").iterdir()) if (folder / "cells").is_dir() else []
    return result.returncode, result.stdout + result.stderr, extracted


def commit(own=("doc/crossings.md",)):
    """The commit that a record was made at, and whether tracked files other than its own outputs had changed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout
    changed = [line for line in changed.splitlines() if not line.endswith(own)]
    return head + (" with uncommitted changes" if changed else "")


def table(results, rows):
    """Markdown table of every figure against every crossing, and the misses found."""
    names = [name for name, _, _ in CROSSINGS]
    lines = ["| Block | Figure | Limit | " + " | ".join(str(index + 1) for index in range(len(names))) + " |",
             "|---|---|---|" + "---|" * len(names)]
    misses, failures = [], []
    for bench, block, figures in BENCHES:
        for figure in figures:
            key = f"{bench}.{figure}"
            judged = [row for row in rows.get(key, []) if not row.get("stretch")]
            cells = []
            for crossing in names:
                run = results.get((bench, crossing))
                if run is None or isinstance(run, str):
                    cells.append("not run" if run is None else "no figure")
                    if run is not None:
                        failures.append(f"{bench} at {crossing}: {run}")
                    continue
                if not isinstance(run["figures"].get(figure), float):
                    cells.append("no figure")
                    failures.append(f"{bench} at {crossing}: no figure {figure}")
                    continue
                value = run["figures"][figure]
                missed = False
                for row in judged:
                    if row["name"] not in run["verdicts"]:
                        failures.append(f"{bench} at {crossing}: row {row['name']} was not judged")
                        missed = True
                    elif not run["verdicts"][row["name"]]:
                        missed = True
                if missed:
                    misses.append((block, crossing, key, value, "; ".join(limit_text(row) for row in judged)))
                cells.append(number(value) + (" ✗" if missed else ""))
            limit = "; ".join(limit_text(row) for row in judged) or "no row"
            lines.append(f"| {block} | {key} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines), misses, list(dict.fromkeys(failures))


def document(results, rows, revision, command):
    figures_table, misses, failures = table(results, rows)
    names = [name for name, _, _ in CROSSINGS]
    out = ["<!-- generated by torrentmeas/crossings.py (make crossings); edit that file, not this one -->",
           "# Crossings",
           "",
           "The locked corners pair slow devices with the cold end, the lowest supplies and high passives, and fast devices "
           "with the hot end, the highest supplies and low passives. The specification's ranges also allow the crossings "
           "below, which no CI row visits. `make crossings` runs each block's shortest bench once at each of them, outside CI, "
           "with scripts/crossings.toml, which includes signoff/torrent_bridge.toml and adds the two corners with the passives "
           "turned against the devices (ss_rc_low and ff_rc_high).",
           "",
           "| # | Crossing | Conditions |",
           "|---|---|---|"]
    out += [f"| {index + 1} | {name} | {words} |" for index, (name, _, words) in enumerate(CROSSINGS)]
    out += ["",
            f"The figures below come from `{command}` at commit {revision}. Each bench ran once per crossing through "
            "`signoff sim` on the benches' own ngspice. The OTA is its extracted layout (capacitance only) and every other "
            "block is its schematic with estimated wire loads. A value marked ✗ missed the limit of its row, as `signoff sim` "
            "judged it. The limits are the locked rows of signoff/torrent_bridge.limits.toml and the rows of our own in "
            "signoff/torrent_bridge.toml. A figure with no row is printed for comparison with the locked corners.",
            "",
            "## Figures",
            "",
            figures_table,
            "",
            "A bench whose rows fix a condition runs at it, unless the crossing names that condition itself, and a deck "
            "with no battery runs without the crossing's VBAT. The conditions of each run, as `signoff sim` printed them "
            "after the corner's name, and the netlists it simulated:",
            "",
            "| Bench | Netlist | " + " | ".join(str(index + 1) for index in range(len(names))) + " |",
            "|---|---|" + "---|" * len(names)]
    for bench, _, _ in BENCHES:
        runs = [results.get((bench, crossing)) for crossing in names]
        extracted = sorted({cell for run in runs if isinstance(run, dict) for cell in run["extracted"]})
        netlist = (", ".join(f"{cell} extracted" for cell in extracted) + ", others schematic") if extracted else "schematic"
        cells = [run["where"] if isinstance(run, dict) else "no run" for run in runs]
        out.append(f"| {bench} | {netlist} | " + " | ".join(cells) + " |")

    out += ["", "## Misses", ""]
    if misses:
        out += ["Causes are in doc/failures.md under each block. No block was changed for them.", "",
                "| Block | Crossing | Figure | Value | Limit |", "|---|---|---|---|---|"]
        out += [f"| {block} | {crossing} | {key} | {number(value)} | {limit} |" for block, crossing, key, value, limit in misses]
    else:
        out.append("None of the judged figures missed its row.")

    out += ["", "## Not run", "",
            "The channel benches (efficiency, power, ripple, offset, idle, startup, sequence, clkstop and clipping) are not "
            "run at the crossings. Each takes tens of minutes a run, and the specification asks here for each block's "
            "shortest bench.",
]
    out += CENTRE_SAMPLES
    if failures:
        out += ["", "These runs gave no figure or no verdict, and count as failed:", ""]
        out += [f"- {failure}" for failure in failures]
    return "\n".join(out) + "\n", failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once, one core each")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    args = parser.parse_args(argv)

    out = Path(args.out)
    rows, decks = configuration(CONFIG)
    jobs = [(bench, crossing, arguments_for(arguments, decks[bench].read_text()))
            for bench, _, _ in BENCHES for crossing, arguments, _ in CROSSINGS]
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        finished = list(pool.map(lambda job: (job, run_one(*job, out)), jobs))

    results = {}
    for (bench, crossing, _), (code, text, extracted) in finished:
        try:
            where, figures, verdicts = parse_run(text, bench)
            # signoff sim exits with 1 when a row misses, which the table marks
            if code != 0 and (code != 1 or all(verdicts.values())):
                raise RunError(f"signoff sim exited with {code}")
            results[(bench, crossing)] = {"where": where, "figures": figures, "verdicts": verdicts, "extracted": extracted}
        except RunError as error:
            results[(bench, crossing)] = str(error)
        print(f"{bench} at {crossing}: {'done' if isinstance(results[(bench, crossing)], dict) else results[(bench, crossing)]}")

    text, failures = document(results, rows, commit(), "make crossings")
    Path(args.doc).write_text(text)
    print(f"wrote {args.doc}")
    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
