"""matplotlib on the Agg backend, the one place plots get their figure."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .fileio import save_png  # noqa: E402


def figure(nrows=1, ncols=1, **kw):
    """A new figure and its axes."""
    return plt.subplots(nrows, ncols, **kw)


def save(fig, path):
    """Write the PNG and free the figure."""
    save_png(fig, path)
    plt.close(fig)
