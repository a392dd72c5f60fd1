"""Post script of the pads bench: de-embed the GSG pad and print the figures.

Run from the project root as `python3 benches/pads_post.py`, with SIGNOFF_DIR
the folder where the pads deck wrote, for each structure, an ngspice wrdata
file of S_1_1 from its `sp` analysis (port 1 at the probe, 50 ohm):

    amp_dut  amp_open  amp_short  amp_intr   the amplifier's rf_in through the
                                             pad, the pad's open and short
                                             dummies, rf_in with no pad
    ai_dut   ai_open   ai_short   ai_intr    the active-inductor test structure
                                             (one port at lx, its tank pin at
                                             AC ground), the same four

Each NAME.txt is converted to NAME.s1p in SIGNOFF_DIR (the record of the run)
and read back with scikit-rf. The pad is fitted from each structure's own
dummies and removed by the chain (ABCD) method (sontank.deembed); the
classic open-short result is printed beside it for comparison. Figures are
printed as "name = number":

    s11_db            worst S11 863-928 MHz, amplifier, de-embedded (dB)
    s11_intr_db       the same on amp_intr (dB)
    f0_deemb_err_pct  |SRF de-embedded - SRF intrinsic| / SRF intrinsic, AI (%):
                      the SRF at lx is the structure's resonance, f0
    ai_srf_{pad,deemb,intr,os}_mhz    AI self-resonance (MHz)
    ai_qmax_{pad,deemb,intr,os}       AI Qmax below its SRF where L > 0
    ai_lmax_{pad,deemb,intr}_nh       AI Lmax below its SRF (nH)

(pad: as probed; deemb: chain method; intr: no pad; os: open-short.) The AI
is an active circuit: where its Re Z goes negative Q is negative, and Qmax is
the largest signed Q (sontank.oneport.qmax). The figures follow "RF PAD
De-Embedding in CMOS Active Cascode Inductor Design", section 4, Table 1.

The test structure's port is lx, where the inductor is: it is inductive from
the bottom of the sweep up to its self-resonance with its own tank
capacitance (C_T, and Cc to the grounded tank pin); as probed, the pad's
0.53 pF and 0.1 pF lower that resonance. Should the pad push the as-probed
resonance out of the sweep (Im Z never crossing zero), the three as-probed
figures ai_*_pad do not exist: a line says why and they are left out; every
other figure is printed. (With the port at the tank pin, behind Cc, that
happened at ss_hot and ss_cold.) Any other figure that cannot be made, and
any missing or garbled file, exits non-zero with a message, and then no
figure is printed.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from sontank import oneport  # noqa: E402
from sontank.deembed import (check_same_grid, deembed_chain, deembed_open_short,  # noqa: E402
                             extract_pad, read_s1p)
from sontank.errors import DeembedError, FigureError, InputError  # noqa: E402
from sontank.wrdata import wrdata_to_s1p  # noqa: E402

STRUCTURES = ("amp", "ai")
PARTS = ("dut", "open", "short", "intr")


def load(folder):
    """Convert every NAME.txt to NAME.s1p and read it back: {name: Network}."""
    nets = {}
    for structure in STRUCTURES:
        for part in PARTS:
            name = f"{structure}_{part}"
            s1p = wrdata_to_s1p(os.path.join(folder, f"{name}.txt"),
                                os.path.join(folder, f"{name}.s1p"))
            nets[name] = read_s1p(s1p)
            nets[name].name = name
        check_same_grid(*(nets[f"{structure}_{part}"] for part in PARTS))
    return nets


def ai_figures(label, net):
    """SRF (MHz), Qmax and Lmax (nH) of one AI impedance, and an info line."""
    f, z = net.f, net.z[:, 0, 0]
    srf = oneport.srf(f, z)
    q, f_q = oneport.qmax(f, z)
    l_h, f_l = oneport.lmax(f, z)
    info = (f"pads_post: AI {label}: SRF {srf / 1e6:.6g} MHz, Qmax {q:.4g} at "
            f"{f_q / 1e6:.6g} MHz, Lmax {l_h * 1e9:.4g} nH at {f_l / 1e6:.6g} MHz")
    return srf / 1e6, q, l_h * 1e9, info


def figures(nets):
    """All figures, in print order, and the information lines."""
    out, info = {}, []

    amp_pad = extract_pad(nets["amp_open"], nets["amp_short"])
    ai_pad = extract_pad(nets["ai_open"], nets["ai_short"])
    for label, pad in (("amp", amp_pad), ("ai", ai_pad)):
        info.append(f"pads_post: {label} pad fitted from its dummies: C1 {pad.c1 * 1e12:.6g} pF, "
                    f"R {pad.r:.6g} ohm, C2 {pad.c2 * 1e12:.6g} pF")

    amp = deembed_chain(nets["amp_dut"], amp_pad)
    out["s11_db"] = oneport.worst_s11_db(amp.f, amp.z[:, 0, 0])[0]
    out["s11_intr_db"] = oneport.worst_s11_db(nets["amp_intr"].f, nets["amp_intr"].z[:, 0, 0])[0]
    amp_os = deembed_open_short(nets["amp_dut"], nets["amp_open"], nets["amp_short"])
    info.append(f"pads_post: amp worst S11 863-928 MHz, open-short: "
                f"{oneport.worst_s11_db(amp_os.f, amp_os.z[:, 0, 0])[0]:.6g} dB")

    ai = {
        "pad": nets["ai_dut"],
        "deemb": deembed_chain(nets["ai_dut"], ai_pad),
        "intr": nets["ai_intr"],
        "os": deembed_open_short(nets["ai_dut"], nets["ai_open"], nets["ai_short"]),
    }
    ai_fig = {}
    for label, net in ai.items():
        try:
            srf, q, l_nh, line = ai_figures(label, net)
        except FigureError as exc:
            if label != "pad":
                raise
            info.append(f"pads_post: AI pad: no self-resonance figures as probed ({exc}); "
                        "ai_srf_pad_mhz, ai_qmax_pad and ai_lmax_pad_nh left out")
            continue
        ai_fig[label] = (srf, q, l_nh)
        info.append(line)

    out["f0_deemb_err_pct"] = abs(ai_fig["deemb"][0] - ai_fig["intr"][0]) / ai_fig["intr"][0] * 100
    shown = [label for label in ("pad", "deemb", "intr") if label in ai_fig]
    for label in shown:
        out[f"ai_srf_{label}_mhz"] = ai_fig[label][0]
    for label in shown:
        out[f"ai_qmax_{label}"] = ai_fig[label][1]
    for label in shown:
        out[f"ai_lmax_{label}_nh"] = ai_fig[label][2]
    out["ai_srf_os_mhz"] = ai_fig["os"][0]
    out["ai_qmax_os"] = ai_fig["os"][1]
    return out, info


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder or not os.path.isdir(folder):
            raise InputError(f"SIGNOFF_DIR is not a folder: '{folder}'")
        out, info = figures(load(folder))
        for name, value in out.items():
            if not math.isfinite(value):
                raise FigureError(f"{name} is not finite ({value})")
    except DeembedError as exc:
        print(f"pads_post: error: {exc}", file=sys.stderr)
        return 1
    for line in info:
        print(line)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
