"""Layout plot"""

import argparse

import klayout.db as db
import klayout.lay as lay

# Drawn layers shown, with their colours: (layer, datatype, colour)
LAYERS = [(1, 0, 0x00CC66), (5, 0, 0xCC0000), (128, 0, 0xFF8800), (31, 0, 0x9999FF), (8, 0, 0x0000FF), (10, 0, 0xCC00CC),
          (30, 0, 0x00AAAA), (50, 0, 0xAA7700), (36, 0, 0x555555), (67, 0, 0x777777), (126, 0, 0x333333)]


def main():
    parser = argparse.ArgumentParser(description="draw a GDS as a small PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    arguments = parser.parse_args()
    print(f"plot: reading {arguments.gds}")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"plot: wrote {arguments.png}")


if __name__ == "__main__":
    main()
