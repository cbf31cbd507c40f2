import argparse
import re
import sys
from pathlib import Path

CODES = ("code_minus50", "code_zero", "code_plus50")
MODELS = {"model_": "model from the block runs", "fit_model_": "model fitted to the DC runs"}
TRIMS = {"trim_vco_code": "TRIM_VCO", "trim_lc_code": "TRIM_LC"}
ROW = re.compile(r"^row (\w[\w.+-]*), ([a-z ]+): (.*)$", re.M)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", re.M)
PASSED = ("met", "measured", "met on the schematic", "measured on the schematic")
KNOWN = PASSED + ("missed", "missed on the schematic", "not measured")


def figures(text):
    """The figures that the bench printed as 'name = number', last value of each name."""
    return {name: float(value) for name, value in FIGURE.findall(text)}


def rows(text):
    """Each row that signoff sim judged, as (name, status, detail)."""
    found = ROW.findall(text)
    if not found:
        raise ValueError("signoff sim printed no row")
    for name, status, _ in found:
        if status not in KNOWN:
            raise ValueError(f"row {name} has an unknown status {status!r}")
    return found


def pending(text):
    """Key and reason of each line of a pending list, comments and blank lines left out."""
    entries = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries[key] = reason.strip()
    return entries


def covering(key_patterns, config, row):
    """The pending key that covers a missed spec row, or None; only * is special in a key."""
    item = f"{config}:spec:{row}"
    for key in key_patterns:
        if re.fullmatch(".*".join(map(re.escape, key.split("*"))), item):
            return key
    return None


def summary(sim_text, bench_text, pending_text, status, config="dowsa"):
    """Lines for the person who ran the target, and whether the run counts as a failure."""
    printed = figures(bench_text)
    lines, failed = [], False
    if not all(name in printed for name in CODES):
        return ["convert: the converter printed no codes, so a run failed; see the bench's log above"], True
    trims = " and ".join(f"{label} {printed[name]:.0f}" for name, label in TRIMS.items() if name in printed)
    codes = ", ".join(f"{printed[name]:.0f}" for name in CODES[:2]) + f" and {printed[CODES[2]]:.0f}"
    lines.append(f"convert: {trims or 'no trims printed'}, codes {codes} at -50 %, 0 and +50 %")
    for prefix, label in MODELS.items():
        names = [prefix + name for name in CODES]
        if all(name in printed for name in names):
            lines.append(f"convert: {label}: " + ", ".join(f"{printed[name]:.0f}" for name in names))
    judged = rows(sim_text)
    keys = pending(pending_text)
    missed = [(name, state, detail) for name, state, detail in judged if state not in PASSED]
    for name, state, detail in missed:
        key = covering(keys, config, name)
        if key:
            lines.append(f"convert: row {name} {state} ({detail}); it is on the pending list as {key}")
        else:
            lines.append(f"convert: row {name} {state} ({detail}) and is not on the pending list")
            failed = True
    if status and not missed:
        lines.append(f"convert: signoff sim exited with {status} while no row missed, so a run failed")
        failed = True
    met = len(judged) - len(missed)
    lines.append(f"convert: {met} of {len(judged)} rows met; " + ("FAILED" if failed else "the converter ran"))
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summary of make convert: codes, missed rows and the pending list.")
    parser.add_argument("sim_log", type=Path, help="what signoff sim printed")
    parser.add_argument("bench_log", type=Path, help="the convert bench's command.log")
    parser.add_argument("pending", type=Path, help="the project's pending list")
    parser.add_argument("--status", type=int, default=0, help="signoff sim's exit status")
    parser.add_argument("--config", default="dowsa", help="name of the configuration in the pending keys")
    args = parser.parse_args(argv)
    try:
        texts = [path.read_text() for path in (args.sim_log, args.bench_log, args.pending)]
        lines, failed = summary(*texts, args.status, args.config)
    except (OSError, ValueError) as error:
        print(f"convert: no summary: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return int(failed)


if __name__ == "__main__":
    sys.exit(main())
