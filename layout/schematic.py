"""Device sizes and ring transistors of ring_vco, read from its schematic for the layout script."""
import pathlib
import re

MODELS = ("npn13g2", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
          "rppd", "rhigh", "rsil", "cap_cmim")
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# instances of one ring transistor are placed on a grid of two rows, half of them on each side
# of the pair's axis, so that both transistors of a pair share a centroid
COUNTS = (1, 2, 4)


class SchematicError(ValueError):
    pass


class Device:
    def __init__(self, name, nodes, model, parameters):
        self.name, self.nodes, self.model, self.parameters = name, nodes, model, parameters

    def size(self, key, default=None):
        """A length parameter in um."""
        if key not in self.parameters:
            if default is None:
                raise SchematicError(f"{self.name} has no {key}")
            return default
        return round(number(self.parameters[key], self.name) * 1e6, 4)

    def fingers(self):
        return int(round(number(self.parameters.get("ng", "1"), self.name)))


def number(text, where="value"):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise SchematicError(f"{where}: not a number: {text}")
    return float(found.group(1)) * SCALES.get(found.group(2) or "", 1.0)


def devices(path, cell="ring_vco"):
    """The instances of one subcircuit, with comments dropped and continuations joined."""
    lines = []
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError(f"{path}: a continuation with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, inside = [], False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:]]
        elif keyword == ".ends" and inside:
            return ports, found
        elif inside and keyword.startswith("x"):
            at = next((k for k, word in enumerate(words) if word.lower() in MODELS), None)
            if at is None:
                raise SchematicError(f"{words[0]}: no device model that the layout draws")
            parameters = {}
            for word in words[at + 1:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise SchematicError(f"{words[0]}: not a parameter: {word}")
                parameters[key.lower()] = value
            found.append(Device(words[0].lower(), [word.lower() for word in words[1:at]],
                                words[at].lower(), parameters))
        elif inside:
            raise SchematicError(f"{path}: a line the layout script can't read: {line.strip()}")
    raise SchematicError(f"{path}: no complete .subckt {cell}")


def one(candidates, what):
    if len(candidates) != 1:
        raise SchematicError(f"{len(candidates)} devices for {what}, one expected")
    return candidates[0]


def same(values, what):
    values = list(values)
    if not values or any(value != values[0] for value in values):
        raise SchematicError(f"{what} differ: {values}")
    return values[0]


def mos(device):
    return device.size("w"), device.size("l"), device.fingers()


def transistors(found):
    """The ring's HBTs, those with a collector on an output, as {(collector, base, emitter):
    instance count}, every instance Nx=1."""
    groups = {}
    for device in found:
        if device.model != "npn13g2" or device.nodes[:1] == [] or device.nodes[0] not in OUTPUTS:
            continue
        if len(device.nodes) != 4:
            raise SchematicError(f"{device.name}: an npn13G2 with {len(device.nodes)} nodes")
        if number(device.parameters.get("nx", "1"), device.name) != 1:
            raise SchematicError(f"{device.name}: Nx must be 1, parallel instances are drawn instead")
        if "m" in device.parameters:
            raise SchematicError(f"{device.name}: m= is not drawn, repeat the instance")
        key = tuple(device.nodes[:3])
        groups[key] = groups.get(key, 0) + 1
    return groups


def latched_stages(found):
    """stages() with each latch transistor's emitter taken back to its tail through its resistor."""
    behind = {}
    for device in found:
        if device.model == "rppd" and len(device.nodes) >= 2 and device.nodes[0].startswith("emitter_"):
            behind[device.nodes[0]] = device.nodes[1]
    return stages(found, behind)


def stages(found, behind=None):
    """The four pairs from the top of the layout down, each as (emitter, left, right) with
    left and right as (collector, base); the left transistor has the positive collector."""
    groups = transistors(found)
    if behind:
        groups = {(c, b, behind.get(e, e)): n for (c, b, e), n in groups.items()}
    count = same(groups.values(), "instance counts of the ring transistors")
    if count not in COUNTS:
        raise SchematicError(f"{count} instances a transistor; the layout draws {COUNTS}")
    pairs = {}
    for collector, base, emitter in groups:
        pairs.setdefault(emitter, []).append((collector, base))

    blocks = {}
    for emitter, members in pairs.items():
        if len(members) != 2:
            raise SchematicError(f"{emitter}: {len(members)} transistors, a pair expected")
        members.sort(key=lambda member: not member[0].endswith("_p"))
        collectors = {collector for collector, _ in members}
        stage = "i" if collectors == {"i_p", "i_n"} else "q" if collectors == {"q_p", "q_n"} else None
        if stage is None:
            raise SchematicError(f"{emitter}: collectors {sorted(collectors)} are not one stage's outputs")
        role = "latch" if {base for _, base in members} == collectors else "input"
        if (stage, role) in blocks:
            raise SchematicError(f"two {role} pairs in stage {stage}")
        blocks[(stage, role)] = (emitter, *members)
    order = [("i", "latch"), ("i", "input"), ("q", "input"), ("q", "latch")]
    missing = [key for key in order if key not in blocks]
    if missing or len(blocks) != 4:
        raise SchematicError(f"ring pairs missing: {missing}")
    return count, [blocks[key] for key in order]


def grid(count):
    """Columns and rows of one pair's instances, and for each instance of the left transistor
    its (column, row), columns counted outwards from the pair's axis on the left side. The
    right transistor takes the mirror image, so the pair is a checkerboard."""
    if count not in COUNTS:
        raise SchematicError(f"{count} instances a transistor; the layout draws {COUNTS}")
    rows = 1 if count == 1 else 2
    columns = 2 * count // rows
    left = [(column, row) for row in range(rows) for column in range(columns // 2)
            if (column + row) % 2 == 0]
    right = [(column, row) for row in range(rows) for column in range(columns // 2)
             if (column + row) % 2 == 1]
    return columns, rows, left, right


def loads(found):
    """Width and length of the load resistors, which must be alike."""
    sizes = []
    for output in OUTPUTS:
        load = one([d for d in found if d.model == "rppd" and set(d.nodes[:2]) == {"vddh", output}],
                   f"the load of {output}")
        sizes.append((load.size("w"), load.size("l")))
    return same(sizes, "load resistor sizes")


def inverters(found):
    """{input: (output, pull-up size, pull-down size)} for the static inverters of the cell."""
    found_inverters = {}
    for pull_down in found:
        if pull_down.model != "sg13_hv_nmos" or pull_down.nodes[2:] != ["vss", "vss"]:
            continue
        output, gate = pull_down.nodes[:2]
        pull_up = [d for d in found if d.model == "sg13_hv_pmos"
                   and d.nodes == [output, gate, "vddh", "vddh"]]
        if pull_up:
            found_inverters[gate] = (output, mos(one(pull_up, f"the pull-up of {gate}")), mos(pull_down))
    return found_inverters


def banks(found):
    """The capacitor bank on each output: its fixed capacitor's side and, for each band bit,
    (capacitor side, switch width, switch fingers), with the switch length. Every output must
    carry the same bank, because the layout draws it once."""
    selects = {output: bit for bit in range(5)
               for gate, (output, _, _) in inverters(found).items() if gate == f"band{bit}"}
    if sorted(selects.values()) != list(range(5)):
        raise SchematicError("an inverter for each of band0 to band4 expected")

    def side(capacitor):
        width, length = capacitor.size("w"), capacitor.size("l")
        if abs(width - length) > 1e-9:
            raise SchematicError(f"{capacitor.name}: the layout draws square capacitors")
        return width

    found_banks, lengths = [], []
    for output in OUTPUTS:
        capacitors = [d for d in found if d.model == "cap_cmim" and d.nodes[0] == output]
        fixed = one([c for c in capacitors if c.nodes[1] == "vss"], f"the fixed capacitor of {output}")
        bits = {}
        for capacitor in capacitors:
            if capacitor is fixed:
                continue
            plate = capacitor.nodes[1]
            switch = one([d for d in found if d.model == "sg13_hv_nmos" and d.nodes[0] == plate],
                         f"the switch of {capacitor.name}")
            if switch.nodes[2:] != ["vss", "vss"] or switch.nodes[1] not in selects:
                raise SchematicError(f"{switch.name}: a band switch from its plate to vss expected")
            width, length, fingers = mos(switch)
            bits[selects[switch.nodes[1]]] = (side(capacitor), width, fingers)
            lengths.append(length)
        if sorted(bits) != list(range(5)):
            raise SchematicError(f"{output}: band bits {sorted(bits)}, 0 to 4 expected")
        found_banks.append((side(fixed), bits))
    fixed, bits = same(found_banks, "capacitor banks of the four outputs")
    return fixed, bits, same(lengths, "band switch lengths")


def named(found):
    """Every instance by its name."""
    return {device.name: device for device in found}


def latch_emitters(found, blocks):
    """For each latch pair, the emitter nets of its two transistors and their resistors to the
    pair's tail, as [(emitter, resistor)] in the order of the pair's left and right transistor."""
    groups = transistors(found)
    split = {}
    for tail, left, right in (blocks[0], blocks[3]):
        pair = []
        for collector, base in (left, right):
            emitter = one([e for (c, b, e) in groups if (c, b) == (collector, base)],
                          f"the emitter of the transistor at {collector}")
            resistor = one([d for d in found if d.model == "rppd" and d.nodes[:2] == [emitter, tail]],
                           f"the resistor from {emitter} to {tail}")
            pair.append((emitter, resistor.name))
        split[tail] = pair
    return split


def ring(path):
    """Everything the layout script takes from the schematic."""
    ports, found = devices(path)
    count, blocks = latched_stages(found)
    fixed, bits, switch_length = banks(found)
    logic = inverters(found)
    return {"ports": ports, "count": count, "blocks": blocks, "load": loads(found),
            "fixed": fixed, "bits": bits, "switch_length": switch_length,
            "inverters": {gate: logic[gate] for gate in [f"band{bit}" for bit in range(5)]},
            "latches": latch_emitters(found, blocks), "devices": named(found)}
