import argparse
import datetime
import io
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "pangap.limits.toml")
FIGURES = ("vref_temp", "noise_density", "psrr", "startup", "trim_step", "enable_timing")
CODES = 32
STARTUP_RAMP = 1e-5
ENABLE_CYCLE = 1
STOPPED = "Timestep too small"
SUPPLY_DIP = 3
WIDTH, HEIGHT, DPI = 8, 5, 100


class InputError(Exception):
    pass


# reading

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file") from None


def read_table(path, columns):
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != columns:
            raise InputError(f"{path}, line {number}: {len(fields)} fields where {columns} are expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}, line {number}: not a number in '{line}'") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}, line {number}: a value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two data lines")
    return [list(column) for column in zip(*rows)]


def read_curve(path):
    return read_table(path, 2)


def printed(path, name):
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", read_text(path), re.MULTILINE)
    if not matches:
        raise InputError(f"{path}: no line '{name} = ...'")
    try:
        value = float(matches[-1])
    except ValueError:
        raise InputError(f"{path}: {name} is not a number ({matches[-1]})") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} is not finite")
    return value


def default_corners():
    try:
        with open(LIMITS, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{LIMITS}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise InputError(f"{LIMITS}: no corners")
    return corners


# run folders

def conditions(name, corner):
    if name == corner:
        return {}
    if not name.startswith(corner + "_"):
        return None
    fields = name[len(corner) + 1:].split("_")
    if len(fields) % 2:
        return None
    result = {}
    for key, value in zip(fields[0::2], fields[1::2]):
        try:
            result[key] = float(value)
        except ValueError:
            return None
    return result


def bench_runs(run, bench, corner):
    folder = os.path.join(run, "spec", bench)
    try:
        names = sorted(os.listdir(folder))
    except OSError:
        raise InputError(f"{folder}: no runs of the {bench} bench") from None
    runs = []
    for name in names:
        found = conditions(name, corner)
        if found is not None and os.path.isdir(os.path.join(folder, name)):
            runs.append((found, os.path.join(folder, name)))
    if not runs:
        raise InputError(f"{folder}: no run at {corner}")
    return runs


def plain_run(run, bench, corner):
    for found, folder in bench_runs(run, bench, corner):
        if not found:
            return folder
    raise InputError(f"{os.path.join(run, 'spec', bench)}: no run at {corner} without conditions")


def netlist_source(folders):
    extracted = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        extracted.update(re.findall(r"^\* (\S+), extracted by (?:Magic|the project)$", read_text(path), re.MULTILINE))
    if not extracted:
        return "transistors, schematic cells"
    if extracted == {"pangap_dvbe"}:
        return "transistors, extracted summing stages"
    if extracted == {"pangap_ptat", "pangap_iptat", "pangap_vbe1", "pangap_dvbe"}:
        return "transistors, every cell extracted"
    return "transistors, extracted " + ", ".join(sorted(extracted))


def run_label(run):
    values = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(values):
        raise InputError(f"{values} is missing, so {run} holds no finished signoff run or sim")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(values)).strftime("%Y-%m-%d %H:%M")
    report = os.path.join(run, "report.json")
    if not os.path.isfile(report):
        return f"signoff sim in {run}, {stamp}"
    try:
        verdict = json.loads(read_text(report))["verdict"]
    except (ValueError, KeyError, TypeError):
        raise InputError(f"{report}: no verdict") from None
    return f"signoff run in {run} ({verdict}), {stamp}"


# data of each figure

def load_vref_temp(run, corners):
    curves, folders = [], []
    for corner in corners:
        folder = plain_run(run, "trim", corner)
        log = os.path.join(folder, "command.log")
        temperature, vref = read_curve(os.path.join(folder, "vref_temp.txt"))
        code = printed(log, "code")
        coefficient = printed(log, "tc_ppm")
        curves.append((f"{corner}, slope code {code:.0f}, {coefficient:.1f} ppm/C", temperature, vref))
        folders.append(folder)
    return curves, netlist_source(folders)


def load_spectra(run, corners, bench, stem, scale):
    curves, folders = [], []
    for corner in corners:
        folder = plain_run(run, bench, corner)
        for code in (16, 0):
            frequency, values = read_curve(os.path.join(folder, f"{stem}_{code}.txt"))
            curves.append((corner, code, frequency, [value * scale for value in values]))
        folders.append(folder)
    return curves, netlist_source(folders)


def load_startup(run, corners):
    curves, folders = [], []
    for corner in corners:
        ramps = [(found, folder) for found, folder in bench_runs(run, "startup", corner)
                 if math.isclose(found.get("tramp", math.nan), STARTUP_RAMP)]
        if not ramps:
            raise InputError(f"{os.path.join(run, 'spec', 'startup')}: no run at {corner} with tramp_1e-05")
        for found, folder in sorted(ramps, key=lambda item: item[0].get("temp", math.nan)):
            path = os.path.join(folder, "startup_wave.txt")
            time, vref, time_again, vdd = read_table(path, 4)
            if time != time_again:
                raise InputError(f"{path}: the two time columns differ")
            settle = printed(os.path.join(folder, "run.log"), "settle_us")
            temperature = f"{found['temp']:.0f} C" if "temp" in found else corner
            label = f"{corner}, {temperature}, settled {settle:.1f} us after the ramp"
            curves.append((label, [value * 1e6 for value in time], vref, vdd))
            folders.append(folder)
    return curves, netlist_source(folders)


def load_enable_timing(run, corners):
    # the run of each sequence that ngspice carried to its end; one that stopped is left out and named
    panels = {ENABLE_CYCLE: [], SUPPLY_DIP: []}
    folders = []
    stopped = []
    for corner in corners:
        runs = bench_runs(run, "enable", corner)
        for sequence, curves in panels.items():
            chosen = [(found, folder) for found, folder in runs if found.get("seq") == sequence]
            if not chosen:
                raise InputError(f"{os.path.join(run, 'spec', 'enable')}: no run at {corner} with seq_{sequence}")
            for found, folder in sorted(chosen, key=lambda item: item[0].get("temp", math.nan)):
                log = os.path.join(folder, "run.log")
                temperature = f"{found['temp']:.0f} C" if "temp" in found else corner
                if STOPPED in read_text(log):
                    stopped.append(f"{corner} {temperature} seq {sequence}")
                    continue
                path = os.path.join(folder, "enable_wave.txt")
                columns = read_table(path, 8)
                time = columns[0]
                if any(columns[index] != time for index in (2, 4, 6)):
                    raise InputError(f"{path}: the time columns differ")
                if sequence == ENABLE_CYCLE:
                    note = f"VREF within 1 % {printed(log, 'enable_settle_us'):.1f} us after enable rises"
                else:
                    note = f"ready_n low {printed(log, 'ready_fall_us'):.1f} us after the dip"
                curves.append((f"{corner}, {temperature}, {note}", [value * 1e6 for value in time],
                               columns[1], columns[3], columns[5], columns[7]))
                folders.append(folder)
    for sequence, curves in panels.items():
        if not curves:
            raise InputError(f"{os.path.join(run, 'spec', 'enable')}: no run of seq_{sequence} ran to its end")
    return panels, netlist_source(folders), stopped


def load_trim_step(path):
    code, vbe1, vref = read_table(path, 3)
    if sorted(code) != list(range(CODES)):
        raise InputError(f"{path}: codes must be 0 to {CODES - 1}, each once")
    order = sorted(range(CODES), key=lambda index: code[index])
    vbe1 = [vbe1[index] for index in order]
    vref = [vref[index] for index in order]
    steps = list(range(1, CODES))
    return (steps,
            [(vbe1[index] - vbe1[index - 1]) * 1e3 for index in steps],
            [(vref[index] - vref[index - 1]) * 1e3 for index in steps])


# drawing

def new_axes(title, source, label):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    axes.set_title(f"{title}\n{source}; {label}", fontsize=9)
    return figure, axes


def finish(figure, axes, path):
    for each in figure.axes:
        each.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=7)
    figure.tight_layout()
    save(figure, path)


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a palette of 256 colours keeps each file near a quarter of its full-colour size
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    temporary = path + ".part"
    image.save(temporary, format="PNG", optimize=True)
    os.replace(temporary, path)


def colours(count):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return [cycle[index % len(cycle)] for index in range(count)]


def draw_vref_temp(data, label, path):
    curves, source = data
    figure, axes = new_axes("VREF against temperature after trim", source, label)
    for name, temperature, vref in curves:
        axes.plot(temperature, vref, label=name)
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    finish(figure, axes, path)


def draw_spectra(data, label, path, title, ylabel, logy):
    curves, source = data
    figure, axes = new_axes(title, source, label)
    corners = list(dict.fromkeys(curve[0] for curve in curves))
    colour = dict(zip(corners, colours(len(corners))))
    for corner, code, frequency, values in curves:
        style = "-" if code == 16 else "--"
        axes.plot(frequency, values, style, color=colour[corner], label=f"{corner}, slope code {code}")
    axes.set_xscale("log")
    if logy:
        axes.set_yscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(ylabel)
    finish(figure, axes, path)


def draw_startup(data, label, path):
    curves, source = data
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT), dpi=DPI,
                                         gridspec_kw={"height_ratios": [1, 2]})
    top.set_title(f"Start-up on a 10 us supply ramp\n{source}; {label}", fontsize=9)
    for (name, time, vref, vdd), colour in zip(curves, colours(len(curves))):
        top.plot(time, vdd, color=colour, label=name)
        bottom.plot(time, vref, color=colour, label=name)
    for axes in (top, bottom):
        axes.axvline(STARTUP_RAMP * 1e6, color="grey", linestyle=":", linewidth=0.8)
    top.set_ylabel("vdd (V)")
    bottom.set_ylabel("VREF (V)")
    bottom.set_xlabel("time (us)")
    finish(figure, bottom, path)


def draw_enable_timing(data, label, path):
    panels, source, stopped = data
    figure, grid = plt.subplots(4, 2, sharex="col", figsize=(WIDTH, HEIGHT), dpi=DPI)
    left_out = f"\nstopped, not drawn: {', '.join(stopped)}" if stopped else ""
    figure.suptitle(f"Enable cycle and supply dip\n{source};\n{label}{left_out}", fontsize=7)
    windows = {ENABLE_CYCLE: ("enable low from 40 to 60 us", 35, 90, (40, 60)),
               SUPPLY_DIP: ("vdd at 1.0 V from 41 to 61 us", 35, 100, (40, 62))}
    names = ("vdd (V)", "enable (V)", "VREF (V)", "ready_n (V)")
    for column, sequence in enumerate((ENABLE_CYCLE, SUPPLY_DIP)):
        title, start, end, marks = windows[sequence]
        curves = panels[sequence]
        grid[0, column].set_title(title, fontsize=8)
        for (name, time, *traces), colour in zip(curves, colours(len(curves))):
            for row, trace in enumerate(traces):
                grid[row, column].plot(time, trace, color=colour, linewidth=0.8, label=name)
        for row, axes in enumerate(grid[:, column]):
            axes.set_xlim(start, end)
            axes.tick_params(labelsize=7)
            for mark in marks:
                axes.axvline(mark, color="grey", linestyle=":", linewidth=0.8)
            if column == 0:
                axes.set_ylabel(names[row], fontsize=7)
        grid[3, column].set_xlabel("time (us)", fontsize=8)
        grid[2, column].legend(fontsize=5)
    for each in figure.axes:
        each.grid(True, which="both", linewidth=0.4, alpha=0.5)
    figure.tight_layout()
    save(figure, path)


def draw_trim_step(data, label, path):
    steps, vbe1, vref = data
    figure, axes = new_axes("Slope trim step at 27 C, design trim_curv, tt_27c_3v3",
                            "VBE1 from the transistor block, VREF from the Verilog-A model", label)
    axes.plot(steps, vbe1, "o-", markersize=3, label="VBE1, transistor block")
    axes.plot(steps, vref, "s--", markersize=3, label="VREF, Verilog-A model")
    axes.axhline(2.3, color="grey", linestyle=":", linewidth=0.8, label="2.3 mV, largest step of the plan")
    axes.set_xlabel("trim_slope code")
    axes.set_ylabel("V(code) - V(code - 1) (mV)")
    finish(figure, axes, path)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off output folder")
    parser.add_argument("run", nargs="?", default="build/signoff/pangap",
                        help="output folder of signoff run or signoff sim (default build/signoff/pangap)")
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"some of {', '.join(FIGURES)} (default all)")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNG files (default doc/plots)")
    parser.add_argument("--corners", help="corners with commas between them (default those of the limits file)")
    parser.add_argument("--dac-table", help="the model bench's dac_table.txt (default RUN/spec/model/tt_27c_3v3/)")
    arguments = parser.parse_intermixed_args()

    unknown = [name for name in arguments.figures if name not in FIGURES]
    if unknown:
        parser.error(f"unknown figure {', '.join(unknown)}; choose from {', '.join(FIGURES)}")
    wanted = arguments.figures or list(FIGURES)
    run = arguments.run.rstrip("/")

    # every input is read before any figure is written, so a run never leaves a mixed set
    errors = []
    loaded = {}
    try:
        label = run_label(run)
        corners = arguments.corners.split(",") if arguments.corners else default_corners()
    except InputError as error:
        sys.exit(f"plots: {error}")
    loaders = {
        "vref_temp": lambda: load_vref_temp(run, corners),
        "noise_density": lambda: load_spectra(run, corners, "noise", "noise_density", 1e9),
        "psrr": lambda: load_spectra(run, corners, "psrr", "psrr_curve", 1.0),
        "startup": lambda: load_startup(run, corners),
        "enable_timing": lambda: load_enable_timing(run, corners),
        "trim_step": lambda: load_trim_step(
            arguments.dac_table or os.path.join(run, "spec", "model", "tt_27c_3v3", "dac_table.txt")),
    }
    for name in wanted:
        try:
            loaded[name] = loaders[name]()
        except InputError as error:
            errors.append(f"{name}: {error}")
    if errors:
        sys.exit("plots: no figure written\n" + "\n".join(f"plots: {error}" for error in errors))

    os.makedirs(arguments.out, exist_ok=True)
    dac_label = f"table {arguments.dac_table}" if arguments.dac_table else label
    for name in wanted:
        path = os.path.join(arguments.out, f"{name}.png")
        data = loaded[name]
        if name == "vref_temp":
            draw_vref_temp(data, label, path)
        elif name == "noise_density":
            draw_spectra(data, label, path, "Output noise density, VREF into 2 pF",
                         "noise density (nV/rtHz)", True)
        elif name == "psrr":
            draw_spectra(data, label, path, "Supply rejection, vdd to VREF", "PSRR (dB)", False)
        elif name == "startup":
            draw_startup(data, label, path)
        elif name == "enable_timing":
            draw_enable_timing(data, label, path)
        else:
            draw_trim_step(data, dac_label, path)
        print(f"plots: wrote {path}")


if __name__ == "__main__":
    main()
