"""Datasheet curves from the sign-off runs: DC transfer at tt and the small-signal response.

Usage: python3 meas/plot_datasheet.py SPEC_DIR OUT_DIR [VIEW]
VIEW names the netlists of the run in the plots' titles (default "schematic"). SPEC_DIR is the spec folder of a `signoff run` (build/signoff/sqdemod/spec). Reads dc/tt/dc.txt
(the dc bench's V1 x V2 grid) and ac/*/ac.txt (the ac bench at each corner it ran), and writes
OUT_DIR/dc_transfer_tt.png (Vout against V1, one curve a V2 step, with the gain and nonlinearity
that sqmeas computes) and OUT_DIR/ac_response.png (|Vout| normalised to 100 kHz, with each corner's
-3 dB frequency). Fails, with no plot, on a record that sqmeas cannot read.
"""
import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import sqmeas  # noqa: E402

AC_REF_HZ = 1e5


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    spec, out = argv[1], argv[2]
    view = argv[3] if len(argv) == 4 else "schematic"
    try:
        dc_path = os.path.join(spec, "dc", "tt", "dc.txt")
        d = sqmeas.read_wrdata(dc_path)
        v1, v2, vout = (sqmeas._vector(d, n, dc_path) for n in ("v1", "v2", "vout"))
        dcf = sqmeas.dc_figures(v1, v2, vout)
        ac_paths = sorted(glob.glob(os.path.join(spec, "ac", "*", "ac.txt")))
        if not ac_paths:
            raise sqmeas.MeasError(f"no ac/*/ac.txt under {spec}")
        acs = []
        for p in ac_paths:
            a = sqmeas.read_wrdata(p)
            f = sqmeas._scale(a, "frequency", p)
            v = np.abs(sqmeas._vector(a, "vout", p, "any"))
            acs.append((os.path.basename(os.path.dirname(p)), f, v,
                        sqmeas.ac_figures(f, v, AC_REF_HZ)["bw_mhz"]))
    except sqmeas.MeasError as exc:
        print(f"plot_datasheet: {exc}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(out, exist_ok=True)

    fig, ax = plt.subplots(figsize=(7, 3.4), dpi=100)
    for x2 in np.unique(np.round(v2, 6)):
        k = np.isclose(v2, x2)
        order = np.argsort(v1[k])
        ax.plot(v1[k][order] * 1e3, vout[k][order] * 1e3, marker=".", lw=1,
                label=f"V2 = {x2 * 1e3:+.0f} mV")
    ax.set_xlabel("V1 (mV, each pin)")
    ax.set_ylabel("Vout (mV)")
    ax.set_title(f"DC transfer, tt ({view}): gain {dcf['gain']:.3g} /V, "
                 f"nonlinearity {dcf['nl_pct']:.2g} % of FS", fontsize=9)
    ax.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5))
    ax.grid(alpha=0.3)
    fig.tight_layout()
    p1 = os.path.join(out, "dc_transfer_tt.png")
    fig.savefig(p1)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, f, v, bw in acs:
        ref = np.interp(np.log10(AC_REF_HZ), np.log10(f), v)
        ax.semilogx(f, 20 * np.log10(v / ref), lw=1.2, label=f"{name}: -3 dB at {bw:.3g} MHz")
    ax.axhline(-3.0103, color="grey", ls=":", lw=0.8)
    ax.set_ylim(-30, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Vout| re 100 kHz (dB)")
    ax.set_title(f"Small-signal response, V1 swept, V2 = 100 mV, 1 pF a side ({view})",
                 fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    p2 = os.path.join(out, "ac_response.png")
    fig.savefig(p2)
    plt.close(fig)
    print(f"gain = {dcf['gain']:.6g}")
    print(f"nl_pct = {dcf['nl_pct']:.6g}")
    for name, _, _, bw in acs:
        print(f"bw_mhz_{name} = {bw:.6g}")
    print(f"wrote {p1} and {p2}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
