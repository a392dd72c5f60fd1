#!/usr/bin/env python3
"""Sontank model bench: extract the model's parameters at one corner from
block simulations, then run the datasheet's procedure on the transistors and
on the model and compare them.

A signoff command bench (signoff/sontank.toml, bench `model`): it starts in
the project's root with SIGNOFF_HEADER (models, corner, temperature,
.param vdd), SIGNOFF_NETLIST (the leaf blocks, the drawn ones extracted),
SIGNOFF_DIR (its run folder) and SIGNOFF_CORNER set, writes its decks into
SIGNOFF_DIR and runs ngspice there, one run at a time. It prints its figures
as 'name = value' and exits non-zero when any simulation or extraction fails.

1. Transistors (deck tr.sp, the whole amplifier as the other benches see it,
   amp_fixture.inc): the procedure (trim_search.inc) gives the trimmed code T;
   the resonance at the compared codes (0, each bit alone: 1, 2, 4, 8, 16,
   32, and 63) and T; a transient at T gives the bias
   (checked against the operating point); then, with 100 nF holders on rf_in,
   tank, lx and X (1e-21 F, open, until then), each node driven in turn
   (1 V AC behind its holder, the others held) at codes 0, 16, 32, 48, 63
   over 0.45-1.8 GHz: the admittance matrix of those nodes and the buffer's
   output per volt (DR-11: the total C and G on X and lx at each code).
2. Devices (deck dev.sp): M1, M2 and the CG's transistor, each alone as the
   schematic draws it, at the bias of step 1: a DC sweep of Vgs +-40 mV gives
   gm, gm2, gm3; a sweep of Vds gives go; a 1 GHz AC run gives Cgs.
3. Extraction (sontank/modelfit.py): at each code the elements are taken at
   the resonance that they predict (a fixed point, started at 915 MHz; the
   transistors' resonance is not used); gm1 and gm2 follow the DAC's law over
   the five codes, every other element a quadratic in code; the devices'
   gm2/gm and gm3/gm set the model's second- and third-order terms.
4. Model (deck mod.sp, the Verilog-A model compiled by OpenVAF on the same
   pin fixture): the procedure, the resonance at the compared codes and T,
   and f0 and loaded Q at every code (the code-sweep record,
   model_sweep.csv). f0_err_pct is the worst |f_model - f_transistors| /
   f_transistors over the compared codes and T. Each bit alone is compared
   so that a DAC bit wired to another pin or weight shows whatever code the
   procedure picks (the model takes the DAC's binary weights): with bits 2
   and 3 crossed, a trimmed code with both bits equal agrees by itself.
5. Linearity on the model at code T (decks tone.sp, two.sp): a 915 MHz tone
   from -100 to -40 dBm (compression.csv, p1db_dbm), and two tones at 914 and
   916 MHz, IM3 at 912 and 918 MHz, at two levels 6 dB apart well under the
   compression point (iip3_dbm from the lower one; the IM3 must rise
   3 dB/dB within 0.6 dB between them).
"""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from sontank import modelfit as mf  # noqa: E402

EXTRACT_CODES = (0, 16, 32, 48, 63)
COMPARE_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
FREQ_GRID = (0.45e9, 0.55e9, 0.65e9, 0.75e9, 0.85e9, 0.95e9, 1.05e9, 1.15e9,
             1.3e9, 1.45e9, 1.6e9, 1.8e9)
B_UNITS = 40           # the DAC's always-on base units (trim_search.inc's trim_b)
BIAS_NODES = ("vdd", "rf_in", "rf_out", "xdut.tank", "xdut.lx", "xdut.xai.x", "xdut.xai.xg",
              "xdut.xai.a", "xdut.xcg.g", "xdut.xcg.cd", "xdut.vdm2")
BIAS_TOL = 5e-3        # V: transient against operating point
DEVICES = {            # name: (schematic netlist, instance, d, g, s, b as bias nodes)
    "m1": ("active_inductor", "XM1", "xdut.xai.a", "xdut.lx", "0", "0"),
    "m2": ("active_inductor", "XM2", "xdut.vdm2", "xdut.xai.xg", "xdut.lx", "xdut.lx"),
    "cg": ("cg_input", "XMCG", "xdut.xcg.cd", "xdut.xcg.g", "rf_in", "0"),
}
SWEEP_V = 0.04
SWEEP_STEP = 0.005
TONE_F = 915e6
TONE_LEVELS = tuple(range(-100, -35, 5))
TWO_F = (914e6, 916e6)
SETTLE = 400e-9        # the DC block (1 nF) behind 50 ohm and the input: about 75 ns
TSTEP = 10e-12


class BenchError(Exception):
    """A simulation or a step of the bench that failed."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set: run this bench through signoff")
    return value


def run_ngspice(deck_path, run_dir):
    """Run one deck; its echo lines are read from stdout (DECK.log). ngspice's
    notes and warnings go to stderr (DECK.err): written to the same file they
    break into the middle of echo lines."""
    log_path = deck_path[:-3] + ".log"
    err_path = deck_path[:-3] + ".err"
    with open(log_path, "w") as log, open(err_path, "w") as err:
        rc = subprocess.call(["ngspice", "-b", deck_path], cwd=run_dir,
                             stdout=log, stderr=err)
    with open(log_path, errors="replace") as fh:
        lines = fh.read().splitlines()
    if rc != 0:
        raise BenchError(f"ngspice exited {rc} on {deck_path} (log {log_path}, {err_path})")
    fails = [line for line in lines if line.startswith("MODEL_FAIL")]
    if fails:
        raise BenchError(f"{deck_path}: {fails[0]} (log {log_path})")
    if not any(line.startswith("MODEL_DONE") for line in lines):
        raise BenchError(f"{deck_path} stopped before its end (log {log_path})")
    return lines


def subckt(path, name):
    """The text of one .subckt from a netlist file."""
    out, inside = [], False
    with open(path) as fh:
        for line in fh:
            if line.lower().startswith(f".subckt {name} "):
                inside = True
            if inside:
                out.append(line)
                if line.lower().startswith(".ends"):
                    return "".join(out)
    raise BenchError(f"no .subckt {name} in {path}")


def device_line(block, instance):
    """The schematic's line of one device (with its continuation lines)."""
    path = os.path.join(ROOT, "build", "xschem", f"{block}.spice")
    with open(path) as fh:
        lines = fh.read().splitlines()
    for k, line in enumerate(lines):
        if line.split()[:1] == [instance]:
            text = line
            for more in lines[k + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            return text
    raise BenchError(f"no device {instance} in {path}")


# ---------------------------------------------------------------- decks

def procedure_lines(who, trim_tag, res_tag, trim_code):
    """Control lines: the procedure (trim_search.inc), then the resonance at
    the compared codes and at trim_code, each echoed under its tag."""
    codes = " ".join(str(c) for c in COMPARE_CODES)
    return f"""set trim_b = {B_UNITS}
.include {ROOT}/benches/trim_search.inc
if $trim_ok = 0
  echo "MODEL_FAIL the procedure failed on the {who}"
  quit 1
end
echo "{trim_tag} $trim_code $trim_f0"
* the resonance at the compared codes
foreach mc {codes} {trim_code}
  set rs_c = $mc
.include {ROOT}/benches/resonance.inc
  if $rs_ok = 0
    echo "MODEL_FAIL no resonance at code $mc on the {who}"
    quit 1
  end
  echo "{res_tag} $mc $rs_f $rs_gpk"
end"""


def transistor_deck(run_dir, header, netlist):
    holders = "\n".join(f"Ch{k} {node} h{k} 1e-21\nVh{k} h{k} 0 dc 0 ac 0"
                        for k, node in enumerate(("rf_in", "xdut.tank", "xdut.lx", "xdut.xai.x"), 1))
    saves = " ".join(BIAS_NODES) + " i(vh1) i(vh2) i(vh3) i(vh4)"
    bias_meas = "\n".join(
        f"  meas tran bt{k} avg v({n}) from=80n to=100n\n"
        f"  echo \"MODEL_BIAS {n} $&bt{k}\"" for k, n in enumerate(BIAS_NODES))
    op_echo = "\n".join(f"  let bo{k} = v({n})\n  echo \"MODEL_OP {n} $&bo{k}\""
                        for k, n in enumerate(BIAS_NODES))
    grid = " ".join(f"{f:.6g}" for f in FREQ_GRID)
    codes = " ".join(str(c) for c in EXTRACT_CODES)
    return f"""* Sontank model bench: the transistors ({os.environ.get('SIGNOFF_CORNER', '')})
.include {header}
.include {netlist}
.include {run_dir}/top.spice
.include {ROOT}/benches/amp_fixture.inc
Vrf src 0 dc 0 ac 1
* holders for the admittance matrix: open (1e-21 F) until they are used
{holders}
.control
set num_threads=1
save {saves}
{procedure_lines("transistors", "MODEL_TRIM", "MODEL_RES", "$trim_code")}
* the bias at the trimmed code, from a transient and from the operating point
set tc_code = $trim_code
.include {ROOT}/benches/trim_code.inc
tran 0.1n 100n
{bias_meas}
op
{op_echo}
* the admittance matrix, holders on
alter vrf ac = 0
alter ch1 = 100n
alter ch2 = 100n
alter ch3 = 100n
alter ch4 = 100n
foreach yc {codes}
  set tc_code = $yc
.include {ROOT}/benches/trim_code.inc
  foreach yf {grid}
    foreach yk 1 2 3 4
      alter vh$yk ac = 1
      ac lin 1 $yf $yf
      foreach ym 1 2 3 4
        let yy = -i(vh$ym)
        let yr = real(yy)
        let yi = imag(yy)
        echo "MODEL_Y $yc $yf $yk $ym $&yr $&yi"
      end
      let yy = v(rf_out)
      let yr = real(yy)
      let yi = imag(yy)
      echo "MODEL_Y $yc $yf $yk 5 $&yr $&yi"
      alter vh$yk ac = 0
    end
  end
end
echo "MODEL_DONE"
.endc
.end
"""


def device_deck(run_dir, header, bias):
    body, ctrl = [], []
    for name, (block, inst, d, g, s, b) in DEVICES.items():
        fields = device_line(block, inst).split()
        fields[0] = f"X{name}"
        fields[1:5] = [f"d_{name}", f"g_{name}", f"s_{name}", f"b_{name}"]
        body.append(" ".join(fields))
        for term, node in (("d", d), ("g", g), ("s", s), ("b", b)):
            volts = 0.0 if node == "0" else bias[node]
            ac = " ac 1" if term == "g" else ""
            body.append(f"V{term}_{name} {term}_{name} 0 dc {volts:.6f}{ac}")
        vg = (0.0 if g == "0" else bias[g])
        vd = (0.0 if d == "0" else bias[d])
        ctrl.append(f"""dc vg_{name} {vg - SWEEP_V:.6f} {vg + SWEEP_V + SWEEP_STEP / 2:.6f} {SWEEP_STEP}
let id_{name} = -i(vd_{name})
wrdata {run_dir}/dev_{name}_vg.txt id_{name}
dc vd_{name} {vd - SWEEP_V:.6f} {vd + SWEEP_V + SWEEP_STEP / 2:.6f} {SWEEP_STEP}
let id_{name} = -i(vd_{name})
wrdata {run_dir}/dev_{name}_vd.txt id_{name}""")
    cgs = "\n".join(f"let cs_{n} = imag(i(vs_{n})) / (2 * pi * 1e9)\necho \"MODEL_CGS {n} $&cs_{n}\""
                    for n in DEVICES)
    return f"""* Sontank model bench: M1, M2 and the CG's transistor alone, at their bias
.include {header}
{chr(10).join(body)}
.control
set num_threads=1
{chr(10).join(ctrl)}
ac lin 1 1e9 1e9
{cgs}
echo "MODEL_DONE"
.endc
.end
"""


def model_card(params):
    lines = [".model sontank_fit sontank_model"]
    for key, value in params.items():
        lines.append(f"+ {key}={value:.9g}")
    return "\n".join(lines)


def model_deck(run_dir, params, vdd, trim_code):
    return f"""* Sontank model bench: the Verilog-A model, procedure and code sweep
.param vdd={vdd}
{model_card(params)}
.include {ROOT}/model/model_fixture.inc
Vrf src 0 dc 0 ac 1
.control
pre_osdi {ROOT}/build/model/sontank_model.osdi
set num_threads=1
save rf_in rf_out vdd
{procedure_lines("model", "MODEL_MTRIM", "MODEL_MRES", trim_code)}
* the code sweep: f0, peak gain and the -3 dB band at every code
set sw_c = 0
while $sw_c < 64
  set rs_c = $sw_c
.include {ROOT}/benches/resonance.inc
  if $rs_ok = 1
    let sw_a = $rs_f * 0.7
    let sw_b = $rs_f * 1.3
    ac lin 1201 $&sw_a $&sw_b
    let sw_g = mag(v(rf_out) / v(rf_in))
    let sw_3 = vecmax(sw_g) / sqrt(2)
    meas ac sw_lo when sw_g=sw_3 rise=1
    meas ac sw_hi when sw_g=sw_3 fall=last
    let sw_q = $rs_f / (sw_hi - sw_lo)
    echo "MODEL_SWEEP $sw_c $rs_f $&sw_q $rs_gpk"
  else
    echo "MODEL_SWEEP $sw_c none"
  end
  let sw_n = $sw_c + 1
  set sw_c = "$&sw_n"
end
echo "MODEL_DONE"
.endc
.end
"""


def tone_deck(run_dir, params, vdd, trim_code, tones, levels, tag, t_window):
    """Transients on the model at code trim_code: for each level (dBm of
    available power per tone) one run, v(rf_in) and v(rf_out) written on a
    uniform grid to TAG_L.txt."""
    amp = "2 * sqrt(2 * 50 * 1e-3 * pow(10, pin / 10))"
    srcs = [f"Vrf src s1 dc 0 sin(0 {{{amp}}} {tones[0]:.9g} 0 0 0)"]
    if len(tones) == 2:
        srcs.append(f"Vrf2 s1 0 dc 0 sin(0 {{{amp}}} {tones[1]:.9g} 0 0 0)")
    else:
        srcs[0] = srcs[0].replace(" s1 ", " 0 ")
    tstop = SETTLE + t_window
    runs = []
    for level in levels:
        runs.append(f"""alterparam pin = {level}
reset
set tc_code = {trim_code}
.include {ROOT}/benches/trim_code.inc
tran {TSTEP:.3g} {tstop:.6g} 0 {TSTEP:.3g}
linearize v(rf_in) v(rf_out)
wrdata {run_dir}/{tag}_{-level}.txt v(rf_in) v(rf_out)""")
    return f"""* Sontank model bench: {tag} on the model at code {trim_code}
.param vdd={vdd}
.param pin=-100
{model_card(params)}
.include {ROOT}/model/model_fixture.inc
{chr(10).join(srcs)}
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
.control
pre_osdi {ROOT}/build/model/sontank_model.osdi
set num_threads=1
set rs_vdd = {vdd}
save rf_in rf_out
{chr(10).join(runs)}
echo "MODEL_DONE"
.endc
.end
"""


# ---------------------------------------------------------------- readers

def read_columns(path, ncols):
    """A wrdata file without names: rows of ncols numbers."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: missing")
    rows = []
    with open(path) as fh:
        for number, line in enumerate(fh, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != ncols:
                raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {ncols}")
            rows.append([mf.field_number(x, f"{path}:{number}") for x in fields])
    if len(rows) < 16:
        raise BenchError(f"{path}: {len(rows)} rows")
    return [list(col) for col in zip(*rows)]


def read_wave(path):
    """v(rf_in) and v(rf_out) on one grid: wrdata writes time, value pairs."""
    t, vin, t2, vout = read_columns(path, 4)
    if t != t2:
        raise BenchError(f"{path}: the two vectors are on different grids")
    return t, vin, vout


# ---------------------------------------------------------------- steps

def extract(lines_tr, lines_dev, run_dir):
    """Model parameters from the transistor and device runs."""
    ytab = mf.read_y(lines_tr)
    if sorted(ytab) != sorted(EXTRACT_CODES):
        raise BenchError(f"admittances at codes {sorted(ytab)}, expected {list(EXTRACT_CODES)}")
    per_code = {}
    for code in EXTRACT_CODES:
        freq, el = mf.fixed_point(ytab[code])
        per_code[code] = (freq, el)
        print(f"model: code {code}: elements at {freq / 1e6:.2f} MHz: "
              f"C_X {el['c_x'] * 1e15:.1f} fF, G_X {el['g_x'] * 1e6:.1f} uS, "
              f"C_lx {el['c_l'] * 1e15:.1f} fF, G_lx {el['g_l'] * 1e6:.1f} uS (besides M2's "
              f"{el['gm2'] * 1e6:.1f} uS), gm1 {el['gm1'] * 1e3:.3f} mS, "
              f"C_c {el['c_c'] * 1e15:.1f} fF, C_tank {el['c_t'] * 1e15:.1f} fF, "
              f"G_tank {el['g_t'] * 1e6:.1f} uS, buffer {el['a_b']:.3f}")
    codes = list(EXTRACT_CODES)
    params = {"b_u": B_UNITS, "code_r": 32}
    for name, key, pname in (("gm1", "gm1_r", "p1"), ("gm2", "gm2_r", "p2")):
        ref, p, resid = mf.fit_law(codes, [per_code[c][1][name] for c in codes], B_UNITS)
        params[key] = ref
        params[pname] = p
        print(f"model: law of {name}: {ref * 1e3:.4f} mS at code 32, exponent {p:.3f}, "
              f"worst residual {resid * 100:.2f} %")
    for name in ("g_in", "c_in", "gt", "ct", "g_t", "c_t", "c_c", "g_l", "c_l",
                 "g_x", "c_x", "cm1", "cm2", "a_b", "t_b"):
        q = mf.fit_quad(codes, [per_code[c][1][name] for c in codes])
        for k in range(3):
            params[f"{name}_{k}"] = q[k]
    # the devices' Taylor terms
    dev = {}
    for name in DEVICES:
        vg, idg = read_columns(os.path.join(run_dir, f"dev_{name}_vg.txt"), 2)
        vd, idd = read_columns(os.path.join(run_dir, f"dev_{name}_vd.txt"), 2)
        mid = len(vg) // 2
        gm, gm2, gm3 = mf.taylor([v - vg[mid] for v in vg], idg)
        go = mf.taylor([v - vd[mid] for v in vd], idd)[0]
        cgs = [float(f[1]) for f in mf.tagged(lines_dev, "MODEL_CGS") if f[0] == name]
        if len(cgs) != 1:
            raise BenchError(f"no Cgs of {name}")
        dev[name] = (gm, gm2, gm3, go, abs(cgs[0]), idg[mid])
        print(f"model: device {name} at its bias: Id {idg[mid] * 1e6:.1f} uA, gm {gm * 1e3:.4f} mS, "
              f"gm2 {gm2 * 1e3:.4f} mA/V^2, gm3 {gm3 * 1e3:.4f} mA/V^3, go {go * 1e6:.2f} uS, "
              f"Cgs {abs(cgs[0]) * 1e15:.1f} fF")
    for name, (k2, k3) in (("m1", ("k2_1", "k3_1")), ("m2", ("k2_2", "k3_2")), ("cg", ("k2c", "k3c"))):
        gm, gm2, gm3 = dev[name][:3]
        if gm <= 0:
            raise BenchError(f"device {name}: gm {gm} is not positive at its bias")
        params[k2] = gm2 / gm
        params[k3] = gm3 / gm
    return params, per_code, dev


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    run_dir = env("SIGNOFF_DIR")
    vdd = float(env("SIGNOFF_VDD"))
    with open(os.path.join(run_dir, "top.spice"), "w") as fh:
        fh.write(subckt(os.path.join(ROOT, "build", "xschem", "sontank.spice"), "sontank"))
    osdi = os.path.join(ROOT, "build", "model", "sontank_model.osdi")
    if not os.path.isfile(osdi):
        raise BenchError(f"{osdi} is missing: make model")

    def deck(name, text):
        path = os.path.join(run_dir, name)
        with open(path, "w") as fh:
            fh.write(text)
        return run_ngspice(path, run_dir)

    # 1. transistors
    tr = deck("tr.sp", transistor_deck(run_dir, header, netlist))
    (code_t, f_trim), = [(int(float(f[0])), float(f[1])) for f in mf.tagged(tr, "MODEL_TRIM")]
    res_tr = {int(float(f[0])): float(f[1]) for f in mf.tagged(tr, "MODEL_RES")}
    bias = {f[0]: float(f[1]) for f in mf.tagged(tr, "MODEL_BIAS")}
    bias_op = {f[0]: float(f[1]) for f in mf.tagged(tr, "MODEL_OP")}
    for node in BIAS_NODES:
        if node not in bias or node not in bias_op:
            raise BenchError(f"no bias of {node}")
        if abs(bias[node] - bias_op[node]) > BIAS_TOL:
            raise BenchError(f"{node}: transient {bias[node]:.4f} V against operating point "
                             f"{bias_op[node]:.4f} V")
    print(f"model: transistors trimmed to code {code_t} ({f_trim / 1e6:.2f} MHz); bias from the "
          f"transient: " + ", ".join(f"{n} {bias[n]:.4f} V" for n in BIAS_NODES))

    # 2. devices
    dev_lines = deck("dev.sp", device_deck(run_dir, header, bias))

    # 3. extraction
    params, per_code, dev = extract(tr, dev_lines, run_dir)
    params["a_cg"] = (params["gt_0"] + params["gt_1"] * code_t / 63
                      + params["gt_2"] * (code_t / 63) ** 2) / dev["cg"][0]
    # bias currents: M1's and M2's follow the DAC (in proportion to B + code)
    params["id1_r"] = dev["m1"][5] * (B_UNITS + 32) / (B_UNITS + code_t)
    params["id2_r"] = dev["m2"][5] * (B_UNITS + 32) / (B_UNITS + code_t)
    params["idc"] = dev["cg"][5]
    with open(os.path.join(run_dir, "sontank_fit.model"), "w") as fh:
        fh.write(model_card(params) + "\n")

    # 4. the model: procedure, compared codes, code sweep
    mod = deck("mod.sp", model_deck(run_dir, params, vdd, code_t))
    (code_m, f_mtrim), = [(int(float(f[0])), float(f[1])) for f in mf.tagged(mod, "MODEL_MTRIM")]
    res_mod = {int(float(f[0])): float(f[1]) for f in mf.tagged(mod, "MODEL_MRES")}
    pairs = []
    for code in sorted(set(COMPARE_CODES) | {code_t}):
        if code not in res_tr or code not in res_mod:
            raise BenchError(f"no resonance at code {code} from both runs")
        pairs.append((code, res_tr[code], res_mod[code]))
        print(f"model: code {code}: transistors {res_tr[code] / 1e6:.2f} MHz, model "
              f"{res_mod[code] / 1e6:.2f} MHz ({(res_mod[code] / res_tr[code] - 1) * 100:+.2f} %)")
    worst, worst_code = mf.worst_difference_pct(pairs)
    print(f"model: the model's procedure picks code {code_m} ({f_mtrim / 1e6:.2f} MHz), "
          f"the transistors' {code_t}")
    with open(os.path.join(run_dir, "model_sweep.csv"), "w") as fh:
        fh.write("code,f0_hz,q_loaded,peak_gain\n")
        for f in mf.tagged(mod, "MODEL_SWEEP"):
            if len(f) != 4:
                raise BenchError(f"no resonance at code {f[0]} in the model's code sweep")
            fh.write(",".join(f) + "\n")

    # 5. linearity on the model at the transistors' code
    window = 200e-9
    deck("tone.sp", tone_deck(run_dir, params, vdd, code_t, (TONE_F,), TONE_LEVELS, "tone", window))
    gains = []
    with open(os.path.join(run_dir, "compression.csv"), "w") as fh:
        fh.write("pin_dbm,gain_db,source\n")
        for level in TONE_LEVELS:
            path = os.path.join(run_dir, f"tone_{-level}.txt")
            t, vin, vout = read_wave(path)
            a_in = mf.one_bin(t, vin, TONE_F, SETTLE, SETTLE + window)
            a_out = mf.one_bin(t, vout, TONE_F, SETTLE, SETTLE + window)
            g_db = 20 * math.log10(abs(a_out) / abs(a_in))
            gains.append(g_db)
            fh.write(f"{level},{g_db:.4f},model\n")
            os.remove(path)
    p1db = mf.p1db_dbm(TONE_LEVELS, gains)
    top = p1db if p1db is not None else TONE_LEVELS[-1]
    lo = int(math.floor(top - 26))
    levels2 = (lo, lo + 6)
    window2 = 500e-9
    deck("two.sp", tone_deck(run_dir, params, vdd, code_t, TWO_F, levels2, "two", window2))
    f1, f2 = TWO_F
    results = []
    for level in levels2:
        path = os.path.join(run_dir, f"two_{-level}.txt")
        t, vin, vout = read_wave(path)
        fund = (abs(mf.one_bin(t, vout, f1, SETTLE, SETTLE + window2))
                + abs(mf.one_bin(t, vout, f2, SETTLE, SETTLE + window2))) / 2
        im3 = (abs(mf.one_bin(t, vout, 2 * f1 - f2, SETTLE, SETTLE + window2))
               + abs(mf.one_bin(t, vout, 2 * f2 - f1, SETTLE, SETTLE + window2))) / 2
        results.append((level, fund, im3, mf.iip3_dbm(level, fund, im3)))
        print(f"model: two tones at {level} dBm each: fundamental {fund:.4g} V, IM3 {im3:.4g} V, "
              f"IIP3 {results[-1][3]:.2f} dBm")
        os.remove(path)
    slope = 20 * math.log10(results[1][2] / results[0][2]) / (levels2[1] - levels2[0])
    if abs(slope - 3) > 0.6:
        raise BenchError(f"IM3 rises {slope:.2f} dB/dB between {levels2[0]} and {levels2[1]} dBm, "
                         f"not 3: no IIP3")

    print(f"f0_err_pct = {worst:.4f}")
    print(f"f0_err_code = {worst_code}")
    print(f"code = {code_t}")
    print(f"model_code = {code_m}")
    print(f"iip3_dbm = {results[0][3]:.3f}")
    if p1db is not None:
        print(f"p1db_dbm = {p1db:.3f}")
    else:
        print(f"model: no compression of 1 dB up to {TONE_LEVELS[-1]} dBm: no p1db_dbm")
    for name, (gm, gm2, gm3, go, cgs, idc) in dev.items():
        print(f"{name}_gm_ms = {gm * 1e3:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mf.ModelFitError, OSError, ValueError) as exc:
        print(f"model: error: {exc}")
        sys.exit(1)
