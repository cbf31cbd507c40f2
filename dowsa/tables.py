"""Sizing tables from the kit's models: gm/ID sweeps of the core devices and an inverter delay table.

Run as `python3 -m dowsa.tables build/tables`; the Makefile's tables target does so.
"""
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from dowsa import spice

CORNERS = {"tt": ("tt", 27, 1.80), "ss": ("ss", -40, 1.71), "ff": ("ff", 85, 1.89)}
DEVICES = {
    "nfet_01v8": (0.15, 0.5, 1.0),
    "pfet_01v8": (0.15, 0.5, 1.0),
    "nfet_01v8_lvt": (0.15, 0.5, 1.0),
    "pfet_01v8_lvt": (0.35, 0.5, 1.0),
}
WIDTH = 5.0
LOADS_FF = (5, 10, 20, 50)
INVERTER_NMOS_W = (0.42, 1.0, 2.0)
PMOS_RATIO = 2.5


def _instance(device, length, index):
    name = f"sky130_fd_pr__{device}"
    area, perimeter = WIDTH * 0.29, 2 * (WIDTH + 0.29)
    if device.startswith("n"):
        line = f"xm{index} d{index} g 0 0 {name} w={WIDTH} l={length}"
    else:
        line = f"xm{index} d{index} gp sup sup {name} w={WIDTH} l={length}"
    return line + f" ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}\n", f"@m.xm{index}.m{name}"


def gm_id_deck(corner):
    process, temp, vdd = CORNERS[corner]
    deck = f"* gm/ID sweep at {corner}\n" + spice.header(process, temp, vdd)
    deck += f".temp {temp}\nvsup sup 0 {vdd}\nvg g 0 0\nvgp gp sup 0\n"
    probes, index = [], 0
    for device, lengths in DEVICES.items():
        for length in lengths:
            line, probe = _instance(device, length, index)
            deck += line + f"vd{index} d{index} 0 {vdd / 2}\n"
            probes.append((device, length, probe))
            index += 1
    quantities = ("id", "gm", "gds", "cgg")
    saved = " ".join(f"{probe}[{q}]" for _, _, probe in probes for q in quantities)
    deck += ".control\n"
    deck += f"save {saved}\n"
    deck += f"dc vg 0 {vdd} 0.01\nwrdata n.txt {saved}\n"
    deck += f"dc vgp -{vdd} 0 0.01\nwrdata p.txt {saved}\n"
    deck += ".endc\n.end\n"
    return deck, probes, quantities


def gm_id_rows(corner, folder):
    deck, probes, quantities = gm_id_deck(corner)
    spice.run(deck, folder, "gmid")
    rows = []
    for side, file in (("n", "n.txt"), ("p", "p.txt")):
        columns = spice.read_table(Path(folder, file), len(probes) * len(quantities))
        sweep = numpy.abs(columns[0])
        for k, (device, length, _) in enumerate(probes):
            if device[0] != side:
                continue
            current, gm, gds, cgg = (numpy.abs(columns[1 + k * 4 + q]) for q in range(4))
            for j in range(0, len(sweep), 5):
                if current[j] < 1e-9:
                    continue
                rows.append({
                    "corner": corner, "device": device, "l_um": length, "vgs": round(sweep[j], 3),
                    "id_per_w_ua_um": current[j] / WIDTH * 1e6, "gm_id": gm[j] / current[j],
                    "gm_gds": gm[j] / max(gds[j], 1e-15), "ft_ghz": gm[j] / (2 * numpy.pi * cgg[j]) / 1e9,
                })
    return rows


def inverter_deck(corner):
    process, temp, vdd = CORNERS[corner]
    deck = f"* inverter delay at {corner}\n" + spice.header(process, temp, vdd)
    deck += f".temp {temp}\nvsup sup 0 {vdd}\nvin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)\n"
    names = []
    for i, width in enumerate(INVERTER_NMOS_W):
        wp = round(width * PMOS_RATIO, 2)
        for j, load in enumerate(LOADS_FF):
            tag = f"{i}_{j}"
            for name, (w, kind, rail) in {"n": (width, "nfet_01v8", "0"), "p": (wp, "pfet_01v8", "sup")}.items():
                area, perimeter = w * 0.29, 2 * (w + 0.29)
                deck += (f"xm{name}{tag} out{tag} in {rail} {rail} sky130_fd_pr__{kind} w={w} l=0.15 "
                         f"ad={area:.3f} as={area:.3f} pd={perimeter:.2f} ps={perimeter:.2f}\n")
            deck += f"cl{tag} out{tag} 0 {load}f\n"
            half = vdd / 2
            deck += f".meas tran fall{tag} trig v(in) val={half} rise=1 targ v(out{tag}) val={half} fall=1\n"
            deck += f".meas tran rise{tag} trig v(in) val={half} fall=1 targ v(out{tag}) val={half} rise=1\n"
            names.append((width, wp, load, tag))
    deck += ".tran 2p 5n\n.end\n"
    return deck, names


def inverter_rows(corner, folder):
    deck, names = inverter_deck(corner)
    found = spice.values(spice.run(deck, folder, "inverter"))
    rows = []
    for width, wp, load, tag in names:
        rows.append({"corner": corner, "wn_um": width, "wp_um": wp, "load_ff": load,
                     "tphl_ps": found[f"fall{tag}"] * 1e12, "tplh_ps": found[f"rise{tag}"] * 1e12})
    return rows


def write(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in row.items()})


def main(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    work = out / "runs"
    jobs = [(gm_id_rows, corner) for corner in CORNERS] + [(inverter_rows, corner) for corner in CORNERS]
    with ThreadPoolExecutor(3) as pool:
        results = list(pool.map(lambda job: job[0](job[1], work / f"{job[0].__name__}_{job[1]}"), jobs))
    write(out / "gm_id.csv", [row for rows in results[:3] for row in rows])
    write(out / "inverter_delay.csv", [row for rows in results[3:] for row in rows])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
