import sys
import tomllib

KEYS = {
    "site": ("site", "name"),
    "site_width": ("site", "width"),
    "site_height": ("site", "height"),
    "rail_width": ("rails", "width"),
    "tap_cell": ("taps", "cell"),
    "tap_distance": ("taps", "distance"),
}


def main(path):
    with open(path, "rb") as stream:
        template = tomllib.load(stream)
    for name, (table, key) in KEYS.items():
        try:
            value = template[table][key]
        except KeyError:
            sys.exit(f"error: {path} has no {table}.{key}")
        print(f"set template_{name} {value}")


if __name__ == "__main__":
    main(sys.argv[1])
