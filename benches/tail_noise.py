#!/usr/bin/env python3
"""Noise of the ring's tail current difference referred to vctrl, with vtoi and the real bias."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_whole  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

FIXTURES = ("vtoi", "bias")
VCTRL = 0.6
SWEEP = "dec 10 1e3 1e8"
POINTS = {"10k": 1e4, "100k": 1e5, "1m": 1e6, "10m": 1e7}
GAIN_AT = 1e3

# The ring tunes by the input-pair tails against the cross-pair tails, so the current that
# moves the frequency is the input tails less the cross tails, summed over the I and Q
# stages. Each sign below is that tail's share of the difference.
TAILS = {"tail_i": 1, "tail_q": 1, "latch_i": -1, "latch_q": -1}

# band 25, near 1.6 GHz at 0.6 V at typical
BAND = 25

# the parts whose shares are printed, the ring's own devices by kind
PARTS = ("ring_hbt", "ring_mos", "ring_passive", "vtoi", "bias")
SHARE_POINTS = ("100k", "1m")
KINDS = {"npn13g2": "hbt", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos", "sg13_lv_nmos": "mos",
         "sg13_lv_pmos": "mos", "rppd": "passive", "rhigh": "passive", "rsil": "passive",
         "cap_cmim": "passive", "cparasitic": "passive"}

CONSUMED = {"ib_vco", "ib_tail"}
OUTPUTS = {"i_p", "i_n", "q_p", "q_n"}


class TailNoiseError(RuntimeError):
    pass


def ports(netlist, cell):
    found = spice.subcircuits(netlist).get(cell)
    if found is None:
        raise TailNoiseError(f"the netlist defines no {cell}")
    return noise.joined(found)[0].split()[2:]


def by_name(names):
    return ["0" if name.lower() == "vss" else name.lower() for name in names]


def ring_lines(netlist, core):
    """The ring flattened with its nodes prefixed ring_. Without core the HBTs on the ring's
    outputs are left out, so that a source holding a tail node carries exactly the current
    of the tail chain's devices."""
    text = noise.flattened(netlist, "ring_vco", by_name(ports(netlist, "ring_vco")), "ring_")
    if core:
        return text
    return "\n".join(line for line in text.splitlines() if not is_core(line)) + "\n"


def is_core(line):
    """An HBT of the ring's core, one that touches a ring output."""
    words = line.lower().split()
    return "npn13g2" in words and bool(OUTPUTS & set(words[1:5]))


def held_nodesets(started, netlist):
    """The solved point's .nodeset lines that still name a node once the HBTs are out and
    the tails are held."""
    text = noise.flattened(netlist, "ring_vco", by_name(ports(netlist, "ring_vco")), "ring_")
    dropped = tuple(line.split()[0].lower() + "." for line in text.splitlines() if is_core(line))
    held = set(held_nodes())
    kept = []
    for line in started.splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)=", line)
        if match and not match.group(1).lower().startswith(dropped) and match.group(1) not in held:
            kept.append(line)
    return kept


def bias_loads(bias_ports):
    """Every bias output that this bench does not consume goes into a diode."""
    lines = []
    for port in bias_ports:
        if not port.startswith("ib_") or port in CONSUMED:
            continue
        if port == "ib_cp":
            lines.append("xload_ib_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u")
        else:
            lines.append(f"xload_{port} {port} {port} 0 0 sg13_hv_nmos w=4u l=1u")
    return "\n".join(lines)


def deck(context, body, core):
    netlist = context["netlist"]
    ring_ports = by_name(ports(netlist, "ring_vco"))
    bias_ports = by_name(ports(netlist, "bias"))
    missing = sorted(set(TAILS) - set(spice.subcircuits(netlist)["ring_vco"].lower().split()))
    if missing:
        raise TailNoiseError(f"ring_vco has no node {', '.join(missing)}")
    bits = "\n".join(f"vband{bit} band{bit} 0 {'{vddh}' if BAND >> bit & 1 else 0}"
                     for bit in range(5) if f"band{bit}" in ring_ports)
    return f"""* ring tail noise
{context['header']}
{netlist}
vh vddh 0 {{vddh}}
vd vdd 0 {{vdd}}
ven en 0 {{vddh}}
{bits}
vctl vctrl 0 dc {VCTRL} ac 1
xbias {' '.join(bias_ports)} bias
{bias_loads(bias_ports)}
xvtoi vctrl en ib_vco tune_p tune_n vdd vddh 0 vtoi
{ring_lines(netlist, core)}
xw_vctrl vctrl 0 cparasitic c=30f
xw_tp tune_p 0 cparasitic c=10f
xw_tn tune_n 0 cparasitic c=10f
xw_vref vref 0 cparasitic c=20f
{body}
.end
"""


def held_nodes():
    """The nodes held in the noise run: the tails by their names in the flattened ring, and
    the ring's outputs, whose common level the tail chain may read."""
    return [f"ring_{tail}" for tail in TAILS] + sorted(OUTPUTS)


def tail_voltages(log):
    found = {}
    for node in held_nodes():
        match = re.search(rf"^v\({node}\) = ([-+.\deE]+)", log, flags=re.M)
        if not match:
            raise TailNoiseError(f"no operating point for {node} in the log")
        found[node] = float(match.group(1))
    return found


def held_body(voltages):
    holds = "\n".join(f"vhold_{node.removeprefix('ring_')} {node} 0 dc {voltage:.6f}"
                      for node, voltage in voltages.items())
    difference = " ".join(f"{'-' if sign > 0 else '+'} i(vhold_{tail})" for tail, sign in TAILS.items())
    currents = " ".join(f"i(vhold_{tail})" for tail in TAILS)
    return f"""{holds}
bdifference difference 0 v = 0 {difference}
.control
op
print {currents}
{noise.noise_commands([("tail.raw", "difference", "vctl", {})], SWEEP)}
.endc"""


def tail_currents(log):
    """Dc current of each tail (A, into the tail devices)."""
    found = {}
    for tail in TAILS:
        match = re.search(rf"^i\(vhold_{tail}\) = ([-+.\deE]+)", log, flags=re.M)
        if not match:
            raise TailNoiseError(f"no current for {tail} in the log")
        found[tail] = -float(match.group(1))
    return found


def referred(frequency, found):
    """Output density of the difference (A/rtHz) and its vctrl-referred density (V/rtHz)
    at each of POINTS, and the transconductance (A/V) at GAIN_AT."""
    if "inoise_spectrum" not in found:
        raise TailNoiseError("the noise output has no input-referred spectrum")
    output, inputs = found["onoise_spectrum"], found["inoise_spectrum"]
    if np.any(inputs <= 0):
        raise TailNoiseError("no gain from vctrl to the tail difference")
    at = np.array([*POINTS.values(), GAIN_AT])
    output_at = np.sqrt(noise.on_grid(frequency, output, at))
    input_at = np.sqrt(noise.on_grid(frequency, inputs, at))
    if at[-1] < frequency[0] or at[:-1].max() > frequency[-1]:
        raise TailNoiseError("the sweep does not reach every point")
    figures = {}
    for k, name in enumerate(POINTS):
        figures[f"tail_noise_{name}_nv"] = input_at[k] * 1e9
        figures[f"tail_current_noise_{name}_pa"] = output_at[k] * 1e12
    figures["tail_gm_ua_per_v"] = output_at[-1] / input_at[-1] * 1e6
    return figures


def ring_kinds(netlist):
    """Kind of each ring device by its name in the flattened deck."""
    _, body = noise.subcircuit(netlist, "ring_vco")
    kinds = {}
    for name, _, model, _ in noise.devices(body):
        if name[0].lower() in "rc":
            kind = "passive"
        elif model.lower() in KINDS:
            kind = KINDS[model.lower()]
        else:
            raise TailNoiseError(f"ring device {name} has an unknown model {model}")
        kinds[f"{name.lower()}_ring"] = kind
    return kinds


def part_of(instance, kinds):
    if instance == "xvtoi":
        return "vtoi"
    if instance == "xbias" or instance.startswith("xload_"):
        return "bias"
    if instance in kinds:
        return f"ring_{kinds[instance]}"
    raise TailNoiseError(f"no part for the noise of {instance}")


def shares(frequency, found, kinds):
    """Each part's share of the vctrl-referred density (V/rtHz) at SHARE_POINTS."""
    grouped = {part: np.zeros_like(frequency) for part in PARTS}
    parts = noise.contributions(found)
    if not parts:
        raise TailNoiseError("the noise output has no device contributions")
    for instance, density in parts.items():
        grouped[part_of(instance, kinds)] += density
    output = found["onoise_spectrum"]
    if not np.allclose(sum(grouped.values()), output, rtol=0.01, atol=0):
        raise TailNoiseError("the devices' noise does not add up to the output noise")

    # inputs > 0 is checked by referred()
    at = np.array([POINTS[name] for name in SHARE_POINTS])
    gain = noise.on_grid(frequency, output, at) / noise.on_grid(frequency, found["inoise_spectrum"], at)
    figures = {}
    for part, density in grouped.items():
        referred_at = np.sqrt(noise.on_grid(frequency, density, at) / gain)
        for name, value in zip(SHARE_POINTS, referred_at):
            figures[f"tail_noise_{name}_{part}_nv"] = value * 1e9
    return figures


def measure(context):
    folder = context["folder"]
    op_body = ".control\nop\nprint " + " ".join(f"v({node})" for node in held_nodes()) + "\n.endc"

    # the corners' operating points need the staged start of the whole-loop bench
    started = loop_whole.with_operating_point(context, deck(context, op_body, core=True),
                                              context["netlist"], folder, "tail_start", "xbias.")
    voltages = tail_voltages(spice.run(started, folder, "tail_op"))

    nodesets = "\n".join(held_nodesets(started, context["netlist"]))
    held = deck(context, f"{nodesets}\n{held_body(voltages)}", core=False)
    log = spice.run(held, folder, "tail_noise")
    currents = tail_currents(log)
    frequency, found = noise.read_noise(folder / "tail.raw")
    figures = referred(frequency, found)
    figures |= shares(frequency, found, ring_kinds(context["netlist"]))
    figures["tail_input_ua"] = (currents["tail_i"] + currents["tail_q"]) / 2 * 1e6
    figures["tail_cross_ua"] = (currents["latch_i"] + currents["latch_q"]) / 2 * 1e6
    figures["tail_node_min_v"] = min(voltages[f"ring_{tail}"] for tail in TAILS)
    return figures


def main():
    context = spice.context(FIXTURES)
    for name, value in measure(context).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, noise.NoiseError, TailNoiseError) as error:
        print(f"tail noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
