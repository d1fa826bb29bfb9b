import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def eye(times, values, strobes, bits, ui, path, title):
    """Traces of two UI around every strobe edge, coloured by the bit that the edge samples."""
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for edge, bit in zip(strobes, bits):
        inside = (times >= edge - ui) & (times <= edge + ui)
        axes.plot((times[inside] - edge) * 1e12, values[inside] * 1e3, color="tab:blue" if bit else "tab:red", linewidth=0.5, alpha=0.5)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("time from strobe edge (ps)")
    axes.set_ylabel("SA input, inp - inn (mV)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table_plot(x, series, xlabel, ylabel, path, title, logx=False):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for label, y in series.items():
        axes.plot(x, y, label=label)
    if logx:
        axes.set_xscale("log")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    if len(series) > 1:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
