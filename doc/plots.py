#!/usr/bin/env python3
"""The datasheet's plots, drawn from the records in doc/records."""

import argparse
import io
import sys
from pathlib import Path

import numpy as np

import records
from records import RecordError

OUTPUT = Path("doc/plots")
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
MOST_BYTES = 60_000
FONT_SIZE = 8

# The intercept lines are fitted over the lower part of the sweep only, where the fundamental
# and the third-order product must rise at 1 and 3 dB/dB to within this much.
SLOPE_TOLERANCE = 0.3
LOWEST_FIT_POINTS = 2

MODEL = "real-number model"
TRANSISTORS = "transistors with the extracted core"


# intercept

def intercept(pin, fundamental, im3):
    """Input intercept, and the slope-1 and slope-3 offsets, from the lower half of the sweep."""
    pin, fundamental, im3 = (np.asarray(values, dtype=float) for values in (pin, fundamental, im3))
    if not len(pin) == len(fundamental) == len(im3) or len(pin) < 2 * LOWEST_FIT_POINTS:
        raise RecordError(f"{len(pin)} input powers, at least {2 * LOWEST_FIT_POINTS} are needed for the intercept")
    order = np.argsort(pin)
    pin, fundamental, im3 = pin[order], fundamental[order], im3[order]
    if np.any(np.diff(pin) <= 0):
        raise RecordError("an input power is given twice")

    low = slice(0, max(LOWEST_FIT_POINTS, len(pin) // 2))
    for name, values, slope in (("fundamental", fundamental, 1), ("third-order product", im3, 3)):
        fitted = np.polyfit(pin[low], values[low], 1)[0]
        if abs(fitted - slope) > SLOPE_TOLERANCE:
            raise RecordError(f"the {name} rises at {fitted:.2f} dB/dB up to {pin[low][-1]:g} dBm, not {slope}, "
                              "so the sweep does not start in the small-signal region")
    fundamental_offset = float(np.mean(fundamental[low] - pin[low]))
    im3_offset = float(np.mean(im3[low] - 3 * pin[low]))
    return (fundamental_offset - im3_offset) / 2, fundamental_offset, im3_offset


# drawing

def start(pyplot, rows=1, sharex=False):
    figure, axes = pyplot.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, sharex=sharex, squeeze=False)
    return figure, [row[0] for row in axes]


def corner_colours(pyplot, corners):
    cycle = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    return {corner: cycle[index % len(cycle)] for index, corner in enumerate(corners)}


def limit_of(root, row_name):
    config = records.load_config("signoff/tarpon.toml", root)
    for entry in config.get("spec", []):
        if entry.get("name") == row_name:
            if "min" not in entry:
                raise RecordError(f"signoff/tarpon.toml: row {row_name} has no min")
            return entry["min"], entry.get("unit", "")
    raise RecordError(f"signoff/tarpon.toml: no row {row_name}")


def band_plot(pyplot, folder, root, corners):
    record = records.read_record(folder, "piip3_band")
    data = records.band_series(record, corners)
    limit, unit = limit_of(root, "piip3")
    colours = corner_colours(pyplot, corners)

    figure, (axis,) = start(pyplot)
    for corner, rows in data.items():
        axis.plot(record.column("flo_mhz", rows), record.column("piip3_dbm", rows), marker=".", color=colours[corner],
                  label=corner)
    axis.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} {unit}")
    axis.set_xlabel("LO frequency, MHz")
    axis.set_ylabel("PIIP3, dBm")
    axis.set_title(f"PIIP3 across the band, tones at fLO - 20 and + 20 MHz ({MODEL})")
    axis.legend(ncol=3)
    return figure, [record]


def intercept_plot(pyplot, folder, root, corners):
    record = records.read_record(folder, "intercept")
    corner, rows = records.intercept_series(record, corners)
    pin = record.column("pin_dbm", rows)
    fundamental = record.column("fundamental_db_ma", rows)
    im3 = record.column("im3_db_ma", rows)
    try:
        piip3, fundamental_offset, im3_offset = intercept(pin, fundamental, im3)
    except RecordError as error:
        raise RecordError(f"{record.path}: {error}") from None

    figure, (axis,) = start(pyplot)
    axis.plot(pin, fundamental, "o", markersize=3, label="fundamental")
    axis.plot(pin, im3, "s", markersize=3, label="third-order product")
    line = np.array([pin[0], max(pin[-1], piip3 + 5)])
    axis.plot(line, line + fundamental_offset, color="C0", linewidth=1, label="slope 1")
    axis.plot(line, 3 * line + im3_offset, color="C1", linewidth=1, label="slope 3")
    axis.plot([piip3], [piip3 + fundamental_offset], "kx")
    axis.annotate(f"PIIP3 {piip3:.1f} dBm", (piip3, piip3 + fundamental_offset), textcoords="offset points",
                  xytext=(-80, 8))
    axis.set_ylim(min(im3) - 10, piip3 + fundamental_offset + 15)
    axis.set_xlabel("Input power per tone, dBm")
    axis.set_ylabel("Baseband current, dB relative to 1 mA peak")
    axis.set_title(f"Intercept at {corner}, tones at 880 and 920 MHz, LO at 900 MHz ({MODEL})")
    axis.legend()
    return figure, [record]


def closein_plot(pyplot, folder, root, corners):
    record = records.read_record(folder, "closein")
    data = records.closein_series(record, corners)
    colours = corner_colours(pyplot, corners)

    figure, (axis,) = start(pyplot)
    for corner, rows in data.items():
        axis.plot(record.column("flo_mhz", rows), record.column("piip3_dbm", rows), marker="o", color=colours[corner],
                  label=corner)
    axis.set_xticks(records.CLOSEIN_MHZ)
    axis.set_xlabel("LO frequency, MHz")
    axis.set_ylabel("PIIP3, dBm")
    axis.set_title(f"Close-in PIIP3, tones at fLO + 0.5 and + 0.7 MHz ({MODEL})")
    axis.legend(ncol=3)
    return figure, [record]


def corner_values(record, row_name, corners):
    found = {}
    for row in record.rows:
        if row["row"] == row_name:
            if row["where"] not in corners:
                raise RecordError(f"{record.path}: row {row_name} has a value at '{row['where']}', expected a corner")
            found[row["where"]] = row["value"]
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise RecordError(f"{record.path}: row {row_name} has no value at {', '.join(missing)}")
    return [found[corner] for corner in corners]


def corners_plot(pyplot, folder, root, corners):
    record = records.read_record(folder, "signoff_values")
    figure, axes = pyplot.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    for axis, row_name, label in zip(axes, ("piip3", "conversion_gm"), ("PIIP3, dBm", "Conversion transconductance, mS")):
        values = corner_values(record, row_name, corners)
        limit, unit = limit_of(root, row_name)
        bars = axis.bar(corners, values, color="C0")
        axis.bar_label(bars, fmt="%.1f", fontsize=FONT_SIZE - 1)
        axis.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} {unit}")
        axis.set_ylabel(label)
        axis.tick_params(axis="x", labelrotation=30)
        axis.legend(loc="lower right")
    figure.suptitle(f"PIIP3 and conversion transconductance per corner ({TRANSISTORS})", fontsize=FONT_SIZE + 1)
    return figure, [record]


def loop_plot(pyplot, folder, root, corners):
    record = records.read_record(folder, "loop_gain")
    data = records.loop_series(record, corners)
    colours = corner_colours(pyplot, corners)

    figure, (magnitude, phase) = start(pyplot, rows=2, sharex=True)
    for corner, rows in data.items():
        frequency = record.column("frequency_hz", rows)
        magnitude.semilogx(frequency, record.column("gain_db", rows), color=colours[corner], label=corner)
        phase.semilogx(frequency, record.column("phase_deg", rows), color=colours[corner])
    magnitude.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    phase.set_ylim(-360, 20)
    phase.set_yticks(range(-360, 1, 90))
    magnitude.set_ylabel("|T|, dB")
    phase.set_ylabel("Phase of T, deg")
    phase.set_xlabel("Frequency, Hz")
    magnitude.set_title(f"Bypass loop gain per corner ({TRANSISTORS})")
    magnitude.legend(ncol=5)
    return figure, [record]


PLOTS = {
    "piip3_band": band_plot,
    "intercept": intercept_plot,
    "closein": closein_plot,
    "corners": corners_plot,
    "loop_gain": loop_plot,
}


def png_bytes(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    return buffer.getvalue()


def draw(names, folder, root, output):
    # Imported here, so that the intercept fit can be tested where matplotlib is not installed.
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.rcParams.update({"font.size": FONT_SIZE, "axes.grid": True, "grid.linewidth": 0.4})

    corners = records.tarpon_corners(root)
    images = {}
    for name in names:
        figure, used = PLOTS[name](pyplot, folder, root, corners)
        figure.tight_layout()
        images[name] = png_bytes(figure)
        pyplot.close(figure)
        if len(images[name]) > MOST_BYTES:
            raise RecordError(f"{name}.png is {len(images[name])} bytes, more than {MOST_BYTES}")
        print(f"{name}.png from {', '.join(str(record.path) for record in used)}")

    output.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        (output / f"{name}.png").write_bytes(image)


def main(argv=None):
    top = argparse.ArgumentParser(prog="plots.py", description=__doc__)
    top.add_argument("plots", nargs="*", help=f"plots to draw, of {', '.join(PLOTS)} (default all)")
    top.add_argument("--root", default=records.ROOT, type=Path, help="project root holding signoff/")
    top.add_argument("--records", default=None, type=Path, help="record folder (default doc/records)")
    top.add_argument("--output", default=None, type=Path, help=f"plot folder (default {OUTPUT})")
    arguments = top.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        top.error(f"no plot named {', '.join(unknown)}")

    folder = arguments.records or arguments.root / records.RECORDS
    output = arguments.output or arguments.root / OUTPUT
    try:
        draw(arguments.plots or list(PLOTS), folder, arguments.root, output)
    except RecordError as error:
        print(f"plots.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
