import os
import sys
import tempfile

import pya

WIDTH = 1600
MARGIN = 0.02
TEXT_SIZE_UM = 1.6


class PictureError(Exception):
    pass


def layer_properties():
    """The kit's layer colours, or None when PDK_ROOT does not lead to them."""
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if root and os.path.isfile(path) else None


def draw(gds, output):
    if not os.path.isfile(gds):
        raise PictureError(f"no layout at {gds}; run make layout first")

    # VIEW
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("default-text-size", str(TEXT_SIZE_UM))
    # Font 2 scales with the text size. The kit's PCells carry their own device
    # names at 0.1 um or less, which then stay out of the way of the ports.
    view.set_config("text-font", "2")
    # Many of the kit's text colours are pale and vanish on white, so every label is drawn black.
    view.set_config("text-color", "#000000")
    view.load_layout(gds, True)

    # LAYERS
    properties = layer_properties()
    if properties:
        view.load_layer_props(properties)
    view.add_missing_layers()
    layer = view.begin_layers()
    while not layer.at_end():
        layer.current().visible = True
        layer.next()

    # IMAGE
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    box = box.enlarged(box.width() * MARGIN, box.width() * MARGIN)
    height = int(round(WIDTH * box.height() / box.width()))

    # WRITE
    # The PNG goes to a temporary file beside the target and is renamed when complete.
    folder = os.path.dirname(os.path.abspath(output))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=".lna_core.", suffix=".png", dir=folder)
    os.close(handle)
    try:
        view.save_image_with_options(temporary, WIDTH, height, 0, 0, 0, box, False)
        os.chmod(temporary, 0o644)  # mkstemp makes the file private
        os.replace(temporary, output)
    except BaseException:
        os.unlink(temporary)
        raise
    print(f"wrote {output} from {gds}: {WIDTH} x {height} px")


def main():
    arguments = globals()
    missing = [name for name in ("gds", "output") if not isinstance(arguments.get(name), str) or not arguments.get(name)]
    if missing:
        raise PictureError(f"give {' and '.join(missing)} with -rd, as in klayout -zz -rd gds=FILE.gds -rd output=FILE.png -r layout/picture.py")
    draw(arguments["gds"], arguments["output"])


try:
    main()
except PictureError as error:
    print(f"error: {error}", file=sys.stderr)
    raise SystemExit(1)
