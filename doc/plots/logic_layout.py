"""Routed logic plot"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"
# Cell outlines and the routing layers up to M7, in the platform's GDS numbers
LAYERS = {"M1": (19, 0), "M2": (20, 0), "M3": (30, 0), "M4": (40, 0), "M5": (50, 0), "M6": (60, 0), "M7": (70, 0),
          "boundary": (100, 0)}
COLOURS = {"M1": 0x3050ff, "M2": 0x30c030, "M3": 0xff3030, "M4": 0xe0a000, "M5": 0xa040e0, "M6": 0x00b0b0,
           "M7": 0x808080, "boundary": 0x000000}


def main():
    parser = argparse.ArgumentParser(description="Draw the routed logic from the flow bench's final GDS.")
    parser.add_argument("gds", help="6_final.gds of a flow bench run (benches/flow.py)")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args()
    try:
        import klayout.lay as lay
    except ImportError:
        print("logic_layout: the klayout module is missing; run with $PYTHON_EXE", flush=True)
        return 2
    gds = pathlib.Path(arguments.gds)
    if not gds.is_file():
        print(f"logic_layout: {gds} not found", flush=True)
        return 2

    # Show each routing layer in its own colour on a white ground
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    for name, (layer, datatype) in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = COLOURS[name]
        properties.frame_color = COLOURS[name]
        properties.dither_pattern = 5 if name != "boundary" else 1
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()
    view.save_image(arguments.output, 900, 900)
    print(f"logic_layout: wrote {arguments.output} from {gds}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
