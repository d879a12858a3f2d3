#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py   short benches at every corner crossing
# ------------------------------------------------------------------------------
import argparse
import os
import csv
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from results import limit_text

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/soubiq.toml")

BENCHES = ["ac", "loop", "startup", "chip", "psrr"]
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PASSIVES = ["typ", "wcs", "bcs"]
MAIN_FIGURES = [
    "ac.f0_hz", "ac.q", "loop.pm_deg", "loop.dc_loop_gain", "startup.settle_us",
    "chip.bp_gain_db", "psrr.psrr_db", "psrr.psrr_100k_db",
]
JOBS = int(os.environ.get("CROSSINGS_JOBS", "3"))

# Keys copied from the configuration, so that a layout key there is followed
COPIED_TABLES = ["vars", "library", "spice"]
COPIED_ARRAYS = ["cell", "bench"]


class CrossingsError(Exception):
    """A configuration or sweep log that can't be read."""


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def load(config):
    """The configuration and the files that it includes, each read apart."""
    path = ROOT / config
    if not path.is_file():
        raise CrossingsError(f"{config}: missing")
    own = tomllib.loads(path.read_text())
    included = own.get("include", [])
    if isinstance(included, str):
        included = [included]
    locked = []
    for name in included:
        if not (ROOT / name).is_file():
            raise CrossingsError(f"{name}: included by {config}, missing")
        locked.append(tomllib.loads((ROOT / name).read_text()))
    return own, locked


def specs(own, locked):
    return [spec for part in locked + [own] for spec in part.get("spec", [])]


def first_key(parts, key):
    for part in parts:
        if key in part:
            return part[key]
    raise CrossingsError(f"no {key} in the configuration or its includes")


def corner_name(process, passive, temp, vdd):
    temp_text = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{process}_{passive}_{temp_text}c_{vdd:.2f}".replace(".", "v")


def crossings(corners):
    """Every MOS and passive corner at each end of the temperature and supply ranges."""
    if not corners:
        raise CrossingsError("no corners to take the temperature and supply ranges from")
    temps = sorted({min(c["temp"] for c in corners), max(c["temp"] for c in corners)})
    supplies = sorted({min(c["vdd"] for c in corners), max(c["vdd"] for c in corners)})
    params = shared_params(corners)

    result = []
    for process in PROCESSES:
        for passive in PASSIVES:
            for temp in temps:
                for vdd in supplies:
                    corner = {"name": corner_name(process, passive, temp, vdd),
                              "process": process, "vdd": vdd, "temp": temp}
                    if passive != "typ":
                        corner.update(res=passive, cap=passive, hbt=passive)
                    if params:
                        corner["params"] = dict(params)
                    result.append(corner)
    return result


def shared_params(corners):
    """Corner params that every locked corner gives the same value."""
    names = {name for corner in corners for name in corner.get("params", {})}
    params = {}
    for name in sorted(names):
        values = {json.dumps(corner.get("params", {}).get(name)) for corner in corners}
        if len(values) != 1:
            # A param that follows the corner has no value at a crossing, so stop.
            raise CrossingsError(f"corner param {name} differs between the locked corners")
        params[name] = corners[0]["params"][name]
    return params


# ------------------------------------------------------------------------------
# TOML writer
# ------------------------------------------------------------------------------

def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        if isinstance(value, float) and not math.isfinite(value):
            raise CrossingsError(f"value {value} can't be written")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(k)} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise CrossingsError(f"value {value!r} can't be written")


def toml_table(header, table):
    width = max((len(toml_key(key)) for key in table), default=0)
    lines = [header]
    for key, value in table.items():
        if isinstance(value, dict) and any(isinstance(v, dict) for v in value.values()):
            raise CrossingsError(f"nested table {key} can't be written")
        lines.append(f"{toml_key(key):<{width}} = {toml_value(value)}")
    return "\n".join(lines)


def config_text(own, locked, config=CONFIG):
    parts = locked + [own]
    kind = first_key(parts, "kind")
    if kind != "models":
        raise CrossingsError(f"kind {kind!r}, the crossings expect a configuration of kind models")
    corners = [corner for part in parts for corner in part.get("corner", [])]

    rule = "# " + "-" * 78
    blocks = [
        f"{rule}\n# crossings.toml   written by scripts/crossings.py from {config}\n{rule}",
        toml_table("", {"kind": kind, "kit": first_key(parts, "kit")}).lstrip("\n"),
        toml_table("[models]", first_key(parts, "models")),
    ]
    for name in COPIED_TABLES:
        if name in own:
            blocks.append(toml_table(f"[{name}]", own[name]))
    for name in COPIED_ARRAYS:
        for entry in own.get(name, []):
            blocks.append(toml_table(f"[[{name}]]", entry))
    for corner in crossings(corners):
        blocks.append(toml_table("[[corner]]", corner))
    return "\n\n".join(blocks) + "\n"


# ------------------------------------------------------------------------------
# Sweep log
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
FIGURE = re.compile(rf"([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})")
FINISHED = "Not a sign-off."


def read_log(text, benches, names):
    """Figures or the error of every bench run at every crossing in a sim log.

    Returns ({crossing: {bench: figures or error}}, the closing line's words on
    the netlist).  A run with no line in the log is kept as "not in log".
    """
    runs = {name: {} for name in names}
    netlist = None
    pattern = re.compile(r"(\S+) ([^\s:]+)((?: [^\s:=]+=[^\s:]+)*): (.*)")
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(FINISHED):
            netlist = line[len(FINISHED):].split("; runs in")[0].strip()
            continue
        match = pattern.fullmatch(line)
        if not match or match[1] not in benches or match[2] not in runs:
            continue
        bench, name, condition, rest = match.groups()
        if condition:
            raise CrossingsError(f"line {number}: condition {condition.strip()!r} was not swept")
        if bench in runs[name]:
            raise CrossingsError(f"line {number}: second line for {bench} at {name}")
        runs[name][bench] = figures_or_error(rest, number)

    if netlist is None:
        raise CrossingsError("the log has no closing line, so the sweep did not finish")
    if not any(runs.values()):
        raise CrossingsError("the log holds no run of the sweep")
    for name in names:
        for bench in benches:
            runs[name].setdefault(bench, {"error": "no line in the sweep log", "lost": "not in log"})
    return runs, netlist


def figures_or_error(rest, number):
    if "; see " in rest:
        message = rest.rsplit("; see ", 1)[0].strip()
        return {"error": message or "failed with no message", "lost": "failed"}
    figures = {}
    for item in rest.split(", "):
        match = FIGURE.fullmatch(item.strip())
        if not match:
            raise CrossingsError(f"line {number}: {item.strip()!r} is no figure")
        figures[match[1]] = float(match[2])
    return {"figures": figures}


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def margin(value, low, high):
    if math.isnan(value):
        return -math.inf
    return min(value - low if low is not None else math.inf,
               high - value if high is not None else math.inf)


def worst(values, low, high):
    """The crossing whose value is nearest to, or furthest past, the limit."""
    if not values:
        return None, None
    if low is None and high is None:
        raise CrossingsError("a worst case needs a limit")
    name = min(values, key=lambda key: margin(values[key], low, high))
    return name, values[name]


def columns(runs, benches):
    seen = list(MAIN_FIGURES)
    for bench in benches:
        for runs_here in runs.values():
            for figure in runs_here[bench].get("figures", {}):
                if f"{bench}.{figure}" not in seen:
                    seen.append(f"{bench}.{figure}")
    return [name for name in seen if name.split(".")[0] in benches]


def figure_values(runs, figure):
    """Values of one figure, and the crossings where it is failed or missing."""
    bench, name = figure.split(".", 1)
    values, lost = {}, {}
    for crossing, runs_here in runs.items():
        run = runs_here[bench]
        if "error" in run:
            lost[crossing] = run["lost"]
        elif name not in run["figures"]:
            lost[crossing] = "missing"
        else:
            values[crossing] = run["figures"][name]
    return values, lost


def judge(runs, benches, spec_rows):
    """One summary line for each specification row and each figure without one."""
    lines = []
    judged = set()
    for spec in spec_rows:
        figure = spec.get("figure", "")
        if figure.split(".")[0] not in benches:
            continue
        judged.add(figure)
        low, high = spec.get("min"), spec.get("max")
        values, lost = figure_values(runs, figure)
        line = summary(spec["name"], figure, values, lost, spec.get("unit", ""))
        line["stretch"] = bool(spec.get("stretch"))
        line["limit"] = limit_text(spec) + (" (stretch)" if line["stretch"] else "")
        if "statistic" in spec:
            line["status"] = f"not judged, the row takes the {spec['statistic']} of samples"
            lines.append(line)
            continue
        crossing, value = worst(values, low, high)
        misses = [key for key in values if margin(values[key], low, high) < 0]
        line["worst"], line["where"] = value, crossing
        line["misses"] = misses
        words = [f"limit missed at {places(misses)}"] if misses else []
        line["status"] = ", ".join(words + lost_words(lost)) or "met"
        lines.append(line)

    for figure in columns(runs, benches):
        if figure in judged:
            continue
        values, lost = figure_values(runs, figure)
        line = summary("-", figure, values, lost, "")
        line["limit"] = "none"
        line["status"] = ", ".join(lost_words(lost)) or "no limit"
        lines.append(line)
    return lines


def lost_words(lost):
    return [f"{reason} at {places([key for key in lost if lost[key] == reason])}"
            for reason in ("failed", "not in log", "missing") if reason in lost.values()]


def places(crossings, named=3):
    if len(crossings) <= named:
        return ", ".join(crossings)
    return f"{len(crossings)} crossings"


def summary(row, figure, values, lost, unit):
    line = {"row": row, "figure": figure, "unit": unit, "worst": None, "where": None,
            "lost": lost, "misses": [], "stretch": False}
    if values:
        line["least"] = min(values, key=lambda key: (not math.isnan(values[key]), values[key]))
        line["greatest"] = max(values, key=lambda key: (math.isnan(values[key]), values[key]))
    line["values"] = values
    return line


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value):
    return "-" if value is None else f"{value:.5g}"


def crossing_rows(runs, benches, corners, lines):
    """One row for each crossing: its figures, missed rows and failed runs."""
    figures = columns(runs, benches)
    rows = []
    for corner in corners:
        name = corner["name"]
        row = {"crossing": name, "process": corner["process"],
               "passives": corner.get("res", "typ"), "temp_c": f"{corner['temp']:g}",
               "vdd_v": f"{corner['vdd']:.2f}"}
        for figure in figures:
            bench, key = figure.split(".", 1)
            run = runs[name][bench]
            if "error" in run:
                row[figure] = run["lost"]
            else:
                row[figure] = number(run["figures"][key]) if key in run["figures"] else "missing"
        missed = [line for line in lines if name in line["misses"]]
        row["misses"] = " ".join(line["row"] + (" (stretch)" if line["stretch"] else "")
                                 for line in missed)
        binding = [line for line in missed if not line["stretch"]]
        row["failures"] = "; ".join(f"{bench}: {runs[name][bench]['error']}"
                                    for bench in benches if "error" in runs[name][bench])
        lost = [line["row"] for line in lines if line["row"] != "-" and name in line["lost"]]
        if row["failures"]:
            row["status"] = "failed"
        elif lost:
            row["status"] = "no figure for " + " ".join(lost)
        else:
            row["status"] = "misses" if binding else "ok"
        rows.append(row)
    return rows


def table_csv(rows):
    handle = io.StringIO()
    writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return handle.getvalue()


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in body]
    return "\n".join(lines)


def table_md(rows, lines, netlist, command):
    figures = [key for key in rows[0] if "." in key]
    body = [[row["crossing"]] + [row[figure] for figure in figures]
            + [row["misses"] or "-"]
            for row in rows]
    failures = [f"- {row['crossing']}: {row['failures']}" for row in rows if row["failures"]]

    worst_body = []
    for line in lines:
        least = line.get("least")
        greatest = line.get("greatest")
        worst_body.append([
            line["row"], line["figure"], line["limit"], line["unit"],
            number(line["worst"]), line["where"] or "-",
            f"{number(line['values'][least])} ({least})" if least else "-",
            f"{number(line['values'][greatest])} ({greatest})" if greatest else "-",
            line["status"],
        ])

    text = [f"Figures from `{command}`. {netlist}. A stretch row gates nothing.", "",
            "Each crossing is listed below with the figures that its benches printed.", "",
            markdown(["Crossing"] + figures + ["Rows missed"], body), ""]
    if failures:
        text += ["The runs below failed, each with its first error line.", ""] + failures + [""]
    else:
        text += ["No run failed.", ""]
    text += ["The worst case of each figure is given below with its crossing.", "",
             markdown(["Row", "Figure", "Limit", "Unit", "Worst", "Crossing", "Least",
                       "Greatest", "Status"], worst_body), ""]
    return "\n".join(text)


def netlist_words(words, cells):
    """sim names the cells that it ran as schematics, so the rest were extracted."""
    prefix = "Schematic of "
    if not words.startswith(prefix):
        return words
    schematic = [name.strip() for name in words[len(prefix):].split(",")]
    extracted = [cell for cell in cells if cell not in schematic]
    if extracted:
        words += "; extracted layout of " + ", ".join(extracted)
    return words


def tables(folder, config=CONFIG, command="make crossings"):
    """Writes table.csv and table.md from a sweep.  Returns True if all held."""
    folder = Path(folder)
    for name in ("table.csv", "table.md"):
        (folder / name).unlink(missing_ok=True)
    generated = folder / "crossings.toml"
    log = folder / "sim.log"
    for path in (generated, log):
        if not path.is_file():
            raise CrossingsError(f"{path}: missing")

    generated_config = tomllib.loads(generated.read_text())
    corners = generated_config.get("corner", [])
    if not corners:
        raise CrossingsError(f"{generated}: no corners")
    runs, netlist = read_log(log.read_text(errors="replace"), BENCHES,
                             [corner["name"] for corner in corners])
    netlist = netlist_words(netlist, generated_config["library"].get("cells", []))
    own, locked = load(config)
    lines = judge(runs, BENCHES, specs(own, locked))
    rows = crossing_rows(runs, BENCHES, corners, lines)

    (folder / "table.csv").write_text(table_csv(rows))
    (folder / "table.md").write_text(table_md(rows, lines, netlist, command))
    return all(row["status"] == "ok" for row in rows)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def sweep(folder, signoff="signoff"):
    folder = Path(folder)
    generated = folder / "crossings.toml"
    names = [corner["name"] for corner in tomllib.loads(generated.read_text())["corner"]]
    command = [signoff, "sim", str(generated), *BENCHES, "--corner", ",".join(names),
               "-j", str(JOBS), "--samples", "0", "--out", str(folder / "runs")]
    print(" ".join(command[:3 + len(BENCHES)]) + f" --corner <{len(names)} crossings> "
          + " ".join(command[5 + len(BENCHES):]), flush=True)

    # A failed run makes sim exit 1, which the tables report, so only worse stops here.
    with (folder / "sim.log").open("w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            sys.stdout.write(line)
        status = process.wait()
    if status not in (0, 1):
        raise CrossingsError(f"signoff sim exited with {status}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=["config", "sweep", "table"])
    parser.add_argument("folder", type=Path, help="build folder of the crossings")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)

    try:
        if args.step == "config":
            own, locked = load(args.config)
            (args.folder / "crossings.toml").write_text(config_text(own, locked, args.config))
        elif args.step == "sweep":
            sweep(args.folder, args.signoff)
        else:
            held = tables(args.folder, args.config)
            print((args.folder / "table.md").read_text())
            if not held:
                sys.exit("crossings: a run failed or a row was missed, see table.md")
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)


if __name__ == "__main__":
    main()
