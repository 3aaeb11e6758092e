import argparse
import os
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
LABEL_PURPOSE = 25
SETTINGS = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "cell-box-visible": "false",
    "text-visible": "true",
    "text-color": "#000000",
    "text-font": "0",
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/tauna_core.gds")
    parser.add_argument("--out", default="doc/layout.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        parser.error(f"no layout at {args.gds}")

    view = klay.LayoutView()
    for key, value in SETTINGS.items():
        view.set_config(key, value)
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    top = view.active_cellview().cell

    # port labels only
    layout = view.active_cellview().layout()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                cell.shapes(index).clear(kdb.Shapes.STexts)

    # A text is painted with its layer, and the last layer in the list is painted last,
    # so the label layers go to the end to stay readable over the metal fills.
    labels = []
    entry = view.begin_layers()
    while not entry.at_end():
        if entry.current().source_datatype == LABEL_PURPOSE:
            labels.append(entry.current().dup())
            view.delete_layer(entry)
        else:
            entry.next()
    for node in labels:
        view.insert_layer(view.end_layers(), node)

    frame = top.dbbox().enlarged(8.0, 2.0)
    height = round(args.width * frame.height() / frame.width())
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.out, args.width, height, 0, 1, 0, frame, False)


if __name__ == "__main__":
    main()
