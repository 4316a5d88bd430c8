"""Product configuration: loading and checking."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130A",)

# Devices the compiler can netlist and draw, with their least length and width in um.
DEVICES = {
    "nfet_01v8": (0.15, 0.42),
    "nfet_01v8_lvt": (0.15, 0.42),
    "pfet_01v8": (0.15, 0.42),
    "pfet_01v8_lvt": (0.35, 0.42),
    "pfet_01v8_hvt": (0.15, 0.42),
    "cap_mim_m3_1": (2.0, 2.0),
}

FRONT_DEVICES = ("hold", "pair", "tail", "load", "source", "az_switch",
                 "switch_n", "switch_p", "logic_n", "logic_p")

# Roles whose sizes are fixed by rule rather than by an equation: the switches and the logic.
FIXED_ROLES = ("az_switch", "switch_n", "switch_p", "logic_n", "logic_p")

GENERATOR_KEYS = ("reference_ua", "trim_bits", "channel_bus_ff", "bus_wire_pf")
BUDGET_KEYS = ("noise_lsb", "offset_lsb", "delay_ns", "v_az_min", "reset_noise_lsb", "ramp_inl_lsb", "trim_step_pct",
               "trim_margin_pct", "vstart_error_mv", "amplifier_offset_mv", "bus_error_lsb", "generator_ua",
               "spare_cycles",
               "hold_cycles", "reset_cycles", "sample_ns")
WHOLE_BUDGETS = ("spare_cycles", "hold_cycles", "reset_cycles")

CONVERTER_KEYS = ("bits", "count_clock_mhz", "input_min_v", "input_max_v", "vstart_v",
                  "supply_v", "event_rate_khz", "channels")


class ConfigError(ValueError):
    """A configuration that can't be used; the message starts with the key."""

    def __init__(self, key, problem):
        super().__init__(f"{key}: {problem}")
        self.key = key


@dataclass(frozen=True)
class Device:
    device: str
    w: float
    l: float
    fingers: int
    reason: str

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"


@dataclass(frozen=True)
class Config:
    name: str
    kit: str
    corners: str
    bits: int
    count_clock_mhz: float
    input_min_v: float
    input_max_v: float
    vstart_v: float
    supply_v: float
    event_rate_khz: float
    channels: tuple
    front: dict
    generator: dict
    budget: dict
    path: Path

    @property
    def lsb_v(self):
        return (self.input_max_v - self.input_min_v) / 2 ** self.bits


def _table(data, key):
    value = data.get(key.rsplit(".", 1)[-1])
    if value is None:
        raise ConfigError(key, "missing")
    if not isinstance(value, dict):
        raise ConfigError(key, "must be a table")
    return value


def _get(table, prefix, name):
    if name not in table:
        raise ConfigError(f"{prefix}.{name}", "missing")
    return table[name]


def _number(table, prefix, name, positive=True):
    value = _get(table, prefix, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ConfigError(f"{prefix}.{name}", f"must be a number, not {value!r}")
    if positive and value <= 0:
        raise ConfigError(f"{prefix}.{name}", f"must be above 0, not {value!r}")
    return float(value)


def _integer(table, prefix, name, least):
    value = _get(table, prefix, name)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ConfigError(f"{prefix}.{name}", f"must be a whole number, not {value!r}")
    if value < least:
        raise ConfigError(f"{prefix}.{name}", f"must be at least {least}, not {value}")
    return value


def _text(table, prefix, name):
    value = _get(table, prefix, name)
    if not isinstance(value, str) or not value.strip():
        raise ConfigError(f"{prefix}.{name}", "must be a non-empty string")
    return value


def _only(table, prefix, allowed):
    for name in table:
        if name not in allowed:
            raise ConfigError(f"{prefix}.{name}", "unknown key")


def _device(table, prefix, fixed):
    """A role's device kind with its reason; the switches and the logic also carry their size."""
    allowed = ("device", "w", "l", "fingers", "reason") if fixed else ("device", "reason")
    _only(table, prefix, allowed)
    kind = _text(table, prefix, "device")
    if kind not in DEVICES:
        raise ConfigError(f"{prefix}.device", f"unknown device {kind!r}; known: {', '.join(DEVICES)}")
    reason = _text(table, prefix, "reason")
    if not fixed:
        return Device(kind, 0.0, 0.0, 1, reason)
    w = _number(table, prefix, "w")
    l = _number(table, prefix, "l")
    least_l, least_w = DEVICES[kind]
    if l < least_l:
        raise ConfigError(f"{prefix}.l", f"{l} um is below the least length of {kind}, {least_l} um")
    if w < least_w:
        raise ConfigError(f"{prefix}.w", f"{w} um is below the least width of {kind}, {least_w} um")
    fingers = _integer(table, prefix, "fingers", 1) if "fingers" in table else 1
    return Device(kind, w, l, fingers, reason)


def parse(data, path=Path("<memory>")):
    _only(data, "", ("product", "converter", "front", "generator", "budget"))
    product = _table(data, "product")
    _only(product, "product", ("name", "kit", "corners"))
    name = _text(product, "product", "name")
    corners = _text(product, "product", "corners")
    kit = _text(product, "product", "kit")
    if kit not in KITS:
        raise ConfigError("product.kit", f"unknown kit {kit!r}; this compiler knows {', '.join(KITS)}")

    converter = _table(data, "converter")
    _only(converter, "converter", CONVERTER_KEYS)
    bits = _integer(converter, "converter", "bits", 1)
    values = {key: _number(converter, "converter", key)
              for key in ("count_clock_mhz", "input_min_v", "input_max_v", "vstart_v", "supply_v", "event_rate_khz")}
    if values["input_max_v"] <= values["input_min_v"]:
        raise ConfigError("converter.input_max_v",
                          f"{values['input_max_v']} V is not above input_min_v, {values['input_min_v']} V")
    if not values["vstart_v"] < values["input_min_v"]:
        raise ConfigError("converter.vstart_v", "must lie below input_min_v")
    if values["input_max_v"] >= values["supply_v"]:
        raise ConfigError("converter.input_max_v", "must lie below supply_v")
    channels = _get(converter, "converter", "channels")
    if (not isinstance(channels, list) or not channels
            or any(isinstance(count, bool) or not isinstance(count, int) or count < 1 for count in channels)):
        raise ConfigError("converter.channels", f"must be a list of whole numbers above 0, not {channels!r}")

    front = _table(data, "front")
    _only(front, "front", FRONT_DEVICES)
    devices = {key: _device(_table(front, f"front.{key}"), f"front.{key}", key in FIXED_ROLES)
               for key in FRONT_DEVICES}
    if devices["hold"].device != "cap_mim_m3_1":
        raise ConfigError("front.hold.device", "the hold capacitor must be cap_mim_m3_1")
    for key in FRONT_DEVICES[1:]:
        if devices[key].device == "cap_mim_m3_1":
            raise ConfigError(f"front.{key}.device", "must be a transistor")

    generator = _table(data, "generator")
    _only(generator, "generator", GENERATOR_KEYS)
    generator_values = {key: _number(generator, "generator", key) for key in GENERATOR_KEYS if key != "trim_bits"}
    generator_values["trim_bits"] = _integer(generator, "generator", "trim_bits", 1)

    budget = _table(data, "budget")
    _only(budget, "budget", BUDGET_KEYS)
    budget_values = {key: (_integer(budget, "budget", key, 0) if key in WHOLE_BUDGETS
                           else _number(budget, "budget", key)) for key in BUDGET_KEYS}

    return Config(name=name, kit=kit, corners=corners, bits=bits, channels=tuple(channels), front=devices,
                  generator=generator_values, budget=budget_values, path=Path(path), **values)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ConfigError(str(path), f"can't be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(str(path), f"not TOML ({error})") from None
    return parse(data, path)
