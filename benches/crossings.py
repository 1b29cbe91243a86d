import csv
import datetime
import pathlib
import re
import sys
import tomllib

ROW = re.compile(r"^row (\S+), (.+?): .* \((.+)\) at ")
UNMEASURED = re.compile(r"^row (\S+), not measured: ")
ROOT = pathlib.Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_hot_low", "ff_cold_high", "ff_hot_passives_wcs", "ss_cold_passives_bcs",
             "ss_cold_equal", "ff_hot_equal"]


def missed(value, limit):
    low = re.search(r"at least (\S+?)(,|$)", limit)
    high = re.search(r"at most (\S+?)(,|$)", limit)
    return bool((low and value < float(low.group(1))) or (high and value > float(high.group(1))))


def specified_rows(path):
    """Every spec row of a configuration and the files it includes, by name."""
    configuration = tomllib.loads((ROOT / path).read_text())
    included = configuration.get("include", [])
    rows = {}
    for name in [included] if isinstance(included, str) else included:
        rows.update(specified_rows(name))
    rows.update((row["name"], row) for row in configuration.get("spec", []))
    return rows


def limit_text(row):
    bounds = [f"at least {row['min']:g}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}"] if "max" in row else []
    return ", ".join(bounds) or "no limit"


def run_values(runs, figure):
    """Values of a figure that the nominal run of its bench printed at each crossing, for a row without samples that
    signoff left unmeasured."""
    bench, name = figure.split(".")
    found = {}
    for crossing in CROSSINGS:
        log = runs / bench / crossing / "run.log"
        if log.exists():
            found[crossing] = [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)$", log.read_text(), re.M)]
    return found


def cell(found, limit, unit):
    if not found:
        return "missing"
    text = f"{min(found):.4g}{unit}" if min(found) == max(found) else f"{min(found):.4g} to {max(found):.4g}{unit}"
    return text + (", missed" if any(missed(value, limit) for value in found) else "")


def main(log_path, values_path, command):
    limits = {}
    unmeasured_rows = []
    others = []
    for line in open(log_path):
        line = line.rstrip()
        if line.startswith("row "):
            match = ROW.match(line)
            unmeasured = UNMEASURED.match(line)
            if match:
                limits[match.group(1)] = match.group(3)
            elif unmeasured:
                limits[unmeasured.group(1)] = limit_text(specified_rows("benches/crossings.toml")[unmeasured.group(1)])
                unmeasured_rows.append(unmeasured.group(1))
                others.append(line)
            else:
                sys.exit(f"unread row line: {line}")
        elif line and not line.startswith("Not a sign-off") and not re.match(r"^\w+ \S+( \S+=\S+)?( mismatch)?: ", line):
            others.append(line)
    if not limits:
        sys.exit(f"no row lines in {log_path}")

    table = {}
    units = {}
    for record in csv.DictReader(open(values_path)):
        place = record["where"].split(",")[0].split(" ")
        if place[0] not in CROSSINGS:
            sys.exit(f"unknown crossing in {values_path}: {record['where']}")
        key = (record["row"], " ".join(place[1:]))
        table.setdefault(key, {}).setdefault(place[0], []).append(float(record["value"]))
        units[key] = record["unit"]
    # signoff writes no values for a row that a stopped run left unmeasured
    for name in limits:
        if name not in unmeasured_rows and not any(key[0] == name for key in table):
            sys.exit(f"row {name} has no values in {values_path}")

    print("# Crossings")
    print()
    print("This file is written by `make crossings` through benches/crossings.py, from the output of the command below.")
    print("Each block's shortest bench runs on the schematic at the crossings of process, supply and temperature, and with")
    print("the passives' worst case against the devices' best and the reverse, as benches/crossings.toml defines them.")
    print("Rows with mismatch samples run two samples here, so their sigma is only a sign that the bench works.")
    print()
    print(f"Run on {datetime.date.today().isoformat()} with `{command}`.")
    print()
    print("| Row | Limit | " + " | ".join(CROSSINGS) + " |")
    print("|---|---|" + "---|" * len(CROSSINGS))
    seen = set()
    for (name, setting), values in table.items():
        cells = tuple(tuple(values.get(crossing, ())) for crossing in CROSSINGS)
        if cells in seen:
            continue
        seen.add(cells)
        label = f"{name} ({setting})" if setting else name
        unit = f" {units[(name, setting)]}" if units[(name, setting)] else ""
        print(f"| {label} | {limits[name]} | " + " | ".join(cell(found, limits[name], unit) for found in cells) + " |")
    rows = specified_rows("benches/crossings.toml")
    for name in unmeasured_rows:
        found = run_values(pathlib.Path(values_path).parent, rows[name]["figure"])
        cells = [cell(found.get(crossing, ()), limits[name], "").replace("missing", "stopped") for crossing in CROSSINGS]
        print(f"| {name} | {limits[name]} | " + " | ".join(cells) + " |")
    print()
    print("## Other output")
    print()
    if others:
        for line in others:
            print(f"- `{line}`")
    else:
        print("None.")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
