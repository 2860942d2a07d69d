import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nonfire import measure, render, spice

# BIAS OF THE DEVICE DECK
# The small-signal copy and M1 alone sit near the fold of the seed at tt;
# capacitances and the M1 slope move little across the window.
VMEM_BIAS = 1.0
NG_BIAS = 0.45
M4_DRAIN = 0.6
I_STOP = 1e-6
# In the kit's compatibility mode ngspice solves a whole operating point at
# every point of a DC sweep, which takes about five times as long as a step
# from the last point. The device curves step 5 mV (log-interpolated, and the
# slope factor spans 10 mV), since at 1 mV they passed the runner's time limit
# on a busy machine. The stage steps 1 nA (the fold of about 30 nA to 1.7
# percent); its 0.5 nA step stayed inside the limit and was made 1 nA to keep
# CI inside its hour.
I_STEP = 1e-9
V_STEP = 5e-3

STAGE_COLUMNS = ("i-sweep", "v(vmem)", "v(ng)", "i(vi4)", "i(vir)", "i(vi5)")
M4_COLUMNS = ("v-sweep", "i(vd4)", "i(vd5)")
M1_COLUMNS = ("v-sweep", "i(vd1)")
M3_COLUMNS = ("v-sweep", "i(vs3)")
MN1_COLUMNS = ("v-sweep", "i(vdn)")
MP1_COLUMNS = ("v-sweep", "i(vdp)")


class DeviceError(Exception):
    pass


@dataclass
class Curve:
    """A device current against a voltage, rising in current over its range."""
    volts: np.ndarray
    amps: np.ndarray

    def voltage_at(self, current):
        """Voltage where the current reaches a value, interpolated in log current."""
        usable = self.amps > 0
        volts, amps = self.volts[usable], self.amps[usable]
        if not amps.size or not amps[0] <= current <= amps[-1]:
            raise DeviceError(f"{current:.3g} A is outside the swept range")
        return float(np.interp(np.log(current), np.log(np.maximum.accumulate(amps)), volts))

    def current_at(self, volts):
        if not self.volts[0] <= volts <= self.volts[-1]:
            raise DeviceError(f"{volts:.3g} V is outside the swept range")
        return float(np.exp(np.interp(volts, self.volts, np.log(np.maximum(self.amps, 1e-18)))))

    def slope_factor(self, current):
        """n UT = I / gm at a current, from the log slope over about 10 mV."""
        volts = self.voltage_at(current)
        low = self.current_at(volts - 0.005)
        high = self.current_at(volts + 0.005)
        return 0.01 / np.log(high / low)

    def conductance(self, volts):
        return (self.current_at(volts + 0.005) - self.current_at(volts - 0.005)) / 0.01


@dataclass
class StageSweep:
    """The stage under a swept DC input: the S-shaped curve vmem(I_in)."""
    current: np.ndarray
    vmem: np.ndarray
    ng: np.ndarray
    m4: np.ndarray
    rs: np.ndarray
    m5: np.ndarray

    def fold(self):
        """Index of the highest vmem before the curve turns down."""
        index = int(np.argmax(self.vmem))
        if index == 0 or index == self.vmem.size - 1:
            raise DeviceError("the swept input shows no fold")
        return index

    def valley(self):
        """Index of the lowest vmem after the fold; the curve must rise again after it."""
        fold = self.fold()
        index = fold + int(np.argmin(self.vmem[fold:]))
        if index == self.vmem.size - 1:
            raise DeviceError("the swept input ends before the holding point")
        return index

    def leak_against_vmem(self):
        """The input the stage takes at each vmem below the fold (its quasi-static leak)."""
        fold = self.fold()
        return Curve(self.vmem[:fold + 1], self.current[:fold + 1])


@dataclass
class Devices:
    corner: str
    k: int                      # M3 units per M2
    rs_ohm: float
    c_ng: float
    c_vmem: float
    c_gates: float
    c_ndet: float
    vdd: float
    m4: Curve
    m5: Curve
    m1: Curve
    m3: Curve                   # one mirror unit, gate and drain at vss
    mn1: Curve
    mp1: Curve
    stage: StageSweep


def deck(sizes, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = render.render("benches/devices.sp.j2", corner=corner, header=spice.model_header(corner, folder),
                         vmem_bias=VMEM_BIAS, ng_bias=NG_BIAS, m4_drain=M4_DRAIN,
                         i_stop=f"{I_STOP:g}", i_step=f"{I_STEP:g}", v_step=f"{V_STEP:g}", **sizes)
    path = folder / "devices.sp"
    path.write_text(text)
    return path


def read(folder, stdout, corner_name, vdd, k):
    folder = Path(folder)
    try:
        stage = measure.read_table(folder / "stage.txt", STAGE_COLUMNS, axis="i-sweep")
        m4 = measure.read_table(folder / "m4.txt", M4_COLUMNS, axis="v-sweep")
        m1 = measure.read_table(folder / "m1.txt", M1_COLUMNS, axis="v-sweep")
        m3 = measure.read_table(folder / "m3.txt", M3_COLUMNS, axis="v-sweep")
        mn1 = measure.read_table(folder / "mn1.txt", MN1_COLUMNS, axis="v-sweep")
        mp1 = measure.read_table(folder / "mp1.txt", MP1_COLUMNS, axis="v-sweep", direction=-1)
    except measure.MeasureError as error:
        raise DeviceError(str(error)) from None
    try:
        rs_ohm = spice.echoed(stdout, "rs_ohm")
        c_ng = spice.echoed(stdout, "c_ng_f")
        c_vmem = spice.echoed(stdout, "c_vmem_f")
        c_gates = spice.echoed(stdout, "c_gates_f")
        c_ndet = spice.echoed(stdout, "c_ndet_f")
    except RuntimeError as error:
        raise DeviceError(str(error)) from None
    for name, value in (("rs_ohm", rs_ohm), ("c_ng_f", c_ng), ("c_vmem_f", c_vmem),
                        ("c_gates_f", c_gates), ("c_ndet_f", c_ndet)):
        if not value > 0:
            raise DeviceError(f"{name} = {value} is not positive")
    # ngspice gives the current into the positive node of each source
    return Devices(
        corner=corner_name,
        k=k,
        rs_ohm=rs_ohm,
        c_ng=c_ng,
        c_vmem=c_vmem,
        c_gates=c_gates,
        c_ndet=c_ndet,
        vdd=vdd,
        m4=Curve(m4["v-sweep"], -m4["i(vd4)"]),
        m5=Curve(m4["v-sweep"], -m4["i(vd5)"]),
        m1=Curve(m1["v-sweep"], m1["i(vd1)"]),
        m3=Curve(m3["v-sweep"], -m3["i(vs3)"]),
        mn1=Curve(mn1["v-sweep"], -mn1["i(vdn)"]),
        mp1=Curve(vdd - mp1["v-sweep"], mp1["i(vdp)"]),
        stage=StageSweep(stage["i-sweep"], stage["v(vmem)"], stage["v(ng)"],
                         stage["i(vi4)"], stage["i(vir)"], stage["i(vi5)"]),
    )


def run(sizes, corner, folder):
    """Run the device deck at one corner and read its tables."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    path = deck(sizes, corner, folder)
    stdout = spice.ngspice(path, folder)
    return read(folder, stdout, corner["name"], corner["vdd"], sizes["mirror"]["k"])
