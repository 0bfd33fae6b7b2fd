"""Writes a small PNG of the routed logic from the stock flow's own final image."""

import argparse
import sys
from pathlib import Path

from PIL import Image


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("image", help="the flow's reports/.../final_all.webp.png")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=480)
    args = parser.parse_args(argv)
    try:
        picture = Image.open(args.image)
        picture.load()
    except OSError as error:
        print(f"plot: {args.image}: {error}", file=sys.stderr)
        return 1
    picture.thumbnail((args.size, args.size))
    picture.convert("RGB").quantize(64).save(Path(args.png), optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
