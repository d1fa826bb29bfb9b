import argparse

from matplotlib.patches import FancyArrowPatch, Rectangle

from batwire import plots

# LAYOUT OF THE DRAWING
DQ_ROW = 5.0
DQS_ROW = 2.2
HEIGHT = 1.0

DIES = [
    ("controller die", 0.0, 5.9, "#eef3fb"),
    ("interposer", 5.9, 9.4, "#f4f4f4"),
    ("DRAM base die", 9.4, 19.6, "#eef8ee"),
]

BLOCKS = {
    "bw_tx": (0.3, DQ_ROW, 1.2, "bw_tx\nlogic"),
    "mux8": (2.1, DQ_ROW, 1.4, "mux8"),
    "tx_dq": (3.9, DQ_ROW, 1.6, "tx_driver\nCc 169 fF | Rs"),
    "route_dq": (6.2, DQ_ROW, 2.9, "1 + 4 + 1 mm RC\n15 % to each neighbour"),
    "frontend": (9.8, DQ_ROW, 2.6, "rx_frontend\ntia, ref, cal, 2 x rx_sa"),
    "demux": (13.2, DQ_ROW, 1.6, "rx_demux"),
    "bw_rx": (15.6, DQ_ROW, 1.6, "bw_rx\nlogic"),
    "mux2": (2.1, DQS_ROW, 1.4, "mux2\n1, 0"),
    "tx_dqs": (3.9, DQS_ROW, 1.6, "tx_driver"),
    "route_dqs": (6.2, DQS_ROW, 2.9, "same route (DQS)"),
    "tia": (9.8, DQS_ROW, 1.2, "rx_tia"),
    "limiter": (11.4, DQS_ROW, 1.4, "rx_limiter"),
    "dline": (13.2, DQS_ROW, 1.6, "rx_dline\n6-bit, half"),
    "div": (15.6, DQS_ROW, 1.6, "rx_div"),
}

LINKS = [
    ("bw_tx", "mux8", "8 bits"),
    ("mux8", "tx_dq", ""),
    ("tx_dq", "route_dq", "pad"),
    ("route_dq", "frontend", "pad"),
    ("frontend", "demux", "qa, qb"),
    ("demux", "bw_rx", "8 bits"),
    ("mux2", "tx_dqs", ""),
    ("tx_dqs", "route_dqs", "pad"),
    ("route_dqs", "tia", "pad"),
    ("tia", "limiter", ""),
    ("limiter", "dline", ""),
    ("dline", "div", ""),
]


def draw(path):
    figure, axes = plots.plt.subplots(figsize=(10, 4.1), dpi=90)
    axes.set_xlim(0, 19.6)
    axes.set_ylim(0, 7.6)
    axes.axis("off")

    # Dies
    for label, left, right, colour in DIES:
        axes.add_patch(Rectangle((left, 0.3), right - left, 7.0, facecolor=colour, edgecolor="none"))
        axes.text((left + right) / 2, 7.05, label, ha="center", va="center", fontsize=9, style="italic")

    # Blocks
    for name, (x, y, width, text) in BLOCKS.items():
        route = name.startswith("route")
        axes.add_patch(Rectangle((x, y), width, HEIGHT, facecolor="white" if not route else "#dddddd",
                                 edgecolor="black", linewidth=0.8, linestyle="-" if not route else "--"))
        axes.text(x + width / 2, y + HEIGHT / 2, text, ha="center", va="center", fontsize=7.5)

    def wire(points, label="", at=None):
        xs, ys = zip(*points)
        axes.plot(xs[:-1], ys[:-1], color="black", linewidth=0.8)
        axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=8, linewidth=0.8,
                                       color="black", shrinkA=0, shrinkB=0))
        if label:
            axes.text(*at, label, ha="center", va="center", fontsize=6.5)

    # Data and strobe rows
    for first, second, label in LINKS:
        x, y, width, _ = BLOCKS[first]
        start = x + width
        stop = BLOCKS[second][0]
        wire([(start, y + HEIGHT / 2), (stop, y + HEIGHT / 2)], label, ((start + stop) / 2, y + HEIGHT / 2 + 0.2))

    # Strobe to the sense amplifiers, demultiplexer and logic
    top = DQS_ROW + HEIGHT
    wire([(13.6, top), (13.6, DQ_ROW)], "cka, ckb", (13.0, 4.6))
    wire([(13.6, 4.2), (11.1, 4.2), (11.1, DQ_ROW)])
    wire([(16.0, top), (16.0, 3.9), (14.4, 3.9), (14.4, DQ_ROW)], "ck2, ck4", (15.2, 4.1))
    wire([(16.8, top), (16.8, DQ_ROW)], "wclk", (17.2, 4.1))

    # Transmit clocks
    wire([(2.8, 4.3), (2.8, DQ_ROW)], "ck250, ck500, ck1g", (2.8, 4.1))
    wire([(2.8, 1.5), (2.8, DQS_ROW)], "ckq", (2.8, 1.3))

    # Controls and sideband
    wire([(16.4, DQ_ROW + HEIGHT), (16.4, 6.45), (1.0, 6.45), (1.0, DQ_ROW + HEIGHT)], "sideband sb_mode (4 word clocks)", (9.0, 6.65))
    axes.text(18.4, DQ_ROW + 0.5, "codes, half,\ntrims, cal,\nfe_en, div_rst\nto the analog\nblocks", ha="center", va="center", fontsize=6.5)
    axes.text(9.8, 0.7, "16 DQ bits and 2 strobes in the slice, one DQ bit with its strobe drawn", ha="left", va="center", fontsize=6.5)

    figure.tight_layout()
    figure.savefig(path)
    plots.plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="batwire.diagram", description="Block diagram of one batwire lane")
    parser.add_argument("png", help="output PNG")
    args = parser.parse_args(argv)
    draw(args.png)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
