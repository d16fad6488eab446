"""Netlist descriptions of kirlo cells, written through Hdl21 or as plain SPICE.

Both paths write kit sizes in plain microns (w=4 l=1) with w the total width over nf fingers,
because the combined model library rejects SI-suffixed sizes.
"""

import io
import re
from dataclasses import dataclass, field, replace

from kirlo.tech import DEVICES

MOS_PINS = ("d", "g", "s", "b")


@dataclass(frozen=True)
class Mos:
    name: str
    device: str                     # key of tech.DEVICES
    pins: dict                      # d, g, s, b -> net
    w: float                        # total width, um
    l: float
    nf: int = 1

    @property
    def model(self):
        return DEVICES[self.device]["model"]


@dataclass(frozen=True)
class Mim:
    name: str
    top: str                        # capm plate, written first
    bottom: str                     # met3 plate
    w: float                        # capm width and length, um
    l: float
    model: str = "sky130_fd_pr__cap_mim_m3_1"


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def place(self, sub, prefix, nets):
        """Add the devices of circuit `sub`, named prefix_NAME, with its ports wired to `nets` and its inner
        nets renamed prefix_NET."""
        missing = [port for port in sub.ports if port not in nets]
        if missing:
            raise ValueError(f"{sub.name}: no net for port {', '.join(missing)}")

        def net(name):
            return nets[name] if name in sub.ports else f"{prefix}_{name}"

        for device in sub.devices:
            if isinstance(device, Mim):
                self.devices.append(replace(device, name=f"{prefix}_{device.name}", top=net(device.top),
                                            bottom=net(device.bottom)))
            else:
                pins = {pin: net(value) for pin, value in device.pins.items()}
                self.devices.append(replace(device, name=f"{prefix}_{device.name}", pins=pins))

    def nets(self):
        found = list(self.ports)
        for device in self.devices:
            for net in _terminals(device):
                if net not in found:
                    found.append(net)
        return found


def _terminals(device):
    if isinstance(device, Mim):
        return [device.top, device.bottom]
    return [device.pins[pin] for pin in MOS_PINS]


def _number(value):
    return f"{value:.6g}"


def plain_spice(circuit):
    lines = [f"* {circuit.name}, written by kirlo.netlist (plain SPICE)", "",
             f".SUBCKT {circuit.name} " + " ".join(circuit.ports)]
    for device in circuit.devices:
        nodes = " ".join(_terminals(device))
        if isinstance(device, Mim):
            lines.append(f"X{device.name} {nodes} {device.model} w={_number(device.w)} l={_number(device.l)} m=1")
        else:
            lines.append(f"X{device.name} {nodes} {device.model} "
                         f"w={_number(device.w)} l={_number(device.l)} nf={device.nf} m=1")
    lines += [".ENDS", ""]
    return "\n".join(lines)


def hdl21_available():
    try:
        import hdl21  # noqa: F401
        import sky130_hdl21  # noqa: F401
    except ImportError:
        return False
    return True


_HDL21_MOS = {
    "nfet_01v8_lvt": "NMOS_1p8V_LOW",
    "pfet_01v8_lvt": "PMOS_1p8V_LOW",
    "nfet_03v3_nvt": "NMOS_3p3V_NAT",
}


def hdl21_module(circuit):
    import hdl21 as h
    import sky130_hdl21 as sky

    module = h.Module(name=circuit.name)
    signals = {}
    for name in circuit.nets():
        signal = h.Port(name=name) if name in circuit.ports else h.Signal(name=name)
        signals[name] = module.add(signal)
    for device in circuit.devices:
        if isinstance(device, Mim):
            params = sky.Sky130MimParams(w=device.w, l=device.l)
            instance = sky.primitives.MIM_M3(params)(p=signals[device.top], n=signals[device.bottom])
        else:
            primitive = getattr(sky.primitives, _HDL21_MOS[device.device])
            params = sky.Sky130MosParams(w=device.w, l=device.l, nf=device.nf)
            instance = primitive(params)(**{pin: signals[device.pins[pin]] for pin in MOS_PINS})
        module.add(instance, name=device.name)
    return module


def hdl21_spice(circuit):
    import hdl21 as h

    buffer = io.StringIO()
    h.netlist(hdl21_module(circuit), buffer, fmt="spice")
    return f"* {circuit.name}, written by kirlo.netlist through Hdl21\n" + buffer.getvalue()


def write_spice(circuit, path=None):
    """SPICE text of the circuit, through Hdl21 where it is installed. Returns (text, path name)."""
    if hdl21_available():
        text, route = hdl21_spice(circuit), "hdl21"
    else:
        text, route = plain_spice(circuit), "plain"
    if path is not None:
        with open(path, "w") as handle:
            handle.write(text)
    return text, route


PARAMETER = re.compile(r"(\w+)\s*=\s*'?([^'\s]+)'?")


def logical_lines(text):
    """Lines of a SPICE text without comments, continuations joined. Raises ValueError on a stray '+'."""
    logical = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not logical:
                raise ValueError(f"continuation with nothing before it: {raw!r}")
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    return logical


def read_devices(text):
    """Devices of the first subcircuit of a SPICE text: sorted (model, terminals, w, l, nf) tuples.

    Raises ValueError on a line it cannot read.
    """
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if inside:
                raise ValueError("nested .subckt")
            inside, ports = True, line.split()[2:]
        elif word == ".ends":
            if not inside:
                raise ValueError(".ends without .subckt")
            return ports, sorted(devices)
        elif inside and word.startswith("x"):
            body = line.split("=")[0].split()
            tail = line[len(" ".join(body[:-1])):]
            fields = body[:-1]
            model = fields[-1].lower()
            count = 2 if "cap_mim" in model else 4
            if len(fields) != count + 2:
                raise ValueError(f"cannot read device line: {line!r}")
            params = dict(PARAMETER.findall(tail))
            try:
                w, l, nf = float(params["w"]), float(params["l"]), int(float(params.get("nf", 1)))
            except (KeyError, ValueError) as error:
                raise ValueError(f"device without plain w, l: {line!r}") from error
            terminals = tuple(f.lower() for f in fields[1:-1])
            devices.append((model, terminals, round(w, 6), round(l, 6), nf))
        elif inside and word.startswith("."):
            continue
        elif inside:
            raise ValueError(f"cannot read line: {line!r}")
    raise ValueError("no complete .subckt")
