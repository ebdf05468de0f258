"""Saturation margins of a steered unit at the lowest residue of each corner."""

import os

import numpy as np

import measure

# lowest residue expected in the converter run at each corner, and a common check point
FLOORS = {"tt": 0.38, "slow": 0.35, "fast": 0.40}
CHECK = 0.39

# a crossed corner takes the floor of its transistor corner, as it takes that corner's trim code
PROCESS_FLOORS = {"tt": "tt", "sf": "tt", "fs": "tt", "ss": "slow", "ff": "fast"}


def residue_floor(corner, process):
    """Floor of a locked corner by name, else of the corner whose transistors it shares."""
    if corner in FLOORS:
        return FLOORS[corner]
    if process in PROCESS_FLOORS:
        return FLOORS[PROCESS_FLOORS[process]]
    raise measure.MeasureError(f"no residue floor for corner '{corner}' (process '{process}')")


def margins_at(residue, margins, level):
    """Each margin interpolated at one residue voltage; the sweep must cover it."""
    residue = np.asarray(residue, dtype=float)
    order = np.argsort(residue)
    if not residue.min() <= level <= residue.max():
        raise measure.MeasureError(f"the sweep does not reach a residue of {level} V")
    return [float(np.interp(level, residue[order], np.asarray(m, dtype=float)[order])) for m in margins]


def main(folder, vdd):
    floor = residue_floor(os.environ.get("SIGNOFF_CORNER", ""), os.environ.get("SIGNOFF_PROCESS", ""))
    table = measure.read_wrdata(os.path.join(folder, "dac_headroom.txt"))
    residue = measure.column(table, "v(resp)")
    margins = []
    # vdss comes from the bench's probe copies of each unit's sink and on-side cascode
    for unit, source, cascode in ((0, "nxc0", "xcasc"), (7, "nxb7", "xcasb")):
        margins.append(measure.column(table, f"v(xdac.ns{unit})") - measure.column(table, f"@n.xsp{unit}.xsink.nsg13_lv_nmos[vdss]"))
        margins.append(residue - measure.column(table, f"v(xdac.{source})") - measure.column(table, f"@n.xsp{unit}.{cascode}.nsg13_lv_nmos[vdss]"))
    at_floor = margins_at(residue, margins, floor)
    at_check = margins_at(residue, margins, CHECK)
    print(f"residue_floor_v = {floor:.3f}")
    print(f"sink_margin_mv = {min(at_floor[0], at_floor[2]) * 1e3:.2f}")
    print(f"cascode_margin_mv = {min(at_floor[1], at_floor[3]) * 1e3:.2f}")
    print(f"headroom_margin_mv = {min(at_floor) * 1e3:.2f}")
    print(f"headroom_margin_039_mv = {min(at_check) * 1e3:.2f}")


if __name__ == "__main__":
    measure.run_post(main, "dac_headroom_post")
