#!/usr/bin/env python3
"""Command bench of the channel model: block simulations, the fit, and the model against the
transistors at 50 MeV, at the corner that signoff gives."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import model_fit  # noqa: E402

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# A singular matrix that gmin stepping then solves is no failure; the transient fallback is one,
# because it can leave the operating point unsettled.
SIM_ERRORS = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small|.*transient op)",
                        re.IGNORECASE)

CHARGE_TIME = 6e-6
BASELINE_BEFORE = 5.9e-6
CSA_CHARGE_TIME = 4e-6
CSA_BASELINE_BEFORE = 3.9e-6
CSA_STEPS_FROM = 0.25e-6    # the CSA deck's steps start past FB's overshoot into the CR
TRANSFER_MEV = 10.0         # qmev of the shaper deck's transfer run
COMPARED_MEV = 50.0
# the charges of the transistors' linearity bench, so that the two INL figures compare
LINEARITY_MEV = (2.0, 5.0, 10.0, 20.0, 35.0, 50.0, 75.0, 100.0)
LINEARITY_GAP_US = 200.0


class BenchError(Exception):
    pass


# DECKS
# A bench deck is composed as signoff composes its plain decks: the corner's header and the cells'
# netlist replace the deck's own model libraries and cell definitions.

def netlist_cells(netlist):
    names = set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            names.add(fields[1].lower())
    if not names:
        raise BenchError(f"{netlist}: no subcircuits")
    return names


def inline(path, cells, pdk_root, seen, values=None):
    """The lines of path with its project includes inlined and the listed cells left out; values
    replaces the deck's own parameters of those names."""
    values = values or {}
    path = path.resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    skipping = False
    for line in path.read_text().splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if skipping:
            if keyword == ".ends":
                skipping = False
            continue
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() in cells:
            skipping = True
            continue
        if keyword == ".lib":
            continue
        if keyword == ".include":
            name = fields[1].strip("'\"")
            if name == "sg13g2_stdcell.spice":
                stdcell = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice" / name
                lines.append(f".include {stdcell}")
                continue
            target = (path.parent / name)
            if not target.is_file():
                raise BenchError(f"{path}: included file {name} not found")
            lines.extend(inline(target, cells, pdk_root, seen, values))
            continue
        if keyword == ".param":
            # the corner's header sets the supplies, and a later .param would win
            kept = []
            for field in fields[1:]:
                name = field.split("=")[0].lower()
                if name not in ("vdd", "vddd"):
                    kept.append(f"{name}={values[name]:.9g}" if name in values else field)
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        lines.append(line)
    return lines


def compose(deck, header, netlist, pdk_root, folder, values=None):
    deck = Path(deck)
    values = {name.lower(): value for name, value in (values or {}).items()}
    body = inline(deck, netlist_cells(netlist), pdk_root, set(), values)
    missing = sorted(set(values) - {field.split("=")[0].lower() for line in body
                                    if line.lower().startswith(".param") for field in line.split()[1:]})
    if missing:
        raise BenchError(f"{deck}: no parameter {', '.join(missing)} to set")
    title, rest = body[0], body[1:]
    text = [title, f".include {header}", f".include {netlist}"] + rest
    target = Path(folder) / deck.name
    target.write_text("\n".join(text) + "\n")
    return target


def write_spiceinit(folder, pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise BenchError(f"missing OSDI model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(deck, folder):
    log = Path(folder) / (deck.stem + ".log")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if SIM_ERRORS.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {detail} (see {log})")
    return text


def printed(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError(f"the simulation printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[-1]}") from None


# MODEL RUN

def params_header(params, path):
    body = ", ".join(f".{name}({value:.8g})" for name, value in params.items())
    Path(path).write_text(f"`define MODEL_PARAMS #({body})\n" if body else "`define MODEL_PARAMS\n")


def run_model(params, folder, charges, extra=()):
    """Icarus run of the model with params on a charge list; returns its printed lines."""
    folder = Path(folder).resolve()
    params_header(params, folder / "model_params.svh")
    (folder / "charges.txt").write_text("".join(f"{gap:g} {mev:g}\n" for gap, mev in charges))
    sources = [folder / "model_params.svh", ROOT / "rtl/sequencer.sv", ROOT / "model/syltra_model.sv",
               ROOT / "tb/model_pulses.sv"]
    binary = folder / "model_pulses.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(binary), f"+charges={folder / 'charges.txt'}"] + list(extra),
                         capture_output=True, text=True, cwd=folder)
    if ran.returncode != 0 or "FATAL" in ran.stdout or "error" in ran.stderr.lower():
        raise BenchError(f"the model run failed: {ran.stdout.strip()} {ran.stderr.strip()}")
    return ran.stdout


def pulses(text):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["pulse"]:
            values = dict(zip(fields[2::2], fields[3::2]))
            try:
                rows.append({name: float(value) for name, value in values.items()})
            except ValueError:
                raise BenchError(f"unparsed model line: {line}") from None
    if not rows:
        raise BenchError("the model printed no pulse")
    return rows


# BENCH

def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {' '.join(missing)}")
    return {name: os.environ[name] for name in names}


def fit(env, dt_ns):
    folder = Path(env["SIGNOFF_DIR"])
    write_spiceinit(folder, env["PDK_ROOT"])

    def deck(name, values=None):
        return compose(ROOT / "bench" / f"{name}.sp", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                       env["PDK_ROOT"], folder, values)

    # The channel goes first, because the CSA deck runs at the channel's own references
    decks = {"model_shaper": deck("model_shaper"), "gain": deck("gain")}
    shaper_log = simulate(decks["model_shaper"], folder)
    references = {name: printed(shaper_log, name) for name in ("vbl_v", "vcm_v")}
    decks["model_csa"] = deck("model_csa", references)

    csa_log = simulate(decks["model_csa"], folder)
    csa = model_fit.command_csa(argparse.Namespace(
        small=folder / "small.dat", large=folder / "large.dat", steps=folder / "fb_steps.dat",
        drop=printed(csa_log, "mf_drop_v"), small_mev=5.0, large_mev=100.0, steps_from=CSA_STEPS_FROM,
        charge_time=CSA_CHARGE_TIME, baseline_before=CSA_BASELINE_BEFORE))

    lines = [f"{name} = {float(value)!r}" for name, value in csa.items() if name.isupper()]
    shaper = model_fit.command_shaper(argparse.Namespace(
        file=folder / "transfer.dat", params=lines, clip=folder / "clip_out.dat",
        steps=folder / "out_steps.dat", mev=TRANSFER_MEV, charge_time=CHARGE_TIME,
        baseline_before=BASELINE_BEFORE, window=5e-6, dt=dt_ns))

    params = {name: value for name, value in list(csa.items()) + list(shaper.items())
              if name.isupper()}
    params["DT_NS"] = dt_ns
    quality = {name: value for name, value in list(csa.items()) + list(shaper.items())
               if not name.isupper()}
    quality.update(references)
    return params, quality, decks


def compare(env, params, decks):
    folder = Path(env["SIGNOFF_DIR"])
    simulate(decks["gain"], folder)
    reference = measure.measure_pulse(argparse.Namespace(
        file=folder / "gain.dat", charge_time=CHARGE_TIME, baseline_before=BASELINE_BEFORE,
        recovery=False, mev=COMPARED_MEV, polarity="falling"))
    text = run_model(params, folder, [(0.0, COMPARED_MEV)], ["+cold_cycles=100", "+settle_us=20"])
    model_peak = pulses(text)[0]["peak_v"]
    transistor_peak = reference["peak_v"]
    return {"transistor_peak_v": transistor_peak, "model_peak_v": model_peak,
            "peak_err_pct": 100 * abs(model_peak - transistor_peak) / abs(transistor_peak)}


def model_linearity(params, folder):
    """INL of the model in % of full scale over LINEARITY_MEV, each charge from a settled baseline."""
    folder = Path(folder) / "model_linearity"
    folder.mkdir(exist_ok=True)
    schedule = [(LINEARITY_GAP_US, mev) for mev in LINEARITY_MEV]
    rows = pulses(run_model(params, folder, schedule, ["+cold_cycles=100", "+settle_us=20"]))
    if [row.get("mev") for row in rows] != list(LINEARITY_MEV):
        raise BenchError(f"the model's linearity run gave {len(rows)} pulses for {len(LINEARITY_MEV)} charges")
    table = folder / "linearity.dat"
    table.write_text("charge_mev peak_v\n" + "".join(f"{row['mev']:g} {row['peak_v']:.9g}\n" for row in rows))
    figures = measure.measure_inl(argparse.Namespace(file=table))
    return {"model_inl_pct": figures["inl_pct"], "model_slope_mv_mev": figures["slope_mv_mev"]}


def main(argv=None):
    top = argparse.ArgumentParser(description=__doc__)
    top.add_argument("--dt", type=float, default=2.0, metavar="NS", help="the model's step")
    top.add_argument("--params-out", metavar="FILE", help="also write the fitted parameters here")
    args = top.parse_args(argv)
    try:
        env = environment()
        params, quality, decks = fit(env, args.dt)
        figures = compare(env, params, decks)
        figures.update(model_linearity(params, env["SIGNOFF_DIR"]))
    except (BenchError, model_fit.FitError, measure.MeasureError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in params.items()]
    if args.params_out:
        Path(args.params_out).write_text("\n".join(lines) + "\n")
    (Path(env["SIGNOFF_DIR"]) / "model_params.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    for name, value in list(quality.items()) + list(figures.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
