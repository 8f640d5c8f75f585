import sys

from yokedrail import template

KEYS = {
    "site": "site.name",
    "site_width": "site.width",
    "site_height": "site.height",
    "rail_width": "rails.width",
    "tap_cell": "taps.cell",
    "tap_distance": "taps.distance",
}


def main(path):
    try:
        loaded = template.load(path)
        lines = [f"set template_{name} {loaded[key]}" for name, key in KEYS.items()]
    except template.TemplateError as error:
        sys.exit(f"error: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
