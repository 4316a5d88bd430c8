"""Fitted kit coefficients from the committed kit study, and the device equations that use them."""

import json
import math
from pathlib import Path

from scipy import optimize

from .corners import CornerError, from_table, same_point
from .kit_passives import place, taken

DATA = Path(__file__).parent / "data"
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class KitError(ValueError):
    pass


def kelvin(temp_c):
    return temp_c + 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * kelvin(temp_c) / CHARGE


def read(name, kit="sky130A"):
    path = DATA / f"{kit}_{name}.json"
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise KitError(f"no kit study for {kit}: {path.name} is missing") from None
    except json.JSONDecodeError as error:
        raise KitError(f"{path.name} is not JSON ({error})") from None
    if not isinstance(data, dict) or "generated" not in data:
        raise KitError(f"{path.name} does not say how it was generated")
    return data


def entry(data, *keys):
    """A finite number, or a table, at keys; a missing one names its path."""
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise KitError(f"kit study has no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, dict, list, str)):
        raise KitError(f"kit study entry {'.'.join(keys)} is not usable")
    if isinstance(value, (int, float)) and not math.isfinite(value):
        raise KitError(f"kit study entry {'.'.join(keys)} is not finite")
    return value


# PASSIVES

# Tables of the passives study keyed by corner.
PER_CORNER = {"pnp_05v5": ("veb_v", "ideality", "log_residual_v"),
              "res_xhigh_po": ("resistance_ohm", "sheet_ohm", "end_ohm", "max_residual_fraction"),
              "cap_mim_m3_1": ("capacitance_f", "area_f_per_um2", "perimeter_f_per_um", "max_residual_fraction",
                               "spread_vs_tt"),
              "dac_chain": ("gain",)}


class Passives:
    def __init__(self, data):
        self.data = data
        self.corners = tuple(entry(data, "corners"))

    def named(self, corner):
        """The study's name for a corner's operating point, or None where the study did not run there."""
        try:
            return same_point(from_table(entry(self.data, "corners")), corner)
        except CornerError as error:
            raise KitError(f"kit study corners: {error}") from None

    def for_corners(self, corners, study):
        """The study's entries under the names of corners; study(corner) fits a corner that the
        study lacks."""
        record = json.loads(json.dumps(self.data))
        record["corners"] = {}
        for device, tables in PER_CORNER.items():
            for table in tables:
                record[device][table] = {}
        for name, corner in corners.items():
            known = self.named(corner)
            place(record, name, study(corner) if known is None else taken(self.data, known))
        return Passives(record)

    def temp(self, corner):
        return entry(self.data, "corners", corner, "temp")

    def veb(self, corner, current):
        """V_EB of the 3.40 um pnp_05v5, diode-connected, at a forced emitter current."""
        reference = entry(self.data, "pnp_05v5", "reference_current_a")
        veb = entry(self.data, "pnp_05v5", "veb_v", corner)
        ideality = entry(self.data, "pnp_05v5", "ideality", corner)
        return veb + ideality * thermal_voltage(self.temp(corner)) * math.log(current / reference)

    def ideality(self, corner):
        return entry(self.data, "pnp_05v5", "ideality", corner)

    def sheet(self, corner):
        return entry(self.data, "res_xhigh_po", "sheet_ohm", corner)

    def end(self, corner):
        return entry(self.data, "res_xhigh_po", "end_ohm", corner)

    def resistor_width(self):
        return entry(self.data, "res_xhigh_po", "width_um")

    def resistance(self, corner, length):
        return self.sheet(corner) * length / self.resistor_width() + 2 * self.end(corner)

    def mim_area(self, corner):
        return entry(self.data, "cap_mim_m3_1", "area_f_per_um2", corner)

    def mim_perimeter(self, corner):
        return entry(self.data, "cap_mim_m3_1", "perimeter_f_per_um", corner)

    def mim(self, corner, w, l):
        return self.mim_area(corner) * w * l + self.mim_perimeter(corner) * 2 * (w + l)

    def chain_gain(self, corner, current):
        """Unit current of the trim DAC over what ideal mirrors give, at a reference current."""
        table = entry(self.data, "dac_chain", "gain", corner)
        points = sorted((float(key), value) for key, value in table.items())
        if not points[0][0] * (1 - 1e-9) <= current <= points[-1][0] * (1 + 1e-9):
            raise KitError(f"{corner}: the DAC chain study spans {points[0][0] * 1e6:g} to {points[-1][0] * 1e6:g} uA, "
                           f"not {current * 1e6:.4g} uA")
        return _interpolate(dict(table), current)

    def reference_current(self, corner, resistance):
        """The current at which V_EB(I) = I R, the operating point of a V_BE/R loop."""
        def balance(current):
            return self.veb(corner, current) - current * resistance
        low, high = 1e-9, 1e-3
        if balance(low) * balance(high) > 0:
            raise KitError(f"{corner}: V_EB/R has no solution between 1 nA and 1 mA for {resistance:.4g} Ohm")
        return optimize.brentq(balance, low, high, xtol=1e-15, rtol=1e-12)


def passives(kit="sky130A"):
    return Passives(read("passives", kit))


# TRANSISTORS

# 3.9 eps_0 over toxe = 4.148 nm, the oxide of the kit's 1.8 V cards.
OXIDE_F_PER_UM2 = 3.9 * 8.8541878128e-12 / 4.148e-9 * 1e-12
TYPES = ("pfet_01v8_lvt", "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")


def _interpolate(table, x):
    """Linear in log x between the tabulated points, held at the ends."""
    points = sorted((float(key), value) for key, value in table.items())
    if x <= points[0][0]:
        return points[0][1]
    if x >= points[-1][0]:
        return points[-1][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            share = math.log(x / x0) / math.log(x1 / x0)
            return y0 + share * (y1 - y0)
    raise KitError(f"no interval holds {x}")


class Mos:
    """Mismatch, noise and junction coefficients of each type from the fitted kit study."""

    def __init__(self, data, corners=None):
        self.data = data
        self.corners = dict(corners or {})
        for kind in TYPES:
            entry(data, kind)

    def at(self, corners):
        """The same study with the corners whose temperatures its lookups go by."""
        return Mos(self.data, corners)

    def temp(self, corner):
        if corner not in self.corners:
            raise KitError(f"unknown corner {corner}")
        return self.corners[corner].temp

    def avt(self, kind):
        """Per-device threshold mismatch, V um."""
        return entry(self.data, kind, "mismatch", "avt_mv_um") * 1e-3

    def _caps(self, kind, corner):
        corners = entry(self.data, kind, "capacitance")
        if corner not in corners:
            corner = min((name for name in corners if isinstance(corners[name], dict) and "cdb_area_ff_um2" in corners[name]),
                         key=lambda name: abs(self.temp(name) - self.temp(corner)))
        return corners[corner]

    def junction(self, kind, corner, w, fingers=1):
        """Drain junction of a device drawn by the kit's generator: ad = 0.29 W per outer
        diffusion, half that where two fingers share one."""
        caps = self._caps(kind, corner)
        area = 0.145 * w * (1 + 1 / fingers)
        perimeter = w * (1 + 1 / fingers) + 0.29 * fingers
        return (caps["cdb_area_ff_um2"] * area + caps["cdb_perimeter_ff_um"] * perimeter
                + caps["cdb_edge_ff_um"] * w) * 1e-15

    def _noise(self, kind, corner, w, l):
        found = entry(self.data, kind, "noise")
        if not isinstance(found, list) or not found:
            raise KitError(f"kit study has no noise fit of {kind}")
        nearest = min(found, key=lambda item: abs(math.log(item["w_um"] * item["l_um"] / (w * l))))
        corners = [name for name in nearest if isinstance(nearest[name], dict)]
        name = min(corners, key=lambda item: abs(self.temp(item) - self.temp(corner)))
        return nearest[name]

    def gamma(self, kind, corner, w, l):
        return self._noise(kind, corner, w, l)["gamma"]

    def flicker(self, kind, corner, w, l):
        """kf in V^2 um^2 and the exponent af of the gate-referred 1/f density."""
        noise = self._noise(kind, corner, w, l)
        return noise["kf_v2_um2"], noise["af"]


def mos(kit="sky130A"):
    return Mos(read("mos", kit))


# LOOKUP TABLES

QUANTITIES = {"gm_id": "gm_id_per_v", "va": "va_v", "vgs": "vgs_v", "vdsat": "vdsat_v", "cgg": "cgg_ff_um2",
              "cgd": "cgd_ff_um"}


class Table:
    """g_m/I_D, V_A, V_GS, V_DSsat and gate capacitance against current density (uA/um), linear in
    ln J and ln L between tabulated points and linear in V_DS between 0.45 and 0.9 V. Nothing
    is extrapolated past the table."""

    def __init__(self, data):
        self.data = data
        self.drain = tuple(entry(data, "vds_v"))

    def corners(self):
        """Corners at which the table holds every device."""
        devices = entry(self.data, "lengths_um")
        held = [set(entry(self.data, device)) for device in devices]
        return tuple(sorted(set.intersection(*held))) if held else ()

    def _rows(self, kind, corner, length):
        rows = entry(self.data, kind, corner)
        lengths = sorted(float(key) for key in rows)
        if not lengths[0] - 1e-9 <= length <= lengths[-1] + 1e-9:
            raise KitError(f"{kind}: L = {length} um lies outside the table's {lengths[0]} to {lengths[-1]} um")
        return rows, lengths

    def _at(self, kind, corner, length, vds, density, quantity):
        rows, lengths = self._rows(kind, corner, length)
        name = QUANTITIES[quantity]

        def along_density(row):
            densities, values = row["density_ua_um"], row[name]
            if not densities[0] * (1 - 1e-9) <= density <= densities[-1] * (1 + 1e-9):
                raise KitError(f"{kind} {corner}: {density:.4g} uA/um lies outside the table's "
                               f"{densities[0]} to {densities[-1]} uA/um")
            return _interpolate(dict(zip(map(str, densities), values)), density)

        def along_drain(key):
            low, high = min(self.drain), max(self.drain)
            share = min(max((vds - low) / (high - low), 0.0), 1.0)
            table = rows[key]
            return ((1 - share) * along_density(table[_key(table, low)])
                    + share * along_density(table[_key(table, high)]))

        keys = {float(key): key for key in rows}
        below = max(value for value in lengths if value <= length + 1e-9)
        above = min(value for value in lengths if value >= length - 1e-9)
        return _interpolate({str(value): along_drain(keys[value]) for value in {below, above}}, length)

    def gm_id(self, kind, corner, length, density, vds):
        return self._at(kind, corner, length, vds, density, "gm_id")

    def early(self, kind, corner, length, density, vds):
        return self._at(kind, corner, length, vds, density, "va")

    def vgs(self, kind, corner, length, density, vds):
        return self._at(kind, corner, length, vds, density, "vgs")

    def vdsat(self, kind, corner, length, density, vds):
        return self._at(kind, corner, length, vds, density, "vdsat")

    def gate(self, kind, corner, length, density, vds):
        """C_gg per gate area, F/um^2."""
        return self._at(kind, corner, length, vds, density, "cgg") * 1e-15

    def overlap(self, kind, corner, length, density, vds):
        """Gate-drain capacitance per width, F/um."""
        return self._at(kind, corner, length, vds, density, "cgd") * 1e-15

    def least_density(self, kind):
        return entry(self.data, "density_ua_um")[0]

    def density_at(self, kind, corner, length, vds, quantity, value):
        """The density at which a monotonic quantity takes a value."""
        densities = entry(self.data, "density_ua_um")
        low, high = math.log(densities[0]), math.log(densities[-1])
        for row in entry(self.data, kind, corner).values():
            for table in row.values():
                high = min(high, math.log(table["density_ua_um"][-1]))

        def gap(log_density):
            return self._at(kind, corner, length, vds, math.exp(log_density), quantity) - value

        if gap(low) * gap(high) > 0:
            raise KitError(f"{kind} {corner} L {length}: no density gives {quantity} = {value:.4g}")
        return math.exp(optimize.brentq(gap, low, high, xtol=1e-9))


def _key(table, value):
    for key in table:
        if abs(float(key) - value) < 1e-9:
            return key
    raise KitError(f"the table has no V_DS of {value} V")


def table(kit="sky130A"):
    return Table(read("table", kit))
