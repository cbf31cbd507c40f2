import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

from dowsa import adc, spice

sys.path.insert(0, str(Path(__file__).resolve().parent))
import convert  # noqa: E402
import even_order  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "linearity"
CORNERS = ("tt_1v80_27C", "ss_1v71_m40C", "ff_1v89_85C")
SHARES = even_order.SHARES
PEAK = 10 ** (-3 / 20)  # -3 dBFS sine in shares of full scale, share 1 being 0.5 V differential
ORDER = 3
PROCESSES = 3
CELLS = ["dowsa_bias", "dowsa_opamp", "dowsa_cmp", "dowsa_vco_pair", "dowsa_saff"]
MINUTES = 180


def progress(line):
    print(line, file=sys.stderr, flush=True)


# STATIC TRANSFER

def transfer(shares, differences):
    """P - N against the input share, fitted by a polynomial up to third order, lowest order first. Fewer than
    four inputs give one order less than there are inputs."""
    shares, differences = numpy.asarray(shares, float), numpy.asarray(differences, float)
    if shares.ndim != 1 or shares.shape != differences.shape or len(shares) < 3:
        raise ValueError("the static transfer needs P - N at three inputs or more")
    if not numpy.all(numpy.isfinite(shares)) or not numpy.all(numpy.isfinite(differences)):
        raise ValueError("an input or its P - N is not a number")
    if len(numpy.unique(shares)) != len(shares):
        raise ValueError("an input appears twice")
    return numpy.polynomial.polynomial.polyfit(shares, differences, min(ORDER, len(shares) - 1))


def harmonics(coefficients, peak=PEAK):
    """HD2 and HD3 in dBc of a sine of the given peak through the static transfer; HD3 is None for a quadratic."""
    a1, a2 = coefficients[1], coefficients[2]
    a3 = coefficients[3] if len(coefficients) > 3 else None
    fundamental = a1 * peak + 0.75 * (a3 or 0.0) * peak ** 3
    if not fundamental > 0:
        raise ValueError("P - N does not rise with the input")

    def dbc(amplitude):
        return 20 * math.log10(abs(amplitude / fundamental)) if amplitude else -math.inf

    return dbc(0.5 * a2 * peak ** 2), None if a3 is None else dbc(0.25 * a3 * peak ** 3)


def floors(shares, scatter, peak=PEAK, slope=None):
    """HD2 and HD3 in dBc that one standard error of the fitted coefficients amounts to, for P - N points that each
    scatter by scatter states a clock. A reading whose figure lies near its floor does not resolve that harmonic."""
    shares = numpy.asarray(shares, float)
    if len(shares) < ORDER + 1 or not scatter > 0 or not slope:
        raise ValueError("the floors need four inputs or more, a positive scatter and the transfer's slope")
    design = numpy.vander(shares, ORDER + 1, increasing=True)
    errors = scatter * numpy.sqrt(numpy.diag(numpy.linalg.inv(design.T @ design)))
    fundamental = abs(slope) * peak
    return (20 * math.log10(0.5 * errors[2] * peak ** 2 / fundamental),
            20 * math.log10(0.25 * errors[3] * peak ** 3 / fundamental))


def figures(readings):
    """HD2, HD3, the fit's worst residual and the common change at each input, from {share: reading}.

    Where the readings carry their halves, each point's scatter is taken as the rms of the halves' difference of
    P - N over two (a whole run against its two halves), and the floors of HD2 and HD3 come with the figures."""
    shares = sorted(readings)
    if 0.0 not in readings:
        raise ValueError("the common change needs the run at zero input")
    differences = [readings[share]["difference"] for share in shares]
    coefficients = transfer(shares, differences)
    residual = numpy.asarray(differences) - numpy.polynomial.polynomial.polyval(shares, coefficients)
    hd2, hd3 = harmonics(coefficients)
    zero = readings[0.0]["sum"]
    found = {"coefficients": [float(value) for value in coefficients], "hd2": hd2, "hd3": hd3,
             "residual": float(numpy.abs(residual).max()), "hd2_floor": None, "hd3_floor": None,
             "common": {share: (readings[share]["sum"] - zero) / zero * 100 for share in shares}}
    halves = [readings[share].get("difference_halves") for share in shares]
    if len(shares) > ORDER and all(value is not None for value in halves) and any(halves):
        scatter = math.sqrt(numpy.mean(numpy.square(halves))) / 2
        found["hd2_floor"], found["hd3_floor"] = floors(shares, scatter, slope=coefficients[1])
    return found


# ONE CORNER, UNDER SIGNOFF

def measure(shares):
    where = adc.corner()
    folder = Path(os.environ.get("SIGNOFF_DIR", BUILD / "sweep"))
    progress(f"linearity: trims, settling and response runs at {where['name']} started")
    setup = convert.prepare(where, folder, log=progress)
    progress(f"linearity: DC runs at {', '.join(f'{share:+.0%}' for share in shares)} started")
    runs, cpu = even_order.dc_runs(where, folder, shares, setup["trim_vco"], setup["trim_lc"], setup["settled"], PROCESSES)
    found = convert.models(where, setup, folder, shares=shares)
    result = {"corner": where["name"], "trim_vco": setup["trim_vco"], "trim_lc": setup["trim_lc"], "f_lc": setup["f_lc"],
              "runs": {}, "model": {}}
    for share, run in zip(shares, runs):
        result["runs"][repr(share)] = ({"failure": run["failure"]} if "failure" in run else
                                       {"code": run["code"], "invalid": run["invalid"], **run["phase"]})
        result["runs"][repr(share)]["cpu_min"] = cpu.get(share, 0.0) / 60
        result["model"][repr(share)] = {"code": found["codes"][share], **found["phases"][share]}
    result["cpu_total_min"] = spice.cpu_minutes()
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / f"{where['name']}.json").write_text(json.dumps(result, indent=1, default=float))

    print(f"trim_vco_code = {setup['trim_vco']}\ntrim_lc_code = {setup['trim_lc']}")
    for name, readings in (("", transistor_readings(result)), ("model_", model_readings(result))):
        try:
            fitted = figures(readings)
        except ValueError as error:
            progress(f"linearity: no {name or 'transistor '}figures: {error}")
            continue
        print(f"{name}hd2_dbc = {fitted['hd2']:.2f}")
        if fitted["hd3"] is not None:
            print(f"{name}hd3_dbc = {fitted['hd3']:.2f}")
    failed = [share for share, run in zip(shares, runs) if "failure" in run]
    if failed:
        raise spice.SimulationError(f"{len(failed)} of {len(shares)} DC runs failed")


def transistor_readings(result):
    return {float(share): run for share, run in result["runs"].items() if "failure" not in run}


def model_readings(result):
    return {float(share): run for share, run in result["model"].items()}


# EVERY CORNER, ONE AT A TIME

def configuration(shares):
    """A configuration under build/ that adds this sweep to the project's own, so that it simulates the drawn pair."""
    command = "PYTHONPATH=. python3 bench/linearity.py --run --shares " + " ".join(f"{share:g}" for share in shares)
    text = (f'include = "signoff/dowsa.toml"\nname = "linearity"\n\n[[bench]]\nname = "linearity"\ncommand = "{command}"\n'
            f"cell = {json.dumps(CELLS)}\nminutes = {MINUTES}\n")
    path = BUILD / "linearity.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def sweep(corner, shares):
    """One corner through signoff sim; returns its results, or the reason that there are none."""
    stored = BUILD / f"{corner}.json"
    stored.unlink(missing_ok=True)
    path = configuration(shares)
    progress(f"linearity: {corner} started")
    done = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), "linearity", "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = ROOT / "build" / "signoff" / "linearity.sim.linearity" / "spec" / "linearity" / corner / "command.log"
    said = (log.read_text() if log.exists() else "") + done.stdout + done.stderr
    failures = [line for line in said.splitlines() if "linearity bench failed" in line]
    if not stored.exists():
        last = (failures or said.strip().splitlines() or ["no output"])[-1]
        return {"corner": corner, "failure": f"no results (signoff sim exit {done.returncode}): {last[:300]}"}
    result = json.loads(stored.read_text())
    if failures:
        result["note"] = failures[-1][:300]
    return result


def stored(corner):
    """The results of an earlier sweep of one corner, or the reason that there are none."""
    path = BUILD / f"{corner}.json"
    if not path.exists():
        return {"corner": corner, "failure": f"no stored results in {path.relative_to(ROOT)}"}
    return json.loads(path.read_text())


def percent(share):
    return f"{share * 100:+.0f}".replace("+0", "0")


def corner_section(result):
    lines = [f"## {result['corner']}", ""]
    if "failure" in result:
        return lines + [f"The sweep failed: {result['failure']}.", ""]
    lines += [f"TRIM_VCO code {result['trim_vco']}, TRIM_LC code {result['trim_lc']}, limit cycle "
              f"{result['f_lc'] / 1e6:.2f} MHz in the trims' loop run.", ""]
    lines += ["| Input (%) | Code | P + N | P - N | Halves of P + N | Halves of P - N | Model code | Model P + N | "
              "Model P - N | CPU (min) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for share in sorted(result["model"], key=float):
        run, modelled = result["runs"][share], result["model"][share]
        model_part = f"{modelled['code']:.0f} | {modelled['sum']:.4f} | {modelled['difference']:.4f}"
        if "failure" in run:
            lines.append(f"| {percent(float(share))} | failed: {run['failure']} | | | | | {model_part} | {run['cpu_min']:.1f} |")
            continue
        lines.append(f"| {percent(float(share))} | {run['code']} | {run['sum']:.4f} | {run['difference']:.4f} | "
                     f"{run['sum_halves']:+.4f} | {run['difference_halves']:+.4f} | {model_part} | {run['cpu_min']:.1f} |")
    lines.append("")
    lines += ["| Figure | Transistors | Model |", "|---|---|---|"]
    found = {}
    for name, readings in (("transistors", transistor_readings(result)), ("model", model_readings(result))):
        try:
            found[name] = figures(readings)
        except ValueError as error:
            found[name] = {"failure": str(error)}

    def cell(name, key, form, missing="not fitted"):
        entry = found[name]
        if "failure" in entry:
            return f"no fit: {entry['failure']}"
        value = entry[key]
        return missing if value is None else form.format(value)

    lines.append(f"| HD2 at -3 dBFS (dBc) | {cell('transistors', 'hd2', '{:.1f}')} | {cell('model', 'hd2', '{:.1f}')} |")
    lines.append(f"| HD3 at -3 dBFS (dBc) | {cell('transistors', 'hd3', '{:.1f}')} | {cell('model', 'hd3', '{:.1f}')} |")
    lines.append(f"| HD2 and HD3 that one standard error of the fit amounts to (dBc) | "
                 f"{cell('transistors', 'hd2_floor', '{:.1f}', 'no halves')} and {cell('transistors', 'hd3_floor', '{:.1f}', 'no halves')} | "
                 f"{cell('model', 'hd2_floor', '{:.1f}', 'no halves')} and {cell('model', 'hd3_floor', '{:.1f}', 'no halves')} |")
    lines.append(f"| Worst fit residual (states a clock) | {cell('transistors', 'residual', '{:.5f}')} | "
                 f"{cell('model', 'residual', '{:.5f}')} |")
    for share in sorted(result["model"], key=float):
        if float(share) == 0.0:
            continue
        values = [found[name]["common"].get(float(share)) if "common" in found[name] else None
                  for name in ("transistors", "model")]
        lines.append(f"| Common change at {percent(float(share))} % (%) | "
                     + " | ".join("-" if value is None else f"{value:+.4f}" for value in values) + " |")
    if "note" in result:
        lines += ["", f"The run reported: {result['note']}"]
    return lines + [""]


def report(results, shares, source=None):
    points = ", ".join(percent(share) for share in shares)
    lines = [f"Generated by `make linearity` (bench/linearity.py) from signoff sim runs of the whole converter with the drawn "
             f"ring pair extracted, at {points} % of full scale." + (f" {source}" if source else ""), "",
             "# Static linearity", "",
             "We read each ring's phase at every rising PWM edge from the interpolated crossings of its taps through vm, "
             "from the first to the last rising edge after the 10-clock warm-up of each 120-clock DC run, so that P + N "
             "and P - N cover whole PWM periods. Both are in states a clock. The halves columns give the second half of "
             "the run's periods less the first, which is the reading's resolution.", "",
             "HD2 and HD3 come from a polynomial fit of P - N against the input, to third order, for a sine of 0.707 of "
             "full scale peak (share 1 is 0.5 V differential, the peak of the 1 Vpp full scale). The static fit leaves "
             "out every dynamic effect. The model runs at the same corner with each ring's levels and lags from the "
             "ring pair's own held and stepped run, the feedback at the rails, and C_int matched to the trims' loop run. "
             "The common change is P + N at each input against zero input. Each run's P - N scatters by about half the "
             "difference of its halves, and the fit turns that scatter into the floor of HD2 and HD3 given with them: "
             "a figure near its floor is not resolved.", ""]
    for result in results:
        lines += corner_section(result)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Static linearity of the converter from the ring phases at the PWM edges.")
    parser.add_argument("target", nargs="?", type=Path, default=ROOT / "doc" / "linearity.md")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--shares", nargs="+", type=float, default=list(SHARES))
    parser.add_argument("--run", action="store_true", help="measure the corner that signoff set, as its bench")
    parser.add_argument("--stored", action="store_true",
                        help="write the report from the results already stored under build/linearity, running nothing")
    parser.add_argument("--source", help="a sentence naming the runs, for the report's first line")
    args = parser.parse_args(argv)
    shares = sorted(args.shares)
    if args.run:
        spice.bench_main(lambda: measure(shares), "linearity")
        return 0
    if args.stored:
        results = [stored(corner) for corner in args.corners]
    else:
        results = [sweep(corner, shares) for corner in args.corners]
    args.target.write_text(report(results, shares, args.source))
    failed = [result["corner"] for result in results if "failure" in result or "note" in result]
    print(f"linearity: {args.target} written; " + (f"failed at {', '.join(failed)}" if failed else "every corner ran"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
