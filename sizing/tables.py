"""gm/ID and delay tables of sg13_lv devices, swept in ngspice at the corners of the limits file."""
import argparse
import csv
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache

import numpy as np

from sizing.spice import ROOT, corners, header, run

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 1.0]
WIDTH_UM = 1.0
LOADS_FF = [2, 5, 10, 20, 50, 100]
TABLES = ROOT / "build" / "tables"
FIELDS = ["l_um", "vgs", "id", "gm", "gds", "cgg"]


# DEVICE SWEEPS
def device_deck(corner, kind):
    vdd = corner["vdd"]
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm.nsg13_lv_{kind}"
    lines = [f"{kind} table", header(corner),
             f"vd d 0 {sign * vdd / 2}", "vg g 0 0",
             f"xm d g 0 0 sg13_lv_{kind} w={WIDTH_UM}u l={LENGTHS_UM[0]}u",
             ".control", f"save {device}[ids] {device}[gm] {device}[gds] {device}[cgg]"]
    for index, length in enumerate(LENGTHS_UM):
        lines += [f"alter {device} l = {length}e-6",
                  f"dc vg 0 {sign * vdd:.4f} {sign * 0.01}",
                  f"wrdata sweep{index}.txt {device}[ids] {device}[gm] {device}[gds] {device}[cgg]"]
    return "\n".join(lines + [".endc", ".end", ""])


def device_rows(corner, kind):
    names = [f"sweep{index}.txt" for index in range(len(LENGTHS_UM))]
    _, files = run(device_deck(corner, kind), names)
    rows = []
    for length, name in zip(LENGTHS_UM, names):
        for line in files[name].strip().splitlines():
            values = [float(x) for x in line.split()]
            # wrdata repeats the sweep column before each vector
            vgs, ids, gm, gds, cgg = values[0], values[1], values[3], values[5], values[7]
            rows.append([length, abs(vgs), abs(ids), gm, gds, cgg])
    return rows


# INVERTER DELAY
def delay_deck(corner):
    vdd = corner["vdd"]
    lines = ["inverter delay table", header(corner),
             f"vdd vdd 0 {vdd}",
             f"vin a 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)",
             "xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u",
             "xn y a 0 0 sg13_lv_nmos w=1u l=0.13u",
             f"cl y 0 {LOADS_FF[0]}f",
             ".control", "set wr_singlescale"]
    half = vdd / 2
    for index, load in enumerate(LOADS_FF):
        lines += [f"alter cl {load}e-15", "tran 2p 4.2n",
                  f"meas tran fall{index} trig v(a) val={half} rise=1 targ v(y) val={half} fall=1",
                  f"meas tran rise{index} trig v(a) val={half} fall=1 targ v(y) val={half} rise=1",
                  f"echo delay {load} $&fall{index} $&rise{index} >> delay.txt"]
    return "\n".join(lines + [".endc", ".end", ""])


def delay_rows(corner):
    _, files = run(delay_deck(corner), ["delay.txt"])
    rows = [[float(x) for x in line.split()[1:]] for line in files["delay.txt"].splitlines()]
    if len(rows) != len(LOADS_FF):
        raise RuntimeError(f"delay table has {len(rows)} rows")
    return rows


def build(name):
    corner = corners()[name]
    folder = TABLES / name
    folder.mkdir(parents=True, exist_ok=True)
    for kind in ("nmos", "pmos"):
        rows = device_rows(corner, kind)
        with open(folder / f"{kind}.csv", "w", newline="") as handle:
            csv.writer(handle).writerows([FIELDS] + rows)
    with open(folder / "delay.csv", "w", newline="") as handle:
        csv.writer(handle).writerows([["load_ff", "fall_s", "rise_s"]] + delay_rows(corner))
    return name


# LOOK-UPS
@lru_cache(maxsize=None)
def table(corner, kind):
    path = TABLES / corner / f"{kind}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make tables'")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0:
        raise ValueError(f"{path} is empty")
    return data


def at_gm_id(corner, kind, length_um, gm_id):
    """Current density (A/um), vgs, gm/cgg (rad/s) and intrinsic gain at a gm/ID and length."""
    data = table(corner, kind)
    rows = data[np.isclose(data["l_um"], length_um)]
    if rows.size == 0:
        raise ValueError(f"no {kind} rows at L = {length_um} um")
    rows = rows[rows["id"] > 1e-12]
    ratio = rows["gm"] / rows["id"]
    order = np.argsort(ratio)
    ratio = ratio[order]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} is outside {ratio[0]:.1f} to {ratio[-1]:.1f}")

    def pick(field):
        return float(np.interp(gm_id, ratio, rows[field][order]))

    id_per_um = pick("id") / WIDTH_UM
    return {"id_per_um": id_per_um, "vgs": pick("vgs"),
            "wt": gm_id * id_per_um * WIDTH_UM / pick("cgg"),
            "gain": gm_id * pick("id") / pick("gds")}


def at_vgs(corner, kind, length_um, vgs):
    data = table(corner, kind)
    rows = data[np.isclose(data["l_um"], length_um)]
    return {field: float(np.interp(vgs, rows["vgs"], rows[field])) for field in ("id", "gm", "gds", "cgg")}


@lru_cache(maxsize=None)
def delay(corner):
    path = TABLES / corner / "delay.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run 'make tables'")
    return np.genfromtxt(path, delimiter=",", names=True)


def inverter_delay(corner, load_ff, scale=1.0):
    """Mean delay of an inverter 'scale' times the 1/2 um unit driving load_ff."""
    data = delay(corner)
    mean = (data["fall_s"] + data["rise_s"]) / 2
    return float(np.interp(load_ff / scale, data["load_ff"], mean))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    with ProcessPoolExecutor(args.jobs) as pool:
        for name in pool.map(build, corners()):
            print(f"tables {name}: written")


if __name__ == "__main__":
    main()
