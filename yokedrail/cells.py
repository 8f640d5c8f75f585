import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "cells"
VALUES = "build/signoff/yokedrail/spec/values.csv"
RAILS = {"VDD": ("inout", "power"), "VSS": ("inout", "ground")}


class DescriptionError(Exception):
    pass


# DESCRIPTIONS

def read(path):
    """The description of one cell, with the keys that the build and the datasheet read checked."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise DescriptionError(f"{path}: cannot read: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DescriptionError(f"{path}: not TOML: {error}") from None
    if data.get("name") != path.stem or path.parent.name != path.stem:
        raise DescriptionError(f"{path}: name must be {path.parent.name}, the name of its folder and file")
    ports = data.get("ports")
    if not (isinstance(ports, list) and ports and all(isinstance(port, str) for port in ports)):
        raise DescriptionError(f"{path}: ports is not a list of names")
    if not isinstance(data.get("characterised"), bool):
        raise DescriptionError(f"{path}: characterised is not true or false")
    if not isinstance(data.setdefault("drawn", True), bool):
        raise DescriptionError(f"{path}: drawn is not true or false")
    if data["characterised"] and not data["drawn"]:
        raise DescriptionError(f"{path}: a cell with no layout cannot be characterised")
    if data["characterised"] and not data.get("function"):
        raise DescriptionError(f"{path}: a characterised cell needs a [function] table")
    for pair in data.get("pairs", []):
        if not (isinstance(pair, list) and len(pair) == 2 and all(pin in ports for pin in pair)):
            raise DescriptionError(f"{path}: the pair {pair} is not two of its ports")
    sheet = data.get("datasheet", {})
    if sheet:
        if not isinstance(sheet.get("kit"), str):
            raise DescriptionError(f"{path}: [datasheet] has no kit cell")
        if "notes" in sheet and not (ROOT / str(sheet["notes"])).is_file():
            raise DescriptionError(f"{path}: the datasheet notes {sheet['notes']} are missing")
        if not all(isinstance(row, str) for row in sheet.get("bench", [])):
            raise DescriptionError(f"{path}: the datasheet's bench rows are not names")
        figures = sheet.get("figures", {})
        if not (isinstance(figures, dict) and all(isinstance(names, list) and names and all(isinstance(name, str) for name in names)
                                                  for names in figures.values())):
            raise DescriptionError(f"{path}: the datasheet's figures are not a table of benches, each with a list of figure names")
        if figures and not sheet.get("bench"):
            raise DescriptionError(f"{path}: the datasheet's figures are read in the run of its bench rows, but it has none")
    return data


def load(folder=FOLDER):
    """{name: description} of every cell folder."""
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not folders:
        raise DescriptionError(f"{folder}: no cell folders")
    return {path.name: read(path / f"{path.name}.toml") for path in folders}


def ports(data):
    """{port: (direction, use)}, in the description's order."""
    outputs, currents = data.get("function", {}), data.get("bias", {})
    found = {}
    for port in data["ports"]:
        if port in RAILS:
            found[port] = RAILS[port]
        elif port in currents:
            found[port] = ("input" if currents[port] == "open" else "inout", "current")
        else:
            found[port] = ("output" if port in outputs else "input", "signal")
    return found


def legal(data):
    """The inputs the cell may see: no pair with both rails high, and the description's own legal expression."""
    terms = [f"!({first} & {second})" for first, second in data.get("pairs", [])]
    if "legal" in data:
        terms.append(f"({data['legal']})" if terms else data["legal"])
    return " & ".join(terms) or "1"


def datasheet_arguments(name, data):
    """The command line of the datasheet writer for one cell."""
    sheet = data["datasheet"]
    words = [name, sheet["kit"], f"doc/cells/{name}.rst"]
    if "notes" in sheet:
        words += ["--notes", sheet["notes"]]
    if sheet.get("bench"):
        words += ["--bench", VALUES, *sheet["bench"]]
    for bench, names in sheet.get("figures", {}).items():
        words += ["--figure", bench, *names]
    return words


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m yokedrail.cells")
    parser.add_argument("question", choices=["all", "drawn", "characterised", "datasheets", "datasheet"])
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv)
    try:
        cells = load()
    except DescriptionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.question == "datasheet":
        if args.cell not in cells or "datasheet" not in cells[args.cell]:
            print(f"error: no datasheet is described for {args.cell}", file=sys.stderr)
            return 1
        print(" ".join(datasheet_arguments(args.cell, cells[args.cell])))
        return 0
    wanted = {"all": lambda data: True, "drawn": lambda data: data["drawn"], "characterised": lambda data: data["characterised"],
              "datasheets": lambda data: "datasheet" in data}[args.question]
    print(" ".join(name for name, data in cells.items() if wanted(data)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
