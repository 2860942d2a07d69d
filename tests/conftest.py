import threading
from concurrent.futures import Future

import pytest

from nonfire import corners, measure, render, spice
from nonfire.lif import benches, devices

SIZES = render.sizes_for("lif")
CORNERS = corners.load("lif")

# runs at tt that more than one module reads
SHARED_RUNS = {
    "devices_tt": lambda folder: devices.run(SIZES, CORNERS["tt"], folder),
    "onset_tt": lambda folder: benches.run_threshold(SIZES, CORNERS["tt"], folder, "op"),
}


class Shared:
    """Each run of SHARED_RUNS made once a session, by the first thread that asks for it; the others wait."""

    def __init__(self, folder, runs=None):
        self.folder = folder
        self.runs = SHARED_RUNS if runs is None else runs
        self.lock = threading.Lock()
        self.futures = {}

    def get(self, name):
        with self.lock:
            future = self.futures.get(name)
            first = future is None
            if first:
                future = self.futures[name] = Future()
        if first:
            try:
                future.set_result(self.runs[name](self.folder / name))
            except BaseException as error:
                future.set_exception(error)
        return future.result()


@pytest.fixture(scope="session")
def shared(tmp_path_factory):
    return Shared(tmp_path_factory.mktemp("shared"))


@pytest.fixture(scope="session")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spike_tt")
    cell = render.ROOT / "cells" / "lif.spice"
    deck = benches.spike_deck(SIZES, CORNERS["tt"], folder, cell)
    # the device's own current beside the replica's, first run only
    text = deck.read_text()
    extra = ("@m.xdut.xm5.msky130_fd_pr__nfet_01v8[id] v(xdut.ndet) v(energy) "
             "@m.xdut.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]")
    text = text.replace("save v(vmem)", f"save {extra} v(vmem)", 1)
    text = text.replace("wrdata spike_op.txt v(vmem)",
                        f"wrdata direct.txt {extra} i(vm5) v(out)\nwrdata spike_op.txt v(vmem)", 1)
    # ngspice's own integral of the supply power, 1 V per pJ on a 1 pF capacitor
    text = text.replace("Cload out 0 20f", "Cload out 0 20f\nBpower 0 energy I = -i(Vdd) * v(vdd)\n"
                        "Cpower energy 0 1p\nRpower energy 0 1e15\n.ic v(energy)=0", 1)
    deck.write_text(text)
    spice.ngspice(deck, folder)
    return folder, measure.spike_report(folder)
