#!/usr/bin/env python3
"""Behavioural model of the Banmira filter, fitted from block runs at one corner."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

# The bench writes only into its run folder, so no bytecode next to the sources.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

SAMPLES = 1000
SEED = 1
TONE_HZ = 10e6
TONE_PEAK = 10e-6
NOISE_HZ = 1e6
CUTOFF_MHZ = (37.0, 68.0)
GAIN_ERROR_DB = 0.7
OFFSET_UA = 3.0
THD_DBC = -40.0

# kit mismatch per device: sigma of Vth (V um) and of beta (fraction um)
PELGROM = {"sg13_lv_nmos": (3.9e-3, 0.5e-2), "sg13_lv_pmos": (2.2e-3, 0.33e-2)}

FIT_BAND_HZ = (1e5, 4e8)
SWEEP_SPAN = 0.15
CURVE_SPAN = 0.1
STEP = 1.01

# fixture sources of the trim and level DAC pins
PIN_SOURCES = ["vt2", "vt1", "vt0", "vl7", "vl6", "vl5", "vl4", "vl3", "vl2", "vl1", "vl0"]
# holding level for the freeze's nets where a block runs without the freeze; no current flows there
LEVEL_NODE_V = 0.6
# bench sources that hold the test and search controls low
IDLE_CONTROLS = ["vinj", "vten", "vinj2", "vfen", "vhold"]


# netlist parsing

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text, params=None):
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        return params[text[1:-1].strip()]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def spice_lines(path):
    """Lines of a SPICE file with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in Path(path).read_text().split("\n"):
        line = raw.strip()
        if line.lower().startswith(".control"):
            control = True
        if control or not line or line.startswith("*"):
            control = control and not line.lower().startswith(".endc")
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def lines_without_includes(path):
    """spice_lines of a file that a deck takes in whole, with its own .include lines left out."""
    return [line for line in spice_lines(path) if not line.lower().startswith(".include")]


def read_subcircuits(paths):
    circuits, current = {}, None
    for path in paths:
        for line in spice_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word.lower() for word in words[2:] if "=" not in word]
                params = {key.lower(): spice_number(value) for key, value in
                          (word.split("=", 1) for word in words[2:] if "=" in word)}
                current = circuits[words[1].lower()] = {"ports": ports, "params": params, "lines": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                current["lines"].append(line)
    return circuits


def flat_elements(circuits, cell, path=None, params=None):
    """Every instance of a cell below its own subcircuits, as {path: element}."""
    path = path or cell
    params = params if params is not None else circuits[cell]["params"]
    elements = {}
    for line in circuits[cell]["lines"]:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word.lower() for word in words[1:] if "=" not in word]
        settings = {key.lower(): spice_number(value, params) for key, value in
                    (word.split("=", 1) for word in words[1:] if "=" in word)}
        model, name = plain[-1], f"{path}/{words[0].lower()}"
        if model in circuits:
            inner = dict(circuits[model]["params"])
            inner.update(settings)
            elements.update(flat_elements(circuits, model, name, inner))
        else:
            elements[name] = {"model": model, "nodes": plain[:-1], "settings": settings}
    return elements


def element_line(name, nodes, element, **changes):
    settings = dict(element["settings"], **changes)
    text = " ".join(f"{key}={value:.6g}" for key, value in settings.items())
    return f"{name} {' '.join(nodes)} {element['model']} {text}"


def drawn_devices():
    """MOS instances of the four cells as drawn in ip/, each with its own mismatch sigma."""
    circuits = read_subcircuits(sorted((ROOT / "ip").glob("*.spice")))
    devices = {}
    for cell in ("bias_gen", "in_buf", "core", "out_mirror"):
        devices.update(flat_elements(circuits, cell))
    for element in devices.values():
        if element["model"] in PELGROM:
            area = element["settings"]["w"] * element["settings"]["l"] * 1e12
            vth_coefficient, beta_coefficient = PELGROM[element["model"]]
            element["sigma_vth"] = vth_coefficient / np.sqrt(area)
            element["sigma_beta"] = beta_coefficient / np.sqrt(area)
    return devices


def netlist_ports(netlist):
    return {words[1].lower(): [word.lower() for word in words[2:] if "=" not in word]
            for words in (line.split() for line in spice_lines(netlist)) if words[0].lower() == ".subckt"}


def bench_elements(path):
    """Element lines of a bench file by lower-case name, and its .param lines."""
    elements, params = {}, []
    for line in spice_lines(path):
        word = line.split()[0].lower()
        if word == ".param":
            params.append(line)
        elif not word.startswith("."):
            elements[word] = line
    return elements, params


# decks

class Decks:
    """Deck text for the block runs and the assembled filter, from the corner's header and netlist."""

    def __init__(self, header, netlist):
        self.header, self.netlist = header, netlist
        self.ports = netlist_ports(netlist)
        for cell in ("bias_gen", "in_buf", "core", "out_mirror", "freeze"):
            if cell not in self.ports:
                raise measure.SimulationError(f"the netlist holds no subcircuit {cell}")
        self.fixture, self.fixture_params = bench_elements(ROOT / "benches" / "fixture.inc")
        self.sources, _ = bench_elements(ROOT / "benches" / "ac.sp")

    def instance(self, name, cell, tag=None, **rename):
        rename.setdefault("vss", "0")
        nodes = [rename.get(port, port) for port in self.ports[cell]]
        if tag:
            nodes = [node if node in ("0", "vdd") else f"{tag}_{node}" for node in nodes]
        return f"{name} {' '.join(nodes)} {cell}"

    def deck(self, title, lines, control):
        return "\n".join([f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                          *lines, ".control", "set wr_singlescale", "set wr_vecnames", *control,
                          ".endc", ".end", ""])

    def supplies(self, *extra):
        return pick(self.sources, ["vdd", "iref", "rref", "cref", *extra])

    def pins(self):
        return self.fixture_params + pick(self.fixture, PIN_SOURCES)

    def neighbours(self):
        """The core among its real neighbours, with the DAC at iin and the next stage at iout.

        The freeze is idle in normal mode, so its input and comparison nodes are held instead. Its
        comparator made the operating point fall back to gmin stepping at fast_hot.
        """
        return (self.supplies(*IDLE_CONTROLS) + self.pins()
                + pick(self.fixture, ["rdac", "cdac", "vpin", "vpout", "rload", "cload", "vload",
                                           "cdlo", "cdhi"])
                + [self.instance("Xbias", "bias_gen"), self.instance("Xin", "in_buf"),
                   self.instance("Xcore", "core", copy_drain="core_drain"),
                   "Vcd copy_drain core_drain 0", self.instance("Xout", "out_mirror"),
                   f"Vfz fz_in 0 dc {LEVEL_NODE_V:g}", f"Vilevel ilevel 0 dc {LEVEL_NODE_V:g}"])

    def core_ports(self, probes):
        lines = self.neighbours() + ["Ia 0 nodea dc 0 ac 1", "Ib 0 g2 dc 0 ac 0"]
        control = ["op", f"print {' '.join(LEVELS)}", *[f"print {probe}" for probe in probes],
                   "ac dec 40 100k 2g", "wrdata core_a.txt v(nodea) v(g2) i(vcd)",
                   "alter @ia[acmag]=0", "alter @ib[acmag]=1",
                   "ac dec 40 100k 2g", "wrdata core_b.txt v(nodea) v(g2) i(vcd)"]
        return self.deck("core ports, injected at node A and at g2", lines, control)

    def core_sweeps(self, node_a, node_b, span):
        lines = self.neighbours() + [f"Va nodea 0 dc {node_a:.9g}", f"Vb g2 0 dc {node_b:.9g}"]
        control = [f"dc Va {node_a - span:.9g} {node_a + span:.9g} {span / 100:.6g}",
                   "wrdata sweep_a.txt i(va) i(vb) i(vcd)",
                   f"dc Vb {node_b - span:.9g} {node_b + span:.9g} {span / 100:.6g}",
                   "wrdata sweep_b.txt i(va) i(vb) i(vcd)"]
        return self.deck("core transfer curves, one port swept and the other held", lines, control)

    def in_buf(self, node_a):
        lines = (self.supplies("vinj", "vinj2", "isrc") + self.pins() + pick(self.fixture, ["rdac", "cdac", "vpin"])
                 + [self.instance("Xbias", "bias_gen"), self.instance("Xin", "in_buf"),
                    f"Vhold nodea 0 dc {node_a:.9g}", f"Vilevel ilevel 0 dc {LEVEL_NODE_V:g}"])
        control = ["ac dec 40 100k 2g", "wrdata in_buf.txt i(vhold) v(iin) i(vpin)"]
        return self.deck("in_buf into node A held at its level", lines, control)

    def out_mirror(self, sunk):
        lines = (self.supplies("vten", "vfen") + self.pins()
                 + pick(self.fixture, ["vpout", "rload", "cload", "vload", "cdlo", "cdhi"])
                 + [self.instance("Xbias", "bias_gen"), self.instance("Xout", "out_mirror"),
                    f"Icd copy_drain 0 dc {sunk:.9g} ac 1", f"Vfz fz_in 0 dc {LEVEL_NODE_V:g}",
                    f"Vilevel ilevel 0 dc {LEVEL_NODE_V:g}", "Vistep2 istep2 0 dc 0.25"])
        control = ["op", "print i(vpout)", "ac dec 40 100k 2g", "wrdata out_mirror.txt i(vpout)"]
        return self.deck("out_mirror fed at copy_drain", lines, control)

    def devices(self, replicas):
        lines = ["Vdd vdd 0 {vdd}"]
        probes = []
        for name, (device, resistor, current) in replicas.items():
            for variant, (more_current, more_width) in {"": (1, 1), "i": (STEP, 1), "w": (1, STEP)}.items():
                tag = name + variant
                pmos = device["model"].endswith("pmos")
                rail = "vdd" if pmos else "0"
                source = f"s_{tag}" if resistor else rail
                width = device["settings"]["w"] * more_width
                lines.append(element_line(f"X{tag}", [f"d_{tag}", f"d_{tag}", source, rail], device, w=width))
                if resistor:
                    lines.append(element_line(f"XR{tag}", [source, rail, rail], resistor))
                flow = f"d_{tag} 0" if pmos else f"0 d_{tag}"
                lines.append(f"I{tag} {flow} dc {current * more_current:.9g}")
                probes += [f"@n.x{tag}.n{device['model']}[{item}]" for item in ("gm", "gmb", "ids")]
            if resistor:
                probes.append(f"v(s_{name})")
        deck = "\n".join(["* core devices alone, diode-connected at their currents", f'.include "{self.header}"',
                          *lines, ".control", "op", *[f"print {probe}" for probe in probes], ".endc", ".end", ""])
        return deck, probes

    def noise(self, levels, sunk, weights):
        """Each block alone on ideal bias lines, and bias_gen alone with its lines summed at iout."""
        def hold(tag, *nets):
            return [f"V{net}_{tag} {tag}_{net} 0 dc {levels[f'v({net})']:.9g}" for net in nets]

        lines = pick(self.sources, ["vdd"]) + self.fixture_params
        lines += (hold("i", "vbn", "vbp", "vbpc", "istep", "istep2", "nodea")
                  + pick(self.sources, ["vinj", "vinj2", "isrc"], "i")
                  + pick(self.fixture, ["rdac", "cdac", "vpin"], "i")
                  + [self.instance("Xin_i", "in_buf", "i"), "Hsense_i sense_i 0 Vnodea_i 1", "Rsense_i sense_i 0 1meg"])
        lines += (hold("c", "vbp", "vbpc", "vbnc", *SELECTS) + [f"Vdrain_c c_drain 0 dc {levels['v(copy_drain)']:.9g}"]
                  + ["Ia_c 0 c_nodea dc 0 ac 1", self.instance("Xcore_c", "core", "c", copy_drain="drain"),
                     "Hsense_c sense_c 0 Vdrain_c 1", "Rsense_c sense_c 0 1meg"])
        lines += (hold("o", "vbp", "vbpc", "vbnc", "ilo", "ihi", "fz_in") + pick(self.sources, ["vten", "vfen"], "o")
                  + pick(self.fixture, ["vpout", "rload", "cload", "vload", "cdlo", "cdhi"], "o")
                  + [f"Icd_o o_copy_drain 0 dc {sunk:.9g} ac 1", self.instance("Xout_o", "out_mirror", "o"),
                     "Hsense_o sense_o 0 Vpout_o 1", "Rsense_o sense_o 0 1meg"])
        lines += (hold("b", "istep", "istep2", "ilo", "ihi", "ilevel") + pick(self.sources, ["iref", "rref", "cref"], "b")
                  + pick(self.fixture, PIN_SOURCES, "b") + [self.instance("Xbias_b", "bias_gen", "b")]
                  + [f"Bsense_b sense_b 0 v = {weights['vbp']:.9g}*v(b_vbp) + {weights['vbn']:.9g}*v(b_vbn)"])
        point = f"lin 1 {NOISE_HZ:g} {NOISE_HZ:g}"
        control = []
        # bias_gen has no AC input of its own; only the output density is used
        for tag, source in (("i", "isrc_i"), ("c", "ia_c"), ("o", "icd_o"), ("b", "isrc_i")):
            control += [f"noise v(sense_{tag}) {source} {point}", f"let noise_{tag} = onoise_spectrum",
                        f"print noise_{tag}"]
        return self.deck("block noise at 1 MHz on ideal bias lines, and bias_gen's own", lines, control)

    def filter(self):
        top = lines_without_includes(ROOT / "ip" / "banmira.spice")
        fixture = lines_without_includes(ROOT / "benches" / "fixture.inc")
        control = ["ac dec 50 100k 2g", "wrdata filter.txt i(vpout) v(iin) i(vpin)"]
        return self.deck("assembled filter", top + fixture + list(self.sources.values()), control)


def pick(table, names, tag=None):
    """Named element lines of a bench file, moved to a circuit of their own when tagged."""
    missing = [name for name in names if name not in table]
    if missing:
        raise measure.SimulationError(f"the bench files hold no {', '.join(missing)}")
    return [renamed(table[name], tag) if tag else table[name] for name in names]


def renamed(line, tag):
    """A two-terminal element line with its name and nodes moved to a circuit of their own."""
    words = line.split()
    nodes = [node if node.lower() in ("0", "vdd") else f"{tag}_{node}" for node in words[1:3]]
    return " ".join([f"{words[0]}_{tag}", *nodes, *words[3:]])


# fits

def fit_rational(s, data, numerator_order, denominator_order, iterations=12):
    """N(s)/D(s) with D(0) = 1 by Sanathanan-Koerner iteration, relative error weighted.

    N(0) is held at the data's value at the lowest frequency, so the DC loop gain is the
    simulated one and the fit spends its freedom on the dynamics.
    Coefficients are returned lowest power first, in SI units of s.
    """
    reference = np.max(np.abs(s))
    x = s / reference
    direct = np.real(data[np.argmin(np.abs(s))])
    weight = 1 / np.abs(data)
    denominator = np.ones_like(x)
    for _ in range(iterations):
        columns = [x ** k for k in range(1, numerator_order + 1)]
        columns += [-data * x ** k for k in range(1, denominator_order + 1)]
        scale = weight / np.abs(denominator)
        matrix = np.array(columns).reshape(len(columns), len(x)).T * scale[:, None]
        target = (data - direct) * scale
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator_scaled = np.concatenate([[direct], solution[:numerator_order]])
        denominator_scaled = np.concatenate([[1.0], solution[numerator_order:]])
        denominator = np.polyval(denominator_scaled[::-1], x)
    powers_n = reference ** np.arange(numerator_order + 1)
    powers_d = reference ** np.arange(denominator_order + 1)
    return numerator_scaled / powers_n, denominator_scaled / powers_d


def rational(coefficients, s):
    numerator, denominator = coefficients
    return np.polyval(np.asarray(numerator)[::-1], s) / np.polyval(np.asarray(denominator)[::-1], s)


def admittances(frequency, run_a, run_b):
    """Y = Z^-1 of the core's two ports, and the copy_drain row, at each frequency.

    run_a and run_b hold v(nodea), v(g2) and i(vcd) for 1 A injected at node A and at g2.
    """
    impedance = np.empty((len(frequency), 2, 2), complex)
    impedance[:, 0, 0], impedance[:, 1, 0] = run_a[0], run_a[1]
    impedance[:, 0, 1], impedance[:, 1, 1] = run_b[0], run_b[1]
    admittance = np.linalg.inv(impedance)
    output = np.einsum("kj,kji->ki", np.stack([run_a[2], run_b[2]], axis=1), admittance)
    return admittance, output


def fit_core(frequency, admittance, output):
    """Loop elements from the port admittances.

    i_a = Y1 v_a - Gfb v_b,  i_b = Gc1 v_a + Y2 v_b,  i_cd = Go v_b  (currents into the core)
    Y1 = g1 + s C1,  Y2 = g2 + s C2,  Gc1 = gc1 (1 + s/zc1)/(1 + s/pc1),
    Gfb = gf (1 + s/zf)/((1 + s/pf1)(1 + s/pf2)),  Go = go (1 + s/zo)/(1 + s/po)
    Q is set by unequal time constants (tau1 = C1/g1 above tau2 = C2/g2). Integrator 1 has no
    series lead, so any zero the fit finds comes from the devices (a negative z is a
    right half-plane zero, the copies' gate-drain feedthrough).
    """
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    s = 2j * np.pi * frequency[band]
    return {"y1": fit_rational(s, admittance[band, 0, 0], 1, 0),
            "y2": fit_rational(s, admittance[band, 1, 1], 1, 0),
            "gc1": fit_rational(s, admittance[band, 1, 0], 1, 1),
            "gfb": fit_rational(s, -admittance[band, 0, 1], 1, 2),
            "go": fit_rational(s, output[band, 1], 1, 1)}


def fit_block(frequency, response, numerator_order=0, denominator_order=1):
    band = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    return fit_rational(2j * np.pi * frequency[band], response[band], numerator_order, denominator_order)


def roots_hz(coefficients):
    """Roots of a polynomial in s, lowest power first, as frequencies in Hz (negative for the right half-plane)."""
    coefficients = np.asarray(coefficients, dtype=float)
    if len(coefficients) < 2 or abs(coefficients[-1]) < 1e-300:
        return []
    return sorted(float(-np.real(root) / (2 * np.pi)) if abs(np.imag(root)) < 1e-6 * abs(root)
                  else float(abs(root) / (2 * np.pi)) for root in np.roots(coefficients[::-1]))


# linear loop

def loop_response(core, s, scale=None, node="a"):
    """Current sunk at copy_drain per current injected at node A (or node B).

    Y1 = g1 + s C1 and Y2 = g2 + s C2 in their fitted form, det = Y1 Y2 + Gfb Gc1,
    from A: v_b = -Gc1/det,  from B: v_b = Y1/det,  i_cd = Go v_b
    scale multiplies g1, gc1, gf, g2 and go, each a number or an array of samples.
    """
    scale = scale or {}
    k = {name: np.atleast_1d(scale.get(name, 1.0))[:, None] for name in ("g1", "gc1", "gf", "g2", "go")}
    s = np.atleast_1d(s)[None, :]
    g1, g2 = core["y1"][0][0], core["y2"][0][0]
    y1 = rational(core["y1"], s) + g1 * (k["g1"] - 1)
    y2 = rational(core["y2"], s) + g2 * (k["g2"] - 1)
    gc1 = rational(core["gc1"], s) * k["gc1"]
    gfb = rational(core["gfb"], s) * k["gf"]
    go = rational(core["go"], s) * k["go"]
    determinant = y1 * y2 + gfb * gc1
    node_b = -gc1 / determinant if node == "a" else y1 / determinant
    return go * node_b


def filter_response(fit, s, scale=None):
    """H = H_in H_core H_out, current out of iout per current into iin."""
    return rational(fit["in_buf"], s) * loop_response(fit["core"], s, scale) * rational(fit["out_mirror"], s)


# mismatch

# Where each counted device's current error enters: node, sign, and the bias line above it.
# The feedback mirror returns integrator 2's x1 copy into node A. Cascodes, switches,
# the comparator and the test array carry no first-order error into these nodes.
ROLES = {
    "in_buf/xp_ret": ("a", +1, "vbp"), "in_buf/xn_sink": ("a", -1, "vbn"),
    "core/xint1/xdiode": ("a", -1, None), "core/xint2/xcopy": ("a", +1, None),
    "core/xfb/xdiode": ("a", -1, None), "core/xfb/xcopy": ("a", +1, None),
    "core/xs1": ("b", +1, "vbp"), "core/xs2": ("b", +1, "vbp"),
    "core/xs3": ("b", +1, "vbp"), "core/xs4": ("b", +1, "vbp"),
    "core/xint1/xcopy": ("b", -1, None), "core/xint2/xdiode": ("b", -1, None),
    "core/xout1": ("drain", +1, None), "core/xout2": ("drain", +1, None),
    "out_mirror/xmret": ("iout", +1, "vbp"),
}

# bias chain; the unit current comes from two legs at every trim code
REFERENCE, LEGS = "bias_gen/xn_ref", ["bias_gen/xn_unit1", "bias_gen/xn_unit2"]
VBP_DIODE, VBN_FEED, VBN_DIODE = "bias_gen/xp_vbp", "bias_gen/xp_vbn", "bias_gen/xn_vbn"
BIAS_CHAIN = [REFERENCE, *LEGS, VBP_DIODE, VBN_FEED, VBN_DIODE]

# core devices by replica: drawn device, its source resistor, and the replicas' members
REPLICAS = {
    "unit": ("core/xint1/xdiode", "core/xint1/xrd",
             ["core/xint1/xdiode", "core/xint1/xcopy", "core/xint2/xdiode", "core/xint2/xcopy"]),
    "output": ("core/xout1", "core/xro1", ["core/xout1", "core/xout2"]),
    "feedback": ("core/xfb/xdiode", None, ["core/xfb/xdiode", "core/xfb/xcopy"]),
    "source": ("core/xs1", None, ["core/xs1", "core/xs2", "core/xs3", "core/xs4"]),
}
INSTANCE = {"bias_gen": "xbias", "in_buf": "xin", "out_mirror": "xout"}


def probe(path, model, item):
    cell, name = path.split("/", 1)
    return f"@n.{INSTANCE[cell]}.{name}.n{model}[{item}]"


def device_terms(gm, gmb, current, resistance=0.0):
    """A device's current error per unit of dVth and of dbeta, and its g, with source degeneration.

    dI/I = (dbeta - gm/I dVth) / (1 + (gm + gmb) R); the resistor divides both terms.
    """
    degeneration = 1 + (gm + gmb) * resistance
    return {"vth": gm / current / degeneration, "beta": 1 / degeneration, "g": gm / degeneration,
            "current": current, "resistance": resistance}


def draw_mismatch(devices, samples, seed):
    """dVth and dbeta of every MOS instance in netlist order, one column a sample."""
    generator = np.random.default_rng(seed)
    names = [name for name, element in devices.items() if "sigma_vth" in element]
    normal = generator.standard_normal((len(names), 2, samples))
    return {name: (devices[name]["sigma_vth"] * normal[k, 0], devices[name]["sigma_beta"] * normal[k, 1])
            for k, name in enumerate(names)}


def mismatch(fit, terms, draws):
    """Offset at iout and the scale of each loop conductance, for every sample.

    Each device's current error at fixed voltages enters as a current at its drain node,
    and the node voltages follow from the fitted DC loop:
    v_a = (g2 i_a + gf i_b)/det,  v_b = (g1 i_b - gc1 i_a)/det,  det = g1 g2 + gf gc1
    A device's g then follows its own beta and its actual current: dg/g = n_beta dbeta + n_i dI/I.
    """
    error = {name: draws[name][1] * terms[name]["beta"] - draws[name][0] * terms[name]["vth"] for name in terms}

    # every vbp copy moves with I_U against the vbp diode, every vbn copy also with vbn's feed and diode
    legs = sum(terms[name]["current"] for name in LEGS)
    unit_current = sum(terms[name]["current"] * error[name] for name in LEGS) / legs - error[REFERENCE]
    common = {None: 0.0, "vbp": unit_current - error[VBP_DIODE]}
    common["vbn"] = common["vbp"] + error[VBN_FEED] - error[VBN_DIODE]

    inject = {"a": 0.0, "b": 0.0, "drain": 0.0, "iout": 0.0}
    for name, (node, sign, line) in ROLES.items():
        inject[node] = inject[node] + sign * terms[name]["current"] * (error[name] + common[line])

    core = fit["core"]
    g1, g2 = core["y1"][0][0], core["y2"][0][0]
    gc1, gf, go = (rational(core[name], 0.0).real for name in ("gc1", "gfb", "go"))
    determinant = g1 * g2 + gf * gc1
    node_a = (g2 * inject["a"] + gf * inject["b"]) / determinant
    node_b = (g1 * inject["b"] - gc1 * inject["a"]) / determinant
    out_gain = rational(fit["out_mirror"], 0.0).real
    offset = fit["offset"] + inject["iout"] + out_gain * (inject["drain"] + go * node_b)

    def actual(name, node):
        return error[name] + terms[name]["g"] * node / terms[name]["current"]

    def g_change(name, current_change):
        return terms[name]["n_beta"] * draws[name][1] + terms[name]["n_i"] * current_change

    feedback_current = actual("core/xint2/xcopy", node_b)
    returned_current = feedback_current + error["core/xfb/xcopy"] - error["core/xfb/xdiode"]
    feedback_ratio = (1 + g_change("core/xfb/xcopy", returned_current)
                      - g_change("core/xfb/xdiode", feedback_current))
    scale = {
        "g1": 1 + g_change("core/xint1/xdiode", actual("core/xint1/xdiode", node_a)),
        "gc1": 1 + g_change("core/xint1/xcopy", actual("core/xint1/xcopy", node_a)),
        "g2": 1 + g_change("core/xint2/xdiode", actual("core/xint2/xdiode", node_b)),
        "gf": (1 + g_change("core/xint2/xcopy", feedback_current)) * feedback_ratio,
        "go": 1 + sum(g_change(name, actual(name, node_b)) for name in ("core/xout1", "core/xout2")) / 2,
    }
    return offset, scale


# distortion

def fit_curve(voltage, current, centre, span, order=5):
    """Polynomial of the current's change against the voltage's change about the operating point."""
    keep = np.abs(voltage - centre) <= span
    coefficients = np.polyfit(voltage[keep] - centre, current[keep], order)
    coefficients[-1] = 0.0
    return coefficients


def tone_response(fit, periods, steps_per_period, settle_periods=4, scale=None):
    """The core's transfer curves in a two-state loop, driven at node A by the tone, fixed-step RK4.

    C1 dv_a/dt = i_in - Fa_a(v_a) - Fa_b(v_b)
    C2 dv_b/dt = -Fb_a(v_a) - Fb_b(v_b)
    i_cd = Fd_a(v_a) + Fd_b(v_b)
    Each F is a port current into the core about its operating point, one port moved and the
    other held. scale multiplies the loop curves (g1, gf, gc1, g2, go) of each sample.
    Returns the copy_drain current over the last `periods` periods, one row a sample.
    """
    scale = scale or {}
    curves = fit["curves"]
    k = {name: np.atleast_1d(scale.get(name, 1.0)).astype(float) for name in ("g1", "gc1", "gf", "g2", "go")}
    samples = max(len(value) for value in k.values())
    c1, c2 = fit["core"]["y1"][0][1], fit["core"]["y2"][0][1]
    drive = TONE_PEAK * abs(rational(fit["in_buf"], 2j * np.pi * TONE_HZ))
    step = 1 / TONE_HZ / steps_per_period

    def slope(t, v_a, v_b):
        i_in = drive * np.sin(2 * np.pi * TONE_HZ * t)
        into_a = np.polyval(curves["a_a"], v_a) * k["g1"] + np.polyval(curves["a_b"], v_b) * k["gf"]
        into_b = np.polyval(curves["b_a"], v_a) * k["gc1"] + np.polyval(curves["b_b"], v_b) * k["g2"]
        return (i_in - into_a) / c1, -into_b / c2

    v_a, v_b = np.zeros(samples), np.zeros(samples)
    record = np.empty((samples, periods * steps_per_period))
    first = settle_periods * steps_per_period
    for n in range(first + record.shape[1]):
        if n >= first:
            record[:, n - first] = np.polyval(curves["d_a"], v_a) + np.polyval(curves["d_b"], v_b) * k["go"]
        t = n * step
        a1, b1 = slope(t, v_a, v_b)
        a2, b2 = slope(t + step / 2, v_a + step / 2 * a1, v_b + step / 2 * b1)
        a3, b3 = slope(t + step / 2, v_a + step / 2 * a2, v_b + step / 2 * b2)
        a4, b4 = slope(t + step, v_a + step * a3, v_b + step * b3)
        v_a = v_a + step / 6 * (a1 + 2 * a2 + 2 * a3 + a4)
        v_b = v_b + step / 6 * (b1 + 2 * b2 + 2 * b3 + b4)
    return record


# noise

def bias_weights(fit, terms):
    """Current out of iout per volt on vbp and on vbn, at the noise frequency.

    Every vbp copy and the in_buf sink turn their line's noise into current at their node,
    and the loop carries it to iout, where most of it cancels.
    """
    s = 2j * np.pi * NOISE_HZ
    out = rational(fit["out_mirror"], s)
    from_a = (loop_response(fit["core"], s, node="a")[0, 0] * out).real
    from_b = (loop_response(fit["core"], s, node="b")[0, 0] * out).real
    through = {"a": from_a, "b": from_b, "drain": out.real, "iout": 1.0}
    weights = {"vbp": 0.0, "vbn": 0.0}
    for name, (node, sign, line) in ROLES.items():
        if line:
            # a PMOS copy gives less current as its gate rises, an NMOS sink more
            polarity = -1 if line == "vbp" else 1
            weights[line] += through[node] * sign * polarity * terms[name]["g"]
    return weights


# the whole run at one corner

SELECTS = ["cap_on2", "cap_on1", "cap_on0"]
LEVELS = ["v(nodea)", "v(g2)", "v(copy_drain)", "i(vcd)", "i(vpout)", "v(vbn)", "v(vbp)", "v(vbpc)",
          "v(vbnc)", "v(istep)", "v(istep2)", "v(ilo)", "v(ihi)", "v(fz_in)", "v(ilevel)",
          *(f"v({net})" for net in SELECTS)]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.SimulationError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def simulate(folder, decks, devices):
    """The block runs and the assembled filter, one ngspice process at a time."""
    counted = [name for name in [*ROLES, *BIAS_CHAIN] if not name.startswith("core/")]
    probes = [probe(name, devices[name]["model"], item) for name in counted for item in ("gm", "gmb", "ids")]
    log = measure.run_ngspice(decks.core_ports(probes), folder, "core_ports")
    op = measure.read_values(log, LEVELS + probes, "core_ports")
    names = ["v(nodea)", "v(g2)", "i(vcd)"]
    frequency, run_a = measure.read_table(folder / "core_a.txt", names, True, 100)
    frequency_b, run_b = measure.read_table(folder / "core_b.txt", names, True, 100)
    if len(frequency) != len(frequency_b) or not np.allclose(frequency, frequency_b):
        raise measure.SimulationError("the two core runs have different frequencies")

    measure.run_ngspice(decks.core_sweeps(op["v(nodea)"], op["v(g2)"], SWEEP_SPAN), folder, "core_sweeps")
    names = ["i(va)", "i(vb)", "i(vcd)"]
    sweep_a = measure.read_table(folder / "sweep_a.txt", names, False, 150)
    sweep_b = measure.read_table(folder / "sweep_b.txt", names, False, 150)

    unit = op[probe(VBP_DIODE, "sg13_lv_pmos", "ids")]
    currents = {"unit": unit, "output": op["i(vcd)"] / 2, "feedback": unit,
                "source": unit * ratio(devices, "core/xs1", VBP_DIODE)}
    replicas = {name: (devices[device], devices[resistor] if resistor else None, currents[name])
                for name, (device, resistor, _) in REPLICAS.items()}
    deck, replica_probes = decks.devices(replicas)
    replica_values = measure.read_values(measure.run_ngspice(deck, folder, "devices"), replica_probes, "devices")

    measure.run_ngspice(decks.in_buf(op["v(nodea)"]), folder, "in_buf")
    in_buf = measure.read_table(folder / "in_buf.txt", ["i(vhold)", "v(iin)", "i(vpin)"], True, 100)

    log = measure.run_ngspice(decks.out_mirror(op["i(vcd)"]), folder, "out_mirror")
    out_level = measure.read_values(log, ["i(vpout)"], "out_mirror")["i(vpout)"]
    out_mirror = measure.read_table(folder / "out_mirror.txt", ["i(vpout)"], True, 100)

    measure.run_ngspice(decks.filter(), folder, "filter")
    filter_run = measure.read_table(folder / "filter.txt", ["i(vpout)", "v(iin)", "i(vpin)"], True, 100)

    return {"op": op, "frequency": frequency, "run_a": run_a, "run_b": run_b, "sweep_a": sweep_a,
            "sweep_b": sweep_b, "replicas": replicas, "replica_values": replica_values, "in_buf": in_buf,
            "out_mirror": out_mirror, "out_level": out_level, "filter": filter_run}


def ratio(devices, copy, reference):
    copy, reference = devices[copy]["settings"], devices[reference]["settings"]
    return (copy["w"] / copy["l"]) / (reference["w"] / reference["l"])


def device_table(data, devices):
    """Error terms of every counted device: the filter's operating point, or the core's replicas."""
    op, values = data["op"], data["replica_values"]
    terms = {}
    for name in [*ROLES, *BIAS_CHAIN]:
        if not name.startswith("core/"):
            model = devices[name]["model"]
            terms[name] = device_terms(*(abs(op[probe(name, model, item)]) for item in ("gm", "gmb", "ids")))
            terms[name].update(n_beta=0.0, n_i=0.0)
    classes = {}
    for replica, (device, resistor, _) in data["replicas"].items():
        model = device["model"]

        def read(variant):
            return (abs(values[f"@n.x{replica}{variant}.n{model}[{item}]"]) for item in ("gm", "gmb", "ids"))

        gm, gmb, current = read("")
        resistance = values[f"v(s_{replica})"] / current if resistor else 0.0
        nominal = device_terms(gm, gmb, current, resistance)
        more_current = device_terms(*read("i"), resistance)
        wider = device_terms(*read("w"), resistance)
        nominal["n_i"] = np.log(more_current["g"] / nominal["g"]) / np.log(STEP)
        nominal["n_beta"] = np.log(wider["g"] / nominal["g"]) / np.log(STEP)
        classes[replica] = nominal
    for replica, (_, _, members) in REPLICAS.items():
        for name in members:
            terms[name] = dict(classes[replica])
    return terms, classes


def build_model(data):
    frequency = data["frequency"]
    admittance, output = admittances(frequency, data["run_a"], data["run_b"])
    frequency_in, (in_current, in_voltage, in_pin) = data["in_buf"]
    frequency_out, (out_current,) = data["out_mirror"]
    at_1mhz = np.argmin(np.abs(frequency_in - 1e6))
    # out_mirror turns more current sunk at copy_drain into less current out of iout: its gain is negative
    fit = {"core": fit_core(frequency, admittance, output),
           "in_buf": fit_block(frequency_in, in_current, 0, 2),
           "out_mirror": fit_block(frequency_out, out_current, 0, 1),
           "offset": data["out_level"],
           "in_buf_zin_ohm": abs(in_voltage[at_1mhz] / in_pin[at_1mhz])}

    op = data["op"]
    (volts_a, (a_a, b_a, d_a)), (volts_b, (a_b, b_b, d_b)) = data["sweep_a"], data["sweep_b"]
    # The holding sources take current out of their nodes, so the current into the core is their negative.
    fit["curves"] = {"a_a": fit_curve(volts_a, -a_a, op["v(nodea)"], CURVE_SPAN),
                     "b_a": fit_curve(volts_a, -b_a, op["v(nodea)"], CURVE_SPAN),
                     "d_a": fit_curve(volts_a, d_a, op["v(nodea)"], CURVE_SPAN),
                     "a_b": fit_curve(volts_b, -a_b, op["v(g2)"], CURVE_SPAN),
                     "b_b": fit_curve(volts_b, -b_b, op["v(g2)"], CURVE_SPAN),
                     "d_b": fit_curve(volts_b, d_b, op["v(g2)"], CURVE_SPAN)}
    return fit


def describe(fit):
    """The fitted loop in the units a designer reads."""
    core = fit["core"]
    (g1, c1), (g2, c2) = core["y1"][0], core["y2"][0]
    table = {"g1_us": g1 * 1e6, "c1_pf": c1 * 1e12, "tau1_ns": c1 / g1 * 1e9,
             "g2_us": g2 * 1e6, "c2_pf": c2 * 1e12, "tau2_ns": c2 / g2 * 1e9,
             "in_buf_gain": rational(fit["in_buf"], 0.0).real, "out_mirror_gain": rational(fit["out_mirror"], 0.0).real}
    for name, label in (("gc1", "gc1"), ("gfb", "gf"), ("go", "go")):
        table[f"{label}_us"] = rational(core[name], 0.0).real * 1e6
        table[f"{label}_zeros_mhz"] = [value / 1e6 for value in roots_hz(core[name][0])]
        table[f"{label}_poles_mhz"] = [value / 1e6 for value in roots_hz(core[name][1])]
    for name in ("in_buf", "out_mirror"):
        table[f"{name}_poles_mhz"] = [value / 1e6 for value in roots_hz(fit[name][1])]
    return table


def plain(value):
    """numpy values as JSON ones."""
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def load_fit(path):
    """A fit written by a model run, back in the form the functions here take."""
    record = json.loads(Path(path).read_text())
    fit = record["fit"]
    fit["core"] = {name: tuple(np.array(part) for part in parts) for name, parts in fit["core"].items()}
    for name in ("in_buf", "out_mirror"):
        fit[name] = tuple(np.array(part) for part in fit[name])
    fit["curves"] = {name: np.array(part) for name, part in fit["curves"].items()}
    return record, fit


def main():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    decks = Decks(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    devices = drawn_devices()
    data = simulate(folder, decks, devices)
    fit = build_model(data)
    terms, classes = device_table(data, devices)

    # cutoff against the transistor filter
    frequency, (filter_out, _, _) = data["filter"]
    s = 2j * np.pi * frequency
    f3db_model = measure.f3db_hz(frequency, filter_response(fit, s)[0])
    f3db_filter = measure.f3db_hz(frequency, filter_out)

    # mismatch samples
    draws = draw_mismatch(devices, SAMPLES, SEED)
    offset, scale = mismatch(fit, terms, draws)
    response = filter_response(fit, s, scale)
    gain_db = 20 * np.log10(np.abs(response[:, 0]))
    cutoff_mhz = np.array([measure.f3db_hz(frequency, row) for row in response]) / 1e6

    # distortion, nominal and of every sample
    periods, steps = 8, 128
    thd, hd2, hd3 = measure.distortion_dbc(measure.harmonics(tone_response(fit, periods, steps)[0], periods))
    thd_samples = measure.distortion_dbc(measure.harmonics(tone_response(fit, periods, steps, scale=scale),
                                                           periods))[0]

    # noise at 1 MHz, each block referred to the input
    log = measure.run_ngspice(decks.noise(data["op"], data["op"]["i(vcd)"], bias_weights(fit, terms)),
                              folder, "noise")
    noise_out = measure.read_values(log, ["noise_i", "noise_c", "noise_o", "noise_b"], "noise")
    s_noise = 2j * np.pi * NOISE_HZ
    to_node_a = abs(rational(fit["in_buf"], s_noise))
    to_drain = abs(rational(fit["in_buf"], s_noise) * loop_response(fit["core"], s_noise)[0, 0])
    to_output = abs(filter_response(fit, s_noise)[0, 0])
    noise = {"in_buf": noise_out["noise_i"] / to_node_a, "core": noise_out["noise_c"] / to_drain,
             "out_mirror": noise_out["noise_o"] / to_output, "bias_gen": noise_out["noise_b"] / to_output}

    in_spec = ((cutoff_mhz >= CUTOFF_MHZ[0]) & (cutoff_mhz <= CUTOFF_MHZ[1]),
               np.abs(gain_db) <= GAIN_ERROR_DB, np.abs(offset * 1e6) <= OFFSET_UA, thd_samples <= THD_DBC)
    figures = {
        "cutoff_err_pct": 100 * abs(f3db_model - f3db_filter) / f3db_filter,
        "f3db_mhz": f3db_model / 1e6,
        "filter_f3db_mhz": f3db_filter / 1e6,
        "yield_pct": measure.yield_pct(*in_spec),
        "gain_mean_db": np.mean(gain_db), "gain_sigma_db": np.std(gain_db, ddof=1),
        "offset_mean_ua": np.mean(offset) * 1e6, "offset_sigma_ua": np.std(offset, ddof=1) * 1e6,
        "cutoff_mean_mhz": np.mean(cutoff_mhz), "cutoff_sigma_mhz": np.std(cutoff_mhz, ddof=1),
        "thd_dbc": thd, "hd2_dbc": hd2, "hd3_dbc": hd3, "thd_worst_dbc": np.max(thd_samples),
        "noise_pa_rthz": np.sqrt(sum(value ** 2 for value in noise.values())) * 1e12,
        **{f"{name}_noise_pa_rthz": value * 1e12 for name, value in noise.items()},
        "in_buf_zin_kohm": fit["in_buf_zin_ohm"] / 1e3,
    }
    record = {"corner": settings["SIGNOFF_CORNER"], "vdd": float(settings["SIGNOFF_VDD"]), "fit": fit,
              "parameters": describe(fit), "devices": classes, "figures": figures,
              "samples": {"gain_db": gain_db, "offset_ua": offset * 1e6, "cutoff_mhz": cutoff_mhz,
                          "thd_dbc": thd_samples}}
    (folder / "model_fit.json").write_text(json.dumps(plain(record), indent=1))
    for name, value in figures.items():
        if not np.isfinite(value):
            raise measure.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.SimulationError, ValueError, KeyError, OSError, np.linalg.LinAlgError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
