import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

from layout import CELLS

PIXELS = 640


def with_comment(png, text):
    # A tEXt chunk right after IHDR says where the picture came from
    signature, rest = png[:8], png[8:]
    length = struct.unpack(">I", rest[:4])[0]
    header_end = 4 + 4 + length + 4
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    return signature + rest[:header_end] + chunk + rest[header_end:]


def main():
    parser = argparse.ArgumentParser(prog="python3 tools/layout_plots.py")
    parser.add_argument("--layout-dir", type=Path, default=Path("build/layout"))
    parser.add_argument("--output-dir", type=Path, default=Path("doc"))
    args = parser.parse_args()

    layer_properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layer_properties.is_file():
        print(f"error: no layer properties at {layer_properties}", file=sys.stderr)
        return 1
    for cell in CELLS:
        gds = args.layout_dir / f"{cell}.gds"
        if not gds.is_file():
            print(f"error: {gds} is missing, run make layout", file=sys.stderr)
            return 1
        view = lay.LayoutView()
        view.load_layout(str(gds), True)
        view.load_layer_props(str(layer_properties))
        view.max_hier()
        view.zoom_fit()
        box = view.active_cellview().cell.dbbox()
        width, height = PIXELS, max(1, round(PIXELS * box.height() / box.width()))
        scratch = args.output_dir / f"layout_{cell.removeprefix('licurve_')}.tmp.png"
        view.save_image(str(scratch), width, height)
        target = scratch.with_name(f"layout_{cell.removeprefix('licurve_')}.png")
        target.write_bytes(with_comment(scratch.read_bytes(), f"{cell}, drawn from {gds} by make layout-plots"))
        scratch.unlink()
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
