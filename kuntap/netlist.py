"""Gate-level Verilog of kit standard cells to a SPICE subcircuit of the kit's cells."""

import re
from dataclasses import dataclass, field

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vdd", "vss")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+|\S")
CONSTANT = re.compile(r"\d*'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_?]+)")


class NetlistError(ValueError):
    pass


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    cells: list = field(default_factory=list)
    assigns: list = field(default_factory=list)


# reading

def strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def name_of(token):
    return token[1:] if token.startswith("\\") else token


def statements(text):
    """Token lists of the statements between module and endmodule, split at semicolons."""
    tokens = TOKEN.findall(strip(text))
    current = []
    for token in tokens:
        if token == "endmodule":
            if current:
                raise NetlistError(f"statement not closed before endmodule: {' '.join(current)}")
            yield ["endmodule"]
        elif token == ";":
            yield current
            current = []
        else:
            current.append(token)
    if current:
        raise NetlistError(f"statement not closed: {' '.join(current[:12])}")


def read_range(tokens, index):
    """(msb, lsb, next index) of a range such as [7:0] at tokens[index], or a single bit."""
    if index < len(tokens) and tokens[index] == "[":
        try:
            msb, colon, lsb, close = tokens[index + 1:index + 5]
            if colon != ":" or close != "]":
                raise ValueError
            return int(msb), int(lsb), index + 5
        except ValueError:
            raise NetlistError(f"unreadable range in: {' '.join(tokens)}") from None
    return 0, 0, index


def read_reference(tokens, index):
    """A connection: ('net', name, bit), ('const', value) or ('open',), and the next index."""
    token = tokens[index]
    if token == ")":
        return ("open",), index
    constant = CONSTANT.fullmatch(token)
    if constant:
        base, digits = constant.groups()
        digits = digits.replace("_", "").lower()
        if base.lower() not in "bh" or digits not in ("0", "1"):
            raise NetlistError(f"constant {token} cannot be tied to a supply")
        return ("const", int(digits)), index + 1
    if token in "{}":
        raise NetlistError(f"concatenation in a connection is not supported: {' '.join(tokens)}")
    name = name_of(token)
    if index + 1 < len(tokens) and tokens[index + 1] == "[":
        if index + 3 >= len(tokens) or tokens[index + 3] != "]":
            raise NetlistError(f"unreadable bit select of {name}")
        return ("net", name, int(tokens[index + 2])), index + 4
    return ("net", name, None), index + 1


def parse(text):
    """The one module of a structural netlist."""
    module = None
    for tokens in statements(text):
        if not tokens:
            continue
        head = tokens[0]
        if head == "module":
            if module is not None:
                raise NetlistError("more than one module in the netlist")
            names = [name_of(token) for token in tokens[2:] if token not in "(),"]
            module = Module(name_of(tokens[1]), names)
        elif module is None:
            raise NetlistError(f"statement outside a module: {' '.join(tokens[:6])}")
        elif head == "endmodule":
            continue
        elif head in ("input", "output", "inout", "wire"):
            index = 1
            while index < len(tokens) and tokens[index] in ("wire", "reg", "logic", "signed"):
                index += 1
            msb, lsb, index = read_range(tokens, index)
            for token in tokens[index:]:
                if token == ",":
                    continue
                name = name_of(token)
                module.widths[name] = (msb, lsb)
                if head != "wire":
                    module.directions[name] = head
        elif head == "assign":
            if "=" not in tokens:
                raise NetlistError(f"unreadable assign: {' '.join(tokens)}")
            split = tokens.index("=")
            left, _ = read_reference(tokens[1:split], 0)
            right, _ = read_reference(tokens[split + 1:], 0)
            module.assigns.append((left, right))
        else:
            module.cells.append(read_cell(tokens))
    if module is None:
        raise NetlistError("no module in the netlist")
    return module


def read_cell(tokens):
    if len(tokens) < 4 or tokens[2] != "(" or tokens[-1] != ")":
        raise NetlistError(f"unreadable instance: {' '.join(tokens[:8])}")
    kind, instance = tokens[0], name_of(tokens[1])
    pins = {}
    index = 3
    while index < len(tokens) - 1:
        if tokens[index] == ",":
            index += 1
            continue
        if tokens[index] != "." or tokens[index + 2] != "(":
            raise NetlistError(f"{instance}: connections must be by name")
        pin = tokens[index + 1]
        reference, index = read_reference(tokens, index + 3)
        if tokens[index] != ")":
            raise NetlistError(f"{instance}: unreadable connection of {pin}")
        if pin in pins:
            raise NetlistError(f"{instance}: pin {pin} connected twice")
        pins[pin] = reference
        index += 1
    return kind, instance, pins


# kit ports

def subckt_ports(text, names=None):
    """{cell: [port, ...]} from the .subckt lines of a kit cell file."""
    ports = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+)*)", text, re.MULTILINE | re.IGNORECASE):
        if names is None or match.group(1) in names:
            ports[match.group(1)] = match.group(2).split()
    return ports


def outputs(ports):
    """Output pins of a kit cell. The kit lists the inputs, then VGND VNB VPB VPWR, then the
    outputs, and a cell laid out any other way is refused rather than guessed."""
    power = [index for index, port in enumerate(ports) if port in POWER]
    if [ports[index] for index in power] != ["VGND", "VNB", "VPB", "VPWR"] or power != list(
            range(power[0], power[0] + 4)):
        raise NetlistError(f"cell with supply pins {[ports[i] for i in power]} is not supported")
    return set(ports[power[-1] + 1:])


# conversion

def wrap(first, words, width=100):
    """A SPICE line with its words carried on + lines past width."""
    lines, line = [], first
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def bit_name(name, bit, width):
    """SPICE node of one net bit: band[2] becomes band_2, and every other character outside
    letters, digits and underscores becomes an underscore."""
    base = re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", name))
    if width == (0, 0) and bit in (None, 0):
        return base
    return f"{base}_{bit}"


def bits(width):
    msb, lsb = width
    step = 1 if msb >= lsb else -1
    return list(range(lsb, msb + step, step))


class Nets:
    """Net bits of a module, merged by its assigns, with one SPICE node each."""

    def __init__(self, module):
        self.module = module
        self.parent = {}

    def key(self, reference):
        kind = reference[0]
        if kind == "const":
            return ("const", reference[1])
        _, name, bit = reference
        if name not in self.module.widths:
            raise NetlistError(f"net {name} is not declared")
        width = self.module.widths[name]
        if bit is None:
            if width[0] != width[1]:
                raise NetlistError(f"bus {name} connected whole to a one-bit pin")
            bit = width[0]
        if bit not in bits(width):
            raise NetlistError(f"bit {bit} of {name} is out of its range")
        return ("net", name, bit)

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a == b:
            return
        # a module port or a constant names the merged net
        if self.rank(b) > self.rank(a):
            a, b = b, a
        if self.rank(a) and self.rank(b):
            raise NetlistError(f"assign joins {self.label(a)} and {self.label(b)}, which cannot be one node")
        self.parent[b] = a

    def rank(self, key):
        if key[0] == "const":
            return 2
        return 1 if key[1] in self.module.directions else 0

    def label(self, key):
        return f"constant {key[1]}" if key[0] == "const" else f"{key[1]}[{key[2]}]"

    def node(self, key):
        key = self.find(key)
        if key[0] == "const":
            return SUPPLIES[0] if key[1] else SUPPLIES[1]
        _, name, bit = key
        return bit_name(name, bit, self.module.widths[name])


def port_nodes(module):
    """Subcircuit ports in the module's port order, each bus from its lowest bit."""
    nodes = []
    for name in module.ports:
        if name not in module.directions:
            raise NetlistError(f"port {name} has no direction")
        if module.directions[name] == "inout":
            raise NetlistError(f"inout port {name} is not supported")
        width = module.widths[name]
        nodes += [(name, bit, bit_name(name, bit, width)) for bit in sorted(bits(width))]
    return nodes


def convert(text, kit_text, title=None):
    """SPICE subcircuit of a structural netlist, its ports (supplies last) and the kit cells it uses."""
    module = parse(text)
    nets = Nets(module)
    for left, right in module.assigns:
        if left[0] != "net":
            raise NetlistError("assign to a constant")
        if right[0] == "open":
            raise NetlistError("assign from nothing")
        nets.join(nets.key(left), nets.key(right))

    kinds = sorted({kind for kind, _, _ in module.cells})
    kit = subckt_ports(kit_text, set(kinds))
    unknown = [kind for kind in kinds if kind not in kit]
    if unknown:
        raise NetlistError(f"cells not in the kit: {', '.join(unknown)}")

    # drivers and loads
    driven, used = {}, set()
    for name, direction in module.directions.items():
        for bit in bits(module.widths[name]):
            key = nets.find(("net", name, bit))
            if direction == "input":
                driven[key] = f"input {name}"
            else:
                used.add(key)
    rows = []
    instances = set()
    for kind, instance, pins in module.cells:
        ports = kit[kind]
        driving = outputs(ports)
        extra = [pin for pin in pins if pin not in ports]
        if extra:
            raise NetlistError(f"{instance} ({kind}) has no pin {', '.join(extra)}")
        nodes = []
        for pin in ports:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            reference = pins.get(pin, ("open",))
            if reference[0] == "open":
                if pin not in driving:
                    raise NetlistError(f"{instance} ({kind}): input {pin} is not connected")
                nodes.append(f"open_{bit_name(instance, None, (0, 0))}_{pin}")
                continue
            key = nets.find(nets.key(reference))
            if pin in driving:
                if key[0] == "const":
                    raise NetlistError(f"{instance} ({kind}): output {pin} drives a constant")
                if key in driven:
                    raise NetlistError(f"{nets.label(key)} driven by {driven[key]} and {instance}")
                driven[key] = instance
            else:
                used.add(key)
            nodes.append(nets.node(key))
        label = "x" + bit_name(instance, None, (0, 0))
        if label.lower() in instances:
            raise NetlistError(f"two instances named {label}")
        instances.add(label.lower())
        rows.append(f"{label} {' '.join(nodes)} {kind}")

    undriven = sorted(nets.label(key) for key in used if key[0] != "const" and key not in driven)
    if undriven:
        raise NetlistError(f"nets used but never driven: {', '.join(undriven[:8])}")

    # every bit must map to a node of its own
    seen = {}
    for name, width in module.widths.items():
        for bit in bits(width):
            key = nets.find(("net", name, bit))
            node = nets.node(key)
            if key[0] == "net" and node.lower() in SUPPLIES:
                raise NetlistError(f"net {name} would merge with the supply {node}")
            if seen.setdefault(node.lower(), key) != key:
                raise NetlistError(f"{nets.label(key)} and {nets.label(seen[node.lower()])} both map to {node}")

    ports = [node for _, _, node in port_nodes(module)]
    header = [f"* {title or module.name}: kit standard cells, converted from gate-level Verilog"]
    header += wrap(f".subckt {module.name}", ports + list(SUPPLIES))
    spice = "\n".join(header + rows + [f".ends {module.name}"]) + "\n"
    return spice, ports + list(SUPPLIES), kinds
