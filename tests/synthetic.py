import numpy as np

from nonfire.measure import SPIKE_FILE_COLUMNS


def neuron(period=0.7e-6, vrest=0.8, vth=1.1, vdd=1.8, peaks=None, supply=1e-6,
           stop=15e-6, step=1e-9, width=50e-9, before=20e-9, during=1e-6):
    """A sawtooth membrane with one output pulse per period.

    peaks gives the output pulse heights in turn; supply is the vdd current;
    before and during are the detector current at the ramp's top and in the
    pulse, each a value or a list taken in turn.
    """
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    ramp = period - width
    vmem = np.where(phase < ramp, vrest + (vth - vrest) * phase / ramp,
                    vth - (vth - vrest) * (phase - ramp) / width)
    index = np.floor(time / period).astype(int)
    heights = np.array(peaks if peaks is not None else [vdd])
    height = heights[index % heights.size]
    pulse = (phase >= ramp) & (phase < ramp + width * 0.8)
    out = np.where(pulse, height, 0.0)
    # the detector current rises along the ramp, slows the ramp near its top, peaks in the pulse
    before = np.array(before, ndmin=1)[index % np.size(before)]
    during = np.array(during, ndmin=1)[index % np.size(during)]
    im5 = np.where(phase < ramp, before * phase / ramp, during)
    slow = (phase > 0.9 * ramp) & (phase < ramp)
    vmem = np.where(slow, vrest + (vth - vrest) * 0.9 + (vth - vrest) * 0.1 * ((phase - 0.9 * ramp) / (0.1 * ramp)) ** 3, vmem)
    return {
        "time": time,
        "v(vmem)": vmem,
        "v(out)": out,
        "v(vdd)": np.full_like(time, vdd),
        "i(vdd)": np.full_like(time, -supply),
        "i(vm5)": im5,
        "v(xdut.ng)": np.full_like(time, 0.3),
    }


def silent(vdd=1.8, stop=15e-6, step=1e-9, level=1.0):
    time = np.arange(0.0, stop, step)
    flat = np.full_like(time, level)
    return {"time": time, "v(vmem)": flat, "v(out)": np.zeros_like(time),
            "v(vdd)": np.full_like(time, vdd), "i(vdd)": np.full_like(time, -50e-9),
            "i(vm5)": np.zeros_like(time), "v(xdut.ng)": np.full_like(time, 0.3)}


def write(path, table, columns=SPIKE_FILE_COLUMNS):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(table[name] for name in columns)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def with_square(table, amplitude, frequency=10e6, spike=0.0):
    """The same run with a square droop on vdd; spike adds a short overshoot at every falling edge of the droop."""
    time = table["time"]
    low = np.mod(time * frequency, 1.0) < 0.5
    vdd = table["v(vdd)"] - np.where(low, amplitude, 0.0)
    edges = np.mod(time * frequency, 1.0) - 0.5
    vdd = vdd + np.where((edges >= 0) & (edges < 0.01), spike, 0.0)
    return dict(table, **{"v(vdd)": vdd})
