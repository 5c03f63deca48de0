# Fitted loop parameters

import json
import math
from dataclasses import dataclass
from pathlib import Path


class ModelError(ValueError):
    """A parameter or an input that the model cannot use."""


# name: (part, shape, unit). Shapes: "scalar", "list", "bands", "T", "T.V", "T.band.V",
# "rows.time", "m" (one value for each modulus 6 to 10).
SCHEMA = {
    "vdd": ("corner", "scalar", "V"),
    "temperature": ("corner", "scalar", "C"),

    "tuning_temperatures": ("tuning", "list", "C"),
    "tuning_bands": ("tuning", "bands", ""),
    "tuning_voltages": ("tuning", "list", "V"),
    "tuning_hz": ("tuning", "T.band.V", "Hz"),

    "switch_gate": ("band_step", "list", "V"),
    "switch_share": ("band_step", "list", ""),
    "unit_time_tracking": ("band_step", "list", "s"),
    "unit_in_tracking": ("band_step", "list", ""),
    "unit_out_tracking": ("band_step", "list", ""),
    "unit_time_fast": ("band_step", "list", "s"),
    "unit_in_fast": ("band_step", "list", ""),
    "unit_out_fast": ("band_step", "list", ""),

    "pump_temperatures": ("pump", "list", "C"),
    "pump_voltages": ("pump", "list", "V"),
    "pump_up": ("pump", "T.V", "A"),
    "pump_down": ("pump", "T.V", "A"),
    "pump_up_on": ("pump", "scalar", "s"),
    "pump_down_on": ("pump", "scalar", "s"),
    "pump_up_off": ("pump", "scalar", "s"),
    "pump_down_off": ("pump", "scalar", "s"),
    "pump_up_rise": ("pump", "scalar", "s"),
    "pump_up_fall": ("pump", "scalar", "s"),
    "pump_down_rise": ("pump", "scalar", "s"),
    "pump_down_fall": ("pump", "scalar", "s"),
    "pump_feedthrough": ("pump", "list", "A"),
    "pump_feedthrough_charge": ("pump", "scalar", "C"),

    "filter_temperatures": ("filter", "list", "C"),
    "c1": ("filter", "T", "F"),
    "r2": ("filter", "T", "ohm"),
    "c2": ("filter", "T", "F"),
    "r3": ("filter", "T", "ohm"),
    "c3": ("filter", "T", "F"),
    "leakage_voltages": ("filter", "list", "V"),
    "leakage": ("filter", "T.V", "A"),
    "buffer_offset": ("filter", "T.V", "V"),

    "divider_rise_delay": ("dividers", "scalar", "s"),
    "divider_fall_delay": ("dividers", "scalar", "s"),
    "fb_high_cycles": ("dividers", "m", "cycles"),

    "window_high": ("window", "scalar", "V"),
    "window_low": ("window", "scalar", "V"),
    "window_high_offset": ("window", "scalar", "V"),
    "window_low_offset": ("window", "scalar", "V"),

    "bias_startup": ("startup", "scalar", "s"),
    "vmid": ("startup", "scalar", "V"),
    "preset_resistance": ("startup", "scalar", "ohm"),
    "preset_current": ("startup", "scalar", "A"),
}

PARTS = ("corner", "tuning", "band_step", "pump", "filter", "dividers", "window", "startup")

# values that must be above zero
POSITIVE = {"vdd", "tuning_hz", "tuning_voltages", "pump_up", "pump_down", "pump_up_rise", "pump_up_fall",
            "pump_down_rise", "pump_down_fall", "c1", "r2", "c2", "r3", "c3", "fb_high_cycles",
            "bias_startup", "preset_resistance", "preset_current", "window_high", "window_low", "vmid"}

# tables whose first axis runs over these temperatures
TEMPERATURE_AXIS = {"tuning_hz": "tuning_temperatures", "pump_up": "pump_temperatures",
                    "pump_down": "pump_temperatures", "c1": "filter_temperatures",
                    "r2": "filter_temperatures", "c2": "filter_temperatures",
                    "r3": "filter_temperatures", "c3": "filter_temperatures",
                    "leakage": "filter_temperatures", "buffer_offset": "filter_temperatures"}
VOLTAGE_AXIS = {"pump_up": "pump_voltages", "pump_down": "pump_voltages",
                "leakage": "leakage_voltages", "buffer_offset": "leakage_voltages"}
MODULI = (6, 7, 8, 9, 10)


@dataclass(frozen=True)
class Parameter:
    value: object
    unit: str
    run: str


def _number(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name}: not a number ({value!r})")
    number = float(value)
    if not math.isfinite(number):
        raise ModelError(f"{name}: not finite ({number})")
    return number


def _numbers(value, name: str, least: int = 1) -> list[float]:
    if not isinstance(value, (list, tuple)):
        raise ModelError(f"{name}: not a list ({value!r})")
    if len(value) < least:
        raise ModelError(f"{name}: {len(value)} values, at least {least} needed")
    return [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]


def _increasing(values: list[float], name: str) -> None:
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{name}: not strictly increasing")


def _table(value, name: str, rows: int, columns: int) -> list[list[float]]:
    if not isinstance(value, (list, tuple)) or len(value) != rows:
        raise ModelError(f"{name}: expected {rows} rows")
    return [_numbers(row, f"{name}[{index}]", columns) if len(row) == columns
            else _fail(f"{name}[{index}]: expected {columns} values, found {len(row)}")
            for index, row in enumerate(value)]


def _fail(message: str):
    raise ModelError(message)


class Parameters:
    """Fitted values, each with its unit and the block run it came from."""

    def __init__(self, entries: dict[str, Parameter]):
        if not isinstance(entries, dict):
            raise ModelError("parameters: not a mapping of names")
        extra = sorted(set(entries) - set(SCHEMA))
        if extra:
            raise ModelError(f"unknown parameter {', '.join(extra)}")
        for name, entry in entries.items():
            if not isinstance(entry, Parameter):
                raise ModelError(f"{name}: not a Parameter")
            if not isinstance(entry.run, str) or not entry.run.strip():
                raise ModelError(f"{name}: no run named")
            if entry.unit != SCHEMA[name][2]:
                raise ModelError(f"{name}: unit {entry.unit!r}, expected {SCHEMA[name][2]!r}")

        # whole parts only
        present = {SCHEMA[name][0] for name in entries}
        if "corner" not in present:
            raise ModelError("the corner's vdd and temperature are missing")
        for part in present:
            missing = [name for name, (owner, _, _) in SCHEMA.items() if owner == part and name not in entries]
            if missing:
                raise ModelError(f"part {part} lacks {', '.join(missing)}")
        self._entries = dict(entries)
        self.parts = frozenset(present)
        self._values = {name: self._checked(name, entry.value) for name, entry in entries.items()}

    def _checked(self, name: str, value):
        shape = SCHEMA[name][1]
        if shape == "scalar":
            checked = _number(value, name)
        elif shape == "list":
            checked = _numbers(value, name)
            if name == "pump_feedthrough" and len(checked) != 2:
                raise ModelError(f"{name}: expected the real and imaginary part of one phasor")
        elif shape == "bands":
            checked = [int(band) for band in _numbers(value, name)]
            if any(band != raw or not 0 <= band <= 7 for band, raw in zip(checked, value)):
                raise ModelError(f"{name}: bands must be whole numbers 0 to 7")
            _increasing(checked, name)
        elif shape == "m":
            checked = _numbers(value, name, len(MODULI))
            if len(checked) != len(MODULI):
                raise ModelError(f"{name}: expected {len(MODULI)} values, one for each modulus 6 to 10")
        elif shape == "T":
            checked = _numbers(value, name, len(self._entries[TEMPERATURE_AXIS[name]].value))
            if len(checked) != len(self._entries[TEMPERATURE_AXIS[name]].value):
                raise ModelError(f"{name}: expected one value for each of {TEMPERATURE_AXIS[name]}")
        elif shape == "T.V":
            rows = len(self._entries[TEMPERATURE_AXIS[name]].value)
            columns = len(self._entries[VOLTAGE_AXIS[name]].value)
            checked = _table(value, name, rows, columns)
        elif shape == "T.band.V":
            temperatures = len(self._entries["tuning_temperatures"].value)
            bands = len(self._entries["tuning_bands"].value)
            voltages = len(self._entries["tuning_voltages"].value)
            if not isinstance(value, (list, tuple)) or len(value) != temperatures:
                raise ModelError(f"{name}: expected one set of curves for each tuning temperature")
            checked = [_table(curves, f"{name}[{index}]", bands, voltages) for index, curves in enumerate(value)]
            if any(b <= a for curves in checked for row in curves for a, b in zip(row, row[1:])):
                raise ModelError(f"{name}: a tuning curve does not rise with vctrl")
            if len(self._entries["tuning_voltages"].value) < 2:
                raise ModelError("tuning_voltages: at least two voltages are needed")
        else:
            raise ModelError(f"{name}: unknown shape {shape}")

        # ranges
        flat = _flatten(checked)
        if name in POSITIVE and any(item <= 0 for item in flat):
            raise ModelError(f"{name}: values must be above zero")
        if name.endswith("temperatures") or name.endswith("voltages") or name == "switch_gate" \
                or name.startswith("unit_time"):
            _increasing(checked, name)
        if name in ("switch_share", "unit_in_tracking", "unit_out_tracking", "unit_in_fast", "unit_out_fast") \
                and any(not -0.05 <= item <= 1.05 for item in checked):
            raise ModelError(f"{name}: a share of the unit must lie between 0 and 1")
        return checked

    # access
    def __getitem__(self, name: str):
        if name not in SCHEMA:
            raise ModelError(f"unknown parameter {name}")
        if name not in self._values:
            raise ModelError(f"parameter {name} of part {SCHEMA[name][0]} was not fitted")
        return self._values[name]

    def __contains__(self, name: str) -> bool:
        return name in self._values

    def run(self, name: str) -> str:
        self[name]
        return self._entries[name].run

    def unit(self, name: str) -> str:
        return SCHEMA[name][2]

    def names(self) -> list[str]:
        return [name for name in SCHEMA if name in self._values]

    def require(self, *parts: str) -> None:
        missing = [part for part in parts if part not in self.parts]
        if missing:
            raise ModelError(f"the model needs the part(s) {', '.join(missing)}, which were not fitted")

    def merged(self, other: "Parameters") -> "Parameters":
        entries = dict(self._entries)
        entries.update(other._entries)
        return Parameters(entries)

    # files
    def to_json(self, path) -> None:
        data = {name: {"value": self._entries[name].value, "unit": self._entries[name].unit,
                       "run": self._entries[name].run} for name in self.names()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path) -> "Parameters":
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ModelError(f"{path}: cannot read parameters ({error})") from error
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a mapping of parameter names")
        entries = {}
        for name, entry in data.items():
            if not isinstance(entry, dict) or set(entry) != {"value", "unit", "run"}:
                raise ModelError(f"{path}: {name} needs exactly value, unit and run")
            entries[name] = Parameter(entry["value"], entry["unit"], entry["run"])
        return cls(entries)

    def lines(self) -> list[str]:
        """One line a parameter: name, value, unit and run."""
        out = []
        for name in self.names():
            value = self._values[name]
            text = _format(value)
            unit = f" {self.unit(name)}" if self.unit(name) else ""
            out.append(f"parameter {name}: {text}{unit}, from {self.run(name)}")
        return out


def _flatten(value) -> list[float]:
    if isinstance(value, (list, tuple)):
        return [item for part in value for item in _flatten(part)]
    return [value]


def _format(value) -> str:
    if isinstance(value, list):
        return "[" + ", ".join(_format(item) for item in value) + "]"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"
