"""Save a matplotlib figure as a palette PNG, a third the size of matplotlib's own."""
import io

from PIL import Image


def save(figure, path, colours=64):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=colours, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)
