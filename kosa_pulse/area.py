"""Area estimate of the channel's leaves"""

import json
import re
import sys
from pathlib import Path

UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
LEAVES = ("csa", "shaper", "core", "latch", "tbuf", "bias")


def metres(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", text)
    if not match:
        raise ValueError(f"unreadable length {text!r}")
    return float(match[1]) * UNITS[match[2]]


def device_areas(netlist):
    """Gate, capacitor-plate and resistor-body areas in um2, by subcircuit."""
    areas = {}
    current = None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = areas.setdefault(words[1], {"mos": 0.0, "mim": 0.0, "res": 0.0, "devices": 0})
            continue
        if words[0].lower() == ".ends" or current is None or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word in MOS or word in ("cap_cmim", "rppd")), None)
        if model is None:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        area = metres(params["w"]) * metres(params["l"]) * 1e12 * float(params.get("m", "1"))
        kind = "mos" if model in MOS else "mim" if model == "cap_cmim" else "res"
        current[kind] += area
        current["devices"] += 1
    return areas


def leaf_total(areas, name):
    """Add a leaf's own devices to those of the subcircuits that it instantiates."""
    total = dict(areas[name])
    for other in areas:
        if other != name and other not in LEAVES:
            for kind in ("mos", "mim", "res", "devices"):
                total[kind] += areas[other][kind]
    return total


def main(folder, core_drawn_um2):
    folder = Path(folder)
    rows = {}
    for leaf in LEAVES:
        areas = device_areas((folder / f"{leaf}.spice").read_text())
        if leaf not in areas:
            raise SystemExit(f"area: no subcircuit {leaf} in {folder}/{leaf}.spice")
        rows[leaf] = leaf_total(areas, leaf)

    # scale devices by the drawn core's ratio of layout to device area
    core = rows["core"]
    ratio = core_drawn_um2 / (core["mos"] + core["res"])
    print(f"core: drawn {core_drawn_um2:.0f} um2 over {core['mos'] + core['res']:.1f} um2 of gates, ratio {ratio:.1f}")
    print("| Leaf | Devices | Gate area (um2) | Resistor body (um2) | MIM plates (um2) | Estimate without MIM (um2) |")
    print("|---|---|---|---|---|---|")
    total_estimate = total_mim = 0.0
    for leaf, row in rows.items():
        estimate = core_drawn_um2 if leaf == "core" else ratio * (row["mos"] + row["res"])
        total_estimate += estimate
        total_mim += row["mim"]
        print(f"| {leaf} | {row['devices']} | {row['mos']:.1f} | {row['res']:.1f} | {row['mim']:.0f} | {estimate:.0f} |")
    print(f"estimate_um2 = {total_estimate:.0f}")
    print(f"mim_um2 = {total_mim:.0f}")


def core_area_um2(report):
    """The drawn core's area from the core's sign-off report."""
    try:
        figures = json.loads(Path(report).read_text())["figures"]
        return float(figures["core.area_um2"])
    except (OSError, KeyError, ValueError) as error:
        raise SystemExit(f"area: no core.area_um2 in {report} ({error}); run signoff run signoff/core.toml first")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m kosa_pulse.area NETLIST_FOLDER CORE_REPORT_JSON")
    main(sys.argv[1], core_area_um2(sys.argv[2]))
