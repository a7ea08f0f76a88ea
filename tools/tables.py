#!/usr/bin/env python3
"""gm/ID tables of the kit's sg13_hv MOS devices, for sizing the buffer.

Usage: tables.py [OUTDIR] [PLOTDIR]     (defaults build/tables and doc/plots)

For each device (sg13_hv_nmos, sg13_hv_pmos), process (tt, ss, ff) and temperature (-40, 27, 105 C) one
ngspice deck sweeps |Vgs| from 0 to 2.5 V at |Vds| = 1.0 V (source and bulk at 0) for L = 0.45 um (nmos) or
0.40 um (pmos), 1, 2 and 4 um, all at W = 10 um.  gm is the derivative of ID along the sweep; gds is the
central difference of ID between |Vds| = 0.975 and 1.025 V.  Each table is written as a CSV,
OUTDIR/<device>_<process>_<temp>.csv, columns:
    L_um, vgs, id_A, id_w_A_per_um, gm_S, gm_id, gds_S, gm_gds
and one PNG a device in PLOTDIR (gmid_nmos.png, gmid_pmos.png): ID/W and gm/gds against gm/ID.
"""
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

DEVICES = {"nmos": ("sg13_hv_nmos", [0.45, 1.0, 2.0, 4.0]),
           "pmos": ("sg13_hv_pmos", [0.40, 1.0, 2.0, 4.0])}
CORNERS = [("tt", 27), ("tt", -40), ("tt", 105), ("ss", -40), ("ss", 105), ("ff", -40), ("ff", 105)]
W_UM = 10.0
VDS = 1.0
DVDS = 0.025
VGS_MAX, VGS_STEP = 2.5, 0.005


def deck(kind, process, temp, out):
    """An ngspice deck that writes the three Vds sweeps of every length to OUT (one wrdata file)."""
    model, lengths = DEVICES[kind]
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/ID table {model} {process} {temp} C",
             f".lib {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_{process}",
             f".temp {temp}",
             f"vg g 0 0"]
    vectors = []
    for i, length in enumerate(lengths):
        for j, vds in enumerate((VDS - DVDS, VDS, VDS + DVDS)):
            node = f"d{i}{j}"
            lines.append(f"vd{i}{j} {node} 0 {sign * vds}")
            lines.append(f"xm{i}{j} {node} g 0 0 {model} w={W_UM}u l={length}u ng=1")
            vectors.append(f"i(vd{i}{j})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
              f"wrdata {out} {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kind, process, temp, workdir):
    """Rows of one device at one process and temperature: dicts with the CSV's columns."""
    _, lengths = DEVICES[kind]
    out = Path(workdir, f"{kind}_{process}_{temp}.dat").resolve()
    sp = Path(workdir, f"{kind}_{process}_{temp}.sp")
    sp.write_text(deck(kind, process, temp, out))
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not out.exists():
        raise SystemExit(f"ngspice failed on {sp}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    text = out.read_text().split("\n")
    data = [list(map(float, line.split())) for line in text[1:] if line.strip()]
    vgs = [abs(row[0]) for row in data]
    rows = []
    for i, length in enumerate(lengths):
        # source currents: i(vd) is the current into the source's + node, so -i(vd) flows into the drain
        lo = [abs(row[1 + 3 * i]) for row in data]
        mid = [abs(row[2 + 3 * i]) for row in data]
        hi = [abs(row[3 + 3 * i]) for row in data]
        for k in range(1, len(vgs) - 1):
            gm = (mid[k + 1] - mid[k - 1]) / (vgs[k + 1] - vgs[k - 1])
            gds = (hi[k] - lo[k]) / (2 * DVDS)
            if mid[k] <= 1e-12 or gds <= 0:
                continue
            rows.append({"L_um": length, "vgs": round(vgs[k], 4), "id_A": mid[k], "id_w_A_per_um": mid[k] / W_UM,
                         "gm_S": gm, "gm_id": gm / mid[k], "gds_S": gds, "gm_gds": gm / gds})
    return rows


def plot(kind, tables, plotdir):
    """One PNG a device: ID/W and gm/gds against gm/ID, every length, tt 27 C solid, -40/105 C dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    model, lengths = DEVICES[kind]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.6))
    colours = ["C0", "C1", "C2", "C3"]
    for (process, temp), style in [(("tt", 27), "-"), (("tt", -40), "--"), (("tt", 105), ":")]:
        rows = tables[(kind, process, temp)]
        for length, colour in zip(lengths, colours):
            sel = [r for r in rows if r["L_um"] == length and 3 <= r["gm_id"] <= 25 and r["id_w_A_per_um"] > 1e-9]
            label = f"L={length} um" if (process, temp) == ("tt", 27) else None
            ax1.semilogy([r["gm_id"] for r in sel], [r["id_w_A_per_um"] * 1e6 for r in sel], style, color=colour,
                         label=label)
            ax2.plot([r["gm_id"] for r in sel], [r["gm_gds"] for r in sel], style, color=colour, label=label)
    ax1.set_xlabel("gm/ID (1/V)")
    ax1.set_ylabel("ID/W (uA/um)")
    ax2.set_xlabel("gm/ID (1/V)")
    ax2.set_ylabel("gm/gds")
    ax1.grid(True, which="both", alpha=0.3)
    ax2.grid(True, alpha=0.3)
    ax1.legend(fontsize=7)
    fig.suptitle(f"{model}, |Vds| = 1.0 V, tt: 27 C solid, -40 C dashed, 105 C dotted", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(plotdir, f"gmid_{kind}.png"), dpi=80)
    plt.close(fig)


def main():
    outdir = Path(sys.argv[1] if len(sys.argv) > 1 else "build/tables")
    plotdir = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/plots")
    outdir.mkdir(parents=True, exist_ok=True)
    plotdir.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    tables = {}
    with tempfile.TemporaryDirectory(dir=outdir) as workdir:
        Path(workdir, ".spiceinit").write_text(spiceinit.read_text())
        for kind in DEVICES:
            for process, temp in CORNERS:
                rows = run(kind, process, temp, workdir)
                if not rows:
                    raise SystemExit(f"empty table for {kind} {process} {temp}")
                tables[(kind, process, temp)] = rows
                with open(outdir / f"{kind}_{process}_{temp}.csv", "w", newline="") as handle:
                    writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                    writer.writeheader()
                    writer.writerows(rows)
    for kind in DEVICES:
        plot(kind, tables, plotdir)
    print(f"tables: {len(tables)} CSV in {outdir}, plots in {plotdir}")


if __name__ == "__main__":
    main()
