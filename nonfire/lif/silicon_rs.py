"""The spike bench at the silicon's rS: the sign-off bench spike_silicon_rs.

ngspice drops the temperature coefficient of the xhigh_po body, so the
simulated rS is the same at -40, 27 and 85 C. This bench scales the length of
every xhigh_po instance of a netlist by the factor that the kit's tc1 and tc2
give for the corner's sheet and temperature, runs the spike bench from the DC
operating point, and prints the figures of rows 1, 2, 5 and 6 with the rS and
the factor it used. A .param override of the sheet does not reach the body, so
the length is what moves.

Scaling the length also scales the strips' own capacitance to the substrate,
which silicon keeps at every temperature: at a factor of 0.87 the bench carries
13 percent less of it than silicon has.
"""
import re
import sys
from pathlib import Path

from nonfire import corners as corners_module, measure, render, spice

MODEL = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\w+)?$", re.IGNORECASE)
LENGTH = re.compile(r"^l=(.*)$", re.IGNORECASE)
PLAIN = re.compile(r"^[-+]?\d+(\.\d*)?([eE][-+]?\d+)?$|^[-+]?\.\d+([eE][-+]?\d+)?$")
RES_FILE = re.compile(r"parameters_res_(low|nom|high)\.spice")
PARAM = re.compile(r"\b(corner_factor|mc_pr_switch)\s*=\s*([^\s]+)", re.IGNORECASE)


class SiliconError(RuntimeError):
    pass


# NETLIST
def logical_lines(text):
    """The netlist's lines with '+' continuations joined, as ngspice reads them."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def scale_netlist(text, factor, source="netlist"):
    """(netlist with every xhigh_po length times factor, [(model, length, scaled length)]).

    A netlist with no xhigh_po instance, or one whose length is not a plain
    number, raises: the bench never runs unscaled.
    """
    if not factor > 0:
        raise SiliconError(f"scale factor {factor} is not positive")
    lines, found = [], []
    for number, line in enumerate(logical_lines(text), start=1):
        tokens = line.split()
        models = [token for token in tokens[1:] if MODEL.match(token)]
        if not models or tokens[0][:1] not in ("x", "X"):
            lines.append(line)
            continue
        lengths = [index for index, token in enumerate(tokens) if LENGTH.match(token)]
        if len(lengths) != 1:
            raise SiliconError(f"{source}:{number}: xhigh_po instance {tokens[0]} has {len(lengths)} l= "
                               f"parameters, so its length cannot be read")
        value = LENGTH.match(tokens[lengths[0]]).group(1)
        if not PLAIN.match(value) or not float(value) > 0:
            raise SiliconError(f"{source}:{number}: the length {value!r} of {tokens[0]} cannot be read")
        scaled = float(value) * factor
        tokens[lengths[0]] = f"l={scaled:.6g}"
        found.append((models[0], float(value), float(f"{scaled:.6g}")))
        lines.append(" ".join(tokens))
    if not found:
        raise SiliconError(f"{source} has no xhigh_po instance, so there is no rS to scale")
    return "\n".join(lines) + "\n", found


# FACTOR
def header_sheet(header_path):
    """The xhigh_po sheet (ohm per square) that a model header loads."""
    header_path = Path(header_path)
    if not header_path.is_file():
        raise SiliconError(f"model header {header_path} is missing")
    text = header_path.read_text()
    files, params = set(), {}
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1 and RES_FILE.search(words[1]):
            files.add(words[1].strip("'\""))
        if words[0].lower() == ".param":
            for name, value in PARAM.findall(line):
                params[name.lower()] = value
    if len(files) != 1:
        raise SiliconError(f"{header_path.name} includes {len(files)} xhigh_po parameter files "
                           f"({', '.join(sorted(files)) or 'none'}), so the sheet is not known")
    try:
        corner_factor = float(params["corner_factor"])
        switch = float(params.get("mc_pr_switch", "0"))
    except KeyError:
        raise SiliconError(f"{header_path.name} sets no corner_factor, so the sheet is not known") from None
    except ValueError:
        raise SiliconError(f"{header_path.name}: corner_factor or MC_PR_SWITCH is not a number") from None
    if switch != 0:
        raise SiliconError(f"{header_path.name} draws the sheet per sample (MC_PR_SWITCH = {switch:g}), "
                           f"so one factor does not apply")
    path = Path(files.pop())
    if not path.is_absolute():
        path = header_path.parent / path
    if not path.is_file():
        raise SiliconError(f"{path} is not in the kit")
    try:
        return corners_module.sheet_of(path, corner_factor)
    except ValueError as error:
        raise SiliconError(str(error)) from None


def factor_for(header_path, temp):
    """(silicon rS over simulated rS, sheet in ohm per square) at a header's sheet and temp in C."""
    sheet = header_sheet(header_path)
    try:
        return corners_module.silicon_factor(sheet, temp), sheet
    except ValueError as error:
        raise SiliconError(str(error)) from None


# BENCH
def scaled_cell(folder, header, netlist, temp):
    """(path, factor, sheet, instances) of a copy of the netlist in folder at the silicon's rS."""
    factor, sheet = factor_for(header, temp)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SiliconError(f"netlist {netlist} is missing")
    scaled_text, instances = scale_netlist(netlist.read_text(), factor, netlist.name)
    scaled = Path(folder) / "silicon_cells.spice"
    scaled.write_text(f"* {netlist.name} with every xhigh_po length times {factor:.6f}, "
                      f"written by nonfire.lif.silicon_rs\n" + scaled_text)
    return scaled, factor, sheet, instances


def write_deck(folder, sizes, header, netlist, temp, vdd, corner_name, reset_probe=False):
    """The spike bench on the scaled copy of a netlist; returns (deck, factor, sheet)."""
    folder = Path(folder)
    scaled, factor, sheet, instances = scaled_cell(folder, header, netlist, temp)
    probes = [{"name": "rs", "instances": [(model, after) for model, _, after in instances]},
              {"name": "rs_kit", "instances": [(model, before) for model, before, _ in instances]}]
    deck = folder / "spike.sp"
    deck.write_text(render.render("benches/spike.sp.j2", standalone=True, from_zero=False, probes=probes,
                                  corner={"name": corner_name, "temp": temp}, header=str(Path(header).resolve()),
                                  cell=str(scaled.resolve()), vdd=vdd, reset_probe=reset_probe, **sizes))
    return deck, factor, sheet


def report(stdout, folder, factor, sheet):
    """Rows 1, 2, 5 and 6 with the rS they ran at, the kit's rS and the factor."""
    figures = measure.spike_report(folder)
    rs, rs_kit = spice.echoed(stdout, "rs_ohm"), spice.echoed(stdout, "rs_kit_ohm")
    hand = factor * rs_kit
    figures.update({"rs_factor": factor, "sheet_ohm_sq": sheet, "rs_ohm": rs, "rs_kit_ohm": rs_kit,
                    "rs_hand_ohm": hand, "rs_hand_error_pct": abs(rs - hand) / hand * 100})
    return figures


def run(sizes, corner, folder, cell, reset_probe=False):
    """The bench at one of nonfire's corners, outside signoff; returns the figures."""
    folder = spice.fresh(folder)
    header = folder / spice.model_header(corner, folder)
    deck, factor, sheet = write_deck(folder, sizes, header, cell, corner["temp"], corner["vdd"], corner["name"],
                                     reset_probe=reset_probe)
    return report(spice.ngspice(deck, folder), folder, factor, sheet)


def signoff_main():
    """The sign-off command bench: one corner, in SIGNOFF_DIR, on SIGNOFF_NETLIST."""
    try:
        folder, header, netlist, vdd, temp, corner_name = spice.signoff_environment()
        sizes = render.sizes_for("lif")
        deck, factor, sheet = write_deck(folder, sizes, header, netlist, temp, vdd, corner_name)
        figures = report(spice.ngspice(deck, folder), folder, factor, sheet)
        for line in measure.format_figures(figures):
            print(line)
    except (RuntimeError, measure.MeasureError) as error:
        print(f"spike_silicon_rs: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(signoff_main())
