# ==============================================================================
# plot_file.py             small palette PNGs of the documentation plots
# ==============================================================================

import io
import pathlib

from PIL import Image, PngImagePlugin

COLOURS = 128


def save(figure, path, generator):
    """Write the figure as an indexed PNG that names its generator.

    Matplotlib's RGBA output of faint overlaid traces runs to several hundred
    kB, so the figure is reduced to a palette of COLOURS without dithering.
    """
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image = image.quantize(colors=COLOURS, method=Image.Quantize.MEDIANCUT,
                           dither=Image.Dither.NONE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", generator)
    image.save(path, optimize=True, pnginfo=info)
    return path


def netlists(folder):
    """How a bench's run folder simulated its blocks, from its command.log.

    "schematic with the extracted rx_frontend" and the like, or None where the
    log names no netlists.
    """
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        return None
    for line in log.read_text(errors="replace").splitlines():
        if "netlists: " not in line:
            continue
        extracted = []
        for entry in line.split("netlists: ", 1)[1].split(", "):
            words = entry.split()
            if len(words) >= 2 and words[1] == "extracted":
                extracted.append(words[0])
        if extracted:
            return "schematic with the extracted " + " and ".join(extracted)
        return "schematic"
    return None
