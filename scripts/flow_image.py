#!/usr/bin/env python3
import argparse

from PIL import Image


def main():
    parser = argparse.ArgumentParser(description="Shrink a picture that the flow saved, for doc/img")
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--size", type=int, default=480, help="width and height in pixels")
    parser.add_argument("--colors", type=int, default=64)
    args = parser.parse_args()

    image = Image.open(args.source).convert("RGB")
    image = image.resize((args.size, args.size), Image.LANCZOS)
    image = image.quantize(colors=args.colors)
    image.save(args.output, optimize=True)


if __name__ == "__main__":
    main()
