# ----------------------------------------------------------------------------------------------
# plot_common.py       Shared loading and saving of the datasheet plots
# ----------------------------------------------------------------------------------------------
import json

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DPI = 100


class PlotError(Exception):
    pass


def load_json(path, keys):
    """A results file as a dict, refused with a clear message if unreadable or short of keys."""
    try:
        with open(path) as f:
            data = json.load(f)
    except OSError as err:
        raise PlotError(f"{path}: {err.strerror}") from None
    except json.JSONDecodeError as err:
        raise PlotError(f"{path}: not JSON ({err})") from None
    missing = [key for key in keys if key not in data]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return data


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
