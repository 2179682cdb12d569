# Analytic model of the Dickson rectifier

import bisect
import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from . import starts
from .rectifier import Rectifier

TABLE = Path(__file__).resolve().parent.parent / "characterisation" / "diode_table.toml"

# The power range that benches/rect.sp accepts
PIN_RANGE_DBM = (-40.0, 20.0)

# Conditions of the specification, in the order of the bench's start table
CONDITIONS = starts.CONDITIONS

HALF_PERIOD_STEPS = 24
AMPLITUDE_RANGE_V = (1e-3, 5.0)

GRIDS = ("finger_widths_um", "lengths_um", "forward_volts", "source_volts", "reverse_volts",
         "drain_volts", "cathode_volts", "anode_volts")


class ModelError(ValueError):
    """An input outside the model's range, or a characterisation table that it cannot use."""


# Characterisation table

@dataclass(frozen=True)
class Device:
    """One sg13_lv_nmos size at one corner, per um of width."""

    vth_v: float
    slope_mv_per_decade: float
    series_ohm_um: float
    d1_vth_v: float
    forward_log10_a_per_um: tuple
    d1_forward_log10_a_per_um: tuple
    leakage_log10_a_per_um: tuple
    source_shift_v: tuple
    drain_shift_v: tuple
    cathode_f_per_um: tuple
    anode_f_per_um: tuple
    across_f_per_um: tuple


# Grid that each curve of a Device is given on
CURVE_GRIDS = {
    "forward_log10_a_per_um": "forward_volts",
    "d1_forward_log10_a_per_um": "forward_volts",
    "leakage_log10_a_per_um": "reverse_volts",
    "source_shift_v": "source_volts",
    "drain_shift_v": "drain_volts",
    "cathode_f_per_um": "cathode_volts",
    "anode_f_per_um": "anode_volts",
    "across_f_per_um": "anode_volts",
}


@dataclass(frozen=True)
class DiodeTable:
    """The characterisation of sg13_lv_nmos, with its devices keyed by corner, finger width and length."""

    source: str
    frequency_hz: float
    grids: dict
    temperatures: dict
    devices: dict

    @property
    def corners(self):
        return tuple(self.temperatures)

    def device(self, corner, finger_width_um, length_um, what="device"):
        """The device at a size, interpolated in log finger width and log length."""
        if corner not in self.temperatures:
            raise ModelError(f"unknown corner {corner!r}; {self.source} holds {', '.join(self.corners)}")
        weights = []
        for grid, value, name in ((self.grids["finger_widths_um"], finger_width_um, "finger width"),
                                  (self.grids["lengths_um"], length_um, "length")):
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                raise ModelError(f"{what}: {name} {value:g} um lies outside the characterised "
                                 f"{grid[0]:g} to {grid[-1]:g} um")
            weights.append(_bracket(grid, value))
        (width_index, width_weight), (length_index, length_weight) = weights
        neighbours = [(width_index + column, length_index + row, (width_weight if column else 1 - width_weight)
                       * (length_weight if row else 1 - length_weight))
                      for column in (0, 1) for row in (0, 1)]
        parts = [(self.devices[corner][(self.grids["finger_widths_um"][column],
                                        self.grids["lengths_um"][row])], weight)
                 for column, row, weight in neighbours if weight > 0]
        values = {}
        for field in fields(Device):
            items = [(getattr(part, field.name), weight) for part, weight in parts]
            if isinstance(items[0][0], tuple):
                values[field.name] = tuple(sum(item[index] * weight for item, weight in items)
                                           for index in range(len(items[0][0])))
            else:
                values[field.name] = sum(item * weight for item, weight in items)
        return Device(**values)


def _bracket(grid, value):
    """Lower index and weight of the upper neighbour, in log scale."""
    index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
    low, high = math.log(grid[index]), math.log(grid[index + 1])
    weight = (math.log(min(max(value, grid[0]), grid[-1])) - low) / (high - low)
    return index, min(max(weight, 0.0), 1.0)


def _numbers(table, key, where):
    value = table.get(key)
    if not isinstance(value, list) or not value or not all(
            isinstance(item, (int, float)) and not isinstance(item, bool) and math.isfinite(item) for item in value):
        raise ModelError(f"{where}: {key} must be a list of numbers")
    return tuple(float(item) for item in value)


def _number(table, key, where):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} must be a number, not {value!r}")
    return float(value)


def parse_table(text, source="table"):
    """Check and read a characterisation table from its TOML text."""
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{source}: not a readable table ({error})") from None
    if table.get("model") != "sg13_lv_nmos":
        raise ModelError(f"{source}: model must be \"sg13_lv_nmos\", not {table.get('model')!r}")

    # Grids
    grids = {name: _numbers(table, name, source) for name in GRIDS}
    for name, grid in grids.items():
        if any(high <= low for low, high in zip(grid, grid[1:])):
            raise ModelError(f"{source}: {name} must rise")
    forward = grids["forward_volts"]
    step = forward[1] - forward[0]
    if any(abs(high - low - step) > 1e-9 for low, high in zip(forward, forward[1:])):
        raise ModelError(f"{source}: forward_volts must be evenly spaced")

    # Corners and their devices
    corners = table.get("corner")
    if not isinstance(corners, dict) or not corners:
        raise ModelError(f"{source}: no [corner] tables")
    temperatures, devices = {}, {}
    for corner, entry in corners.items():
        where = f"{source}, corner {corner}"
        if not isinstance(entry, dict) or not isinstance(entry.get("device"), list):
            raise ModelError(f"{where}: no [[device]] entries")
        temperatures[corner] = _number(entry, "temperature_c", where)
        devices[corner] = {}
        for item in entry["device"]:
            size = (_number(item, "finger_width_um", where), _number(item, "length_um", where))
            place = f"{where}, {size[0]:g}/{size[1]:g} um"
            values = {}
            for field in fields(Device):
                if field.name in CURVE_GRIDS:
                    values[field.name] = _numbers(item, field.name, place)
                    if len(values[field.name]) != len(grids[CURVE_GRIDS[field.name]]):
                        raise ModelError(f"{place}: {field.name} has {len(values[field.name])} values "
                                         f"for {len(grids[CURVE_GRIDS[field.name]])} points")
                else:
                    values[field.name] = _number(item, field.name, place)
            for name in ("forward_log10_a_per_um", "d1_forward_log10_a_per_um"):
                if any(high <= low for low, high in zip(values[name], values[name][1:])):
                    raise ModelError(f"{place}: {name} must rise")
            devices[corner][size] = Device(**values)
        missing = [(width, length) for width in grids["finger_widths_um"] for length in grids["lengths_um"]
                   if (width, length) not in devices[corner]]
        if missing:
            raise ModelError(f"{where}: no device at {', '.join(f'{w:g}/{l:g} um' for w, l in missing[:3])}")

    return DiodeTable(source=source, frequency_hz=_number(table, "frequency_hz", source), grids=grids,
                      temperatures=temperatures, devices=devices)


def load_table(path=TABLE):
    """Read the characterisation table, by default the committed one."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ModelError(f"{path}: no characterisation table; run make characterise") from None
    return parse_table(text, str(path))


# Curves

def _interpolate(x, xs, ys):
    """Linear interpolation on rising xs, held at the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x) - 1
    return ys[index] + (x - xs[index]) / (xs[index + 1] - xs[index]) * (ys[index + 1] - ys[index])


def _average(low, high, xs, ys, steps=16):
    """Mean of an interpolated curve over a voltage range."""
    return sum(_interpolate(low + (high - low) * (index + 0.5) / steps, xs, ys) for index in range(steps)) / steps


class _Diode:
    """Current of one diode-connected device against its anode-to-cathode voltage."""

    LEAKAGE_STEP_V = 0.01

    def __init__(self, table, logs, leakage, width_um):
        volts = table.grids["forward_volts"]
        self.start, self.step, self.logs = volts[0], volts[1] - volts[0], logs
        self.width = width_um

        # Resample the leakage on an even grid, from zero current at 0 V
        reverse_volts = table.grids["reverse_volts"]
        steps = int(round(reverse_volts[-1] / self.LEAKAGE_STEP_V))
        self.leakage = []
        for index in range(steps + 1):
            reverse = index * self.LEAKAGE_STEP_V
            if reverse <= reverse_volts[0]:
                value = 10.0 ** leakage[0] * reverse / reverse_volts[0]
            else:
                value = 10.0 ** _interpolate(reverse, reverse_volts, leakage)
            self.leakage.append(width_um * value)

    def forward(self, volts):
        """Forward current, extrapolated in log below the curve and along its last slope above it."""
        position = (volts - self.start) / self.step
        last = len(self.logs) - 1
        if position > last:
            end, before = 10.0 ** self.logs[last], 10.0 ** self.logs[last - 1]
            return self.width * (end + (position - last) * (end - before))
        index = min(max(int(position // 1), 0), last - 1)
        log = self.logs[index] + (position - index) * (self.logs[index + 1] - self.logs[index])
        return self.width * 10.0 ** log

    def voltage(self, current):
        """Forward voltage at a current, the inverse of forward."""
        last = len(self.logs) - 1
        end, before = 10.0 ** self.logs[last], 10.0 ** self.logs[last - 1]
        if current / self.width > end:
            return self.start + (last + (current / self.width - end) / (end - before)) * self.step
        log = math.log10(current / self.width)
        index = min(max(bisect.bisect_right(self.logs, log) - 1, 0), last - 1)
        fraction = (log - self.logs[index]) / (self.logs[index + 1] - self.logs[index])
        return self.start + (index + fraction) * self.step

    def current(self, volts, shift=0.0):
        """Forward current above 0 V with the threshold raised by shift, leakage below, held past its end."""
        if volts > 0:
            return self.forward(volts - shift)
        position = -volts / self.LEAKAGE_STEP_V
        index = int(position)
        if index >= len(self.leakage) - 1:
            return -self.leakage[-1]
        return -(self.leakage[index] + (position - index) * (self.leakage[index + 1] - self.leakage[index]))


COSINES = tuple(math.cos(math.pi * index / HALF_PERIOD_STEPS) for index in range(HALF_PERIOD_STEPS + 1))
WEIGHTS = tuple((0.5 if index in (0, HALF_PERIOD_STEPS) else 1.0) / HALF_PERIOD_STEPS
                for index in range(HALF_PERIOD_STEPS + 1))


def _cycle_current(diode, offset, amplitude, shift):
    return sum(weight * diode.current(offset + amplitude * cosine, shift)
               for cosine, weight in zip(COSINES, WEIGHTS))


def _cycle_power(diode, offset, amplitude, shift):
    total = 0.0
    for cosine, weight in zip(COSINES, WEIGHTS):
        volts = offset + amplitude * cosine
        total += weight * volts * diode.current(volts, shift)
    return total


def _solve(function, low, high, tolerance, floor=None, ceiling=None):
    """Root of a rising function, by regula falsi with the Illinois step.

    Either end of the bracket moves out in growing steps, as far as floor or ceiling,
    until the function changes sign between them.
    """
    value_low, value_high = function(low), function(high)
    step = high - low
    while value_low > 0:
        if floor is None or low <= floor:
            raise ModelError("no operating point within the model's range")
        high, value_high = low, value_low
        low, step = max(low - step, floor), 2 * step
        value_low = function(low)
    while value_high < 0:
        if ceiling is None or high >= ceiling:
            raise ModelError("no operating point within the model's range")
        low, value_low = high, value_high
        high, step = min(high + step, ceiling), 2 * step
        value_high = function(high)

    side, middle = 0, low
    for _ in range(200):
        if high - low < tolerance:
            break
        middle = min(max((low * value_high - high * value_low) / (value_high - value_low), low), high)
        value = function(middle)
        if value == 0:
            break
        if value < 0:
            low, value_low = middle, value
            if side < 0:
                value_high /= 2
            side = -1
        else:
            high, value_high = middle, value
            if side > 0:
                value_low /= 2
            side = 1
    return middle


# Results

@dataclass(frozen=True)
class Estimate:
    """The model's figures at one corner and condition."""

    corner: str
    pin_dbm: float
    rload_ohm: float
    vp_v: float
    vout_v: float
    pce_pct: float
    ripple_mv: float
    rin_ohm: float
    pabs_w: float
    limiter_a: float
    divider_a: float
    reverse_peak_v: tuple
    nodes_v: tuple

    @property
    def most_stressed(self):
        """The diode with the highest peak reverse voltage, as (name, volts)."""
        return max(self.reverse_peak_v, key=lambda item: item[1])

    @property
    def d1_reverse_peak_v(self):
        return dict(self.reverse_peak_v)["D1"]


# Figures that worst() judges, with the function that picks the worse of two
WORSE = {"vout_v": min, "pce_pct": min, "ripple_mv": max, "vp_v": max, "reverse_peak_v": max}


def _figure(result, figure):
    if figure == "reverse_peak_v":
        return result.most_stressed[1]
    return getattr(result, figure)


def worst(estimates, figure):
    """The corner with the worst value of a figure, as (corner, value)."""
    if figure not in WORSE:
        raise ModelError(f"unknown figure {figure!r}; known: {', '.join(WORSE)}")
    if not estimates:
        raise ModelError("no estimates to judge")
    pick = WORSE[figure]
    corner = pick(estimates, key=lambda name: _figure(estimates[name], figure))
    return corner, _figure(estimates[corner], figure)


# Block

class _Block:
    """The rectifier's devices at one corner, with the arithmetic of its chain."""

    def __init__(self, rectifier, table, corner):
        diode, limiter = rectifier.diode, rectifier.limiter
        self.rectifier, self.table = rectifier, table
        self.stages = rectifier.stages
        self.device = table.device(corner, diode.finger_width_um, diode.length_um, "diode")
        self.limiter_device = table.device(corner, limiter.device.finger_width_um, limiter.device.length_um,
                                           "limiter device")
        self.lower = _Diode(table, self.device.d1_forward_log10_a_per_um, self.device.leakage_log10_a_per_um,
                            diode.width_um)
        self.upper = _Diode(table, self.device.forward_log10_a_per_um, self.device.leakage_log10_a_per_um,
                            diode.width_um)
        self.shunt = _Diode(table, self.limiter_device.forward_log10_a_per_um,
                            self.limiter_device.leakage_log10_a_per_um, limiter.device.width_um)
        self.width = diode.width_um
        self.period = 1 / table.frequency_hz
        self.source_points = ((0.0,) + table.grids["source_volts"], (0.0,) + self.device.source_shift_v)
        self.limiter_source_points = ((0.0,) + table.grids["source_volts"],
                                      (0.0,) + self.limiter_device.source_shift_v)
        drains = [(volts, shift) for volts, shift in zip(table.grids["drain_volts"], self.limiter_device.drain_shift_v)
                  if volts > self.limiter_device.vth_v]
        self.drain_points = tuple(zip((self.limiter_device.vth_v, 0.0), *drains))
        self.divider_ohm = limiter.upper.ohm + limiter.lower.ohm if limiter.shunt else math.inf

        # Last solutions, where the next search starts
        self.offsets = {}
        self.vout = None

    # Capacitances

    def node_farad(self, amplitude):
        """Capacitance of the two diodes on an odd node, averaged over the swing."""
        grids, device = self.table.grids, self.device
        cathode = _average(-device.d1_vth_v, 2 * amplitude - device.d1_vth_v, grids["cathode_volts"],
                           device.cathode_f_per_um)
        anode = _average(device.vth_v - 2 * amplitude, device.vth_v, grids["anode_volts"], device.anode_f_per_um)
        return self.width * (cathode + anode)

    def across_farad(self, amplitude):
        """Anode-to-cathode capacitance of the output diode, averaged over the swing."""
        device = self.device
        return self.width * _average(device.vth_v - 2 * amplitude, device.vth_v, self.table.grids["anode_volts"],
                                     device.across_f_per_um)

    def node_amplitude(self, amplitude):
        """Amplitude at the odd nodes, the source's divided by the stage capacitor against the diodes."""
        stage = self.rectifier.stage_capacitor.farad
        node = amplitude
        for _ in range(4):
            node = amplitude * stage / (stage + self.node_farad(node))
        return node

    # Limiter

    def limiter_current(self, vout):
        limiter = self.rectifier.limiter
        if vout <= 0:
            return 0.0
        if limiter.shunt:
            gate = limiter.ratio * vout
            if gate <= 0:
                return 0.0
            lowering = (_interpolate(vout, *self.drain_points) - _interpolate(gate, *self.drain_points))
            return self.shunt.forward(gate + lowering)

        # Stack of diode-connected devices, each body on VSS
        def excess(log_current):
            current, source = 10.0 ** log_current, 0.0
            for _ in range(limiter.count):
                source += self.shunt.voltage(current) + _interpolate(source, *self.limiter_source_points)
            return source - vout

        return 10.0 ** _solve(excess, -30.0, 0.0, 1e-6)

    def load_current(self, vout, rload):
        return vout / rload + self.limiter_current(vout) + vout / self.divider_ohm

    # Chain

    def chain(self, amplitude, current):
        """Offsets of the diodes and levels of the nodes for a node amplitude and a chain current."""
        offsets, shifts, levels = [], [], [0.0]
        for index in range(1, 2 * self.stages + 1):
            anode, diode = levels[-1], self.lower if index == 1 else self.upper
            shift, source = 0.0, anode

            # Settle the body-effect shift at the diode's own source level
            for _ in range(1 if index == 1 else 3):
                if index > 1:
                    shift = _interpolate(max(source, 0.0), *self.source_points)
                low = max(self.offsets.get(index, 0.3 - amplitude) - 0.01, -amplitude)
                offset = _solve(lambda value: _cycle_current(diode, value, amplitude, shift) - current,
                                low, low + 0.02, 1e-7, -amplitude, 50.0)
                self.offsets[index] = offset
                cathode = anode - offset
                source = cathode - amplitude if index % 2 else cathode
            offsets.append(offset)
            shifts.append(shift)
            levels.append(cathode)
        return offsets, shifts, levels

    def output(self, amplitude, rload):
        """Output voltage at which the chain delivers what the load draws."""
        def excess(vout):
            return vout - self.chain(amplitude, self.load_current(vout, rload))[2][-1]

        # Start no higher than the load holds with the current of a diode across the whole swing.
        # A small load would otherwise draw more than any offset lets the chain carry.
        top = 2 * self.stages * amplitude
        carried = min(self.lower.forward(2 * amplitude), self.upper.forward(2 * amplitude))
        reach = min(top, rload * carried)
        guess = min(self.vout or 0.5 * top, reach)

        # Solve to 0.1 uV, or to 1e-7 of the highest Vout that the load can hold where that is under 1 V
        self.vout = _solve(excess, 0.98 * guess, min(1.02 * guess, top), 1e-7 * min(reach, 1.0), 0.0, top)
        return self.vout

    def power(self, vp, rload):
        amplitude = self.node_amplitude(vp)
        vout = self.output(amplitude, rload)
        current = self.load_current(vout, rload)
        offsets, shifts, levels = self.chain(amplitude, current)
        losses = sum(_cycle_power(self.lower if index == 0 else self.upper, offset, amplitude, shift)
                     for index, (offset, shift) in enumerate(zip(offsets, shifts)))
        return vout * current + losses, amplitude, vout, current, offsets, shifts, levels


# Estimates

def _check_condition(pin_dbm, rload):
    for name, value in (("pin_dbm", pin_dbm), ("rload", rload)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{name} must be a finite number, not {value!r}")
    low, high = PIN_RANGE_DBM
    if not low <= pin_dbm <= high:
        raise ModelError(f"pin_dbm {pin_dbm:g} lies outside {low:g} to {high:+g} dBm")
    if not rload > 0:
        raise ModelError(f"rload must be a positive resistance, not {rload:g} Ohm")


def _check_covered(rectifier):
    """The model knows the limiter at VOUT and the stack, and diodes whose bodies are on VSS."""
    if rectifier.limiter.form in ("shunt_n1", "driven_n1"):
        raise ModelError("the model has no limiter at n1 yet")
    if rectifier.isolated:
        raise ModelError(f"the model has no diodes in isolated p-wells yet ({', '.join(rectifier.isolated)})")


def estimate(rectifier, table, corner, pin_dbm, rload):
    """Vout, PCE, ripple, input resistance, RFIN amplitude, diode stress and limiter current at one point."""
    if not isinstance(rectifier, Rectifier):
        raise ModelError(f"the model needs a Rectifier, not {type(rectifier).__name__}")
    if not isinstance(table, DiodeTable):
        raise ModelError(f"the model needs a DiodeTable, not {type(table).__name__}")
    rectifier.check()
    _check_covered(rectifier)
    _check_condition(pin_dbm, rload)
    block = _Block(rectifier, table, corner)

    # Find the amplitude that absorbs the target power, from a lossless chain's guess
    target = 1e-3 * 10 ** (pin_dbm / 10)
    low, high = AMPLITUDE_RANGE_V
    guess = min(max(math.sqrt(target * rload) / (2 * rectifier.stages) + block.device.vth_v, 2 * low), high / 2)
    try:
        log_vp = _solve(lambda value: math.log(block.power(math.exp(value), rload)[0] / target),
                        math.log(guess / 1.2), math.log(guess * 1.2), 1e-7, math.log(low), math.log(high))
    except ModelError:
        raise ModelError(f"{corner}: {pin_dbm:+g} dBm into {rload:g} Ohm needs an RFIN amplitude "
                         f"outside {low:g} to {high:g} V") from None
    vp = math.exp(log_vp)
    pabs, amplitude, vout, current, offsets, shifts, levels = block.power(vp, rload)

    # Refuse a point outside the characterisation
    grids = table.grids
    names = [f"D{index}" for index in range(1, len(offsets) + 1)]
    reverse = [amplitude - offset for offset in offsets]
    checks = [(max(amplitude + offset - shift for offset, shift in zip(offsets, shifts)),
               grids["forward_volts"][-1], "forward diode voltage"),
              (max(reverse), grids["reverse_volts"][-1], "reverse diode voltage"),
              (max(levels), grids["source_volts"][-1], "diode source level")]
    if rectifier.limiter.shunt:
        checks.append((vout, grids["drain_volts"][-1], "limiter drain voltage"))
    else:
        checks.append((vout, rectifier.limiter.count * grids["forward_volts"][-1], "limiter stack voltage"))
    for value, limit, what in checks:
        if value > limit + 1e-9:
            raise ModelError(f"{corner}, {pin_dbm:+g} dBm, {rload:g} Ohm: the {what} of {value:.3f} V "
                             f"lies outside the characterised {limit:g} V")

    # Ripple from the load charge and the swing coupled through the output diode. The
    # output diode recharges VOUT at the peak of the coupled swing, so the two parts are
    # added as waveforms, not as peak-to-peak values.
    cout = rectifier.output_capacitor.farad
    droop = current * block.period / cout
    across = block.across_farad(amplitude)
    coupled = amplitude * across / (across + cout)
    wave = [droop * (0.5 - (index + 0.5) / 720) + coupled * math.cos(2 * math.pi * (index + 0.5) / 720)
            for index in range(720)]

    limiter = block.limiter_current(vout)
    return Estimate(
        corner=corner, pin_dbm=pin_dbm, rload_ohm=rload, vp_v=vp, vout_v=vout,
        pce_pct=100 * vout ** 2 / rload / pabs, ripple_mv=1e3 * (max(wave) - min(wave)),
        rin_ohm=vp ** 2 / (2 * pabs), pabs_w=pabs, limiter_a=limiter,
        divider_a=vout / block.divider_ohm,
        reverse_peak_v=tuple(zip(names, reverse)),
        nodes_v=tuple(zip(rectifier.chain[1:-1], levels[1:-1])),
    )


def limiter_current(rectifier, table, corner, vout):
    """DC current of the limiter and of its divider at an output voltage, as (limiter, divider)."""
    rectifier.check()
    _check_covered(rectifier)
    block = _Block(rectifier, table, corner)
    return block.limiter_current(vout), vout / block.divider_ohm


def estimate_corners(rectifier, table, pin_dbm, rload, corners=None):
    """Estimates at every corner of the table, or at the corners named."""
    return {corner: estimate(rectifier, table, corner, pin_dbm, rload) for corner in (corners or table.corners)}


# Start values for the rect bench

def start_values(rectifier, table, corner="tt"):
    """Amplitude and pre-charge of each condition, as rows in the order of Rectifier.start_names."""
    rows = []
    for pin_dbm, rload in CONDITIONS:
        result = estimate(rectifier, table, corner, pin_dbm, rload)
        limiter = rectifier.limiter
        if limiter.shunt:
            extra = [limiter.ratio * result.vout_v]
        else:
            extra = [result.vout_v * (limiter.count - index) / limiter.count for index in range(1, limiter.count)]
        rows.append([result.vp_v, result.vout_v, *(volts for _, volts in result.nodes_v), *extra])
    return rows


def start_text(rectifier, rows, corner="tt"):
    """The start table in the form that the rect bench includes."""
    return starts.start_text(rectifier.start_names(), rows,
                             [f"Generated by allstagesizer.model from the analytic model at {corner}; do not edit."])


def write_start(path, rectifier, table, corner="tt"):
    """Write a start table for the rect bench from the model."""
    text = start_text(rectifier, start_values(rectifier, table, corner), corner)
    Path(path).write_text(text)
    return path
