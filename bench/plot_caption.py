"""The caption line under a plot that names its run (bench/run_plots.py writes the text)."""
import argparse
import textwrap


def parser(description):
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--caption", required=True, help="the run, its commit, the corner, model or schematic")
    return ap


def add(fig, text, fontsize=7):
    """Writes text along the figure's foot and lays the axes out above it."""
    width = int(fig.get_figwidth() * 72 / (0.62 * fontsize))
    lines = textwrap.wrap(text, width)
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=fontsize, va="bottom")
    foot = (len(lines) * 1.25 * fontsize + 6) / (fig.get_figheight() * 72)
    fig.tight_layout(rect=(0, foot, 1, 1))
