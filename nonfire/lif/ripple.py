import math
import sys
from pathlib import Path

from nonfire import ROOT, measure, render, spice
from nonfire.lif import benches

GRID_OHM = 50               # stated grid resistance between the supply and the rail
CELL_NAME = "inv_8"
LOAD_OHM = 4.7e3
INVERTERS = 12              # for 100 mV at the weakest corner, sized by simulation
ASKED_V = 0.1
FREQUENCY = 10e6
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class RippleError(RuntimeError):
    pass


def kit_cells():
    path = Path(spice.pdk_root(), CELLS)
    if not path.is_file():
        raise RippleError(f"{path} is not in the kit")
    return path


def inverters_for(amplitude_v):
    """The bank grows with the ripple asked, INVERTERS for the 100 mV of the specification."""
    if not amplitude_v > 0:
        raise RippleError(f"ripple of {amplitude_v} V asked")
    return max(1, math.ceil(INVERTERS * amplitude_v / ASKED_V - 1e-9))


def write_deck(folder, sizes, header, netlist, vdd, temp, corner_name, inverters=INVERTERS, frequency=FREQUENCY):
    if not frequency > 0:
        raise RippleError(f"ripple at {frequency} Hz asked")
    deck = Path(folder) / "ripple.sp"
    deck.write_text(render.render("benches/ripple.sp.j2", header=header, netlist=netlist, cells=kit_cells(),
                                  vdd=vdd, temp=temp, corner_name=corner_name, grid_ohm=GRID_OHM,
                                  cell_name=CELL_NAME, load_ohm=f"{LOAD_OHM:g}", inverters=inverters,
                                  frequency=frequency, stop=benches.RUN_STOP, **sizes))
    return deck


def run(sizes, corner, folder, cell=None, amplitude_v=ASKED_V, frequency_hz=FREQUENCY):
    """Interval with and without the inverter bank toggling, and the ripple it puts on the pin."""
    folder = spice.fresh(folder)
    cell = Path(cell or ROOT / "cells" / f"{sizes['block']}.spice").resolve()
    deck = write_deck(folder, sizes, spice.model_header(corner, folder), cell, corner["vdd"], corner["temp"],
                      corner["name"], inverters_for(amplitude_v), frequency_hz)
    spice.ngspice(deck, folder)
    return measure.ripple_report(folder)


def signoff_main():
    """The sign-off command bench: one corner, in SIGNOFF_DIR, on SIGNOFF_NETLIST."""
    try:
        folder, header, netlist, vdd, temp, corner_name = spice.signoff_environment()
        sizes = render.sizes_for("lif")
        deck = write_deck(folder, sizes, header, netlist, vdd, temp, corner_name)
        spice.ngspice(deck, folder)
        for line in measure.format_figures(measure.ripple_report(folder)):
            print(line)
    except (RuntimeError, measure.MeasureError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(signoff_main())
