# ----------------------------------------------------------------------
# rows.py  a configuration that holds chosen rows of another
# ----------------------------------------------------------------------
# A release form takes hours; its rows of one case can be run alone from a
# configuration that keeps the kit, corners, cells and benches of the form
# and only those rows. Usage: python -m alrit.rows CONFIG ROW... > OUT.toml

import sys
from pathlib import Path

from . import ROOT, config


class RowsError(Exception):
    """A configuration or a row that can't be used, with the cause named."""


def _read(path):
    try:
        return config.read_toml(path)
    except config.ConfigError as error:
        raise RowsError(str(error)) from None


def select(config, names, root=ROOT):
    """The configuration's kit, corners, library, cells and the benches of the named rows, with those rows
    alone; a name that is no row of the configuration or its included limits raises RowsError."""
    data = _read(Path(root) / config)
    limits = _read(Path(root) / data["include"]) if "include" in data else {}
    rows = {row["name"]: row for row in limits.get("spec", []) + data.get("spec", [])}
    missing = [name for name in names if name not in rows]
    if missing:
        raise RowsError(f"{config}: no row {', '.join(missing)}")
    chosen = [rows[name] for name in names]
    used = {row["figure"].split(".")[0] for row in chosen}
    benches = [bench for bench in data.get("bench", []) if bench["name"] in used]
    if len(benches) != len(used):
        raise RowsError(f"{config}: no bench {', '.join(sorted(used - {bench['name'] for bench in benches}))}")
    return {"kind": limits.get("kind", data.get("kind")), "kit": limits.get("kit", data.get("kit")),
            "corner": limits.get("corner", []) + data.get("corner", []), "library": data.get("library", {}),
            "cell": data.get("cell", []), "bench": benches, "spec": chosen}


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    raise RowsError(f"cannot write {value!r}")


def dump(data):
    """TOML of the flat tables and arrays of tables that select returns."""
    lines = [f"{key} = {_value(data[key])}" for key in ("kind", "kit")]
    lines += ["", "[library]"] + [f"{key} = {_value(value)}" for key, value in data["library"].items()]
    for table in ("corner", "cell", "bench", "spec"):
        for entry in data[table]:
            lines += ["", f"[[{table}]]"] + [f"{key} = {_value(value)}" for key, value in entry.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m alrit.rows CONFIG ROW...", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(dump(select(argv[0], argv[1:])))
    except (RowsError, KeyError) as error:
        print(f"alrit.rows: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
