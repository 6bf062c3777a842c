"""Large-signal current of the cross-coupled pairs at every code, from their own driven runs."""

from dataclasses import dataclass

import numpy as np

from model import CODES, MeasureError, describing, sim, vcodeck, wrdata_read

# codes split over a few ngspice runs, each stepping through its codes from their own operating points
RUNS = 4
# drive frequency of the block runs, mid-band; the fundamental currents barely move across the band
FREQUENCY = 2.5e9


@dataclass
class Code:
    code: int
    levels: list

    def column(self, name):
        return np.array([getattr(level, name) if name in ("amplitude", "conductance", "capacitance")
                         else level.means[name] for level in self.levels])


def code_lines(code, vdd, vectors, frequency):
    lines = []
    for bit in range(5):
        # the dac takes the inverted code
        level = 0.0 if (code >> bit) & 1 else vdd
        lines.append(f"alter vcodeb{bit} dc = {level:g}")
    stop = describing.stop_time(frequency)
    lines += [f"tran 4p {stop:.6e} 0 4p",
              "let tail_current = 0"]
    lines += [f"let tail_current = tail_current + {vector}" for vector in vectors]
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"wrdata pair_{code}.txt v(outp) v(outn) i(vsense) v(tail) i(vpair) tail_current",
              "destroy all"]
    return lines


def start(env, name="pair", frequency=FREQUENCY, codes=range(CODES)):
    vdd = float(env["SIGNOFF_VDD"])
    devices = vcodeck.drain_currents(env, "tail", "xtail", "gate", "drain", "vss")
    saves = "save v(outp) v(outn) i(vsense) v(tail) i(vpair) " + " ".join(devices)
    runs = {}
    codes = list(codes)
    for index in range(min(RUNS, len(codes))):
        share = codes[index::RUNS]
        control = [saves] + [line for code in share for line in code_lines(code, vdd, devices, frequency)]
        changes = [("* amplitude steps", describing.amplitude_source(frequency)),
                   ("fdrive=2.44g", f"fdrive={frequency:g}"),
                   ("* code runs", "\n".join(control))]
        runs[f"{name}{index}"] = (share, sim.start(f"{name}{index}", "pair.sp", env, changes))
    return runs


def measure(path, code, frequency):
    data = wrdata_read(path, ["v(outp)", "v(outn)", "i(vsense)", "v(tail)", "i(vpair)", "tail_current"])
    time = data["time"]
    extra = {"vcm": 0.5 * (data["v(outp)"] + data["v(outn)"]),
             "vtail": data["v(tail)"],
             "pair_current": -data["i(vpair)"],
             "tail_current": data["tail_current"]}
    # the drive's current into outp is the opposite of the sense source's own
    return Code(code, describing.levels(time, -data["i(vsense)"], frequency, extra))


def finish(env, runs, frequency=FREQUENCY, codes=range(CODES)):
    found = {}
    for name, (share, process) in runs.items():
        _, folder = sim.finish(name, process, env)
        for code in share:
            found[code] = measure(folder / f"pair_{code}.txt", code, frequency)
    if sorted(found) != sorted(codes):
        raise MeasureError("the pair runs did not cover their codes")
    return [found[code] for code in sorted(found)]
