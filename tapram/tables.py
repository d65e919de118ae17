"""Device and inverter tables swept in ngspice, and their reader."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLE_DIR = ROOT / "build" / "tables"
MODEL_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# name: (model section, vdd, temperature)
CORNERS = {
    "tt": ("tt", 1.80, 25),
    "ss_cold": ("ss", 1.62, 0),
    "ff_hot": ("ff", 1.98, 70),
    "sf_cold": ("sf", 1.62, 0),
    "fs_hot": ("fs", 1.62, 70),
}

DEVICES = ("nfet_01v8", "pfet_01v8")
L_AXIS = np.array([0.15, 0.3, 0.5, 1.0, 2.0, 4.0])
VGS_STEP = 0.02
VGS_AXIS = np.round(np.arange(0.0, 1.98 + 1e-9, VGS_STEP), 4)
VDS_AXIS = np.array([0.1, 0.45, 0.9, 1.35, 1.8])
LEAK_VGS_AXIS = np.round(np.arange(-0.4, 0.4 + 1e-9, VGS_STEP), 4)
MOS_QUANTITIES = ("id", "gm", "gds", "cgg", "vth")

INV_WN = np.array([0.42, 0.84, 1.68, 3.36])
INV_RATIO = 2.0                                  # wp / wn, near equal edges at tt
INV_CLOAD = np.array([2e-15, 5e-15, 20e-15, 50e-15, 100e-15])
INV_EDGE = 100e-12


class TableError(RuntimeError):
    pass


# TABLE FILES

def _write_table(path, axes, columns, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    header = [f"{name}: " + " ".join(f"{v:.6g}" for v in values) for name, values in axes.items()]
    header.append("columns: " + " ".join(columns))
    np.savetxt(path, data, fmt="%.6e", header="\n".join(header))


def _read_table(path, grid):
    """Return (axes, columns, data) of one table file, or raise TableError."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing table {path}; run python3 -m tapram.tables")
    axes, columns = {}, None
    with open(path) as handle:
        for line in handle:
            if not line.startswith("#"):
                break
            key, _, values = line[1:].partition(":")
            key = key.strip()
            if key == "columns":
                columns = values.split()
            else:
                axes[key] = np.array([float(v) for v in values.split()])
    if columns is None or any(name not in axes for name in grid):
        raise TableError(f"table {path} has no header")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise TableError(f"table {path} is garbled: {error}") from error
    expected = int(np.prod([len(axes[name]) for name in grid]))
    if data.shape != (expected, len(columns)) or not np.all(np.isfinite(data)):
        raise TableError(f"table {path} is truncated or garbled: shape {data.shape}, "
                         f"expected ({expected}, {len(columns)})")
    return axes, columns, data


def _corner_dir(corner, root=None):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    return Path(root or os.environ.get("TAPRAM_TABLES", TABLE_DIR)) / corner


# READERS

_cache = {}


def mos(device, corner="tt", root=None):
    """Arrays [l, vgs, vds] per um of width; PMOS values are magnitudes."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}")
    path = _corner_dir(corner, root) / f"{device}.txt"
    key = ("mos", str(path))
    if key not in _cache:
        axes, columns, data = _read_table(path, ("l_axis", "vgs_axis", "vds_axis"))
        shape = tuple(len(axes[name]) for name in ("l_axis", "vgs_axis", "vds_axis"))
        table = {name: axes[name] for name in ("l_axis", "vgs_axis", "vds_axis")}
        for name in MOS_QUANTITIES:
            table[name] = data[:, columns.index(name)].reshape(shape)
        table["vth"] = table["vth"].mean(axis=1)
        _cache[key] = table
    return _cache[key]


def lookup(device, quantity, l, vgs, vds, corner="tt", root=None):
    """Interpolated id, gm, gds, cgg, vth, gm_id or gm_gds at (l, vgs, vds)."""
    from scipy.interpolate import RegularGridInterpolator

    table = mos(device, corner, root)
    grid = (table["l_axis"], table["vgs_axis"], table["vds_axis"])
    tiny = 1e-30
    if quantity == "gm_id":
        values = table["gm"] / np.maximum(table["id"], tiny)
    elif quantity == "gm_gds":
        values = table["gm"] / np.maximum(table["gds"], tiny)
    elif quantity == "vth":
        values = np.repeat(table["vth"][:, None, :], len(table["vgs_axis"]), axis=1)
    elif quantity in MOS_QUANTITIES:
        values = table[quantity]
    else:
        raise ValueError(f"unknown quantity {quantity!r}")
    interpolate = RegularGridInterpolator(grid, values)
    points = np.broadcast_arrays(np.asarray(l, float), np.asarray(vgs, float), np.asarray(vds, float))
    result = interpolate(np.stack(points, axis=-1))
    return float(result[0]) if points[0].ndim == 0 else result


def inverter(corner="tt", root=None):
    """Delays [wn, cload] of a kit inverter (L 0.15), and its input capacitance per um."""
    path = _corner_dir(corner, root) / "inverter.txt"
    axes, columns, data = _read_table(path, ("wn", "cload"))
    shape = (len(axes["wn"]), len(axes["cload"]))
    return {
        "wn": axes["wn"],
        "wp": axes["wp"],
        "cload": axes["cload"],
        "tphl": data[:, columns.index("tphl")].reshape(shape),
        "tplh": data[:, columns.index("tplh")].reshape(shape),
        "cin_per_um": float(axes["cin_per_um"][0]),
    }


def leakage(corner="tt", root=None):
    """nfet_01v8 drain current per um [l, vgs, vds], source at 0, vgs -0.4 to 0.4 V."""
    path = _corner_dir(corner, root) / "leakage.txt"
    axes, columns, data = _read_table(path, ("l_axis", "vgs_axis", "vds_axis"))
    shape = tuple(len(axes[name]) for name in ("l_axis", "vgs_axis", "vds_axis"))
    return {
        "l_axis": axes["l_axis"],
        "vgs_axis": axes["vgs_axis"],
        "vds_axis": axes["vds_axis"],
        "id": data[:, columns.index("id")].reshape(shape),
    }


# SWEEP DECK

def _internal(device, index):
    return f"@m.x{device[0]}{index}.msky130_fd_pr__{device}"


def _deck(corner, work):
    section, vdd, temp = CORNERS[corner]
    lines = [f"tapram device tables {corner}",
             f".lib {MODEL_LIB} {section}",
             f".temp {temp}",
             f".param vdd={vdd}"]

    # devices, one per length
    lines += ["vgn gn 0 0", "vdn dn 0 0.1", "vgp gp 0 0", "vdp dp 0 -0.1"]
    for k, length in enumerate(L_AXIS):
        lines.append(f"xn{k} dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58")
        lines.append(f"xp{k} dp gp 0 0 sky130_fd_pr__pfet_01v8 w=1 l={length} ad=0.29 as=0.29 pd=2.58 ps=2.58")

    # inverters: a shaping stage of the same size drives each measured stage
    lines += ["vsup sup 0 {vdd}",
              f"vin in 0 pulse(0 {{vdd}} 1n {INV_EDGE} {INV_EDGE} 4n 10n)"]
    for i, wn in enumerate(INV_WN):
        wp = wn * INV_RATIO
        for j, cload in enumerate(INV_CLOAD):
            tag = f"{i}_{j}"
            lines.append(_inv(f"s{tag}", "in", f"a{tag}", wn, wp))
            lines.append(_inv(f"d{tag}", f"a{tag}", f"y{tag}", wn, wp))
            lines.append(f"cl{tag} y{tag} 0 {cload}")
    lines += [f"vcin cin 0 pulse(0 {{vdd}} 1n {INV_EDGE} {INV_EDGE} 4n 10n)",
              _inv("cin", "cin", "ycin", 1.0, 2.0), "clcin ycin 0 5f"]

    # device parameters are recorded over a sweep only when saved before it
    saved = " ".join(f"{_internal(d, k)}[{q}]" for d in DEVICES for k in range(len(L_AXIS)) for q in MOS_QUANTITIES)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
               f"save {saved}"]
    for device, gate_source, drain_source, sign in (("nfet_01v8", "vgn", "vdn", 1), ("pfet_01v8", "vgp", "vdp", -1)):
        vectors = " ".join(f"{_internal(device, k)}[{q}]" for k in range(len(L_AXIS)) for q in MOS_QUANTITIES)
        for m, vds in enumerate(VDS_AXIS):
            control.append(f"alter {drain_source} dc = {sign * vds}")
            control.append(f"dc {gate_source} 0 {sign * VGS_AXIS[-1]:.2f} {sign * VGS_STEP}")
            control.append(f"wrdata {work}/{device}_{m}.txt {vectors}")
    vectors = " ".join(f"{_internal('nfet_01v8', k)}[id]" for k in range(len(L_AXIS)))
    for m, vds in enumerate(VDS_AXIS):
        control.append(f"alter vdn dc = {vds}")
        control.append(f"dc vgn {LEAK_VGS_AXIS[0]} {LEAK_VGS_AXIS[-1]} {VGS_STEP}")
        control.append(f"wrdata {work}/leakage_{m}.txt {vectors}")

    half = vdd / 2
    control.append("save all")
    control.append("tran 2p 8n 0 2p")
    for i in range(len(INV_WN)):
        for j in range(len(INV_CLOAD)):
            tag = f"{i}_{j}"
            control.append(f"meas tran tphl_{tag} trig v(a{tag}) val={half} rise=1 targ v(y{tag}) val={half} fall=1")
            control.append(f"meas tran tplh_{tag} trig v(a{tag}) val={half} fall=1 targ v(y{tag}) val={half} rise=1")
    control.append("meas tran qcin integ i(vcin) from=0.9n to=3n")
    control.append("print qcin")
    for i in range(len(INV_WN)):
        for j in range(len(INV_CLOAD)):
            control.append(f"print tphl_{i}_{j} tplh_{i}_{j}")
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def _inv(name, a, y, wn, wp):
    return (f"xmn{name} {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15 {_junction(wn)}\n"
            f"xmp{name} {y} {a} sup sup sky130_fd_pr__pfet_01v8 w={wp} l=0.15 {_junction(wp)}")


def _junction(w):
    area, perimeter = w * 0.29, 2 * (w + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


# SWEEP

def _load_wrdata(path, columns):
    if not path.is_file():
        raise TableError(f"ngspice wrote no {path.name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise TableError(f"{path.name} is not parseable: {error}") from error
    if data.shape[1] != columns + 1 or not np.all(np.isfinite(data)):
        raise TableError(f"{path.name} has shape {data.shape}, expected {columns + 1} columns")
    return data


def _printed(log, name):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise TableError(f"ngspice printed no value for {name}")


def sweep(corner, root=None):
    section, vdd, temp = CORNERS[corner]
    out = _corner_dir(corner, root)
    with tempfile.TemporaryDirectory(prefix=f"tables_{corner}_") as work:
        work = Path(work)
        deck = work / "tables.sp"
        deck.write_text(_deck(corner, work))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
        log = run.stdout + run.stderr
        (work / "ngspice.log").write_text(log)
        if run.returncode != 0:
            raise TableError(f"ngspice failed at {corner} (exit {run.returncode}):\n{log[-2000:]}")

        nq = len(MOS_QUANTITIES)
        for device in DEVICES:
            rows = []
            for m, vds in enumerate(VDS_AXIS):
                data = _load_wrdata(work / f"{device}_{m}.txt", len(L_AXIS) * nq)
                if len(data) != len(VGS_AXIS):
                    raise TableError(f"{device} sweep at vds {vds} has {len(data)} points")
                rows.append(np.abs(data[:, 1:]).reshape(len(VGS_AXIS), len(L_AXIS), nq))
            block = np.stack(rows, axis=2).transpose(1, 0, 2, 3)   # [l, vgs, vds, q]
            current = block[..., MOS_QUANTITIES.index("id")]
            if not np.all(current[:, -1, :] > 100 * current[:, 0, :]):
                raise TableError(f"{device} drain current does not follow vgs")
            grid = np.stack(np.meshgrid(L_AXIS, VGS_AXIS, VDS_AXIS, indexing="ij"), axis=-1)
            table = np.concatenate([grid, block], axis=-1).reshape(-1, 3 + nq)
            _write_table(out / f"{device}.txt",
                         {"l_axis": L_AXIS, "vgs_axis": VGS_AXIS, "vds_axis": VDS_AXIS},
                         ["l", "vgs", "vds"] + list(MOS_QUANTITIES), table)

        rows = []
        for m, vds in enumerate(VDS_AXIS):
            data = _load_wrdata(work / f"leakage_{m}.txt", len(L_AXIS))
            if len(data) != len(LEAK_VGS_AXIS):
                raise TableError(f"leakage sweep at vds {vds} has {len(data)} points")
            rows.append(data[:, 1:].T)                               # [l, vgs]
        block = np.stack(rows, axis=2)                               # [l, vgs, vds]
        grid = np.stack(np.meshgrid(L_AXIS, LEAK_VGS_AXIS, VDS_AXIS, indexing="ij"), axis=-1)
        table = np.concatenate([grid, block[..., None]], axis=-1).reshape(-1, 4)
        _write_table(out / "leakage.txt",
                     {"l_axis": L_AXIS, "vgs_axis": LEAK_VGS_AXIS, "vds_axis": VDS_AXIS},
                     ["l", "vgs", "vds", "id"], table)

        charge = abs(_printed(log, "qcin"))
        cin_per_um = charge / vdd / 3.0
        rows = []
        for i, wn in enumerate(INV_WN):
            for j, cload in enumerate(INV_CLOAD):
                tphl, tplh = _printed(log, f"tphl_{i}_{j}"), _printed(log, f"tplh_{i}_{j}")
                if not (0 < tphl < 5e-9 and 0 < tplh < 5e-9):
                    raise TableError(f"inverter delay out of range at wn {wn}, cload {cload}")
                rows.append([wn, cload, tphl, tplh])
        _write_table(out / "inverter.txt",
                     {"wn": INV_WN, "cload": INV_CLOAD, "wp": INV_WN * INV_RATIO, "cin_per_um": [cin_per_um]},
                     ["wn", "cload", "tphl", "tplh"], np.array(rows))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the device and inverter tables in ngspice.")
    parser.add_argument("--corner", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--out", default=None, help="table folder (default build/tables)")
    args = parser.parse_args(argv)
    status = 0
    for corner in args.corner:
        try:
            path = sweep(corner, args.out)
            print(f"{corner}: {path}")
        except TableError as error:
            print(f"{corner}: FAILED: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
