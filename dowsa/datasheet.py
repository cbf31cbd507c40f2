import argparse
import tomllib
from pathlib import Path

import numpy

from dowsa import decim, records

CORNERS = ("tt_1v80_27C", "ss_1v71_m40C", "ff_1v89_85C")
CORNER_NAMES = {"tt_1v80_27C": "tt 1.80 V 27 C", "ss_1v71_m40C": "ss 1.71 V -40 C", "ff_1v89_85C": "ff 1.89 V 85 C"}
LIMIT_FILES = ("signoff/dowsa.limits.toml", "signoff/dowsa.toml", "signoff/dowsa_vco_pair.limits.toml")
NO_CORNER_BENCHES = {"decim": "RTL in Icarus", "flow": "routed logic, OpenROAD and OpenSTA"}

PINS = [
    ("vinp, vinn", "analog in", "Differential input, 1 Vpp full scale, from a 1 kOhm source a side, common mode VDD/2"),
    ("clk", "digital in", "160 MHz sample clock, on vddd; ring N is sampled on its falling edge"),
    ("trim_lc[4:0]", "digital in", "C_int trim, (16 + code) / 27 of the element, from dowsa_cal"),
    ("trim_vco[4:0]", "digital in", "Ring bias trim, (16 + code) / 27 of the current, from dowsa_cal"),
    ("pwm", "digital out", "Comparator output (high while ring P runs fast), for the TRIM_LC count"),
    ("tapq[29:0]", "digital out", "Sampled taps: [14:0] ring P on the rising edge, [29:15] ring N on the falling edge"),
    ("vdda, vssa", "supply", "Analog supply, 1.71 to 1.89 V"),
    ("vddd, vssd", "supply", "Sampler and clock supply, at vdda"),
]
LOGIC_PINS = [
    ("rst_n", "in", "Asynchronous reset, active low"),
    ("tapq[29:0], pwm", "in", "From the analog top"),
    ("cal_start", "in", "Starts the trims; the input must stay idle until cal_done"),
    ("data[19:0]", "out", "Output word, two's complement, 4 MS/s"),
    ("data_valid", "out", "One clock per output word"),
    ("invalid_count[15:0]", "out", "Sampled words that held other than one edge, saturating"),
    ("trim_lc[4:0], trim_vco[4:0]", "out", "Trim codes to the analog top, code 11 after reset"),
    ("cal_busy, cal_done", "out", "Calibration running and finished"),
]


def limits(root):
    """Each row's description, limit and unit from the limits files."""
    found = {}
    for name in LIMIT_FILES:
        path = Path(root) / name
        if path.exists():
            for row in tomllib.loads(path.read_text()).get("spec", []):
                bound = " to ".join(filter(None, [f">= {row['min']:g}" if "min" in row else "",
                                                  f"<= {row['max']:g}" if "max" in row else ""]))
                found[(Path(name).name.split(".")[0], row["name"])] = {
                    "about": row.get("about", row["name"]).replace("|", "\\|"), "limit": bound or "printed",
                    "unit": row.get("unit", ""), "stretch": row.get("stretch", False), "bench": row["figure"].split(".")[0]}
    return found


WITH_PAIR = ("convert", "pwm", "vco", "mismatch")


def source(bench, netlist):
    """Where a figure comes from: the model, the logic, or transistors, the drawn ring pair extracted where a bench
    simulates it."""
    if bench == "model":
        return "model"
    if bench in NO_CORNER_BENCHES:
        return NO_CORNER_BENCHES[bench]
    if netlist == "layout":
        return "extracted"
    return "schematic, ring pair extracted" if bench in WITH_PAIR else netlist


def number(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.0f}"


def rows_table(rows, described, run):
    grouped = {}
    for row in rows:
        configuration = "dowsa_vco_pair" if row["configuration"] == "dowsa_vco_pair" else "dowsa"
        grouped.setdefault((configuration, row["row"]), []).append(row)
    lines = ["| Figure | Limit | Unit | tt | ss | ff | Samples or one run | Source |", "|---|---|---|---|---|---|---|---|"]
    for key, found in grouped.items():
        about = described.get(key)
        if about is None:
            raise ValueError(f"row {key[1]} of {key[0]} has no entry in the limits files")
        at = {row["where"]: row["value"] for row in found}
        others = [row for row in found if row["where"] not in CORNERS]
        spread = ""
        if others:
            values = [row["value"] for row in others]
            if len(values) == 1:
                spread = number(values[0])
            elif min(values) == max(values):
                spread = f"{number(values[0])} in all {len(values)}"
            else:
                spread = f"{number(min(values))} to {number(max(values))} ({len(values)})"
        limit = about["limit"] + (" (stretch)" if about["stretch"] else "")
        cells = [number(at[corner]) if corner in at else "" for corner in CORNERS]
        lines.append(f"| {about['about']} | {limit} | {about['unit']} | {' | '.join(cells)} | {spread} | "
                     f"{source(about['bench'], found[0]['netlist'])} |")
    return "\n".join(lines) + f"\n\nEvery value comes from {run}.\n"


def figure(figures, bench, name, corner):
    for row in figures:
        if row["bench"] == bench and row["name"] == name and row["where"] == corner:
            return row["value"]
    return None


def plot_spectrum(spectrum, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    frequency = numpy.array([row["frequency_hz"] for row in spectrum])
    level = numpy.array([row["dbfs"] for row in spectrum])
    axes = pyplot.figure(figsize=(6, 3.2)).gca()
    axes.plot(frequency / 1e6, level, linewidth=0.7)
    axes.axvline(2, color="grey", linestyle=":")
    axes.set(xlabel="Frequency (MHz)", ylabel="dB of the code at M = 1", ylim=(-140, 0), xlim=(0, 2))
    axes.grid(alpha=0.3)
    pyplot.tight_layout()
    pyplot.savefig(path, dpi=90)
    pyplot.close()


def plot_sweeps(sweeps, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    fig, (by_level, by_tone) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    level = [row for row in sweeps if row["sweep"] == "level"]
    tone = [row for row in sweeps if row["sweep"] == "tone"]
    for key, label in (("sndr_db", "SNDR"), ("sfdr_db", "SFDR")):
        by_level.plot([row["level_dbfs"] for row in level], [row[key] for row in level], "o-", markersize=3, label=label)
        by_tone.plot([row["tone_hz"] / 1e6 for row in tone], [row[key] for row in tone], "o-", markersize=3, label=label)
    frequencies = numpy.linspace(0.05e6, 2e6, 80)
    droop = by_tone.twinx()
    droop.plot(frequencies / 1e6, decim.droop_db(frequencies), color="grey", linestyle="--", label="droop")
    droop.set_ylabel("Comb and sinc2 droop (dB)")
    by_level.set(xlabel="Input level (dBFS), 0.67 MHz", ylabel="dB")
    by_tone.set(xlabel="Tone frequency (MHz), -3 dBFS", ylabel="dB")
    for axes in (by_level, by_tone):
        axes.grid(alpha=0.3)
        axes.legend(loc="lower right", fontsize=8)
    pyplot.tight_layout()
    pyplot.savefig(path, dpi=90)
    pyplot.close()


def plot_rings(figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    axes = pyplot.figure(figsize=(6, 3.2)).gca()
    x = numpy.arange(len(CORNERS))
    for name, label, style in (("f_low_ratio", "low, trimmed", "o-"), ("f_high_ratio", "high, trimmed", "o-"),
                               ("f_low_untrimmed_ratio", "low, code 11", "x:"), ("f_high_untrimmed_ratio", "high, code 11", "x:")):
        values = [figure(figures, "vco", name, corner) for corner in CORNERS]
        if all(value is not None for value in values):
            axes.plot(x, values, style, label=label)
    for bound in (0.2, 0.9):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(x, [CORNER_NAMES[corner] for corner in CORNERS])
    axes.set(ylabel="Ring frequency / fclk", ylim=(0, 1))
    axes.legend(fontsize=8, ncol=2)
    axes.grid(alpha=0.3)
    pyplot.tight_layout()
    pyplot.savefig(path, dpi=90)
    pyplot.close()


def plot_trims(figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    fig, (vco, lc) = pyplot.subplots(1, 2, figsize=(8, 3.2))
    codes = numpy.arange(32)
    for corner in CORNERS:
        currents = [figure(figures, "trim", f"trim_vco_code{code}_ua", corner) for code in codes]
        if all(value is not None for value in currents):
            vco.plot(codes, currents, ".-", label=CORNER_NAMES[corner])
        searched = [(code, figure(figures, "pwm", f"lc_freq_code{code}_mhz", corner)) for code in codes]
        searched = [(code, value) for code, value in searched if value is not None]
        if searched:
            lc.plot(*zip(*searched), "o", label=CORNER_NAMES[corner])
    lc.axhline(160 / 3.5, color="grey", linestyle="--", linewidth=0.8)
    vco.set(xlabel="TRIM_VCO code", ylabel="Ring bias current (uA)")
    lc.set(xlabel="TRIM_LC code", ylabel="Limit cycle at zero input (MHz)")
    for axes in (vco, lc):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    pyplot.tight_layout()
    pyplot.savefig(path, dpi=90)
    pyplot.close()


def write(root, folder, output):
    root, folder = Path(root), Path(folder)
    figures = records.read(folder / "figures.csv")
    rows = records.read(folder / "rows.csv", records.ROW_COLUMNS)
    sweeps = records.read(folder / "model_sweeps.csv", ("sweep", "level_dbfs", "tone_hz", "signal_dbfs", "sndr_db", "sfdr_db"))
    spectrum = records.read(folder / "model_spectrum.csv", ("frequency_hz", "dbfs"))
    run = (folder / "rows.csv").read_text().splitlines()[0].split(" from ", 1)[1].split(";")[0]
    doc = Path(output).parent
    plot_spectrum(spectrum, doc / "datasheet_spectrum.png")
    plot_sweeps(sweeps, doc / "datasheet_sweeps.png")
    plot_rings(figures, doc / "datasheet_rings.png")
    plot_trims(figures, doc / "datasheet_trims.png")

    tt = {name: figure(figures, "model", name, "tt_1v80_27C") for name in ("sndr_db", "sfdr_db", "idle_tone_dbfs", "noise_uvrms")}
    text = TEMPLATE.format(
        rows=rows_table(rows, limits(root), run), run=run,
        pins="\n".join(f"| {name} | {kind} | {what} |" for name, kind, what in PINS),
        logic_pins="\n".join(f"| {name} | {kind} | {what} |" for name, kind, what in LOGIC_PINS),
        sndr=number(tt["sndr_db"]) if tt["sndr_db"] is not None else "(not in the run)",
        sfdr=number(tt["sfdr_db"]) if tt["sfdr_db"] is not None else "(not in the run)")
    Path(output).write_text(text)


TEMPLATE = """<!-- Generated by make datasheet (python3 -m dowsa.datasheet) from doc/records; rebuild it, do not edit it. -->
# Dowsa datasheet

Dowsa is a 2 MHz-bandwidth baseband ADC for the receive path of a SKY130 radio. A self-oscillating PWM loop
(active-RC integrator and hysteretic comparator) turns the input into a two-level signal, which runs two
current-starved 15-stage ring oscillators at only two frequencies, 0.3 and 0.8 of the 160 MHz clock.
Sense-amplifier flip-flops sample the 30 ring taps, and the decimator (comb of 4 and 5 taps, ring P minus ring N,
sinc2 by 40) delivers 20-bit words at 4 MS/s. Two 5-bit trims, set by the calibration logic after reset, hold
the limit cycle near fclk / 3.5 and the rings inside 0.2 to 0.9 fclk.

At -3 dBFS the model gives {sndr} dB SNDR and {sfdr} dB SFDR at tt in a 2 MHz band.

## Pins

Analog top, dowsa_adc:

| Pin | Kind | Function |
|---|---|---|
{pins}

Logic top, dowsa_logic (decimator and calibration, sky130_fd_sc_hd):

| Pin | Direction | Function |
|---|---|---|
{logic_pins}

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdda, vddd | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Sample clock | 160 MHz, 50 % duty |
| Full scale | 1 Vpp differential at the source, through 1 kOhm a side |
| Output | 20-bit two's complement at 4 MS/s; code 32000 x 15 M for ideal rings, M = 0.855 at full scale and 1.8 V |
| Band | 2 MHz; the comb and sinc2 lose 4.3 dB at 1.5 MHz and 7.9 dB at 2 MHz |
| Calibration | the input is held idle from cal_start until cal_done |

## Performance

The table holds every judged figure. The source says whether it comes from the model (with parameters from
block runs at the same corner), the schematic, the extracted ring pair, the RTL or the routed logic. Input offset
is untrimmed. In-band noise is an estimate from .noise, because ngspice's transient devices are silent. The
latest change of a sampled tap is a sample of a metastable tail, not a bound.

{rows}
## Plots

The model's output spectrum at -3 dBFS and 0.67 MHz, 4096 words, with the tt parameters of the recorded run
(make sweeps):

![Spectrum](datasheet_spectrum.png)

SNDR and SFDR against input level and against tone frequency, with the droop of the comb and sinc2 (model, tt):

![Sweeps](datasheet_sweeps.png)

Ring frequencies at the corners, trimmed and at code 11 (extracted ring pair, vco bench):

![Rings](datasheet_rings.png)

Trim transfer: the ring bias current at every TRIM_VCO code (trim bench, schematic), and the limit cycle at the
TRIM_LC codes that the search ran (pwm bench):

![Trims](datasheet_trims.png)

The ring pair's layout:

![Layout](dowsa_vco_pair_layout.png)
"""


def main():
    parser = argparse.ArgumentParser(description="The datasheet from the recorded runs")
    parser.add_argument("--root", default=".")
    parser.add_argument("--records", default="doc/records")
    parser.add_argument("--output", default="doc/datasheet.md")
    arguments = parser.parse_args()
    write(arguments.root, arguments.records, arguments.output)


if __name__ == "__main__":
    main()
