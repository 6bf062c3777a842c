"""Tank around the pairs: coil, varactors and fixed bank with the tank's loads, from their own runs."""

from dataclasses import dataclass

import numpy as np

from model import MeasureError, describing, sim, wrdata_read

# drive frequency of the block runs, mid-band; the fundamental currents barely move across the band
FREQUENCY = 2.5e9
# dense across the band's levels (about 0.37 to 0.76 V), where the varactors bend
VCTRL = (0.2, 0.35, 0.45, 0.55, 0.65, 0.75, 0.9, 1.25, 1.6)
COMMON_MODES = (0.95, 1.1, 1.25)


@dataclass
class Coil:
    resistance: float
    inductance: float

    def admittance(self, omega):
        return 1.0 / (self.resistance + 1j * omega * self.inductance)


def point_name(vctrl, vcm):
    return f"tank_{round(vctrl * 1000)}_{round(vcm * 1000)}"


def control(vctrl_list, modes, coil=False):
    lines = ["save v(outp) v(outn) i(vsensep) i(vsensen)"]
    stop = describing.stop_time(FREQUENCY)
    for vctrl in vctrl_list:
        for vcm in modes:
            lines += [f"alter vctrl dc = {vctrl:g}", f"alter vcmsrc dc = {vcm:g}",
                      f"tran 4p {stop:.6e} 0 4p",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      f"wrdata {point_name(vctrl, vcm)}.txt v(outp) v(outn) i(vsensep) i(vsensen)",
                      "destroy all"]
    if not coil:
        return lines
    lines += ["save i(vcoil)", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              "let zcoil = -1/i(vcoil)",
              "let coil_ohm = real(zcoil)",
              "let coil_henry = imag(zcoil)/(2*pi*real(frequency))",
              "print coil_ohm coil_henry"]
    return lines


RUNS = 3


def start(env, name="tank"):
    """The control voltages shared over a few runs; the first also takes the coil."""
    runs = {}
    for index in range(RUNS):
        share = VCTRL[index::RUNS]
        changes = [("* amplitude steps", describing.amplitude_source(FREQUENCY)),
                   ("fdrive=2.44g", f"fdrive={FREQUENCY:g}"),
                   ("* tank runs", "\n".join(control(share, COMMON_MODES, coil=index == 0)))]
        runs[f"{name}{index}"] = (share, sim.start(f"{name}{index}", "tank.sp", env, changes))
    return runs


@dataclass
class Tank:
    coil: Coil
    # conductance and capacitance, indexed [vctrl, common mode, level]
    conductance: np.ndarray
    capacitance: np.ndarray

    def at(self, vctrl, vcm, amplitude):
        """Differential conductance and capacitance at a control voltage, common mode and amplitude."""
        return tuple(grid_value(table, vctrl, vcm, amplitude) for table in (self.conductance, self.capacitance))


def grid_value(table, vctrl, vcm, amplitude):
    # linear in each axis, held at the edges of the common-mode axis
    along_levels = np.array([[np.interp(amplitude, describing.LEVELS, row) for row in plane] for plane in table])
    along_modes = np.array([np.interp(vcm, COMMON_MODES, row) for row in along_levels])
    if not VCTRL[0] - 1e-9 <= vctrl <= VCTRL[-1] + 1e-9:
        raise MeasureError(f"VCTRL {vctrl} V lies outside the tank's runs")
    return float(np.interp(vctrl, VCTRL, along_modes))


def measure(folders, found):
    if "coil_ohm" not in found or "coil_henry" not in found:
        raise MeasureError("the tank run printed no coil figures")
    conductance = np.empty((len(VCTRL), len(COMMON_MODES), len(describing.LEVELS)))
    capacitance = np.empty_like(conductance)
    for i, vctrl in enumerate(VCTRL):
        for j, vcm in enumerate(COMMON_MODES):
            data = sim_read(folders[vctrl] / f"{point_name(vctrl, vcm)}.txt")
            # differential current into the tank from the two drives
            current = -0.5 * (data["i(vsensep)"] - data["i(vsensen)"])
            levels = describing.levels(data["time"], current, FREQUENCY)
            conductance[i, j] = [level.conductance for level in levels]
            capacitance[i, j] = [level.capacitance for level in levels]
    return Tank(Coil(found["coil_ohm"], found["coil_henry"]), conductance, capacitance)


def sim_read(path):
    return wrdata_read(path, ["v(outp)", "v(outn)", "i(vsensep)", "i(vsensen)"])


def finish(env, runs):
    folders, found = {}, {}
    for index, (name, (share, process)) in enumerate(runs.items()):
        printed, folder = sim.finish(name, process, env)
        folders.update({vctrl: folder for vctrl in share})
        if index == 0:
            found = printed
    return measure(folders, found)
