"""Deck pieces shared by the closed-loop and line benches."""

from . import ngspice


def supply():
    """The supply, set by the corner's vdd parameter."""
    return "Vdd vdd 0 {vdd}\n"


def code(name, nets, value, volts):
    """Static code inputs, each driven from a rail through 1 kohm as a register output would be."""
    lines = []
    for bit, net in enumerate(nets):
        level = volts if value >> bit & 1 else 0
        lines += [f"V{name}{bit} {net}_src 0 dc {level}", f"R{name}{bit} {net}_src {net} 1k"]
    return "\n".join(lines) + "\n"


def search(target, volts, probe="v(ck0)", start=0.85, tolerance=1e-4, settle=20e-9, cycles=5):
    """Control lines that pick the band and then solve vctrl so the ring runs at target.

    The band is searched by successive approximation at the start voltage, keeping the nearer of the
    two bands around the target, as the sequencer does. vctrl is then solved by secant steps. The
    deck must hold sources Vband0..2 (band code) and Vvctrl. The search prints search_band,
    search_vctrl and search_mhz.
    """
    half = volts / 2
    period = 1 / target
    stop = settle + (cycles + 2) * period * 1.6

    def measure(name):
        return (f"tran 20p {stop:.4g}\n"
                f"meas tran {name}_a when {probe}={half:.4f} rise=1 td={settle:.4g}\n"
                f"meas tran {name}_b when {probe}={half:.4f} rise={cycles + 1} td={settle:.4g}\n"
                f"let {name} = {cycles}/({name}_b - {name}_a)\n")

    def set_band(variable):
        return "".join(f"let level = floor({variable}/{2 ** bit}) - 2*floor({variable}/{2 ** (bit + 1)})\n"
                       f"let level = level*{volts}\n"
                       f"alter Vband{bit} dc = $&level\n" for bit in range(3))

    return (f"let target = {target}\n"
            f"let vtry = {start}\n"
            "alter Vvctrl dc = $&vtry\n"
            "let band = 0\n"
            "let bit = 4\n"
            "while bit >= 1\n"
            "let trial = band + bit\n"
            + set_band("trial") + measure("ftrial") +
            "if ftrial <= target\n"
            "let band = trial\n"
            "end\n"
            "let bit = bit/2\n"
            "end\n"
            + set_band("band") + measure("flow") +
            "let fnear = flow\n"
            "if band < 7\n"
            "let trial = band + 1\n"
            + set_band("trial") + measure("fhigh") +
            "if abs(fhigh - target) < abs(flow - target)\n"
            "let band = trial\n"
            "let fnear = fhigh\n"
            "end\n"
            "end\n"
            + set_band("band") +
            "let v0 = vtry\n"
            "let f0 = fnear\n"
            "let v1 = v0 + (target - f0)/(0.45*f0)\n"
            "let step = 0\n"
            "while step < 6\n"
            "alter Vvctrl dc = $&v1\n"
            + measure("f1") +
            "if abs(f1 - target) < " + f"{tolerance}*target\n"
            "break\n"
            "end\n"
            "let slope = (f1 - f0)/(v1 - v0)\n"
            "let v0 = v1\n"
            "let f0 = f1\n"
            "let v1 = v1 + (target - f1)/slope\n"
            "let step = step + 1\n"
            "end\n"
            "let search_band = band\n"
            "let search_vctrl = v1\n"
            "let search_mhz = f1/1e6\n"
            "print search_band search_vctrl search_mhz\n")


def header():
    return ngspice.header()
