"""Operating point and small-signal model of gm_fc"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import gmid, passives

VDD = 3.3
VCM = 1.4


class ModelError(ValueError):
    pass


@dataclass
class Device:
    """One instance with its nets (drain gate source bulk for MOS) and values."""
    name: str
    group: str
    nets: list
    values: dict = field(default_factory=dict)


def _mos(kind):
    return f"sg13_hv_{kind}"


def _finger(device):
    return device["w"] / device["ng"]


class Cell:
    """gm_fc at one corner and one set of currents, from the tables.

    currents holds the branch currents per side in uA (tail, cascode, regulator, cmfb),
    z_pf the padding capacitance on each z input at this corner. wiring holds the laid-out
    cell's routing capacitors as (net, net, farads) in the model's net names."""

    def __init__(self, sizes, tables, passive, currents, z_pf, replicas, layout=False,
                 wiring=()):
        self.layout = layout
        self.wiring = list(wiring)
        self.devices = sizes["device"]
        self.tables = tables
        self.passive = passive
        self.currents = currents
        self.z = z_pf * 1e-12
        self.replicas = replicas
        self.nodes = self._bias()
        self.instances = self._instances()

    def _look(self, group, current_ua, vds, vsb):
        device = self.devices[group]
        table = self.tables[_mos(device["kind"])]
        try:
            values = table.at_current(current_ua * 1e-6, device["w"], device["l"],
                                      min(max(vds, gmid.VDS[0]), gmid.VDS[-1]),
                                      min(max(vsb, gmid.VSB[0]), gmid.VSB[-1]), _finger(device))
        except gmid.TableError as error:
            raise ModelError(f"{group}: {error}") from None
        values = {key: value * device["w"] if key in gmid.PER_WIDTH else value
                  for key, value in values.items()}
        # Scale the extrinsic capacitances to the finger count. An extracted device is one
        # finger per instance with the kit's pre_layout=0, so its overlaps take one
        # finger's value and every capacitance the layout ratio.
        for key in gmid.EXTRINSIC:
            if not (self.layout and key in ("cgsol", "cgdol")):
                values[key] *= table.finger_ratio(key, _finger(device), device["ng"])
        if self.layout:
            for key in gmid.CAPACITANCES:
                values[key] *= table.layout_ratio(key, device["l"], _finger(device))
        values["vds"] = vds
        values["ids_ua"] = current_ua
        return values

    # Solve a gate-source voltage whose vsb hangs on itself
    def _stacked(self, group, current_ua, vds_of, vsb_of, start=1.0):
        vgs = start
        for _ in range(30):
            values = self._look(group, current_ua, vds_of(vgs), vsb_of(vgs))
            if abs(values["vgs"] - vgs) < 1e-5:
                break
            vgs = values["vgs"]
        return values

    def _bias(self):
        tail, cascode = self.currents["tail"], self.currents["cascode"]
        regulator, cmfb = self.currents["regulator"], self.currents["cmfb"]
        nodes = {"vcm": VCM, "out": VCM}

        # Pair sources, one source-gate voltage above the inputs
        nodes["z"] = self._stacked("regulator", regulator, lambda v: 1.5, lambda v: 0.0, 0.6)["vgs"]
        pair = self._stacked("pair", tail, lambda v: VCM + v - nodes["z"],
                             lambda v: VDD - VCM - v)
        nodes["s"] = VCM + pair["vgs"]

        # Regulated cascode gate, then the amplifier's own drain voltage
        casc = self._stacked("cascode_n", cascode, lambda v: VCM - nodes["z"],
                             lambda v: nodes["z"])
        nodes["gp"] = nodes["z"] + casc["vgs"]
        nodes["z"] = self._look("regulator", regulator, nodes["gp"], 0.0)["vgs"]

        # PMOS cascode source node from the replica's cascode bias
        nodes["vcp"] = self.replicas["vcp"]
        cascp = self._stacked("cascode_p", cascode, lambda v: nodes["vcp"] + v - VCM,
                              lambda v: VDD - nodes["vcp"] - v)
        nodes["dp"] = nodes["vcp"] + cascp["vgs"]

        # CMFB pair sources and the diode node
        cm_pair = self._stacked("cmfb_pair", cmfb / 2, lambda v: VCM + v - 0.7,
                                lambda v: VDD - VCM - v)
        nodes["ta"] = VCM + cm_pair["vgs"]
        nodes["x"] = self._stacked("cmfb_load", cmfb, lambda v: v, lambda v: 0.0, 0.7)["vgs"]
        return nodes

    def _instances(self):
        n = self.nodes
        tail, cascode = self.currents["tail"], self.currents["cascode"]
        regulator, cmfb = self.currents["regulator"], self.currents["cmfb"]
        sink = self.replicas["sink_ua"]
        sink_cmfb = tail + cascode - sink
        if sink_cmfb <= 0:
            raise ModelError(f"the CMFB sinks would carry {sink_cmfb:.3f} uA; the fixed sinks "
                             f"take {sink:.3f} uA of {tail + cascode:.3f}")
        z = n["z"]
        # Each side's devices: group, current, vds, vsb, drain gate source bulk
        per_side = [
            ("tail", tail, VDD - n["s"], 0.0, "s{a}", "ac", "vdd", "vdd"),
            ("pair", tail, n["s"] - z, VDD - n["s"], "z{b}", "in{a}", "s{a}", "vdd"),
            ("sink", sink, z, 0.0, "z{a}", "ac", "vss", "vss"),
            ("sink_cmfb", sink_cmfb, z, 0.0, "z{a}", "cmc", "vss", "vss"),
            ("cascode_n", cascode, VCM - z, z, "out{a}", "g{a}", "z{a}", "vss"),
            ("regulator", regulator, n["gp"], 0.0, "g{a}", "z{a}", "vss", "vss"),
            ("regulator_load", regulator, VDD - n["gp"], 0.0, "g{a}", "ac", "vdd", "vdd"),
            ("source_p", cascode, VDD - n["dp"], 0.0, "d{a}", "ac", "vdd", "vdd"),
            ("cascode_p", cascode, n["dp"] - VCM, VDD - n["dp"], "out{a}", "ac", "d{a}", "vdd"),
            ("cmfb_tail", cmfb, VDD - n["ta"], 0.0, "t{a}", "ac", "vdd", "vdd"),
            ("cmfb_pair", cmfb / 2, n["ta"] - n["x"], VDD - n["ta"], "x", "out{a}", "t{a}", "vdd"),
            ("cmfb_pair", cmfb / 2, n["ta"] - n["x"], VDD - n["ta"], "cmc", "vcm", "t{a}", "vdd"),
        ]
        out = []
        for a, b in (("p", "n"), ("n", "p")):
            for group, current, vds, vsb, *nets in per_side:
                nets = [net.format(a=a, b=b) for net in nets]
                out.append(Device(f"{group}_{a}_{len(out)}", group, nets,
                                  self._look(group, current, vds, vsb)))
        out.append(Device("cmfb_load_x", "cmfb_load", ["x", "x", "vss", "vss"],
                          self._look("cmfb_load", cmfb, n["x"], 0.0)))
        out.append(Device("cmfb_load_c", "cmfb_load", ["cmc", "x", "vss", "vss"],
                          self._look("cmfb_load", cmfb, n["x"], 0.0)))
        return out

    def margins(self):
        """vds - vdsat of every device, in V."""
        return {device.name: device.values["vds"] - device.values["vdss"]
                for device in self.instances}

    # Passive elements between nets, as (net, net, conductance, capacitance)
    def _passives(self):
        resistance = self.passive.rppd(self.devices["degeneration"]["w"],
                                       self.devices["degeneration"]["l"])
        lead = self.passive.cmim(self.devices["lead"]["w"], self.devices["lead"]["l"])
        gate = self.passive.cmim(self.devices["gate_cap"]["w"], self.devices["gate_cap"]["l"])
        comp = self.passive.cmim(self.devices["cmfb_comp"]["w"], self.devices["cmfb_comp"]["l"])
        neutral = self.passive.cmim(self.devices["neutral"]["w"], self.devices["neutral"]["l"])
        return [
            ("sp", "sn", 1 / resistance, 0.0),
            ("zp", "inp", 0.0, lead), ("zn", "inn", 0.0, lead),
            ("gp", "vss", 0.0, gate), ("gn", "vss", 0.0, gate),
            ("gp", "outn", 0.0, neutral), ("gn", "outp", 0.0, neutral),
            ("outp", "cmc", 0.0, comp), ("outn", "cmc", 0.0, comp),
            ("zp", "vss", 0.0, self.z), ("zn", "vss", 0.0, self.z),
            *((a, b, 0.0, farads) for a, b, farads in self.wiring),
        ]

    def matrices(self):
        """Conductance and capacitance matrices over every net, Y = G + s C, and the net index."""
        if getattr(self, "_matrices", None) is not None:
            return self._matrices
        nets = sorted({net for device in self.instances for net in device.nets}
                      | {net for a, b, _, _ in self._passives() for net in (a, b)})
        index = {net: k for k, net in enumerate(nets)}
        conductance = np.zeros((len(nets), len(nets)))
        capacitance = np.zeros((len(nets), len(nets)))

        def branch(matrix, a, b, value):
            i, j = index[a], index[b]
            matrix[i, i] += value
            matrix[j, j] += value
            matrix[i, j] -= value
            matrix[j, i] -= value

        for a, b, g, c in self._passives():
            branch(conductance, a, b, g)
            branch(capacitance, a, b, c)
        for device in self.instances:
            v = device.values
            d, g, src, bulk = (index[net] for net in device.nets)

            # Drain-source current of the conductances, leaving the drain
            for node, sign in ((d, 1), (src, -1)):
                conductance[node, g] += sign * v["gm"]
                conductance[node, bulk] += sign * v["gmb"]
                conductance[node, d] += sign * v["gds"]
                conductance[node, src] -= sign * (v["gm"] + v["gmb"] + v["gds"])

            # Intrinsic charges, c_ij = -dQi/dVj off the diagonal, the source row by conservation
            rows = {
                "g": {"g": v["cgg"], "d": -v["cgd"], "s": -v["cgs"]},
                "d": {"g": -v["cdg"], "d": v["cdd"], "s": -v["cds"]},
                "b": {"g": -v["cbg"], "d": -v["cbd"], "s": -v["cbs"], "b": v["cbb"]},
            }
            rows["g"]["b"] = -(v["cgg"] - v["cgd"] - v["cgs"])
            rows["d"]["b"] = -(v["cdd"] - v["cdg"] - v["cds"])
            rows["s"] = {key: -sum(rows[r].get(key, 0.0) for r in "gdb") for key in "gdsb"}
            where = {"g": g, "d": d, "s": src, "b": bulk}
            for row, entries in rows.items():
                for column, value in entries.items():
                    capacitance[where[row], where[column]] += value

            # Overlap and junction capacitances
            branch(capacitance, device.nets[1], device.nets[2], v["cgsol"])
            branch(capacitance, device.nets[1], device.nets[0], v["cgdol"])
            branch(capacitance, device.nets[0], device.nets[3], v["cjd"])
            branch(capacitance, device.nets[2], device.nets[3], v["cjs"])
        self._matrices = (conductance, capacitance, index)
        return self._matrices

    def solve(self, frequency, sources, injections=None):
        """Node voltages with the nets of sources held, and currents injected into others."""
        fixed = {"vdd": 0.0, "vss": 0.0, "ac": 0.0, "vcm": 0.0, **sources}
        conductance, capacitance, index = self.matrices()
        y = conductance + 2j * math.pi * frequency * capacitance
        free = [net for net in index if net not in fixed]
        known = [net for net in index if net in fixed]
        f = [index[net] for net in free]
        k = [index[net] for net in known]
        current = np.zeros(len(free), dtype=complex)
        for net, value in (injections or {}).items():
            current[free.index(net)] += value
        v_known = np.array([fixed[net] for net in known], dtype=complex)
        v_free = np.linalg.solve(y[np.ix_(f, f)], current - y[np.ix_(f, k)] @ v_known)
        voltages = dict(zip(free, v_free))
        voltages.update(fixed)
        return voltages, y, index

    def _terminal_current(self, net, frequency, sources):
        """Current from the cell into the held net."""
        voltages, y, index = self.solve(frequency, sources)
        row = y[index[net]]
        nets = sorted(index, key=index.get)
        return -sum(row[index[other]] * voltages[other] for other in nets)

    def g(self, frequency):
        """Short-circuit transconductance, output current per volt of differential input."""
        sources = {"inp": 0.5, "inn": -0.5, "outp": 0.0, "outn": 0.0, "cmc": 0.0}
        return self._terminal_current("outp", frequency, sources)

    def phase_deg(self, frequency):
        value = self.g(frequency) / np.sign(self.g(1e3).real)
        return math.degrees(math.atan2(value.imag, value.real))

    def z_loaded(self, frequency):
        """Impedance of one z input with its padding, other ports held."""
        sources = {"inp": 0.0, "inn": 0.0, "outp": 0.0, "outn": 0.0}
        voltages, _, _ = self.solve(frequency, sources, {"zp": 1.0})
        return voltages["zp"]

    def z_input(self, frequency):
        """Impedance of one z input without its padding, other ports held."""
        return 1 / (1 / self.z_loaded(frequency) - 2j * math.pi * frequency * self.z)

    def loop_q(self):
        """Q of the loaded z-node impedance peak, from its 3 dB points."""
        def magnitude(log_f):
            return abs(self.z_loaded(math.exp(log_f)))

        # Find the peak on a coarse grid, then refine it and each 3 dB point
        grid = np.linspace(math.log(1e5), math.log(1e9), 97)
        values = [magnitude(x) for x in grid]
        k = int(np.argmax(values))
        if k in (0, len(grid) - 1):
            raise ModelError("the z-node impedance has no peak between 100 kHz and 1 GHz")
        low, high = grid[k - 1], grid[k + 1]
        for _ in range(40):
            a, b = low + (high - low) / 3, high - (high - low) / 3
            if magnitude(a) < magnitude(b):
                low = a
            else:
                high = b
        top = (low + high) / 2
        level = magnitude(top) / math.sqrt(2)

        def crossing(inside, outside):
            if magnitude(outside) >= level:
                raise ModelError("the z-node impedance peak has no 3 dB point on both sides")
            for _ in range(40):
                middle = (inside + outside) / 2
                if magnitude(middle) >= level:
                    inside = middle
                else:
                    outside = middle
            return (inside + outside) / 2

        below = crossing(top, grid[0])
        above = crossing(top, grid[-1])
        return float(math.exp((below + above) / 2) / (math.exp(above) - math.exp(below)))

    def zg(self, g_tuned, low, high):
        """Largest cell z-input impedance from low to high (Hz), times g."""
        worst = 0.0
        for frequency in np.linspace(low, high, 24):
            worst = max(worst, abs(self.z_input(frequency)))
        return worst * g_tuned

    def output_conductance(self):
        """Output conductance per side at 1 kHz, twice the real admittance across the outputs."""
        return 2 * self.output_admittance(1e3).real

    def z_follow(self, frequency):
        """Voltage of zp per volt of differential output, inputs held.

        The output reaches the regulating gate through the cascode's gate-drain capacitance,
        so zp follows outp, and in a filter that drives the coupling capacitors on zp."""
        voltages, _, _ = self.solve(frequency, {"inp": 0.0, "inn": 0.0, "outp": 0.5, "outn": -0.5})
        return complex(voltages["zp"])

    def output_admittance(self, frequency):
        """Admittance across outp and outn, the current into outp and out of outn per volt."""
        sources = {"inp": 0.0, "inn": 0.0}
        voltages, _, _ = self.solve(frequency, sources, {"outp": 0.5, "outn": -0.5})
        return complex(0.5 / (voltages["outp"] - voltages["outn"]))

    def integrator_phase_deg(self, frequency):
        """Excess phase of the cell driving a floating capacitor, phi_g + Re(Yout) / g.

        The regulated cascode gives the output a negative real admittance above the
        amplifier's bandwidth, which a floating Cu turns into lag beside that of g."""
        lag = self.output_admittance(frequency).real / abs(self.g(frequency))
        return self.phase_deg(frequency) + math.degrees(lag)

    def capacitance(self, frequency):
        """Differential output and input capacitance of the cell, F."""
        omega = 2 * math.pi * frequency
        sources = {"inp": 0.0, "inn": 0.0}
        voltages, _, _ = self.solve(frequency, sources, {"outp": 0.5, "outn": -0.5})
        out = (1 / (voltages["outp"] - voltages["outn"])).imag / (2 * omega)

        # Current drawn from the input source for one volt across the inputs
        sources = {"inp": 0.5, "inn": -0.5, "outp": 0.0, "outn": 0.0, "cmc": 0.0}
        current = -self._terminal_current("inp", frequency, sources)
        return float(out), float(current.imag / omega)


def load(corner, folder="build/gmid"):
    tables = {device: gmid.Table.load(device, corner, folder) for device in gmid.DEVICES}
    return tables, passives.load(corner, folder)

