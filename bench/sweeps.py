import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from dowsa import ideal, model, records

LEVELS = (-60.0, -50.0, -40.0, -30.0, -20.0, -12.0, -6.0, -3.0, -1.0)
TONES = (0.1e6, 0.3e6, 0.5e6, 0.7e6, 0.9e6, 1.1e6, 1.3e6, 1.5e6, 1.7e6, 1.9e6)
SPECTRUM_TONE = 0.67e6
LEVEL = -3.0
WORDS = 4096
SETTLE_WORDS = 22
PROCESSES = 4
CORNER = "tt_1v80_27C"
GENERATOR = "make sweeps (bench/sweeps.py)"
SWEEP_COLUMNS = ("sweep", "level_dbfs", "tone_hz", "signal_dbfs", "sndr_db", "sfdr_db")


def parameters_from(figures_path, corner=CORNER):
    """The model's parameters and trims that the model bench printed at the corner, from a records file."""
    found = {row["name"]: row["value"] for row in records.read(figures_path)
             if row["bench"] == "model" and row["where"] == corner}
    parameters = {name[len("model_"):]: value for name, value in found.items() if name.startswith("model_")}
    if not parameters or "trim_vco_code" not in found or "trim_lc_code" not in found:
        raise ValueError(f"{figures_path} holds no model parameters at {corner}")
    unknown = set(parameters) - set(model.PARAMETERS)
    if unknown:
        raise ValueError(f"the records hold parameters that the model does not know: {sorted(unknown)}")
    for name in ("seed", "three_edge_clocks"):
        if name in parameters:
            parameters[name] = int(parameters[name])
    return parameters, {"trim_vco": int(found["trim_vco_code"]), "trim_lc": int(found["trim_lc_code"])}


def full_scale_code(parameters, trims):
    return model.full_scale(*model.mean_levels(parameters, trims["trim_vco"]))


def point(parameters, trims, folder, level, near):
    tone = ideal.coherent_tone(near, WORDS)
    record = model.run(parameters, folder, amplitude=model.source_amplitude(level), tone=tone, words=WORDS,
                       settle_words=SETTLE_WORDS, **trims)
    sndr, sfdr = ideal.spectrum_figures(record.codes, tone)
    frequencies, dbfs = ideal.spectrum_dbfs(record.codes, full_scale_code(parameters, trims))
    signal = float(dbfs[numpy.argmin(numpy.abs(frequencies - tone))])
    return tone, signal, sndr, sfdr, record.codes


def main():
    parser = argparse.ArgumentParser(description="The model's SNDR and SFDR against level and tone frequency")
    parser.add_argument("figures", help="records file with the model bench's parameters")
    parser.add_argument("output", help="folder for model_sweeps.csv and model_spectrum.csv")
    parser.add_argument("--work", default="build/sweeps")
    arguments = parser.parse_args()
    parameters, trims = parameters_from(arguments.figures)
    work, output = Path(arguments.work), Path(arguments.output)
    plan = [("level", level, SPECTRUM_TONE) for level in LEVELS] + [("tone", LEVEL, near) for near in TONES]
    with ThreadPoolExecutor(PROCESSES) as pool:
        jobs = [pool.submit(point, parameters, trims, work / f"{kind}{k}", level, near) for k, (kind, level, near) in enumerate(plan)]
        results = [job.result() for job in jobs]
        print(f"sweeps: {len(plan)} model runs done", file=sys.stderr)

    rows = [(kind, level, tone, signal, sndr, sfdr) for (kind, level, _), (tone, signal, sndr, sfdr, _) in zip(plan, results)]
    source = f"the model with the tt parameters of {arguments.figures}"
    records.write(rows, output / "model_sweeps.csv", source, SWEEP_COLUMNS, GENERATOR)
    spectrum = results[LEVELS.index(LEVEL)]
    frequencies, dbfs = ideal.spectrum_dbfs(spectrum[4], full_scale_code(parameters, trims))
    records.write([(f, d) for f, d in zip(frequencies, dbfs)], output / "model_spectrum.csv", source, ("frequency_hz", "dbfs"), GENERATOR)


if __name__ == "__main__":
    main()
