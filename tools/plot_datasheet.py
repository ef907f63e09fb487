"""Curves of doc/datasheet.md from the sign-off and model runs; make plots needs matplotlib."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import hoist_measure  # noqa: E402
import hoist_model  # noqa: E402
import model_bench  # noqa: E402
from hoist_measure import MICRO, MeasureError  # noqa: E402

SIGNOFF_RUN = Path("build/signoff/hoist_stim")
MODEL_RUN = Path("build/model/signoff/spec/model")
OUT = Path("doc/datasheet")

COMMAND = "make plots (tools/plot_datasheet.py)"
CORNERS = ("tt", "slow", "fast")
TURN_ON_CODES = (1, 4, 7)
TURN_ON_SPAN = 1.2e-6
COMPLIANCE_CORNER = "slow"
LINEARITY_CORNER = "slow"

FIGURE_INCHES = (8, 5)
DPI = 100
CODE_COLOURS = {1: "tab:blue", 4: "tab:orange", 7: "tab:green"}
CORNER_LABELS = {
    "tt": "tt corner (3.3 V, 27 C)",
    "slow": "slow corner (ss, 3.0 V, -20 C)",
    "fast": "fast corner (ff, 3.6 V, 85 C)",
}


class PlotError(Exception):
    """An input of the plots is missing or cannot be read."""


# Inputs

def compliance_file(signoff_run):
    return signoff_run / "spec" / "compliance" / COMPLIANCE_CORNER / "compliance.dat"


def linearity_files(signoff_run):
    """Data file of every linearity sample, in sample order."""
    folder = signoff_run / "spec" / "linearity"
    numbered = []
    for path in folder.glob(f"{LINEARITY_CORNER}_sample_*/linearity.dat"):
        match = re.fullmatch(rf"{LINEARITY_CORNER}_sample_(\d+)", path.parent.name)
        if match:
            numbered.append((int(match.group(1)), path))
    return [path for _, path in sorted(numbered)]


def parameters_file(model_run, corner):
    return model_run / corner / "model_parameters.json"


def entry_file(model_run, corner, code):
    return model_run / corner / "entry" / model_bench.case_name(code, True, "rc") / "entry.dat"


def missing_inputs(signoff_run, model_run):
    """Every input that is not there, as text, so that one message can name them all."""
    missing = []
    if not compliance_file(signoff_run).is_file():
        missing.append(f"{compliance_file(signoff_run)} (make signoff)")
    if not linearity_files(signoff_run):
        missing.append(f"{signoff_run}/spec/linearity/{LINEARITY_CORNER}_sample_*/linearity.dat (make signoff)")
    for corner in CORNERS:
        needed = [parameters_file(model_run, corner)]
        needed += [entry_file(model_run, corner, code) for code in TURN_ON_CODES]
        missing += [f"{path} (make model)" for path in needed if not path.is_file()]
    return missing


def load_corner(path):
    try:
        return hoist_model.Corner.load(path)
    except (OSError, ValueError, TypeError, KeyError, AttributeError) as error:
        raise PlotError(f"{path}: not a model parameter file ({error})") from None


def model_turn_on(parameters, code):
    try:
        wave = hoist_model.turn_on(parameters, code, True, "rc")
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise PlotError(f"model of the {parameters.name} corner cannot give code {code} ({error!r})") from None
    return hoist_measure.Waveform(wave, f"model, {parameters.name}")


# Curves

def turn_on_curves(wave, entry, span=TURN_ON_SPAN, load_r=hoist_model.LOAD_R):
    """Resistor and terminal current in uA against time after the STIM edge in ns."""
    wave.require(["v(term)", "i(vterm)"])
    time, resistor = hoist_measure.window(wave.time, wave["v(term)"] / load_r, entry, entry + span, "turn-on")
    _, terminal = hoist_measure.window(wave.time, wave["i(vterm)"], entry, entry + span, "turn-on")
    return {
        "time_ns": (time - entry) / 1e-9,
        "resistor_ua": resistor / MICRO,
        "terminal_ua": terminal / MICRO,
    }


def compliance_curve(wave):
    """Output current over the sweep and its deviation in percent from the current at 0.5 V."""
    figures = hoist_measure.compliance_figures(wave)
    sweeping = wave["ramp"] > 0.5
    vout, iout = wave["vout"][sweeping], wave["iout"][sweeping]
    reference = figures["i_ref_ua"] * MICRO
    return {
        "vout": vout,
        "iout_ua": iout / MICRO,
        "deviation_pct": 100 * (iout / reference - 1),
        "droop_pct": figures["droop_pct"],
        "vmax_v": figures["vmax_v"],
    }


def transfer_errors(currents):
    """Endpoint INL at codes 0 to 7 and DNL at codes 1 to 7, in LSB, from the current of each code."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(hoist_measure.CODES),) or not np.all(np.isfinite(currents)):
        raise MeasureError(f"need one finite current for each of codes 0 to 7, got {currents.tolist()}")
    codes = np.arange(currents.size)
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if lsb <= 0:
        raise MeasureError(f"non-positive LSB ({lsb:.6g} A)")
    inl = (currents - currents[0] - codes * lsb) / lsb
    dnl = np.diff(currents) / lsb - 1
    return inl, dnl


def spread(values):
    """Mean and one-sigma spread in percent of the mean, over samples."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError(f"a spread needs two or more finite values, got {values.tolist()}")
    mean = float(np.mean(values))
    if mean <= 0:
        raise MeasureError(f"non-positive mean ({mean:.6g})")
    return mean, 100 * float(np.std(values, ddof=1)) / mean


def sample_currents(path):
    figures = hoist_measure.measure_bench("linearity", path)
    return np.array([figures[f"i{code}_ua"] for code in hoist_measure.CODES]) * MICRO


# Figures

def new_figure(rows=1):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path, source):
    """Write the figure as a PNG of at most 128 colours, which keeps each file well under 100 kB."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    figure.text(0.995, 0.005, f"{source}. {COMMAND}", ha="right", va="bottom", fontsize=6.5, color="0.45")
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    text = PngImagePlugin.PngInfo()
    text.add_text("Software", COMMAND)
    text.add_text("Description", source)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(path, optimize=True, pnginfo=text)


def plot_turn_on(corner, transistors, models, path, run):
    from matplotlib.lines import Line2D

    figure, (top, bottom) = new_figure(2)
    for code in TURN_ON_CODES:
        colour = CODE_COLOURS[code]
        for axes, column in ((top, "resistor_ua"), (bottom, "terminal_ua")):
            axes.plot(transistors[code]["time_ns"], transistors[code][column], color=colour, lw=1.2)
            axes.plot(models[code]["time_ns"], models[code][column], color=colour, lw=1.2, ls="--")
    top.set_title(f"Turn-on at the {CORNER_LABELS[corner]}, 5 kOhm with 10 pF, pre-bias on")
    top.set_ylabel("resistor current (uA)")
    bottom.set_ylabel("terminal current (uA)")
    bottom.set_xlabel("time after the STIM edge (ns)")
    bottom.set_xlim(0, TURN_ON_SPAN / 1e-9)
    for axes in (top, bottom):
        axes.set_ylim(-20, 480)
        axes.grid(True, lw=0.4, alpha=0.5)
    handles = [Line2D([], [], color=CODE_COLOURS[code], lw=1.2) for code in TURN_ON_CODES]
    handles += [Line2D([], [], color="0.2", lw=1.2), Line2D([], [], color="0.2", lw=1.2, ls="--")]
    labels = [f"code {code}" for code in TURN_ON_CODES] + ["extracted blocks", "model"]
    top.legend(handles, labels, ncol=5, fontsize=8, loc="upper center")
    save(figure, path, f"Extracted blocks (solid) and model (dashed), model bench of {run}, {corner}")


def plot_compliance(curve, path, run):
    figure, (axes,) = new_figure()
    axes.plot(curve["vout"], curve["iout_ua"], color="tab:green", lw=0.8,
              label=f"output current, largest deviation {curve['droop_pct']:.2f}%")
    reference = float(np.interp(hoist_measure.COMPLIANCE_REFERENCE, curve["vout"], curve["iout_ua"]))
    axes.axhspan(0.99 * reference, 1.01 * reference, color="tab:green", alpha=0.1, label="within 1% of the current at 0.5 V")
    axes.axvline(curve["vmax_v"], color="0.3", lw=0.8, ls=":", label=f"VDDA - 0.7 V = {curve['vmax_v']:.2f} V")
    axes.axvline(hoist_measure.COMPLIANCE_REFERENCE, color="0.3", lw=0.8, ls="--", label="0.5 V reference point")
    axes.set_ylim(0.985 * reference, 1.015 * reference)
    axes.set_title(f"Output current at code 7, {CORNER_LABELS[COMPLIANCE_CORNER]}")
    axes.set_xlabel("output voltage (V)")
    axes.set_ylabel("output current (uA)")
    axes.grid(True, lw=0.4, alpha=0.5)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path, f"Extracted blocks, compliance bench of {run}, {COMPLIANCE_CORNER}")


def plot_linearity(errors, full_scale, path, run):
    figure, (top, bottom) = new_figure(2)
    codes = np.arange(len(hoist_measure.CODES))
    for inl, dnl in errors:
        top.plot(codes, inl, color="#7fa7cf", lw=0.6)
        bottom.plot(codes[1:], dnl, color="#e09090", lw=0.6)
    worst_inl = max(np.max(np.abs(inl)) for inl, _ in errors)
    worst_dnl = max(np.max(np.abs(dnl)) for _, dnl in errors)
    top.set_title(f"INL and DNL of {len(errors)} mismatch samples, {CORNER_LABELS[LINEARITY_CORNER]}, output at 2.3 V")
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xticks(codes)
    for axes, worst in ((top, worst_inl), (bottom, worst_dnl)):
        axes.axhline(0, color="0.3", lw=0.6)
        axes.grid(True, lw=0.4, alpha=0.5)
        axes.text(0.01, 0.95, f"largest |value| {worst:.3f} LSB", transform=axes.transAxes, va="top", fontsize=8)
    mean, sigma = full_scale
    top.text(0.99, 0.95, f"code 7 current {mean / MICRO:.1f} uA mean, {sigma:.2f}% one sigma",
             transform=top.transAxes, ha="right", va="top", fontsize=8)
    save(figure, path, f"Extracted blocks, linearity bench of {run}, {LINEARITY_CORNER}")


# Main

def make_plots(signoff_run, model_run, out, run="the last sign-off run"):
    missing = missing_inputs(signoff_run, model_run)
    if missing:
        raise PlotError("missing input:\n  " + "\n  ".join(missing))

    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed for this python3, and make plots needs it") from None
    matplotlib.use("Agg")
    out.mkdir(parents=True, exist_ok=True)
    written = []

    for corner in CORNERS:
        parameters = load_corner(parameters_file(model_run, corner))
        transistors, models = {}, {}
        for code in TURN_ON_CODES:
            wave = hoist_measure.read_wrdata(entry_file(model_run, corner, code), ["v(term)", "i(vterm)"])
            transistors[code] = turn_on_curves(wave, hoist_model.ENTRY)
            models[code] = turn_on_curves(model_turn_on(parameters, code), hoist_model.ENTRY)
        written.append(out / f"turn_on_{corner}.png")
        plot_turn_on(corner, transistors, models, written[-1], run)

    wave = hoist_measure.read_wrdata(compliance_file(signoff_run), hoist_measure.COMPLIANCE_COLUMNS)
    written.append(out / "compliance.png")
    plot_compliance(compliance_curve(wave), written[-1], run)

    samples = [sample_currents(path) for path in linearity_files(signoff_run)]
    full_scale = spread([currents[-1] for currents in samples])
    print(f"code 7 current over {len(samples)} linearity samples: {full_scale[0] / MICRO:.1f} uA mean, "
          f"{full_scale[1]:.2f}% one sigma")
    written.append(out / "linearity.png")
    plot_linearity([transfer_errors(currents) for currents in samples], full_scale, written[-1], run)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves into doc/datasheet.")
    parser.add_argument("signoff_run", nargs="?", type=Path, default=SIGNOFF_RUN,
                        help=f"folder of a whole signoff run of hoist_stim (default {SIGNOFF_RUN})")
    parser.add_argument("model_run", nargs="?", type=Path, default=MODEL_RUN,
                        help=f"model bench folder of make model (default {MODEL_RUN})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder for the PNGs (default {OUT})")
    parser.add_argument("--run", default="the last sign-off run", help="name of the run, printed under each plot")
    args = parser.parse_args(argv)
    try:
        for path in make_plots(args.signoff_run, args.model_run, args.out, args.run):
            print(f"wrote {path}")
    except (PlotError, MeasureError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
