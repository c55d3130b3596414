#!/usr/bin/env python3
"""Device noise of the loop's blocks in lock and the ring's impulse sensitivity function."""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

GRID = np.logspace(3, 10, 71)
NOISE_SWEEP = "dec 5 1e3 1e10"

RING_NODES = ("i_p", "i_n", "q_p", "q_n")
TAILS = {"tail_i": "input", "tail_q": "input", "latch_i": "latch", "latch_q": "latch"}
VCTRL = 0.6
IB = 50e-6

# ring transient
STEPS_PER_CYCLE = 100
SETTLE_CYCLES = 30
KICKS = 48
KICK_CYCLES = 6
KICK_CHARGE = 1e-15
# least differential swing (V, peak) of a ring that oscillates; the ring gives 0.36 V at typical
MIN_SWING = 0.1
KICK_WIDTH = 10e-12
SKIP_CYCLES = 2
STEP_CYCLES = 16
TAIL_STEP = 2e-6
IB_STEP = 0.5e-6
HELD_POINTS = 12
HARMONICS = 3


class NoiseError(ValueError):
    pass


# netlist handling

def joined(text):
    """Netlist lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(netlist, name):
    """Ports and body lines of one subcircuit of the netlist."""
    body, ports, inside = [], None, False
    for line in joined(netlist):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports, inside = words[2:], True
            continue
        if inside and words and words[0].lower() == ".ends":
            return ports, body
        if inside:
            body.append(line.split("$")[0].rstrip())
    raise NoiseError(f"no subcircuit {name} in the netlist")


def devices(body):
    """Name, nodes, model (a capacitor's or resistor's value) and parameters of each device line."""
    found = []
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        # an extraction adds wiring capacitors and ties for floating nets
        if words[0][0].lower() not in "xcr":
            raise NoiseError(f"unexpected element {words[0]}")
        named = [k for k, word in enumerate(words) if "=" in word]
        model = (named[0] if named else len(words)) - 1
        found.append((words[0], words[1:model], words[model], words[model + 1:]))
    return found


def capacitor(name, model):
    return name[0].lower() == "c" or model.lower() in ("cap_cmim", "cparasitic")


def flattened(netlist, cell, connections, prefix, senses=None, chain=None):
    """A cell's devices at the top level, its ports tied to `connections` and its inner
    nodes renamed with `prefix`, so that a bench can reach them. `senses` maps an inner node
    to a sense source, put between that node and the terminals on it of every element that
    chain(nodes) accepts (every element without chain), capacitors left out."""
    ports, body = subcircuit(netlist, cell)
    if len(ports) != len(connections):
        raise NoiseError(f"{cell} has {len(ports)} ports, {len(connections)} given")
    outside = dict(zip(ports, connections))
    rename = lambda node: node if node == "0" else outside.get(node, prefix + node)  # noqa: E731
    senses = senses or {}
    lines = []
    for name, nodes, model, parameters in devices(body):
        mapped = [rename(node) for node in nodes]
        if (senses and not capacitor(name, model)
                and (chain is None or chain(nodes))):
            mapped = [f"{new}_sensed" if node in senses else new for node, new in zip(nodes, mapped)]
        lines.append(" ".join([f"{name}_{prefix.rstrip('_')}", *mapped, model, *parameters]))
    for node, source in senses.items():
        lines.append(f"{source} {rename(node)} {rename(node)}_sensed 0")
    return "\n".join(lines) + "\n"


def ring_core(netlist):
    """Nodes of ring_vco whose elements are the ring's own: the four outputs and the inner
    plates of the capacitors on them (the band switches' drains)."""
    ports, body = subcircuit(netlist, "ring_vco")
    core = set(RING_NODES)
    for name, nodes, model, _ in devices(body):
        if model.lower() == "cap_cmim" and core & set(nodes):
            core |= {node for node in nodes if node not in ports}
    return core


def tail_chain(netlist):
    """Instances of ring_vco and vtoi whose noise reaches the ring as tail current: vtoi and
    every element of ring_vco off the ring's own nodes, resistors included."""
    _, body = subcircuit(netlist, "ring_vco")
    core = ring_core(netlist)
    # ngspice reports instances in lower case, and an extraction names them in upper case
    ring = {f"{name}_ring".lower() for name, nodes, _, _ in devices(body) if not core & set(nodes)}
    return ring | {"xvtoi"} | ({"xbias"} if ring_bias_ports(netlist) else set())


def ring_bias_ports(netlist):
    """Ports of ring_vco that take their current straight from the bias block."""
    ports, _ = subcircuit(netlist, "ring_vco")
    return [port.lower() for port in ports if port.lower().startswith("ib_")]


def bias_feed(netlist):
    """The bias block feeding the ring's own bias ports, its other outputs into diodes as
    their consumers have them, or nothing for a ring without such ports."""
    consumed = ring_bias_ports(netlist)
    if not consumed:
        return ""
    ports, _ = subcircuit(netlist, "bias")
    nodes, loads = [], []
    for port in (port.lower() for port in ports):
        if port == "vss":
            nodes.append("0")
        elif port in consumed or port in ("en", "vdd", "vddh"):
            nodes.append(port)
        else:
            node = f"bias_{port}"
            nodes.append(node)
            if port == "ib_cp":
                loads.append(f"xload_{node} {node} {node} 0 0 sg13_lv_nmos w=1u l=4u")
            elif port.startswith("ib_"):
                loads.append(f"xload_{node} {node} {node} 0 0 sg13_hv_nmos w=4u l=1u")
    wires = [f"xw_{port} {port} 0 cparasitic c=10f" for port in consumed]
    return "\n".join([f"xbias {' '.join(nodes)} bias", *loads, *wires])


def supplies(header):
    found = {}
    for name in ("vdd", "vddh"):
        match = re.search(rf"^\.param {name}=([-+.\deE]+)", header, flags=re.M)
        if not match:
            raise NoiseError(f"no {name} in the corner header")
        found[name] = float(match.group(1))
    return found["vdd"], found["vddh"]


# .noise output

def read_noise(path):
    """Frequency and the named densities of an ascii raw file of a noise1 plot."""
    path = pathlib.Path(path)
    try:
        names, data = spice.read_ascii_raw(path)
    except spice.SpiceError as error:
        raise NoiseError(str(error))
    header = path.read_text().split("\nVariables:")[0]
    if "Spectral Density" not in header or names[0] != "frequency":
        raise NoiseError(f"{path.name} holds no noise spectrum")
    if data.shape[0] < 2:
        raise NoiseError(f"{path.name}: a single frequency")
    found = {name: data[:, k] for k, name in enumerate(names)}
    frequency = found.pop("frequency")
    for name, density in found.items():
        if not np.all(np.isfinite(density)):
            raise NoiseError(f"{path.name}: {name} is not finite")
        if np.any(density < 0):
            raise NoiseError(f"{path.name}: {name} is negative")
    if "onoise_spectrum" not in found:
        raise NoiseError(f"{path.name} has no onoise_spectrum")
    return frequency, found


def contributions(found):
    """Output density of each device instance, summed over its own noise sources."""
    names = [name for name in found if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a source's name is its device's name and a suffix, so a name is a device total unless
    # a shorter name ends where one of its underscores begins
    known = set(names)
    totals = [name for name in names
              if not any(name[:k] in known for k, letter in enumerate(name) if letter == "_")]
    grouped = {}
    for name in totals:
        path = name[len("onoise_"):].split(".")
        instance = path[1] if len(path) > 2 else path[-1]
        grouped[instance] = grouped.get(instance, 0.0) + found[name]
    return grouped


def on_grid(frequency, density, grid=GRID):
    """A density moved onto the common grid, log-log between points, held at the ends."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency does not increase")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("density is negative or not finite")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(floor)))


# ring impulse sensitivity

def rising(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise NoiseError("time and signal must be equal 1-d arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise NoiseError("waveform is not finite")
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time does not increase")
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_response(crossings, kick, before=3, skip=SKIP_CYCLES, after=KICK_CYCLES - SKIP_CYCLES - 1):
    """Phase of a kick within the cycle (rad from a rising crossing) and the phase shift
    that it leaves (rad, positive when later edges come early), from rising crossings
    before the kick and `skip` cycles after it."""
    crossings = np.asarray(crossings, dtype=float)
    early = crossings[crossings < kick][-before:]
    if early.size < before:
        raise NoiseError(f"fewer than {before} crossings before the kick at {kick:.4g} s")
    period = float(np.mean(np.diff(early)))
    late = crossings[crossings > kick + skip * period][:after]
    if late.size < after:
        raise NoiseError(f"fewer than {after} crossings after the kick at {kick:.4g} s")
    cycles_early = np.round((early - early[-1]) / period)
    cycles_late = np.round((late - early[-1]) / period)
    if np.any(np.diff(cycles_late) != 1) or np.any(np.diff(cycles_early) != 1):
        raise NoiseError("crossings skip a cycle")
    index = np.concatenate([cycles_early, cycles_late])
    side = np.concatenate([np.zeros(early.size), np.ones(late.size)])
    design = np.column_stack([np.ones(index.size), side, index])
    (_, delay, fitted), *_ = np.linalg.lstsq(design, np.concatenate([early, late]), rcond=None)
    phase = 2 * np.pi * ((kick - early[-1]) / fitted % 1.0)
    return phase, -2 * np.pi * delay / fitted


def fourier_fit(phase, value, harmonics=HARMONICS):
    """Coefficients (a0, a1, b1, ...) of a Fourier series fitted to samples of one cycle."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.size < 2 * harmonics + 3:
        raise NoiseError(f"{phase.size} samples for {harmonics} harmonics")
    columns = [np.ones_like(phase)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phase), np.sin(n * phase)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), value, rcond=None)
    return coefficients


def fourier(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * n - 1] * np.cos(n * phase) + coefficients[2 * n] * np.sin(n * phase)
    return value


def kick_schedule(period, start, kicks=KICKS):
    """Time, node and relative charge of each kick. Each node's kicks step through the
    cycle by the golden ratio. Two pairs on i_p follow, each a single kick and then a
    double one at the same point of the cycle, for the linearity check."""
    schedule = []
    for k in range(kicks):
        index = k % len(RING_NODES)
        fraction = (k // len(RING_NODES) * 0.6180339887 + index / len(RING_NODES)) % 1.0
        schedule.append((start + (k * KICK_CYCLES + fraction) * period, RING_NODES[index], 1.0))
    for k, fraction in enumerate((0.25, 0.25, 0.75, 0.75)):
        at = start + ((kicks + k) * KICK_CYCLES + fraction) * period
        schedule.append((at, RING_NODES[0], 2.0 if k % 2 else 1.0))
    return schedule


def kick_sources(schedule):
    """One PWL current source a ring node, each kick a triangle of KICK_WIDTH."""
    lines = []
    for node in RING_NODES:
        points = ["0 0"]
        for at, target, scale in schedule:
            if target != node:
                continue
            peak = 2 * scale * KICK_CHARGE / KICK_WIDTH
            points += [f"{at:.6e} 0", f"{at + KICK_WIDTH / 2:.6e} {peak:.6e}",
                       f"{at + KICK_WIDTH:.6e} 0"]
        lines.append(f"ikick_{node} 0 {node} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def step_sources(start, period):
    """Dc steps after the kicks: more current out of both input-pair tails, then out of
    both cross-pair tails, then into the vtoi bias."""
    steps = [("itail_in", "ring_tail_i ring_tail_q", TAIL_STEP),
             ("itail_latch", "ring_latch_i ring_latch_q", TAIL_STEP),
             ("iib_step", "ib_vco", IB_STEP)]
    lines, windows = [], {}
    for k, (name, nodes, size) in enumerate(steps):
        on = start + 2 * k * STEP_CYCLES * period
        off = on + STEP_CYCLES * period
        windows[name] = (on, off, off + STEP_CYCLES * period, size)
        wave = f"pwl(0 0 {on:.6e} 0 {on + 20e-12:.6e} {size:.4g} {off:.6e} {size:.4g} {off + 20e-12:.6e} 0)"
        for j, node in enumerate(nodes.split()):
            # drawn out of a tail node, as the tail device draws; pushed into ib_vco
            pair = f"{node} 0" if name.startswith("itail") else f"0 {node}"
            lines.append(f"{name}_{j} {pair} {wave}")
    return "\n".join(lines) + "\n", windows


def step_gain(crossings, window, skip=SKIP_CYCLES):
    """Change of frequency per ampere of one dc step."""
    on, off, back, size = window
    crossings = np.asarray(crossings, dtype=float)

    def frequency(first, last):
        inside = crossings[(crossings > first) & (crossings < last)]
        if inside.size < 4:
            raise NoiseError("too few crossings to read a step")
        return (inside.size - 1) / (inside[-1] - inside[0])

    period = 1 / frequency(off, back)
    stepped = frequency(on + skip * period, off)
    baseline = frequency(off + skip * period, back)
    return (stepped - baseline) / size


def ring_deck(context, band, body, ring_lines, vctrl=VCTRL, title="ring"):
    """vtoi and the flattened ring with the ring's next stages as the top level has them:
    four CK buffers into 100 fF, the first divider and its Q-side dummy, and the second
    divider on the first. Bias currents into vtoi and the next stages are ideal here, and
    the bias block's own noise on ib_vco is taken separately. A ring port that takes its
    current from the bias block directly gets the bias block itself, whose noise then
    counts with the tail chain."""
    bits = "\n".join(f"vband{bit} band{bit} 0 {{{'vddh' if band >> bit & 1 else 0}}}"
                     for bit in range(5))
    side = 8.16e-6
    return f"""* {title} band {band}
{context['header']}
{context['netlist']}
vh vddh 0 {{vddh}}
vd vdd 0 {{vdd}}
ven en 0 {{vddh}}
{bits}
vctl vctrl 0 dc {vctrl}
* ib scales as 1/rsh_rppd, as the bias block's V_BG/R does
iib vddh ib_vco {{{IB}*260/rsh_rppd}}
iib_buf0 vddh ib_buf0 {IB}
iib_buf1 vddh ib_buf1 {IB}
iib_buf2 vddh ib_buf2 {IB}
iib_buf3 vddh ib_buf3 {IB}
iib_div1 vddh ib_div1 {IB}
iib_div2 vddh ib_div2 {IB}
iib_div3 vddh ib_div3 {IB}
xvtoi vctrl en ib_vco tune_p tune_n vdd vddh 0 vtoi
{ring_lines}
{bias_feed(context['netlist'])}
xck0 i_p i_n ib_buf0 en ck0 vddh vdd 0 cml_to_cmos
xck180 i_n i_p ib_buf1 en ck180 vddh vdd 0 cml_to_cmos
xck90 q_p q_n ib_buf2 en ck90 vddh vdd 0 cml_to_cmos
xck270 q_n q_p ib_buf3 en ck270 vddh vdd 0 cml_to_cmos
xload0 ck0 0 cap_cmim w={side} l={side}
xload90 ck90 0 cap_cmim w={side} l={side}
xload180 ck180 0 cap_cmim w={side} l={side}
xload270 ck270 0 cap_cmim w={side} l={side}
xdiv1 i_p i_n ib_div1 en d2_p d2_n vddh 0 cml_div2
xdiv2 d2_p d2_n ib_div2 en d4_p d4_n vddh 0 cml_div2
xdummy q_p q_n ib_div3 en dummy_p dummy_n vddh 0 cml_div2
xw_ip i_p 0 cparasitic c=15f
xw_in i_n 0 cparasitic c=15f
xw_qp q_p 0 cparasitic c=15f
xw_qn q_n 0 cparasitic c=15f
xw_tp tune_p 0 cparasitic c=10f
xw_tn tune_n 0 cparasitic c=10f
xw_d2p d2_p 0 cparasitic c=10f
xw_d2n d2_n 0 cparasitic c=10f
xw_d4p d4_p 0 cparasitic c=10f
xw_d4n d4_n 0 cparasitic c=10f
{body}
.end
"""


def ring_instance(netlist, senses=None):
    """The flattened ring, each port on the top-level node of its name and vss on ground.
    The tail chain's elements reach the nodes in `senses` through their sense sources."""
    ports, _ = subcircuit(netlist, "ring_vco")
    core = ring_core(netlist)
    return flattened(netlist, "ring_vco", ["0" if port.lower() == "vss" else port for port in ports],
                     "ring_", senses, lambda nodes: not core & set(nodes))


def staged_start(context, band, vctrl=VCTRL):
    """.nodeset lines of the ring deck at its own temperature, solved in stages as the whole
    loop's point is (bias as a stand-in, bias alone, then the whole deck): ngspice's own
    stepping fails on this deck at slow even at 27 C, and at fast and -40 C it settles on
    the bias block's zero-current state, which leaves the ring still."""
    import loop_whole
    body = "ikick 0 i_n 0\n.control\nop\n.endc"
    deck = ring_deck(context, band, body, ring_instance(context["netlist"]), vctrl, "ring start")
    solved = loop_whole.with_operating_point(context, deck, context["netlist"], context["folder"],
                                             f"ring_isf_{band}_start", "xbias.")
    return [line for line in solved.splitlines() if line.startswith(".nodeset")]


def swept_point(context, band, lines, ring_lines, vctrl, name, title):
    """{node: volts} of the ring deck with the given lines at its temperature, swept up from
    the free ring's 27 C solution."""
    import vco
    target = vco.temperature(context["header"])
    low, high, step = vco.temperature_sweep(target)
    start = "\n".join(staged_start(vco.at_temperature(context, vco.ROOM), band, vctrl))
    body = f"""{lines}
{start}
.control
set filetype=ascii
dc temp {low:g} {high:.9g} {step:.9g}
write {name}.raw all
.endc"""
    spice.run(ring_deck(context, band, body, ring_lines, vctrl, title), context["folder"], name)
    return vco.last_point(context["folder"] / f"{name}.raw", target)


def swept_start(context, band, vctrl=VCTRL):
    """.ic lines of the ring deck at its temperature, swept up from the 27 C solution, for a
    deck above vco.HOT, whose own operating point is not found; none for a cooler deck."""
    import vco
    if not vco.hot(context):
        return []
    point = swept_point(context, band, "ikick 0 i_n 0", ring_instance(context["netlist"]), vctrl,
                        f"ring_isf_{band}_sweep", "ring sweep")
    return [f".ic v({node})={value:.9g}" for node, value in point.items()]


def held_sweep_start(context, band, state, vctrl=VCTRL, name="ring_held_sweep"):
    """{node: volts} of the ring held at `state` at the deck's temperature, swept up from its
    27 C solution, for a hot deck; None for a cooler one."""
    import vco
    if not vco.hot(context):
        return None
    holds = "\n".join(f"vhold_{node} {node} 0 dc {state[node]:.6f}" for node in RING_NODES)
    senses = {tail: f"vsense_{tail}" for tail in TAILS}
    return swept_point(context, band, holds, ring_instance(context["netlist"], senses), vctrl, name,
                       "ring held sweep")


def start_lines(context, band, vctrl=VCTRL):
    """The free ring's starting point at the deck's temperature: .ic lines swept up from
    27 C for a hot deck, else .nodeset lines solved in stages."""
    return swept_start(context, band, vctrl) or staged_start(context, band, vctrl)


def start_point(lines):
    """{node: volts} of .ic or .nodeset lines."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"\.(?:ic|nodeset) v\(([^)]+)\)=([-+.\deE]+)", line.strip())
        if not match:
            raise NoiseError(f"not a starting line: {line}")
        found[match.group(1)] = float(match.group(2))
    return found


def isf_run(context, band, frequency, vctrl=VCTRL, initial=None):
    """The kick transient, from the given starting lines or its own. Returns the waveforms,
    the schedule and the step windows."""
    initial = "\n".join(start_lines(context, band, vctrl) if initial is None else initial)
    period = 1 / frequency
    start = SETTLE_CYCLES * period
    schedule = kick_schedule(period, start)
    steps_at = schedule[-1][0] + KICK_CYCLES * period
    steps, windows = step_sources(steps_at, period)
    stop = steps_at + 2 * len(windows) * STEP_CYCLES * period
    step = period / STEPS_PER_CYCLE
    body = f"""{kick_sources(schedule)}{steps}
ikick 0 i_n pulse(0 300u 10p 20p 20p 100p)
{initial}
.options method=trap
.control
save v(i_p) v(i_n) v(q_p) v(q_n)
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata isf.txt v(i_p) v(i_n) v(q_p) v(q_n)
rusage all
.endc"""
    deck = ring_deck(context, band, body, ring_instance(context["netlist"]), vctrl, "ring kicks")
    log = spice.run(deck, context["folder"], f"ring_isf_{band}")
    time, waves = spice.read_wrdata(context["folder"] / "isf.txt", 4)
    return time, dict(zip(RING_NODES, waves)), schedule, windows, spice.stats(log)


def isf(time, waves, schedule, charge=KICK_CHARGE):
    """Impulse sensitivity function of each ring node (rad/C), against the phase of the
    i_p rising crossing, and the shift of a double kick over twice the fitted function."""
    crossings = rising(time, waves["i_p"] - waves["i_n"])
    samples = {node: ([], []) for node in RING_NODES}
    doubles = []
    for at, node, scale in schedule:
        phase, shift = kick_response(crossings, at)
        if scale != 1.0:
            doubles.append((phase, shift / (scale * charge)))
        else:
            samples[node][0].append(phase)
            samples[node][1].append(shift / charge)
    coefficients, residual, peak = {}, 0.0, 0.0
    for node, (phases, shifts) in samples.items():
        coefficients[node] = fourier_fit(phases, shifts)
        error = np.asarray(shifts) - fourier(coefficients[node], phases)
        residual = max(residual, float(np.sqrt(np.mean(error ** 2))))
        peak = max(peak, float(np.max(np.abs(shifts))))
    if not doubles:
        raise NoiseError("the linearity kicks are missing")
    # the double kick where the fitted function is largest, so the ratio is well posed
    expected = [(float(fourier(coefficients[RING_NODES[0]], np.array([phase]))[0]), shift)
                for phase, shift in doubles]
    fitted, shift = max(expected, key=lambda pair: abs(pair[0]))
    return {"coefficients": coefficients, "samples": samples, "residual": residual / peak,
            "linearity": shift / fitted}


def held_states(time, waves, start, points=HELD_POINTS):
    """Voltages of the four ring nodes at `points` phases of one quiet cycle after start."""
    crossings = rising(time, waves["i_p"] - waves["i_n"])
    crossings = crossings[crossings > start]
    if crossings.size < 2:
        raise NoiseError("no whole cycle to take bias points from")
    first, period = crossings[0], crossings[1] - crossings[0]
    phases = 2 * np.pi * np.arange(points) / points
    at = first + phases / (2 * np.pi) * period
    return phases, [{node: float(np.interp(t, time, waves[node])) for node in RING_NODES} for t in at]


def noise_commands(runs, sweep=NOISE_SWEEP):
    """Control lines for several .noise runs, each written to its own raw file.
    `runs` holds (file name, output node, source and dc settings before the run)."""
    lines = ["set sqrnoise", "set filetype=ascii"]
    for k, (name, output, source, settings) in enumerate(runs):
        lines += [f"alter {element} dc={value:.9g}" for element, value in settings.items()]
        lines += [f"noise v({output}) {source} {sweep} 1", f"setplot noise{2 * k + 1}",
                  f"write {name}", "setplot const"]
    return "\n".join(lines)


def ring_held_deck(context, band, states, weights, means, gains, vctrl=VCTRL, first=0):
    """The ring held at each bias point, with three outputs: the node currents weighted by
    the impulse sensitivity (rad/s), the same weighted by its mean (rad/s), and the tail
    currents weighted by the frequency gain of each tail (Hz)."""
    senses = {tail: f"vsense_{tail}" for tail in TAILS}
    holds = "\n".join(f"vhold_{node} {node} 0 dc {states[0][node]:.6f}"
                      + (" ac 1" if node == "i_p" else "") for node in RING_NODES)
    weight_sources = "\n".join(f"vweight_{node} weight_{node} 0 dc 0" for node in RING_NODES)
    isf_sum = " + ".join(f"v(weight_{node})*i(vhold_{node})" for node in RING_NODES)
    mean_sum = " + ".join(f"{means[node]:.6e}*i(vhold_{node})" for node in RING_NODES)
    tail_sum = " + ".join(f"{gains[kind]:.6e}*i(vsense_{tail})" for tail, kind in TAILS.items())
    runs = []
    for m, state in enumerate(states, first):
        settings = {f"vhold_{node}": state[node] for node in RING_NODES}
        settings |= {f"vweight_{node}": weights[m - first][node] for node in RING_NODES}
        runs += [(f"ring_isf_{m}.raw", "isf", "vhold_i_p", settings),
                 (f"ring_mean_{m}.raw", "mean", "vhold_i_p", {}),
                 (f"ring_tail_{m}.raw", "fm", "vhold_i_p", {})]
    body = f"""{holds}
{weight_sources}
bisf isf 0 v = {isf_sum}
bmean mean 0 v = {mean_sum}
bfm fm 0 v = {tail_sum}
.control
{noise_commands(runs)}
.endc"""
    return ring_deck(context, band, body, ring_instance(context["netlist"], senses), vctrl,
                     "ring held")


def writing_point(deck, name):
    """The deck with its operating point solved and written to name.raw ahead of its runs."""
    control = deck.index(".control\n") + len(".control\n")
    return deck[:control] + f"set filetype=ascii\nop\nwrite {name}.raw all\n" + deck[control:]


def operating_point(path):
    """{node: volts} from an ascii raw file of one operating point."""
    try:
        names, data = spice.read_ascii_raw(path)
    except spice.SpiceError as error:
        raise NoiseError(str(error))
    values = data[0]
    if data.shape[0] != 1 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path.name}: not one finite operating point")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name}


def op_only(deck):
    """The deck with its control section emptied, for writing_point to solve alone."""
    return deck[:deck.index(".control\n")] + ".control\n.endc\n.end\n"


def source_stepping_only(deck):
    """The deck with its operating points solved by source stepping alone. At 125 C the
    direct solve and both gmin steppings fail on the held ring even from a neighbour's
    point, and cost three quarters of each solve before source stepping finds it."""
    control = deck.index(".control")
    return deck[:control] + ".options noopiter gminsteps=0\n" + deck[control:]


def with_nodesets(deck, point):
    """The deck with a .nodeset of every node in point ahead of its control section."""
    lines = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in point.items())
    control = deck.index(".control")
    return deck[:control] + lines + "\n" + deck[control:]


def mean_density(folder, pattern, count, keep):
    """Mean over the bias points of the summed density of the devices that keep() accepts."""
    total = 0.0
    for m in range(count):
        frequency, found = read_noise(folder / pattern.format(m))
        parts = contributions(found)
        if not parts:
            raise NoiseError(f"{pattern.format(m)} has no device contributions")
        total = total + sum(density for name, density in parts.items() if keep(name))
    return frequency, total / count


def run_from(place, deck, starts, folder, name):
    """Runs the deck from each starting point in turn, as placed by place(deck, point), until
    one run succeeds; the last failure is raised."""
    if not starts:
        raise NoiseError(f"{name}: no starting point to run from")
    for index, point in enumerate(starts):
        try:
            return spice.run(place(deck, point), folder, name)
        except spice.SpiceError:
            if index == len(starts) - 1:
                raise


def check_oscillating(time, waves, until, least=MIN_SWING):
    """Raises NoiseError unless i_p - i_n swings by at least `least` (V, peak) over the last
    half of the time before `until`, the first kick."""
    time = np.asarray(time, dtype=float)
    inside = (time >= until / 2) & (time < until)
    if not np.any(inside):
        raise NoiseError(f"no time point before the first kick at {until:.4g} s")
    swing = float(np.ptp(np.asarray(waves["i_p"])[inside] - np.asarray(waves["i_n"])[inside])) / 2
    if swing < least:
        raise NoiseError(f"the ring does not oscillate before the first kick: "
                         f"{swing * 1e3:.3g} mV of differential swing")
    return swing


def ring(context, band, frequency, vctrl=VCTRL):
    """Free-running phase noise of the ring (rad^2/Hz on GRID) from its impulse sensitivity
    and the device noise at held bias points, with the figures behind it."""
    start = start_lines(context, band, vctrl)
    time, waves, schedule, windows, stats = isf_run(context, band, frequency, vctrl, start)
    check_oscillating(time, waves, schedule[0][0])
    found = isf(time, waves, schedule)
    crossings = rising(time, waves["i_p"] - waves["i_n"])
    gains = {"input": step_gain(crossings, windows["itail_in"]) / 2,
             "latch": step_gain(crossings, windows["itail_latch"]) / 2}
    ib_gain = step_gain(crossings, windows["iib_step"])
    quiet = crossings[crossings < schedule[0][0]][-4:]
    period = float(np.mean(np.diff(quiet)))

    phases, states = held_states(time, waves, quiet[0])
    weights = [{node: float(fourier(found["coefficients"][node], phase)) for node in RING_NODES}
               for phase in phases]
    means = {node: float(found["coefficients"][node][0]) for node in RING_NODES}
    # one deck a bias point, each solved from the point before it, because each .noise run
    # solves its operating point again: 10 s from scratch at typical and about 80 s at slow
    # on the held ring, under 2 s from a neighbouring point's voltages as .nodeset. The
    # first is solved from scratch, and again from the free ring's point where that fails,
    # as it does at fast and -40 C; the free ring's point fails in turn at typical. A hot
    # deck's first point fails from both, so it starts from the held ring swept up from 27 C.
    import vco
    hot = vco.hot(context)
    folder = context["folder"]
    point = {}
    for m in range(len(states)):
        deck = ring_held_deck(context, band, states[m:m + 1], weights[m:m + 1], means, gains, vctrl, first=m)
        if hot:
            deck = source_stepping_only(deck)
        name = f"ring_held_{band}_{m}"
        if not m:
            # the first point is solved alone, because its .noise runs fail to solve it again
            # from scratch at typical where a lone operating point succeeds
            swept = held_sweep_start(context, band, states[0], vctrl, f"ring_held_{band}_sweep")
            starts = ([swept] if swept else []) + [{}, start_point(start)]
            run_from(with_nodesets, writing_point(op_only(deck), f"{name}_start"), starts, folder,
                     f"{name}_start")
            point = operating_point(folder / f"{name}_start.raw")
        run_from(with_nodesets, writing_point(deck, f"{name}_op"), [point], folder, name)
        point = operating_point(folder / f"{name}_op.raw")

    chain = tail_chain(context["netlist"])
    outside = lambda name: name not in chain  # noqa: E731
    inside = lambda name: name in chain  # noqa: E731
    noise_frequency, isf_density = mean_density(folder, "ring_isf_{}.raw", len(states), outside)
    _, mean_part = mean_density(folder, "ring_mean_{}.raw", len(states), outside)
    _, tail_part = mean_density(folder, "ring_tail_{}.raw", len(states), inside)

    carrier = 1 / period
    white = float(np.exp(np.interp(np.log(carrier), np.log(noise_frequency),
                                   np.log(np.maximum(isf_density, 1e-300)))))
    mean_white = float(np.exp(np.interp(np.log(carrier), np.log(noise_frequency),
                                        np.log(np.maximum(mean_part, 1e-300)))))
    flicker = np.maximum(on_grid(noise_frequency, mean_part) - mean_white, 0.0)
    angular = (2 * np.pi * GRID) ** 2
    parts = {"ring_white": white / angular, "ring_flicker": flicker / angular,
             "ring_tails": on_grid(noise_frequency, tail_part) / GRID ** 2}
    quiet_wave = (time > quiet[0]) & (time < quiet[-1])
    level = waves["i_p"][quiet_wave]
    return {"parts": parts, "isf": found, "tail_gains": gains, "ib_gain": ib_gain,
            "common": float(np.mean(level)), "swing": float(np.ptp(level) / 2),
            "frequency": carrier, "cpu_s": stats.get("total analysis time (seconds)", 0.0)}


# other blocks

XO_PEAK = 0.35
WHITE_FROM = 100e6
REFERENCE = 50e6
PFD_LOAD = """xpfd_n {node}_b {node} 0 0 sg13_lv_nmos w=1u l=0.13u
xpfd_p {node}_b {node} vdd vdd sg13_lv_pmos w=2u l=0.13u
xw_{node} {node} 0 cparasitic c=20f"""


def noise_deck(context, title, body, runs):
    return (f"* {title}\n{context['header']}\n{context['netlist']}\n{body}\n.control\n"
            f"{noise_commands(runs)}\n.endc\n.end\n")


def level(value):
    return f"{{vdd}}" if value else "0"


def pump(context, reset_s, trim=3, fref=REFERENCE):
    """Pump output current noise (A^2/Hz) averaged over a reference cycle in lock, where up
    and down are both on for the reset pulse and both off for the rest."""
    bits = "\n".join(f"vtrim{bit} trim{bit} 0 {level(trim >> bit & 1)}" for bit in range(3))
    body = f"""vd vdd 0 {{vdd}}
iib vdd ib 8u
{bits}
vup up 0 dc 0
vupb upb 0 dc {{vdd}}
vdn dn 0 dc 0
vdnb dnb 0 dc {{vdd}}
vhold vctrl 0 dc {VCTRL} ac 1
xcp up upb dn dnb trim2 trim1 trim0 ib vctrl vdd 0 charge_pump
bout out 0 v = i(vhold)"""
    vdd, _ = supplies(context["header"])
    on = {"vup": vdd, "vupb": 0.0, "vdn": vdd, "vdnb": 0.0}
    off = {"vup": 0.0, "vupb": vdd, "vdn": 0.0, "vdnb": vdd}
    deck = noise_deck(context, "pump noise", body,
                      [("pump_on.raw", "out", "vhold", on), ("pump_off.raw", "out", "vhold", off)])
    spice.run(deck, context["folder"], "pump_noise")
    duty = reset_s * fref
    if not 0 < duty < 0.5:
        raise NoiseError(f"reset pulse of {reset_s:.3g} s is not a fraction of the cycle")
    total = 0.0
    for name, share in (("pump_on.raw", duty), ("pump_off.raw", 1 - duty)):
        frequency, found = read_noise(context["folder"] / name)
        density = on_grid(frequency, found["onoise_spectrum"])
        white = float(on_grid(frequency, found["onoise_spectrum"], np.array([WHITE_FROM]))[0])
        # a gated density keeps share^2 of its slow part, and its white part folds back
        # as share*(1 - share)
        total = total + share ** 2 * density + share * (1 - share) * white
    return total


def resistor(context):
    """Open-circuit noise voltage of the filter's zero resistor (V^2/Hz)."""
    _, body = subcircuit(context["netlist"], "loop_filter")
    found = [d for d in devices(body) if d[0] == "xr"]
    if len(found) != 1 or found[0][2] != "rppd":
        raise NoiseError("loop_filter has no rppd named xr")
    _, _, model, parameters = found[0]
    deck = noise_deck(context, "filter resistor noise", f"""vb b 0 dc {VCTRL} ac 1
xr a b 0 {model} {' '.join(parameters)}""", [("resistor.raw", "a", "vb", {})])
    spice.run(deck, context["folder"], "resistor_noise")
    frequency, found = read_noise(context["folder"] / "resistor.raw")
    return on_grid(frequency, found["onoise_spectrum"])


def bias(context, output="ib_vco", held=0.9):
    """Short-circuit noise current (A^2/Hz) of one bias output, the others into diodes."""
    outputs = ["ib_vco", "ib_tail", "ib_div1", "ib_div2", "ib_div3"] + [f"ib_buf{k}" for k in range(5)]
    loads = "\n".join(f"xload_{node} {node} {node} 0 0 sg13_hv_nmos w=4u l=1u"
                      for node in outputs if node != output)
    body = f"""vd vdd 0 {{vdd}}
vh vddh 0 {{vddh}}
ven en 0 {{vddh}}
xbias en vref ib_cp {' '.join(outputs)} vddh vdd 0 bias
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u
{loads}
vhold {output} 0 dc {held} ac 1
bout out 0 v = i(vhold)"""
    deck = noise_deck(context, "bias noise", body, [("bias.raw", "out", "vhold", {})])
    spice.run(deck, context["folder"], "bias_noise")
    frequency, found = read_noise(context["folder"] / "bias.raw")
    return on_grid(frequency, found["onoise_spectrum"])


def sampled(frequency, density, slope, rate, limit):
    """Timing noise (s^2/Hz on GRID, zero above rate/2) of edges taken at `rate`, from the
    input-referred voltage noise over the input slope. The part from rate/2 to `limit` folds
    into the band below."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not slope > 0:
        raise NoiseError("edge slope must be positive")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("density is negative or not finite")
    band = (frequency >= rate / 2) & (frequency <= limit)
    folded = 2 / rate * float(np.trapezoid(density[band], frequency[band])) if band.sum() > 1 else 0.0
    low = np.where(GRID < rate / 2, on_grid(frequency, density) + folded, 0.0)
    return low / slope ** 2


def switching_point(context, name, body, knob, output, span, middle):
    """Knob current that puts `output` at `middle`, from a coarse and a fine dc sweep."""
    low, high = span
    for sweep in ("coarse", "fine"):
        step = (high - low) / 200
        deck = (f"* {name} transfer\n{context['header']}\n{context['netlist']}\n{body}\n"
                f".control\ndc {knob} {low:.6e} {high:.6e} {step:.6e}\n"
                f"wrdata {name}_{sweep}.txt v({output})\n.endc\n.end\n")
        spice.run(deck, context["folder"], f"{name}_{sweep}")
        current, (voltage,) = spice.read_wrdata(context["folder"] / f"{name}_{sweep}.txt", 1)
        above = voltage > middle
        flips = np.nonzero(above[:-1] != above[1:])[0]
        if flips.size == 0:
            raise NoiseError(f"{name}: {output} never crosses {middle:.3f} V over the knob's span")
        k = flips[0]
        low, high = current[max(k - 1, 0)], current[min(k + 2, current.size - 1)]
    k = flips[0]
    fraction = (middle - voltage[k]) / (voltage[k + 1] - voltage[k])
    return current[k] + fraction * (current[k + 1] - current[k])


def linear_edge(context, name, body, knob, source, output, frequency, span):
    """Output noise of a self-biased CMOS stage held at its switching point, referred to
    its input by the gain from `source` at the clock frequency."""
    vdd, _ = supplies(context["header"])
    current = switching_point(context, name, body, knob, output, span, vdd / 2)
    deck = (f"* {name} noise\n{context['header']}\n{context['netlist']}\n{body}\n"
            f".control\nalter {knob} dc={current:.9e}\nop\nprint v({output})\n"
            f"ac lin 1 {frequency:.6e} {frequency:.6e}\nlet gain = mag(v({output}))\n"
            f"print gain\n{noise_commands([(f'{name}.raw', output, source, {})])}\n.endc\n.end\n")
    log = spice.run(deck, context["folder"], f"{name}_noise")
    gain = re.search(r"^gain = ([-+.\deE]+)", log, flags=re.M)
    point = re.search(rf"^v\({output}\) = ([-+.\deE]+)", log, flags=re.M)
    if not gain or not point:
        raise NoiseError(f"{name}: no gain or operating point in the log")
    if abs(float(point.group(1)) - vdd / 2) > vdd / 4:
        raise NoiseError(f"{name}: {output} sits at {point.group(1)} V, off its switching point")
    if not float(gain.group(1)) > 0:
        raise NoiseError(f"{name}: no gain from {source}")
    noise_frequency, found = read_noise(context["folder"] / f"{name}.raw")
    return noise_frequency, found["onoise_spectrum"] / float(gain.group(1)) ** 2


def crystal_fixture():
    return (ROOT / "benches" / "crystal.spice").read_text()


def reference(context, fref=REFERENCE):
    """Timing noise (s^2/Hz) of the reference edge. xin is held, its swing taken as the
    regulated XO_PEAK, and a knob current into the second inverter's input sets the
    first inverter at its switching point. The stages after it see edges many times
    steeper, so their noise is left out."""
    xo = flattened(context["netlist"], "xtal_osc",
                   ["xin", "xout", "en", "oe", "ref_loop", "ref_logic", "vddh", "vdd", "0"], "xo_")
    body = f"""{crystal_fixture()}
vh vddh 0 {{vddh}}
vd vdd 0 {{vdd}}
ven en 0 {{vddh}}
voe oe 0 {{vddh}}
{xo}
xxtal xin xout vddh 0 crystal
vxin xin 0 dc {{0.64*vddh}} ac 1
iknob 0 xo_x2 dc 0
{PFD_LOAD.format(node="ref_loop")}
xw_logic ref_logic 0 cparasitic c=100f"""
    frequency, density = linear_edge(context, "reference", body, "iknob", "vxin", "xo_y2",
                                     fref, (-2e-6, 2e-6))
    slope = 2 * np.pi * fref * XO_PEAK
    return sampled(frequency, density, slope, fref, fref), edge_rms(frequency, density, slope, fref)


def buffer(context, common, swing, frequency, rate):
    """Timing noise (s^2/Hz) of a cml_to_cmos output into 100 fF, driven at `frequency` by
    a sine of the ring's common level and single-ended peak swing, its edges taken at `rate`."""
    stage = flattened(context["netlist"], "cml_to_cmos",
                      ["in_p", "in_n", "ib", "en", "out", "vddh", "vdd", "0"], "buf_")
    body = f"""vh vddh 0 {{vddh}}
vd vdd 0 {{vdd}}
ven en 0 {{vddh}}
iib vddh ib {IB}
vin_p in_p 0 dc {common:.4f} ac 1
vin_n in_n 0 dc {common:.4f}
{stage}
xload out 0 cap_cmim w=8.16u l=8.16u
iknob 0 buf_ap dc 0"""
    found, density = linear_edge(context, "buffer", body, "iknob", "vin_p", "buf_bp", frequency,
                                 (-2e-6, 2e-6))
    slope = 2 * np.pi * frequency * swing
    return sampled(found, density, slope, rate, frequency), edge_rms(found, density, slope, frequency)


def edge_rms(frequency, density, slope, limit):
    """Rms timing noise of one edge (s), input noise up to `limit` over the slope."""
    band = frequency <= limit
    return float(np.sqrt(np.trapezoid(density[band], frequency[band])) / slope)
