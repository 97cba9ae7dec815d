# =============================================================================
# layout.py    Picture of the routed logic from the flow's GDS
# =============================================================================
# Runs under the kit's Python with the klayout module ($PYTHON_EXE).

import argparse
import sys
from pathlib import Path

SIZE = 640                   # pixels a side
MAX_BYTES = 400_000          # a committed plot stays small

# Routing metals M2 to M9 by GDS layer, drawing purpose only, in saturated
# colours on white. The boundary, well and implant layers span the whole core
# and would hide the routing, and the kit's own colours are pale on black and
# run together at the scale of the whole die.
METALS = {20: 0x1f4fd8, 30: 0xd8281f, 40: 0x1f9a3a, 50: 0xe08a00,
          60: 0x8a2be2, 70: 0x008b8b, 80: 0x8b4513, 90: 0x555555}


def shown(layer, datatype):
    return layer in METALS and datatype == 0


def draw(gds, layers, picture, size=SIZE):
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise FileNotFoundError(f"no GDS at {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if layers:
        view.load_layer_props(str(layers))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        props.visible = shown(props.source_layer, props.source_datatype)
        if props.visible:
            props.fill_color = props.frame_color = METALS[props.source_layer]
            props.dither_pattern = 0
        entry.next()
    view.zoom_fit()
    view.save_image(str(picture), size, size)
    written = Path(picture)
    if not written.is_file() or written.stat().st_size == 0:
        raise RuntimeError(f"klayout wrote no picture at {picture}")
    if written.stat().st_size > MAX_BYTES:
        raise RuntimeError(f"{picture} is {written.stat().st_size} bytes, over {MAX_BYTES}")
    return written.stat().st_size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout")
    parser.add_argument("gds")
    parser.add_argument("picture")
    parser.add_argument("--layers", help="klayout layer properties (.lyp)")
    parser.add_argument("--size", type=int, default=SIZE)
    args = parser.parse_args(argv)
    try:
        size = draw(args.gds, args.layers, args.picture, args.size)
    except (OSError, RuntimeError, ImportError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    print(f"layout: {args.picture} ({size} bytes) from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
