"""Picture of the routed pll_ctrl (make flow-plot): docs/plots/pll_ctrl_routed.png.

    python3 scripts/plot_routed.py [GDS] [PNG] [RUN]

GDS defaults to the flow's build/flow/results/sky130hd/pll_ctrl/base/6_final.gds (make flow,
flow/run.sh, writes it; never committed), PNG to docs/plots/pll_ctrl_routed.png. It draws every
level of the layout with klayout's Python module and the flow platform's layer properties
($FLOW_HOME/platforms/sky130hd/sky130hd.lyp), 600 x 600 pixels, and prints the die's size.
A caption under it names the GDS's run (RUN, default "make flow") and the die's size.
Stops when the GDS or the layer properties are missing.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "pll_ctrl", "base", "6_final.gds")
PNG = os.path.join(ROOT, "docs", "plots", "pll_ctrl_routed.png")
SIZE = 600


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    png = argv[2] if len(argv) > 2 else PNG
    lyp = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd",
                       "sky130hd.lyp")
    for path in (gds, lyp):
        if not os.path.isfile(path):
            print(f"plot_routed: missing {path} (make flow writes the GDS)", file=sys.stderr)
            return 1
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None or top.name != "pll_ctrl":
        print(f"plot_routed: {gds} has no single top cell pll_ctrl", file=sys.stderr)
        return 1
    box = top.dbbox()
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")     # pin and port labels would hide the wires
    view.load_layout(gds, False)
    view.max_hier()
    view.load_layer_props(lyp)
    view.zoom_fit()
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, SIZE, SIZE)
    run = argv[3] if len(argv) > 3 else "make flow"
    caption(png, f"pll_ctrl routed by the OpenROAD flow, sky130hd: {box.width():.1f} x "
                 f"{box.height():.1f} um die; run: {run}")
    print(f"plot_routed: {gds}: pll_ctrl {box.width():.2f} x {box.height():.2f} um -> {png}")
    return 0


def caption(png, text):
    """Rewrites png with one line of text under the picture."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt
    img = mpimg.imread(png)
    import textwrap
    lines = textwrap.wrap(text, 120)
    pad = 0.12 * len(lines) + 0.08                       # inches under the picture
    h = SIZE / 100 + pad
    fig = plt.figure(figsize=(SIZE / 100, h), dpi=100)
    ax = fig.add_axes((0, pad / h, 1, SIZE / 100 / h))
    ax.imshow(img)
    ax.axis("off")
    fig.text(0.01, 0.04 / h, "\n".join(lines), fontsize=6)
    fig.savefig(png)
    plt.close(fig)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
