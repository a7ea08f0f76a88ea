"""`make typ`: the whole circuit with its calibration logic at the typical corner, outside sign-off.

Usage: python3 -m iselda.typ CODES [FOLDER]    (CODES as 0,255,0,128: one to eight codes)

Writes FOLDER/typ.sp (default build/typ): the kit's typical models at 27 C, VDDA 3.3 V, VDDL 1.2 V, the
simulator options of the sign-off configuration (signoff/iselda.toml [spice] options: the one place that
holds them, so this deck runs as the `full` bench does), the code list as parameters, then bench/full.sp
with the logic copied into FOLDER and named relative to it (iselda.cosim: ngspice lowercases the d_cosim
path, so an absolute one fails where it holds a capital); runs ngspice on it in FOLDER, then iselda.fullpost
on the waveform of the digital nodes. Prints each code's settled output, the latched trim code, the time of
done, the offset at the last code and the count of unknowns. Exits non-zero when ngspice or the
post-processor fails, ngspice's output holds an error line or a failed measure (iselda.trimsearch.error_lines,
as the trim bench reads it: a failed `meas` keeps the vector's earlier value, so a step's settled output
would be the last step's), a figure is missing, the largest settled error passes the function_tt row's limit
(read from signoff/iselda.limits.toml, 1 LSB) or an unknown was seen. Then draws FOLDER.png (default
build/typ.png) from FOLDER/typ.txt (iselda.plots.plot_typ): VOUT and the ladder level over the run, CAL, done
and the signed trim code on the TRIM pins. bench/full.sp itself is not changed: the deck written here adds
v(cal) to its saved nodes and one wrdata line.
"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from iselda import cosim, trimsearch
from iselda.plots import PlotError, plot_typ

ROOT = Path(__file__).resolve().parent.parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
SECTIONS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MAX_CODES = 8
# the nodes of build/typ.png: VOUT, the ladder level, CAL, done and the TRIM pins
WAVES = ["v(vout)", "v(xdut.vlad)", "v(cal)", "v(done)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]


def parse_codes(text):
    """The code list: one to eight whole numbers from 0 to 255, separated by commas."""
    try:
        codes = [int(word) for word in text.split(",")]
    except ValueError:
        raise ValueError(f"CODES must be whole numbers separated by commas, not {text!r}") from None
    if not 1 <= len(codes) <= MAX_CODES or any(not 0 <= code <= 255 for code in codes):
        raise ValueError(f"CODES takes 1 to {MAX_CODES} codes from 0 to 255, not {text!r}")
    return codes


def spice_options(root=ROOT):
    """The simulator options of the sign-off configuration (signoff/iselda.toml, [spice] options)."""
    options = tomllib.loads((root / "signoff/iselda.toml").read_text()).get("spice", {}).get("options", "")
    if not options.strip():
        raise ValueError("signoff/iselda.toml has no [spice] options")
    return options


def function_limit(root=ROOT):
    """The largest settled error that the locked row function_tt allows (LSB)."""
    rows = tomllib.loads((root / "signoff/iselda.limits.toml").read_text()).get("spec", [])
    row = next((row for row in rows if row.get("name") == "function_tt"), None)
    if row is None or "max" not in row:
        raise ValueError("signoff/iselda.limits.toml has no row function_tt with a max")
    return float(row["max"])


def judge(found, unknowns, limit):
    """The reasons that a run fails: settled error over the limit, unknowns seen (empty when it passes)."""
    failed = []
    if float(found["code_err_lsb"]) > limit:
        failed.append(f"largest settled error {float(found['code_err_lsb']):g} LSB over {limit:g} LSB")
    if unknowns != 0:
        failed.append(f"{unknowns} unknown values on cmp and trim")
    return failed


def unknown_count(text):
    """The count that iselda.fullpost prints (unknowns = N)."""
    match = re.search(r"(?m)^unknowns\s*=\s*(\d+)\s*$", text)
    if not match:
        raise ValueError(f"the post-processor printed no unknown count: {text.strip()!r}")
    return int(match[1])


def deck(codes, folder, root=ROOT):
    """The deck of a run in folder (its working directory), where it copies the logic (iselda.cosim)."""
    bench = cosim.logic_in_folder((root / "bench/full.sp").read_text(), folder, root).replace("$ROOT", str(root))
    bench = re.sub(r"(?m)^\.include (\S+)", lambda m: f".include {root / 'bench' / m[1]}", bench)
    bench = "\n".join(bench.split("\n")[1:])  # its title line
    padded = codes + [codes[-1]] * (MAX_CODES - len(codes))
    lines = ["* typ: the whole circuit with its logic at the typical corner (make typ)"]
    lines += [f".lib {os.path.expandvars(MODELS)}/{name} {section}" for name, section in SECTIONS]
    lines += [f".include {os.path.expandvars(STDCELLS)}", f".option {spice_options(root)}", ".temp 27", bench]
    # ngspice keeps the last definition of a parameter: these follow the bench's defaults
    lines += [".param vdd=3.3 vddl=1.2", f".param ncodes={len(codes)} " + " ".join(f"code{i}={code}" for i, code in enumerate(padded))]
    return plot_lines("\n".join(lines).replace("\n.end\n", "\n") + "\n.end\n")


def plot_lines(text):
    """The deck with the waveforms of the plot (WAVES) saved and written to typ.txt before the VCD."""
    save = "save v(vout) v(xdut.vlad) v(done) "
    vcd = "eprvcd cmp_d"
    if text.count(save) != 1 or text.count(vcd) != 1:
        raise ValueError("bench/full.sp's save or eprvcd line is not the one iselda.typ expects")
    text = text.replace(save, save + "v(cal) ")
    write = "set wr_singlescale\nset wr_vecnames\nwrdata typ.txt " + " ".join(WAVES) + "\n"
    return text.replace(vcd, write + vcd)


def read_run(text, ncodes):
    """The step lines and the four figures {name: text} of a run's output (stdout and stderr together).
    ValueError when ngspice printed an error line or a failed measure, or not one step line a code and the
    four figures."""
    errors = trimsearch.error_lines(text)
    if errors:
        raise ValueError(f"ngspice printed {len(errors)} error line(s) or failed measure(s), the first: {errors[0].strip()!r}")
    steps = re.findall(r"(?m)^step .*$", text)
    found = dict(re.findall(r"(?m)^(code_err_lsb|offset_mv|trim_code|done_us)\s*=\s*(\S+)", text))
    if len(steps) != ncodes or len(found) != 4:
        raise ValueError(f"ngspice printed {len(steps)} step lines for {ncodes} codes and {len(found)} of the 4 figures")
    return steps, found


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__.split("\n\n")[1])
    try:
        codes = parse_codes(sys.argv[1])
        limit = function_limit()
    except ValueError as error:
        sys.exit(f"typ: {error}")
    folder = Path(sys.argv[2] if len(sys.argv) == 3 else ROOT / "build/typ")
    png = folder.parent / f"{folder.name}.png"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    try:
        (folder / "typ.sp").write_text(deck(codes, folder))
    except (ValueError, FileNotFoundError) as error:
        sys.exit(f"typ: {error}")
    env = dict(os.environ, PDK="ihp-sg13g2")
    # no standard input: where the logic fails to load, ngspice waits for the end of an open one (a terminal)
    done = subprocess.run(["ngspice", "-b", "typ.sp"], cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, env=env)
    (folder / "typ.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"typ: ngspice exited with {done.returncode}; see {folder}/typ.log")
    try:
        steps, found = read_run(done.stdout + done.stderr, len(codes))
    except ValueError as error:
        sys.exit(f"typ: {error}; see {folder}/typ.log")
    post = subprocess.run([sys.executable, "-m", "iselda.fullpost", str(folder / "full.vcd")], cwd=ROOT, capture_output=True, text=True)
    if post.returncode != 0:
        sys.exit(f"typ: {post.stderr.strip() or 'fullpost failed'}")
    print("\n".join(steps))
    for name in ("done_us", "trim_code", "offset_mv", "code_err_lsb"):
        print(f"{name} = {float(found[name]):g}")
    print(post.stdout.strip())
    try:
        failed = judge(found, unknown_count(post.stdout), limit)
    except ValueError as error:
        sys.exit(f"typ: {error}")
    # the deck includes the leaves through bench/macro.inc: their schematics, not their extractions
    title = (f"make typ: whole circuit with iselda_cal, tt (3.3 V, 1.2 V, 27 C), schematic cells, nominal; "
             f"codes {','.join(map(str, codes))}\ntrim code {float(found['trim_code']):g}, done at "
             f"{float(found['done_us']):.2f} us, offset {float(found['offset_mv']):.2f} mV at the last code")
    try:
        plot_typ(folder / "typ.txt", png, title)
    except PlotError as error:
        sys.exit(f"typ: {error}")
    if failed:
        sys.exit("typ: " + "; ".join(failed))


if __name__ == "__main__":
    main()
