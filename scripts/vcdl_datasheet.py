#!/usr/bin/env python3
"""VCDL datasheet: delay against code and vctrl at tt and both extreme corners, as tables and a plot."""

import argparse
import concurrent.futures
import datetime
import os
import pathlib
import re
import subprocess
import sys
import tempfile

CODES = tuple(range(16))
PLOTTED = (0, 8, 15)
POINTS = 5
COLOURS = {"tt": "#1f5fa8", "ss_hot_low": "#b8322a", "ff_cold_high": "#2b8a3e"}
DASHES = {0: "", 8: "6,3", 15: "2,3"}


def spiceinit():
    folder = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    models = sorted(folder.glob("*.osdi"))
    if not models:
        sys.exit(f"vcdl_datasheet: {folder} holds no .osdi model")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {model}\n" for model in models)


def sweep(bench):
    """The vcdl bench with its points replaced by five even steps across the window at the plotted codes."""
    lines = bench.split("\n")
    start = next((index for index, line in enumerate(lines) if line.strip() == "set points = ( 1 2 )"), None)
    end = next((index for index, line in enumerate(lines) if line.strip() == "set end = $ends[$point]"), None)
    if start is None or end is None or end < start:
        sys.exit("vcdl_datasheet: the vcdl bench has no point loop of the expected form")
    points = " ".join(str(point) for point in range(POINTS))
    plotted = " | ".join(f"$code = {code}" for code in PLOTTED)
    loop = [f"  set points = ( 0 {POINTS - 1} )", f"  if {plotted}", f"    set points = ( {points} )", "  end", "  foreach point $points",
            f"    let level = window_bottom+(window_top-window_bottom)*$point/{POINTS - 1}",
            "    echo \"sweep_c{$code}_p{$point}_vctrl = $&level\"", "    set end = p$point"]
    text = "\n".join(lines[:start] + loop + lines[end + 1:])
    if text.count("foreach point $points") != 1:
        sys.exit("vcdl_datasheet: the vcdl bench's point loop was not replaced once")
    return text.replace("echo \"delay_c{$code}_{$end}_ps = $&delay\"", "echo \"sweep_c{$code}_{$end}_ps = $&delay\"")


def flat_nodes(text):
    """Name the nodes inside xdut as the flat extracted vcdl names them: xdut.xs1.xa.tail becomes xdut.xs1_xa_tail."""
    return re.sub(r"(?i)(?<![\w.])(xdut\.)((?:x[\w\[\]]*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), text)


def deck(build, corner, cells, extracted):
    """The swept bench with the corner's models and the cells under its title line."""
    text = sweep((build / "benches/vcdl.sp").read_text()).replace("$ROOT", str(pathlib.Path.cwd()))
    title, body = (flat_nodes(text) if extracted else text).split("\n", 1)
    header = (build / f"spice/corner_{corner}.inc").read_text()
    return f"{title}\n{header}\n{cells}\n{body}"


def run(build, corner, cells, extracted):
    """Run one corner in a folder of its own and return {(code, point): (vctrl, delay_ps)} and its CPU time."""
    print(f"vcdl_datasheet: running {corner}", flush=True)
    with tempfile.TemporaryDirectory(prefix=f"vcdl-sheet-{corner}-") as folder:
        path = pathlib.Path(folder)
        (path / ".spiceinit").write_text(spiceinit())
        (path / "deck.sp").write_text(deck(build, corner, cells, extracted))
        with open(path / "ngspice.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=path, stdout=stream, stderr=subprocess.STDOUT, env=os.environ | {"SPICE_USERINIT_DIR": folder})
        log = (path / "ngspice.log").read_text(errors="replace")
    errors = [line for line in log.split("\n") if line.lower().startswith("error")]
    if done.returncode != 0 or errors:
        sys.exit(f"vcdl_datasheet: ngspice failed at {corner}: {(errors or ['exit code %d' % done.returncode])[0]}")
    printed = re.findall(r"(?m)^cpu_s = (\S+)$", log)
    if len(printed) != 1:
        sys.exit(f"vcdl_datasheet: the run at {corner} printed {len(printed)} cpu_s lines, not one")
    cpu = float(printed[0])

    # Read every sweep point, which must all be there
    found = {}
    for name, value in re.findall(r"(?m)^sweep_(c\d+_p\d+_\w+) = (\S+)$", log):
        found[name] = float(value)
    table = {}
    for code in CODES:
        for point in range(POINTS) if code in PLOTTED else (0, POINTS - 1):
            key = f"c{code}_p{point}"
            if f"{key}_vctrl" not in found or f"{key}_ps" not in found:
                sys.exit(f"vcdl_datasheet: {corner} printed no delay for code {code}, point {point}")
            table[(code, point)] = (found[f"{key}_vctrl"], found[f"{key}_ps"])
    print(f"vcdl_datasheet: {corner} used {cpu:.1f} CPU-s", flush=True)
    return table, cpu


def plot(results, path):
    """Frequency at which the line delays one period, against vctrl, like the paper's Fig. 4(c)."""
    width, height, left, right, top, bottom = 640, 420, 70, 170, 20, 50
    frequencies = [1e3 / delay for table, _ in results.values() for _, delay in table.values()]
    voltages = [vctrl for table, _ in results.values() for vctrl, _ in table.values()]
    f_low, f_high = min(frequencies) * 0.97, max(frequencies) * 1.03
    v_low, v_high = 0.25, max(voltages) + 0.05
    x = lambda volts: left + (volts - v_low) / (v_high - v_low) * (width - left - right)
    y = lambda ghz: height - bottom - (ghz - f_low) / (f_high - f_low) * (height - top - bottom)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{left}" y1="{height - bottom}" x2="{width - right}" y2="{height - bottom}" stroke="black"/>',
             f'<line x1="{left}" y1="{top}" x2="{left}" y2="{height - bottom}" stroke="black"/>',
             f'<text x="{(left + width - right) / 2}" y="{height - 12}" text-anchor="middle">vctrl (V)</text>',
             f'<text x="16" y="{(top + height - bottom) / 2}" transform="rotate(-90 16 {(top + height - bottom) / 2})" text-anchor="middle">lock frequency (GHz)</text>']

    # Draw the grid and its labels
    tick = v_low
    while tick <= v_high + 1e-9:
        parts.append(f'<text x="{x(tick):.1f}" y="{height - bottom + 16}" text-anchor="middle">{tick:.2f}</text>')
        tick += 0.1
    step = 0.1 if f_high - f_low < 1.2 else 0.2
    tick = round(f_low / step) * step
    while tick <= f_high:
        if tick >= f_low:
            parts.append(f'<line x1="{left}" y1="{y(tick):.1f}" x2="{width - right}" y2="{y(tick):.1f}" stroke="#dddddd"/>')
            parts.append(f'<text x="{left - 6}" y="{y(tick) + 4:.1f}" text-anchor="end">{tick:.2f}</text>')
        tick += step
    parts.append(f'<line x1="{left}" y1="{y(1.25):.1f}" x2="{width - right}" y2="{y(1.25):.1f}" stroke="black" stroke-dasharray="1,2"/>')

    # Draw one curve for each corner and code
    row = 0
    for corner, (table, _) in results.items():
        for code in PLOTTED:
            points = " ".join(f"{x(table[(code, point)][0]):.1f},{y(1e3 / table[(code, point)][1]):.1f}" for point in range(POINTS))
            parts.append(f'<polyline points="{points}" fill="none" stroke="{COLOURS[corner]}" stroke-width="1.6" stroke-dasharray="{DASHES[code]}"/>')
            key_y = top + 14 * row + 8
            parts.append(f'<line x1="{width - right + 10}" y1="{key_y}" x2="{width - right + 34}" y2="{key_y}" stroke="{COLOURS[corner]}" stroke-width="1.6" stroke-dasharray="{DASHES[code]}"/>')
            parts.append(f'<text x="{width - right + 38}" y="{key_y + 4}">{corner} code {code}</text>')
            row += 1
    parts.append("</svg>")
    path.write_text("\n".join(parts) + "\n")


def page(results, netlist, revision):
    lines = ["# VCDL datasheet", "",
             "This page and its plot are generated by `scripts/vcdl_datasheet.py`; run it again after a change to the line.", "",
             f"The figures below come from one run of that script on the {netlist} netlist at commit {revision}, "
             f"on {datetime.date.today().isoformat()}. It runs the `vcdl` testbench with its points replaced by both window ends at every code, and five even steps "
             "across the `vctrl` window at codes 0, 8 and 15, so each delay is measured as the bench measures it (one edge followed stage by stage "
             "after the settling cycles, rising and falling edges averaged).", "",
             "The line delays one period (800 ps) where its curve crosses 1.25 GHz. The delay falls as `vctrl` rises, "
             "so the lock frequency rises with `vctrl`.", "",
             "![Lock frequency against vctrl](vcdl_delay.svg)", ""]
    for corner, (table, cpu) in results.items():
        volts = [table[(PLOTTED[0], point)][0] for point in range(POINTS)]
        lines += [f"## {corner}", "", f"The {corner} run took {cpu:.0f} CPU-s.", "",
                  "Delay in ps of every code at both ends of the `vctrl` window, and the lock frequency between them.", "",
                  f"| code | {volts[0]:.3f} V (ps) | {volts[-1]:.3f} V (ps) | lock range (GHz) |", "|---|---|---|---|"]
        for code in CODES:
            bottom, top = table[(code, 0)][1], table[(code, POINTS - 1)][1]
            lines.append(f"| {code} | {bottom:.1f} | {top:.1f} | {1e3 / bottom:.3f} to {1e3 / top:.3f} |")
        lines += ["", "Delay in ps at five values of `vctrl` for the plotted codes.", "",
                  "| code | " + " | ".join(f"{vctrl:.3f} V" for vctrl in volts) + " |", "|---|" + "---|" * POINTS]
        for code in PLOTTED:
            lines.append(f"| {code} | " + " | ".join(f"{table[(code, point)][1]:.1f}" for point in range(POINTS)) + " |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", type=pathlib.Path, help="the sized build folder, such as build/fd")
    parser.add_argument("--extracted", type=pathlib.Path, help="a folder of extracted netlists to use in place of the schematic")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args()
    if "PDK_ROOT" not in os.environ:
        sys.exit("vcdl_datasheet: PDK_ROOT is not set")

    # Collect the cells, extracted where asked
    folder = arguments.extracted or arguments.build / "spice"
    pattern = "*.spice" if arguments.extracted else "*.sp"
    files = [file for file in sorted(folder.glob(pattern)) if not file.name.endswith(".schematic.spice")]
    if not files:
        sys.exit(f"vcdl_datasheet: {folder} holds no {pattern} netlist")
    cells = "\n".join(file.read_text() for file in files)
    if arguments.extracted:
        names = {file.stem for file in files}
        cells += "\n" + "\n".join(file.read_text() for file in sorted((arguments.build / "spice").glob("*.sp")) if file.stem not in names)
    revision = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"

    # Run the three corners side by side, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        futures = {corner: pool.submit(run, arguments.build, corner, cells, bool(arguments.extracted)) for corner in COLOURS}
        results = {corner: future.result() for corner, future in futures.items()}

    arguments.out.mkdir(parents=True, exist_ok=True)
    plot(results, arguments.out / "vcdl_delay.svg")
    (arguments.out / "vcdl_datasheet.md").write_text(page(results, "extracted" if arguments.extracted else "schematic", revision))
    print(f"vcdl_datasheet: wrote {arguments.out / 'vcdl_datasheet.md'} and {arguments.out / 'vcdl_delay.svg'}")


if __name__ == "__main__":
    main()
