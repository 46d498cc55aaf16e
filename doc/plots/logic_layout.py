import argparse
import pathlib
import sys

from PIL import Image

PICTURE = pathlib.PurePath("reports", "sky130hd", "capture", "base", "final_all.webp.png")


def shrink(source, target, size=600, colours=64):
    """The flow's picture of the routed logic, scaled down and on a small palette for the repository."""
    source = pathlib.Path(source)
    if not source.is_file():
        raise SystemExit(f"logic_layout: no picture at {source}; run flow/run.sh first")
    with Image.open(source) as picture:
        small = picture.convert("RGB").resize((size, size), Image.LANCZOS)
    small.quantize(colors=colours).save(target, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder, as given to flow/run.sh")
    parser.add_argument("target", help="PNG to write")
    args = parser.parse_args(argv)
    shrink(pathlib.Path(args.work) / PICTURE, args.target)


if __name__ == "__main__":
    sys.exit(main())
