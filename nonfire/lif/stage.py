from pathlib import Path

import numpy as np

from nonfire import measure
from nonfire.lif import devices, equations

RESET_FILE = "spike_reset.txt"
M3_COLUMN = "@m.xdut.xm3_1.msky130_fd_pr__pfet_01v8[id]"
RESET_COLUMNS = ("time", "v(vmem)", "v(out)", "v(vdd)", "v(xdut.nreset)", "v(xdut.ng)", M3_COLUMN)
VS_COLUMN = "v(xdut.vs)"
# vmem too: ngspice at its default reltol can start or step it far outside the rails, a state no input can cause
RAIL_NODES = ("v(xdut.nreset)", "v(xdut.ng)", "v(vmem)")
RAIL_LIMIT = measure.RAIL_LIMIT
REST_TOLERANCE = 1e-3       # vmem within this of its low counts as at VREST
GATE_LEAST = 0.3            # of vdd: the lowest gate peak that counts as a reset


class StageError(measure.MeasureError):
    pass


def read(folder, with_vs=False):
    columns = RESET_COLUMNS + ((VS_COLUMN,) if with_vs else ())
    return measure.read_table(Path(folder) / RESET_FILE, columns)


def spike_timing(table, k):
    """Per whole cycle: the reset's arrival minus the time vmem reaches VREST, and M3's current then.

    A cycle runs from one rise of out to the next. VREST is reached when vmem
    first comes within REST_TOLERANCE of its low in the cycle. The reset arrives
    when its gate node peaks: the gate is cleared as soon as the reset has ended
    the spike, so the peak is the latest moment the reset can be said to act,
    and its level needs no threshold voltage of the corner. A peak below
    GATE_LEAST of vdd is no reset.
    """
    time, vmem, out = table["time"], table["v(vmem)"], table["v(out)"]
    vdd = float(np.mean(table["v(vdd)"]))
    if vdd <= 0:
        raise StageError(f"vdd at the pin is {vdd} V")
    gate, m3 = table["v(xdut.nreset)"], np.abs(table[M3_COLUMN]) * k
    rises = [rise for rise, _ in measure.pulses(time, out, vdd, time[0])]
    found = []
    for rise, following in zip(rises[:-1], rises[1:]):
        inside = (time >= rise) & (time < following)
        cycle_time, cycle_vmem, cycle_gate = time[inside], vmem[inside], gate[inside]
        rest = float(cycle_time[np.argmax(cycle_vmem <= cycle_vmem.min() + REST_TOLERANCE)])
        peak = int(np.argmax(cycle_gate))
        if cycle_gate[peak] < GATE_LEAST * vdd:
            raise StageError(f"the spike at {rise * 1e6:.3f} us ends with no reset (gate peak "
                             f"{cycle_gate[peak]:.3f} V)")
        arrival = float(cycle_time[peak])
        found.append({"rise_us": rise * 1e6, "delay_ns": (arrival - rest) * 1e9,
                      "gate_peak_v": float(cycle_gate[peak]),
                      "m3_at_arrival_na": float(np.interp(arrival, time, m3)) * 1e9,
                      "m3_at_rest_na": float(np.interp(rest, time, m3)) * 1e9})
    return found


def rail_excess(table, nodes=RAIL_NODES):
    """The furthest any of the nodes goes beyond vss or vdd, in V; negative while all stay inside."""
    return measure.run_excess(table, nodes)[3]


def check_rails(excess, limit=RAIL_LIMIT):
    if excess > limit:
        raise StageError(f"a node of the reset goes {excess:.3f} V beyond a rail, over {limit} V")


def timing_figures(table, k):
    """The worst reset timing over the whole cycles of a run, and the rail excess."""
    cycles = spike_timing(table, k)
    if not cycles:
        raise StageError("fewer than two spikes, so no reset can be timed")
    latest = max(cycles, key=lambda cycle: cycle["delay_ns"])
    earliest = min(cycles, key=lambda cycle: cycle["delay_ns"])
    return {"reset_cycles": len(cycles),
            "reset_delay_max_ns": latest["delay_ns"],
            "reset_delay_min_ns": earliest["delay_ns"],
            "m3_at_latest_arrival_na": latest["m3_at_arrival_na"],
            "m3_at_latest_rest_na": latest["m3_at_rest_na"],
            "gate_peak_least_v": min(cycle["gate_peak_v"] for cycle in cycles),
            "rail_excess_v": rail_excess(table)}


def reset_timing(folder, k, with_vs=False):
    """Figures of the spike bench's reset file in folder; with_vs adds the source level."""
    table = read(folder, with_vs)
    figures = timing_figures(table, k)
    if with_vs:
        vs = table[VS_COLUMN]
        figures.update({"vs_op_v": float(vs[0]), "vs_low_v": float(vs.min()), "vs_high_v": float(vs.max())})
    return figures


def margin(vg_trig, slope, vs_v):
    """The critical VS, VG_trig - nUT, and VS's margin below it; a negative margin means no off state."""
    critical = vg_trig - slope
    return {"critical_vs_v": critical, "vs_margin_v": critical - vs_v}


def vs_margin(sizes, corner, folder, vs_v):
    """VS's margin at one corner, with VG_trig and nUT from the device deck."""
    found = devices.run(sizes, corner, folder)
    slope, vg_trig, _ = equations.stage_quantities(found, sizes["mirror"]["k"])
    return margin(vg_trig, slope, vs_v)


# AN EXTRACTED NETLIST
M3_NAME = "XM3_1"
M3_UNIT = ["nd", "nd", "vmem", "vmem", "sky130_fd_pr__pfet_01v8"]   # drain, gate, source, body, model


class NetlistError(ValueError):
    pass


def probed_netlist(path, folder):
    """The netlist with one M3 unit named as the spike bench probes it, written to folder/lif.spice.

    An extraction names its devices by number, so the first pfet with drain and
    gate on nd and source and body on vmem takes the schematic's name. A netlist
    that already has the name is copied unchanged; one with no such unit fails.
    """
    lines = Path(path).read_text().splitlines()
    names = [line.split()[0].lower() for line in lines if line.strip()]
    if M3_NAME.lower() not in names:
        units = [number for number, line in enumerate(lines) if line.lower().split()[1:6] == M3_UNIT]
        if not units:
            raise NetlistError(f"{path}: no pfet {' '.join(M3_UNIT[:4])} to name {M3_NAME}, "
                               "so the reset's timing cannot be probed")
        fields = lines[units[0]].split()
        lines[units[0]] = " ".join([M3_NAME] + fields[1:])
        lines.insert(0, f"* {path} with {fields[0]} named {M3_NAME}, written by nonfire.lif.stage.probed_netlist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lif.spice").write_text("\n".join(lines) + "\n")
    return folder / "lif.spice"
