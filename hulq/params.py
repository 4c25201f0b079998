import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Number:
    minimum: float
    maximum: float
    integer: bool = False

    def take(self, cell, key, value):
        name = f"{cell}.{key}" if cell else key
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name}: {value!r} is not a number")
        if not math.isfinite(value):
            raise ParameterError(f"{name}: {value!r} is not finite")
        if self.integer and not float(value).is_integer():
            raise ParameterError(f"{name}: {value!r} is not a whole number")
        if value < 0:
            raise ParameterError(f"{name}: {value} is negative")
        if not self.minimum <= value <= self.maximum:
            raise ParameterError(f"{name}: {value} lies outside {self.minimum} to {self.maximum}")
        return int(value) if self.integer else float(value)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: cannot be read as TOML ({error})") from None
    if "kit" not in data:
        raise ParameterError(f"{path}: no kit is named")
    try:
        kit.check_name(data["kit"])
    except kit.KitError as error:
        raise ParameterError(f"{path}: {error}") from None
    return data


def setting(path, table, key, rule):
    """one number of a specification file's table, checked by its rule"""
    section = read(path).get(table)
    if not isinstance(section, dict) or key not in section:
        raise ParameterError(f"{path}: no {table}.{key}")
    return rule.take(f"{path}: {table}", key, section[key])


def resolve(cell, table, schema):
    """every key of the schema must be given, and nothing else"""
    if not isinstance(table, dict):
        raise ParameterError(f"{cell}: no parameter table")
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise ParameterError(f"{cell}: unknown parameter {', '.join(unknown)}")
    missing = [key for key in schema if key not in table]
    if missing:
        raise ParameterError(f"{cell}: missing value for {', '.join(missing)}")
    return {key: rule.take(cell, key, table[key]) for key, rule in schema.items()}
